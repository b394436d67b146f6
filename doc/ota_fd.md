# ota_fd

`ota_fd` is a fully differential folded-cascode OTA with continuous-time common-mode feedback for IHP SG13G2 at 1.2 V. An NMOS input pair on an NMOS tail mirror folds into PMOS current sources. PMOS cascodes lead from the folding nodes to the outputs, and NMOS cascodes over NMOS current sinks lead from the outputs to ground. Each NMOS cascode has a one-transistor gain booster. Each side's sink is split into a fixed part and a part driven by the CMFB amplifier. Two matched rhigh chains sense the outputs, each bridged by a cap_cmim feed-forward capacitor, and an NMOS error pair compares their midpoint with `vocm`. All bias voltages come from `ibias` through mirrors. The branches that make `vbp` and `vcn` feed each other, so the bias chain can rest with no current after the supply comes up. A start-up circuit of three devices prevents that: while `vcn` is low, a weak PMOS pull-up holds its gate node high and a kick device joins `vbp` to `vcn`, and once `vcn` is up a sense device pulls the node low and the kick device turns off.

`victile ota --spec specs/ota_fd.toml` sizes the block by gm/ID from the tables in `tables/`, writes each group of matched devices as one of 28 sub-arrays `ota_fd_ROLE` with its GDS, SPICE, LEF and tile description, and writes the schematic `ota_fd.spice`, which instantiates every sub-array once, and the sizes and predictions in `ota_fd/sizes.toml`. The sub-arrays pass DRC, LVS and the LEF check in signoff. The assembled layout of `ota_fd` is not built yet, so the specification's rows are met on the schematic only.

## Ports

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground and substrate |
| `vinp`, `vinn` | input | differential input, with its common mode equal to `vocm` |
| `voutp`, `voutn` | output | differential output, 1 pF load on each |
| `vocm` | input | output common-mode reference, 0.6 V |
| `ibias` | input | reference current sunk by the block, 10 µA |

In the block's ordinary connection, unity feedback through wires or equal resistors, the inputs sit at the output common mode. The input common mode is therefore `vocm` and nothing else. The tail mirror is sized to stay in saturation with the inputs at the lowest `vocm` at every corner, which leaves it a drain voltage of about 0.3 V at the slow corner. Every bench holds the inputs at `vocm`, and no bench places a level shift between the output and the input common mode.

## Sizing

The specification of the sizing names the unit of each matched group and the gm/ID at which one unit runs at tt. The sizer reads each unit's current at that gm/ID from the tt table. Every NMOS mirror copies the `ibias` diode and every PMOS mirror the `vbp` diode, so a device's count is its current over its unit's current. Two devices are sized by targets instead. The input pair takes the fewest units whose unity-gain frequency, predicted at every corner, reaches 60 MHz. The sense chains take the fewest rhigh units that hold 52 dB of gain at every corner, the crossing of slow transistors with bcs resistors at 125 °C among them. The feed-forward capacitor is the square MIM nearest 150 fF.

The gain is predicted as Gm · (Rout,p ‖ Rout,n ‖ Rsense), with Gm = gm1 · Rfold / (Rfold + 1/gm,pcas), Rfold = ro,in ‖ ro,source, Rout,p = ro,pcas + Rfold (1 + gm,pcas ro,pcas) and Rout,n = (1 + Abooster)(1 + gm,ncas ro,ncas)(ro,fixed ‖ ro,cmfb). Each gm and ro is read from the tables at the device's own current density, VDS and VSB at that corner. Body effect is left out, which reads the gain about 1 dB low. The unity-gain frequency is predicted as Gm / 2π CL,total, where CL,total is the 1 pF load, 50 fF of wiring, the feed-forward capacitor and the gate capacitance of the input devices. It reads about 7 % above the simulated figure.

The table lists what the sizer wrote for the committed specification. Currents are at tt.

