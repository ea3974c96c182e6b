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

## Running the checks

The project needs the `signoff` command of this machine, which judges every figure against the specification's locked limits. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the last line reads SIGNOFF OPEN.

```
make test        # unit tests, the counting-logic testbench, then signoff run signoff/gigso.toml
make calibrate   # offsets bench at tt: bisection offset, count offset and their difference per arbiter
```

`.ci/run` installs what the checks use and runs `make test`. On 8 cores the whole CI took 2739 s (46 min) for commit e616a89, most of it in the trim bench's eight mismatch samples and the 1 us power-down transient.
