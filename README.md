# GIGSO

GIGSO is a sampling-offset flash time-to-digital converter for the SKY130 microcontroller line. Eight cross-coupled NAND arbiters compare the rising edges of START and STOP, each unbalanced on purpose by its input-device widths, so the eight sampled outputs form a thermometer code of the skew d = t(STOP) - t(START) over about -35 to +35 ps. A symmetric reference arbiter pair lets the production tester measure every offset with two free-running oscillators and a cycle counter, and a 3-bit trim per arbiter pulls the offsets onto their grid. Firmware and the production tester use it to measure clock jitter and path slack.

```
          PD                                                SCLK  CAL   PD
          |                                                    |     |     |
 START --[tree S]==spine S==+==> A0..A7 (START inputs)     [strobe: self-timed or SCLK]--+
                            +==> REF1, REF2 (centre tap)                                 | clk
 STOP  --[tree P]==spine P==+==> A0..A7 (STOP inputs)     +-------------------+          v
                            +==> REF1, REF2 (centre tap)  | arbiter core      |--> [9 samplers] --> CODE[7:0], REF
                            +--> strobe                    | A0..A7 with TRIM  |    [ref mux, REFSEL]
                                                           | REF1, REF2 (CAL)  |    [replica] ----> VALID
                                                           +-------------------+
```

The circuit is hand-written SPICE on the kit's 1.8 V devices, one block a file in `spice/`. The counting logic of the calibration (`rtl/gigso_count.sv`) is SystemVerilog.

## Results

Every figure below is from the schematic (transistors with estimated wire loads, no layout yet), simulated by the benches of `signoff/gigso.toml` in the CI run `signoff run signoff/gigso.toml` of commit e616a89 on a clean clone. Its verdict was SIGNOFF OPEN. The core is not drawn yet, so no figure is extracted, and there is no model yet.

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| Smallest offset step (step_min) | trim code 4 | 7.88 | 7.13 | 7.50 | at least 6 | ps |
| Largest offset step (step_max) | trim code 4 | 10.50 | 11.25 | 10.13 | at most 18 | ps |
| Count offset against bisection (cal_error) | four M = 1 windows | 2.69 | 2.94 | 3.06 | at most 5 | ps |
| Same after trim, 8 mismatch samples (trim_error) | worst sample | 4.94 | | | at most 5 | ps |
| Code errors, 17 skews and a PD release (function) | | 0 | 0 | 0 | 0 | |
| Code errors, 61 skews (function_tt) | | 0 | | | 0 | |
| STOP to a settled code, 4 ps from an offset (valid_time) | | | 1.15 | | at most 2 | ns |
| Supply power at 1 MS/s (power) | every output toggling | 5.62 | | | at most 8 | uW |
| Power-down current (powerdown) | PD high, transient | | | 8.17 | at most 100 | nA |
| Smallest step, stretch (step_fast) | | | | 7.50 | at least 8 | ps |
| START-to-STOP skew at the reference taps | trim codes 0, 4, 7 | 0.02, 0.00, -0.01 | 0.01, 0.00, -0.01 | 0.04, 0.00, -0.02 | | ps |

The stretch row is not met. The rows of the model, the calibration logic and its flow have no bench yet and stand in `signoff/pending` with every part still to build.

At tt the offset search puts A0 to A7 at -29.8, -19.3, -10.3, -1.7, 6.2, 14.8, 23.1 and 33.6 ps, and the cycle counts at -32, -22, -12, -4, 6, 14, 24 and 34 ps. `make calibrate` prints both with their differences.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.8 V (1.62 to 1.98 V) and ground |
| START, STOP | in | edges to compare, high for at least 2 ns in normal mode |
| PD | in | power-down, active high, gates START, STOP and SCLK at their first stage |
| CAL | in | calibration mode, powers the reference pair and strobes the samplers from SCLK |
| REFSEL | in | 0 selects REF1, 1 selects REF2 |
| SCLK | in | calibration sample clock, M periods of oscA |
| TRIM[23:0] | in | TRIM[3k+2:3k] for arbiter k, code 4 is nominal, static |
| CODE[7:0], REF | out | sampled outputs, held until the next strobe |
| VALID | out | rises after CODE and REF have settled, the data clock of the calibration logic |

## Count file

At production test the tester drives START from oscA (period T_A) and STOP from oscB (period T_B, a little shorter), so the skew d falls by T_D = T_A - T_B every oscA cycle and its phase repeats after Q = T_B / T_D samples. With CAL high, `gigso_count` sums n_ref - n_k over one sweep of Q samples for one arbiter against the selected reference, once for the 1-to-0 events (the count) and once for the 0-to-1 events of the release race (the spacing). The tester takes many sweeps of every arbiter against REF1 and against REF2, stepping oscB's phase by T_D / 4 between groups of sweeps, and writes them into a count file. `python/gigso_trim.py` averages the sweeps of arbiter k against each reference into c_k(REF1) and c_k(REF2) and takes its offset as t_k = T_D (c_k(REF1) + c_k(REF2)) / 2, in which the offset of the reversed reference pair cancels.