| sub-array | unit | units | pattern | current |
|---|---|---|---|---|
| `inpair` | nmos 10/1 µm, 2 fingers | 4 each side | `ABAB/BABA`, one ring of dummies | 50 µA each |
| `tail` | nmos 5/2 µm | 20 | `AAAAAAAAAA/AAAAAAAAAA` | 100 µA |
| `source` | pmos 16/2 µm, 2 fingers | 7 each side | `AB` seven times | 70 µA each |
| `pcascode` | pmos 10/0.75 µm, 2 fingers | 4 each side | `ABAB/BABA` | 20 µA each |
| `ncascode` | nmos 5/2 µm | 4 each side | `ABAB/BABA` | 20 µA each |
| `fixedsink` | nmos 5/2 µm | 1 each side | `AB` | 5 µA each |
| `cmfbsink` | nmos 5/2 µm | 3 each side | `ABABAB` | 15 µA each |
| `booster`, `boosterload` | nmos 5/2 µm, pmos 16/2 µm | 2 and 1 each side | `AB/BA`, `AB` | 10 µA each |
| `errortail` | nmos 5/2 µm | 6 | `AAAAAA` | 30 µA |
| `errorpair` | nmos 10/1 µm, 2 fingers | 1 each side | `AB` | 15 µA each |
| `errorload` | pmos 6/1 µm, 2 fingers | 2 each of three | `ABC/CBA` | 15 µA each |
| `cmfbdiode` | nmos 5/2 µm | 3 | `AAA` | 15 µA |
| `reference` and the bias branches `vbpsink`, `vcntop`, `vcnbottom`, `vcpsink` | nmos 5/2 µm | 2 each | `AA` | 10 µA each |
| `vbpcascoden`, gate on `vocm` | nmos 10/1 µm, 2 fingers | 1 | `A` | 10 µA |
| `vbpcascode` | pmos 10/0.75 µm, 2 fingers | 2 | `AA` | 10 µA |
| `vbpdiode`, `vcnsource` | pmos 16/2 µm, 2 fingers | 1 each | `A` | 10 µA each |
| `vcpdiode` | pmos 1.45/0.75 µm | 1 | `A` | 10 µA |
| `startpull` | pmos 0.3/10 µm | 1 | `A` | about 1 µA |
| `startsense`, `startkick` | nmos 5/2 µm | 1 each | `A` | |
| `cmsense` | rhigh 0.5/77 µm | 7 in series each side | `AB` seven times | |
| `feedforward` | cap_cmim 10/10 µm | 1 each side | `AB` | |

