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

RESULTS_TABLE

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

`.ci/run` installs what the checks use and runs `make test`. CI_TIME