A count file is UTF-8 text and every line, the last one too, ends in a newline. Anything after `#` is a comment. The header is a set of `key = value` lines in any order, followed by the column line and one line of six integers per sweep:

```
# GIGSO count file
T_A = 1000
T_B = 996
M = 7
Q = 249
corner = tt
instance = 0
sweeps = 256
arbiter refsel count spacing reversed overflow
0 0 -8 0 0 0
0 0 -8 1 0 0
...
```

| Field | Kind | Value |
|---|---|---|
| T_A | header | oscA period in ps, drives START |
| T_B | header | oscB period in ps, below T_A, drives STOP |
| M | header | SCLK divider, must share no factor with Q |
| Q | header | samples per sweep, must equal T_B / (T_A - T_B) |
| corner | header | corner name, one word |
| instance | header | macro instance, 0 or more |
| sweeps | header | number of sweep lines in the file |
| arbiter | column | 0 to 7 |
| refsel | column | 0 for REF1, 1 for REF2 |
| count | column | n_ref - n_k of the 1-to-0 events, at most Q in magnitude |
| spacing | column | n_ref - n_k of the 0-to-1 events, at most Q in magnitude |
| reversed | column | flag of `gigso_count`, 0 or 1 |
| overflow | column | flag of `gigso_count`, 0 or 1 |

Other header keys (a lot or wafer name, for example) are allowed and ignored. A file must hold all eight arbiters against both references, and a retest writes the whole file again. The `sweeps` key lets us catch a file that lost whole lines in transfer. The procedure rejects a file with a one-line message on stderr and exit code 1 when any of the following holds:

- a header key is missing, a number does not parse, a sweep line has fewer or more than six fields, the sweep total differs from `sweeps`, or the last line has no newline
- an arbiter or refsel is out of range, or the file holds no sweeps
- T_B is not below T_A, Q is not T_B / T_D, or M shares a factor with Q
- an arbiter has no sweep against REF1 or no sweep against REF2
- a sweep is flagged overflow, or flagged reversed with a spacing of more than 2 counts
- the mean spacing from A0 to A7 exceeds their mean count from A0 to A7, which is what swapped oscillators give
- t_7 - t_0 is under 35 ps

The reversed flag is ignored on a sweep whose spacing is 2 counts or less, because an arbiter within two steps of its reference can come out reversed on a good die. Swapped oscillators on a slow die need not flag any sweep, and the A0 to A7 rule catches them.

The trim target is the fitted grid. We fit one gain and one shift of the nominal grid (-31.5 + 9k ps) to the eight measured offsets by least squares, so a die whose offsets all scale with its corner still trims. A higher trim code lowers the offset by the trim step (about 2.4 ps today, given as `--step -2.4` or as eight values), and code_k = 4 + round((target_k - t_k) / step_k), with a tie going to the even code. A code outside 0 to 7 rejects the die. The offsets need not rise before trim, because about 4 % of good dies have two neighbours crossed, which the trim mends. The `after` command reads the count file of the die measured with its trim applied and rejects it unless the offsets rise strictly.

The trim table is written whole to a temporary file and then renamed, so a rejected die leaves no table and an older table is kept. For the typical die of `tests/cases/` it reads:

```
# GIGSO trim table from typical.txt
instance = 0
target = fitted
arbiter code
0 4
1 3
2 4
3 4
4 4
5 4
6 4
7 4
TRIM = 0x92491C
```

| Line | Value |
|---|---|
| instance | instance of the count file |
| target | fitted or nominal |
| arbiter code | column line, then one line per arbiter with its code (0 to 7) |
| TRIM | TRIM[23:0] in hex, TRIM[3k+2:3k] holds the code of arbiter k |

The three commands print `name = value` lines on stdout:

| Command | Prints |
|---|---|
| `python3 python/gigso_trim.py offsets FILE` | offset0_ps to offset7_ps |
| `python3 python/gigso_trim.py trim FILE --out TABLE [--step S ...] [--target fitted\|nominal]` | the offsets, grid_gain, grid_shift_ps, code0 to code7 and TRIM, and writes TABLE |
| `python3 python/gigso_trim.py after FILE` | the offsets, step_min_ps and step_max_ps of the trimmed die |

The transistor benches call `offsets_from_counts`, `fitted_grid` and `trim_codes` of the same module on simulated counts. Their short windows have no spacing, so the file rules do not apply there. The files in `tests/cases/` are written by `tests/make_cases.py` from a behavioural model of the arbiters and `gigso_count`.

## Running the checks

The project needs the `signoff` command of this machine, which judges every figure against the specification's locked limits. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the last line reads SIGNOFF OPEN.

```
make test        # unit tests, the counting-logic testbench, then signoff run signoff/gigso.toml
make calibrate   # offsets bench at tt: bisection offset, count offset and their difference per arbiter
python3 python/gigso_trim.py trim counts.txt --out trim.txt   # offsets and trim table of a tester count file
```

`.ci/run` installs what the checks use and runs `make test`. On 8 cores the whole CI took 2739 s (46 min) for commit e616a89, most of it in the trim bench's eight mismatch samples and the 1 us power-down transient.