One rhigh unit is 249.7 kΩ at tt, so each sense chain is 1.75 MΩ. Each feed-forward capacitor is 151.6 fF. The hand-sized design of the study Hand-sized ota_fd, which these choices follow, differs in the input pair (60 µm against the sizer's 40 µm), the error pair (20 µm against 10 µm), the PMOS cascodes (20 µm against 40 µm), the sense chains (8 units against 7) and the `vbp` branch.

The cascode of the `vbp` branch is a unit of the input pair with its gate on `vocm`, so its source sits at the tail's voltage and the `vbp` sink sees the tail's own drain voltage. The tail's current moves with temperature and supply because its drain voltage is `vocm` less the input's gate-source voltage, while the reference diode's is its own gate-source voltage. With the `vbp` sink at the same drain voltage, the PMOS sources move with the tail, and the CMFB loop is left no imbalance to null. The first sizing, with that cascode on `vcn`, left the output common mode 37 mV above `vocm` at slow transistors and −40 °C and 32 mV below it at fast transistors, 125 °C and 1.08 V.

## Budgets

| branch | current at tt |
|---|---|
| PMOS sources, both sides | 140 µA (100 µA into the input pair, 40 µA into the cascode branches) |
| boosters | 20 µA |
| CMFB amplifier and its mirror into `vcmfb` | 45 µA |
| bias branches `vbp`, `vcn` and `vcp` | 30 µA |
| start-up pull-up | about 1 µA, which the sizer leaves out |
| `ibias` | 10 µA |
| total from `vdd` and `ibias` | 245 µA by the sizer, against a limit of 400 µA |

The plan budgeted the slew rate at the cascode branch current, 2 · 20 µA over the load, about 28 V/µs. In simulation each output slews faster, up to 63 V/µs on one side, because the side whose input device turns off passes its whole source current. The `step` bench reads 34 to 42 V/µs between 10 % and 90 % of the differential step, since the input capacitance carries the first 11 % of the step straight through and the last part of it is linear settling. The 50 V/µs stretch row stays unmet. The output swing is limited by the NMOS cascodes' saturation voltage above the boosted sink nodes and the PMOS cascodes' below the folding nodes, and the 1 Vpp stretch row stays unmet as well. The drawn area of the 28 sub-arrays, each in its own guard ring, is about 7,100 µm² in signoff's figures, against the specification's 4,000 µm² for the whole block. The sense chains alone take 1,730 µm² in one row, so the assembled layout needs the resistors in several rows and fewer rings.

## Figures

The figures were made by `signoff sim signoff/ota_fd.toml BENCH --schematic --corner CORNER --samples 0` on the schematic that `make` built from the committed specification. The predictions are the sizer's, printed by the same build.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| `op.idd_ua` | 244.3 | 245.4 | 247.4 | at most 400 |
| `op.vocm_err_mv` | −0.8 | 0.6 | −1.3 | |
| `startup.settled` | 1 | 1 | 1 | at least 1 |
| `startup.worst_mv` | 0.8 | 0.6 | 1.3 | |
| `loop_dm.gain_db` | 58.53 | 55.72 | 59.63 | at least 50 |
| gain predicted by the sizer (dB) | 57.61 | 54.98 | 58.65 | |
| `loop_dm.ugf_mhz` | 78.2 | 58.1 | 99.0 | at least 50 |
| UGF predicted by the sizer (MHz) | 84.5 | 62.0 | 106.3 | |
| `loop_dm.pm_deg` | 66.7 | 69.5 | 64.2 | at least 60 |
| `loop_cm.gain_db` | 58.33 | 55.66 | 59.10 | |
| `loop_cm.ugf_mhz` | 12.0 | 9.0 | 14.8 | |
| `loop_cm.pm_deg` | 73.1 | 73.3 | 72.5 | at least 45 |

Over the 40 mismatch samples of `signoff run signoff/ota_fd.toml` at tt, the least `loop_dm.gain_db` is 58.31 dB, in sample 24.

The stretch rows and the benches without a row were run the same way, with 40 samples for `offset` at tt in `signoff run` and for `cmrr` and `psrr` by `signoff sim ... --samples 40` at tt.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| `offset.vos_mv`, sigma of 40 samples | 0.85 | | | at most 3, stretch |
| `swing.vout_pp_v` | 0.595 | 0.392 | 0.712 | at least 1, stretch, unmet |
| `step.slew_v_us` | 38.1 | 34.1 | 41.8 | at least 50, stretch, unmet |
| `step.settle_ns` | 16.1 | 14.8 | 15.2 | |
| `noise.vn_nv_rthz` at 1 MHz | 10.4 | 14.2 | 8.0 | |
| `noise.vn_uv`, 1 kHz to 100 MHz | 102.8 | 146.1 | 77.3 | |
| `psrr.vdd_to_cm_db` | −54.5 | −57.0 | −52.9 | |
| `cmrr.cmrr_db`, median of 40 samples | 74.9 | | | |
| `psrr.psrr_db`, median of 40 samples | 93.0 | | | |

`make mc` runs the two benches of the mismatch rows with 300 samples at tt. It printed a `loop_dm.gain_db` of 58.19 to 58.92 dB (sigma 0.15 dB), a `loop_dm.pm_deg` of 66.0° to 67.2°, and an `offset.vos_mv` sigma of 0.90 mV, with the samples between −3.02 and 2.29 mV.

Without mismatch the schematic is symmetric, so `cmrr` and `psrr` print a floor of 160 dB below the differential path; their figures mean something only over samples. The Pelgrom estimate from the kit's mismatch coefficients gives an offset sigma of 0.95 mV, 0.88 mV of it from the input pair. The white-noise estimate 16kT / 3gm1 · (1 + gm,source/gm1 + gm,sink/gm1) gives 7.6 nV/√Hz at tt against 10.4 simulated; the model's channel noise lies above γ = 2/3, and flicker noise still adds 4 nV/√Hz at 1 MHz.

`make crossings` runs the same benches at four corner crossings outside the locked corners. It printed the figures below.

| figure | ss, −40 °C | ff, 125 °C, 1.08 V | ss, bcs, 125 °C | ff, wcs, −40 °C |
|---|---|---|---|---|
| `op.idd_ua` | 226.1 | 261.2 | 245.4 | 247.4 |
| `op.vocm_err_mv` | −3.1 | 2.7 | 0.6 | −1.3 |
| `startup.settled` | 1 | 1 | 1 | 1 |
| `loop_dm.gain_db` | 60.99 | 51.08 | 52.69 | 62.26 |
| `loop_dm.ugf_mhz` | 92.1 | 61.1 | 59.2 | 97.3 |
| `loop_dm.pm_deg` | 65.2 | 69.1 | 69.2 | 64.5 |
| `loop_cm.pm_deg` | 72.8 | 73.2 | 72.4 | 70.6 |

The least gain, 51.1 dB, comes at fast transistors, 125 °C and a 1.08 V supply, 1.1 dB above the limit, where the PMOS cascodes sit near their knee. The sizer budgets the crossing of slow transistors with bcs resistors at 125 °C at 52.14 dB, and the simulation gives 52.69 dB there. The supply current follows the tail's current, from 226 µA at slow transistors and −40 °C to 261 µA at fast transistors and 125 °C.

## Checks of the figures

A test runs `loop_dm` at tt on the sized schematic and holds the gain within 2 dB of the sizer's prediction, and the unity-gain frequency between 0.7 and 1.05 of gm1 / 2π CL,total, with gm1 summed over the input units at the operating point. At the committed sizes it printed a gain of 58.53 dB against 57.61 dB, and a unity-gain frequency of 78.2 MHz against 92.3 MHz by hand (gm1 of 834 µS over 1.438 pF), a ratio of 0.85 that the folding node's share of gm1 explains.

## Not simulated

No figure here includes layout parasitics, since `ota_fd` has no assembled layout. The tail-halved fault is not planted; the study Hand-sized ota_fd found that the CMFB sinks add at most about 15 µA per side, short of the 25 µA that fault would need.
