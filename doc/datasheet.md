# ota_fd datasheet

`ota_fd` is a fully differential folded-cascode OTA with continuous-time common-mode feedback for IHP SG13G2 at 1.2 V. An NMOS input pair folds into PMOS current sources, cascodes lead to the outputs, and two rhigh chains sense the output common mode for an NMOS error pair that compares it with `vocm`. The block is 3953 µm² as drawn. Every figure here comes from `signoff run signoff/ota_fd.toml` of commit `4c4b93f4c08f`, whose verdict was OPEN, on the netlist that Magic extracted from the layout with wire resistance and capacitance. The figures without a row of the specification come from `signoff sim` runs of the same tree. `make datasheet` wrote this file from the copies of those figures in `doc/datasheet/`.

## Ports

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground and substrate |
| `vinp`, `vinn` | input | differential input, with its common mode equal to `vocm` |
| `voutp`, `voutn` | output | differential output, 1 pF load on each |
| `vocm` | input | output common-mode reference, 0.6 V |
| `ibias` | input | reference current sunk by the block, 10 µA |

## Conditions

Every bench loads each output with 1 pF, holds `vocm` at 0.6 V and sinks 10 µA into `ibias`. The corners of the specification are given below.

| corner | transistors | supply (V) | temperature (°C) | resistors | capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical | typical |
| slow | ss | 1.2 | 125 | wcs | wcs |
| fast | ff | 1.2 | −40 | bcs | bcs |

## Specification

Each row holds at every corner on the extracted netlist. Rows with samples also hold over 40 mismatch samples at tt, whose least (or greatest, for an upper bound) and sigma are given. The margin is the distance of the worst figure from the limit, positive where the row is met.

| row | limit | tt | slow | fast | samples, worst | samples, sigma | margin | unit | status |
|---|---|---|---|---|---|---|---|---|---|
| DC differential gain | at least 50 | 59.55 | 56.90 | 60.53 | 59.19 | 0.2216 | 6.902 | dB | met |
| unity-gain frequency of the differential loop | at least 50 | 69.24 | 52.06 | 87.09 |  |  | 2.062 | MHz | met |
| differential phase margin | at least 60 | 66.50 | 69.13 | 64.33 |  |  | 4.327 | ° | met |
| CMFB loop phase margin | at least 45 | 64.53 | 65.73 | 64.27 |  |  | 19.27 | ° | met |
| supply current, including the bias reference | at most 400 | 262.6 | 264.2 | 266.5 |  |  | 133.5 | µA | met |
| layout area | at most 4000 | 3953 |  |  |  |  | 47.42 | µm² | met |
| 1 when both outputs settle to vocm within 1% of vdd, 2 us after a 1 us supply ramp | at least 1 | 1.000 | 1.000 | 1.000 |  |  | 0 |  | met |

### Stretch rows

Stretch rows are judged in the same way and gate nothing.

| row | limit | tt | slow | fast | samples, worst | samples, sigma | margin | unit | status |
|---|---|---|---|---|---|---|---|---|---|
| input offset, one sigma | at most 3 |  |  |  |  | 1.018 | 1.982 | mV | met |
| differential output swing | at least 1 | 0.5165 | 0.3459 | 0.6163 |  |  | −0.6541 | Vpp | missed |
| slew rate | at least 50 | 41.31 | 36.36 | 45.61 |  |  | −13.64 | V/µs | missed |

## Figures without a row

These figures are measured by the benches but bound by no row. The samples are the same 40 mismatch samples at tt. Without mismatch the netlist is symmetric, so the rejection figures mean something only over the samples.

| figure | bench | tt | slow | fast | 40 samples at tt | unit |
|---|---|---|---|---|---|---|
| common-mode rejection at 1 kHz | `cmrr.cmrr_db` |  |  |  | least 51.77, median 64.73 | dB |
| supply rejection to the differential output at 1 kHz | `psrr.psrr_db` |  |  |  | least 76.85, median 88.59 | dB |
| supply to output common mode at 1 kHz | `psrr.vdd_to_cm_db` |  |  |  | greatest −53.58, median −58.33 | dB |
| input-referred noise at 1 MHz | `noise.vn_nv_rthz` | 12.51 | 17.00 | 9.658 |  | nV/√Hz |
| input-referred noise, 1 kHz to 100 MHz | `noise.vn_uv` | 114.2 | 159.8 | 86.46 |  | µV rms |
| settling of the 0.5 V step to 1 % | `step.settle_ns` | 17.38 | 18.91 | 16.03 |  | ns |
| output common-mode error | `loop_dm.cm_err_mv` | 1.341 | 1.477 | 1.222 | greatest 7.240, median 1.592 | mV |
| CMFB loop unity-gain frequency | `loop_cm.ugf_mhz` | 30.35 | 23.71 | 36.20 |  | MHz |
| CMFB correction range, either way | `loop_cm.cm_range_ua` | 5.951 | 4.459 | 7.591 |  | µA |

## Plots

![loop_dm](datasheet/loop_dm.png)

Differential loop gain and phase on the extracted netlist at tt, slow and fast.

![loop_cm](datasheet/loop_cm.png)

CMFB loop gain and phase on the extracted netlist at tt, slow and fast, in the connection whose margin is the lesser at tt.

![step](datasheet/step.png)

Differential output for a 0.5 V differential step in unity feedback, extracted netlist.

![noise](datasheet/noise.png)

Input-referred noise spectrum on the extracted netlist.

![layout](ota_fd.png)

The layout of `ota_fd`.

## Run

| item | value |
|---|---|
| run folder | `build/signoff/ota_fd` |
| command | `signoff run signoff/ota_fd.toml` |
| commit | `4c4b93f4c08f` |
| verdict | OPEN |
| signoff version | 1.6c |
| extractor | Magic |
| signoff sim run | `build/signoff/ota_fd.sim.cmrr` |
| signoff sim run | `build/signoff/ota_fd.sim.psrr` |
| signoff sim run | `build/signoff/ota_fd.sim.noise` |
