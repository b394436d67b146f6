# ota_fd

`ota_fd` is a fully differential folded-cascode OTA with continuous-time common-mode feedback for IHP SG13G2 at 1.2 V. An NMOS input pair on an NMOS tail mirror folds into PMOS current sources. PMOS cascodes lead from the folding nodes to the outputs, and NMOS cascodes over NMOS current sinks lead from the outputs to ground. Each NMOS cascode has a one-transistor gain booster. Each side's sink is split into a fixed part and a part driven by the CMFB amplifier. Two matched rhigh chains sense the outputs, each bridged by a cap_cmim feed-forward capacitor, and an NMOS error pair compares their midpoint with `vocm`. All bias voltages come from `ibias` through mirrors.

`victile ota --spec specs/ota_fd.toml` sizes the block by gm/ID from the tables in `tables/`, writes each group of matched devices as one of 22 sub-arrays `ota_fd_ROLE` with its GDS, SPICE, LEF and tile description, and writes the schematic `ota_fd.spice`, which instantiates every sub-array once, and the sizes and predictions in `ota_fd/sizes.toml`. The sub-arrays pass DRC, LVS and the LEF check in signoff. The assembled layout of `ota_fd` is not built yet, so the specification's rows are met on the schematic only.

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

## Bias chain and start-up

Every NMOS mirror copies the `ibias` diode. The `vbp` branch is a 20 µA copy of it, which flows through a cascode on `vocm` and a PMOS cascode on `vcp` into the `vbp` diode that every PMOS source copies. The `vcp` branch is a 10 µA copy of it into the `vcp` diode. No branch takes its current from another branch's output, so the chain has no state without current while `ibias` flows, and it needs no start-up circuit. The `startup` bench ramps the supply, `ibias` and `vocm` together from zero and finds both outputs settled at the three corners and at the four crossings. The same bench fails a copy in which the `vbp` cascode's gate is on a node that `vbp` itself raises, the bias chain of the first sizing (the test `startup_fails_a_bias_chain_that_starts_late`).

The first sizing had three start-up devices and a `vcn` branch that fed only them, since the `vbp` cascode had moved from `vcn` to `vocm`. Both were taken out, which saves 10 µA and six sub-arrays.

## Common-mode feedback

The error pair's sense side is loaded by a diode A of 4 units and by D, 2 units that copy the reference side's diode B of 6 units. C, 6 units on A's gate, carries the correction into the `vcmfb` diode, which the CMFB sinks copy. D carries a third of the sense side's current, and it carries the reference side's change with it, so a common-mode step at the error pair moves A's current (1 + 1/3) / (1 − 1/3) = 2 times as far as a plain diode load would. The loop's crossover rose with it, from 12 to 24 MHz at tt. The `vcmfb` diode and the CMFB sinks are 2.5/1 µm units, a quarter of the gate area of the 5/2 µm mirror unit, so that the `vcmfb` node stays well above the loop's crossover.

The loop was made stronger because the common-mode check of the loop benches failed the first sizing in 2 of 40 mismatch samples. The study Output common mode under mismatch traced most of the error to the `vbp` branch, whose 10 µA the PMOS sources multiply 14 times. The branch now carries 20 µA.

`loop_cm` draws an equal current from both outputs of the wired copy and prints the output common-mode shift per µA, the current that moves the common mode by 1 % of the supply, and the shift with 10 µA drawn from or fed into each output and with 20 µA drawn. The shift stays proportional to the current up to about 10 µA drawn from each output, and the CMFB sinks run out of range between 10 and 20 µA.

| figure | tt | slow | fast |
|---|---|---|---|
| `loop_cm.cm_shift_mv_per_ua` | −4.31 | −5.72 | −3.41 |
| `loop_cm.cm_range_ua` | 2.78 | 2.09 | 3.51 |
| `loop_cm.cm_sink_10ua_mv` | −43.9 | −58.2 | −34.6 |
| `loop_cm.cm_source_10ua_mv` | +43.8 | +58.3 | +34.7 |
| `loop_cm.cm_sink_20ua_mv` | −189.2 | −175.5 | −192.8 |

These were made by the `signoff sim` runs that the section Figures names. The tail-halved fault needs about 25 µA a side, past the range, and leaves the outputs railed, which the common-mode check of every loop bench fails.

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
| `cmfbsink` | nmos 2.5/1 µm | 3 each side | `ABABAB` | 15 µA each |
| `booster`, `boosterload` | nmos 5/2 µm, pmos 16/2 µm | 2 and 1 each side | `AB/BA`, `AB` | 10 µA each |
| `errortail` | nmos 5/2 µm | 6 | `AAAAAA` | 30 µA |
| `errorpair` | nmos 10/1 µm, 2 fingers | 1 each side | `AB` | 15 µA each |
| `errorload` | pmos 3/1 µm | A 4, D 2, B 6, C 6 | `CBACDCABB/BBACDCABC` | 15 µA in A and D together, in B and in C |
| `cmfbdiode` | nmos 2.5/1 µm | 3 | `AAA` | 15 µA |
| `reference` | nmos 5/2 µm | 2 | `AA` | 10 µA |
| `vbpsink` | nmos 5/2 µm | 4 | `AAAA` | 20 µA |
| `vbpcascoden`, gate on `vocm` | nmos 10/1 µm, 2 fingers | 2 | `AA` | 20 µA |
| `vbpcascode` | pmos 10/0.75 µm, 2 fingers | 4 | `AAAA` | 20 µA |
| `vbpdiode` | pmos 16/2 µm, 2 fingers | 2 | `AA` | 20 µA |
| `vcpsink` | nmos 5/2 µm | 2 | `AA` | 10 µA |
| `vcpdiode` | pmos 1.45/0.75 µm | 1 | `A` | 10 µA |
| `cmsense` | rhigh 0.5/77 µm | 7 in series each side | `AB` seven times | |
| `feedforward` | cap_cmim 10/10 µm | 1 each side | `AB` | |

One rhigh unit is 249.7 kΩ at tt, so each sense chain is 1.75 MΩ. Each feed-forward capacitor is 151.6 fF. The hand-sized design of the study Hand-sized ota_fd, which these choices follow, differs in the input pair (60 µm against the sizer's 40 µm), the error pair (20 µm against 10 µm), the PMOS cascodes (20 µm against 40 µm), the sense chains (8 units against 7), the error load and the bias chain.

The cascode of the `vbp` branch is a copy of the input pair's unit with its gate on `vocm`, so its source sits at the tail's voltage and the `vbp` sink sees the tail's own drain voltage. The tail's current moves with temperature and supply because its drain voltage is `vocm` less the input's gate-source voltage, while the reference diode's is its own gate-source voltage. With the `vbp` sink at the same drain voltage, the PMOS sources move with the tail, and the CMFB loop is left no imbalance to null. The first sizing, with that cascode on `vcn`, left the output common mode 37 mV above `vocm` at slow transistors and −40 °C and 32 mV below it at fast transistors, 125 °C and 1.08 V.

## Budgets

| branch | current at tt |
|---|---|
| PMOS sources, both sides | 140 µA (100 µA into the input pair, 40 µA into the cascode branches) |
| boosters | 20 µA |
| CMFB amplifier and its mirror into `vcmfb` | 45 µA |
| bias branches `vbp` and `vcp` | 30 µA |
| `ibias` | 10 µA |
| total from `vdd` and `ibias` | 245 µA by the sizer, against a limit of 400 µA |

The plan budgeted the slew rate at the cascode branch current, 2 · 20 µA over the load, about 28 V/µs. In simulation each output slews faster, up to 63 V/µs on one side, because the side whose input device turns off passes its whole source current. The `step` bench reads 34 to 42 V/µs between 10 % and 90 % of the differential step, since the input capacitance carries the first 11 % of the step straight through and the last part of it is linear settling. The 50 V/µs stretch row stays unmet. The output swing is limited by the NMOS cascodes' saturation voltage above the boosted sink nodes and the PMOS cascodes' below the folding nodes, and the 1 Vpp stretch row stays unmet as well. The drawn area of the 22 sub-arrays, each in its own guard ring, is about 6,900 µm² in signoff's figures, against the specification's 4,000 µm² for the whole block. The sense chains alone take 1,730 µm² in one row, so the assembled layout needs the resistors in several rows and fewer rings.

## Benches

Each bench checks what its figure assumes before it reports the figure, and prints a failing value when that does not hold. The common mode of the outputs must lie within 1 % of the run's supply of `vocm` in every loop and step bench, and in `swing` at the peak of its gain.

| bench | before its figures | failing values |
|---|---|---|
| `loop_dm` | the common mode, and the loop phase at 1 Hz within 20° of 0°; the phase margin is wrapped into (−180°, 180°] | 0 dB, 0 MHz and −180° |
| `loop_cm` | the common mode of both copies and both loops' phase at 1 Hz; the figures are those of the copy with the lesser margin | 0 dB, 0 MHz and −180° |
| `step` | the common mode, and the settled step within 2 % of the applied 0.5 V | 0 V/µs and 1000 ns |
| `swing` | the common mode at the gain peak | 0 Vpp |
| `startup` | each output against `vocm` over the whole last microsecond, within 1 % of the run's supply | `settled` = 0 |

A loop that never crosses 0 dB leaves its crossing at zero and fails its row instead of voiding the run. The tests in `tests/bench_checks.rs` run each bench on a behavioural stand-in of the block in `tests/cases/standin/`, whose one-pole loops give hand-calculated figures, and on broken copies of the stand-in and of the sized schematic.

## Figures

The figures were made by `signoff sim signoff/ota_fd.toml BENCH --schematic --corner CORNER --samples 0` on the schematic that `make` built from the committed specification. The predictions are the sizer's, printed by the same build.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| `op.idd_ua` | 243.2 | 244.8 | 245.9 | at most 400 |
| `op.vocm_err_mv` | 0.64 | 1.89 | 0.06 | |
| `startup.settled` | 1 | 1 | 1 | at least 1 |
| `startup.worst_mv` | 1.53 | 3.16 | 0.31 | |
| `loop_dm.gain_db` | 58.50 | 55.69 | 59.61 | at least 50 |
| gain predicted by the sizer (dB) | 57.60 | 54.96 | 58.64 | |
| `loop_dm.ugf_mhz` | 78.2 | 58.2 | 99.0 | at least 50 |
| UGF predicted by the sizer (MHz) | 84.5 | 62.0 | 106.3 | |
| `loop_dm.pm_deg` | 66.7 | 69.5 | 64.2 | at least 60 |
| `loop_cm.pm_held_deg` | 60.9 | 63.7 | 58.7 | |
| `loop_cm.pm_wired_deg` | 75.2 | 78.2 | 72.8 | |
| `loop_cm.pm_deg`, the lesser | 60.9 | 63.7 | 58.7 | at least 45 |
| `loop_cm.gain_db` | 63.78 | 61.03 | 64.63 | |
| `loop_cm.ugf_mhz` | 23.7 | 17.7 | 29.4 | |

The first sizing, with a plain diode load in the CMFB amplifier and its mirror on 5/2 µm units, gave 73.1°, 73.3° and 72.5° held and 93.3°, 94.2° and 92.3° wired, with a unity-gain frequency of 12.0, 9.0 and 14.8 MHz held.

In `signoff run signoff/ota_fd.toml`, which `make test` runs, the 40 mismatch samples at tt hold `loop_dm.gain_db` between 58.33 and 58.75 dB, and the largest output common-mode error of `loop_dm` among them is 8.7 mV.

The stretch rows and the benches without a row were run the same way, with 40 samples for `offset` at tt in `signoff run` and for `cmrr` and `psrr` by `signoff sim ... --samples 40` at tt.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| `offset.vos_mv`, sigma of 40 samples | 0.90 | | | at most 3, stretch |
| `swing.vout_pp_v` | 0.591 | 0.388 | 0.708 | at least 1, stretch, unmet |
| `step.slew_v_us` | 38.0 | 34.0 | 41.7 | at least 50, stretch, unmet |
| `step.settle_ns` | 15.8 | 14.9 | 15.1 | |
| `noise.vn_nv_rthz` at 1 MHz | 10.6 | 14.4 | 8.1 | |
| `noise.vn_uv`, 1 kHz to 100 MHz | 102.7 | 145.5 | 77.2 | |
| `cmrr.cmrr_db`, median of 40 samples | 69.2 | | | |
| `cmrr.cmrr_db`, least of 40 samples | 56.4 | | | |
| `psrr.psrr_db`, median of 40 samples | 89.7 | | | |

`make mc` runs the two benches of the mismatch rows with 300 samples at tt. It printed a `loop_dm.gain_db` of 58.30 to 58.75 dB (sigma 0.09 dB), a `loop_dm.pm_deg` of 66.0° to 67.2°, an output common-mode error of `loop_dm` of at most 9.3 mV, and an `offset.vos_mv` sigma of 1.00 mV, with the samples between −2.91 and 2.65 mV.

Without mismatch the schematic is symmetric, so `cmrr` and `psrr` print a floor of 160 dB below the differential path; their figures mean something only over samples. The Pelgrom estimate from the kit's mismatch coefficients gives an offset sigma of 0.95 mV, 0.88 mV of it from the input pair. The white-noise estimate 16kT / 3gm1 · (1 + gm,source/gm1 + gm,sink/gm1) gives 7.6 nV/√Hz at tt against 10.6 simulated; the model's channel noise lies above γ = 2/3, and flicker noise still adds 4 nV/√Hz at 1 MHz.

`make crossings` runs `op`, `loop_dm`, `loop_cm` and `startup` at four corner crossings outside the locked corners. It printed the figures below.

| figure | ss, −40 °C | ff, 125 °C, 1.08 V | ss, bcs, 125 °C | ff, wcs, −40 °C |
|---|---|---|---|---|
| `op.idd_ua` | 225.0 | 260.5 | 244.8 | 245.9 |
| `op.vocm_err_mv` | −0.61 | 2.77 | 1.89 | 0.06 |
| `startup.settled` | 1 | 1 | 1 | 1 |
| `loop_dm.gain_db` | 60.96 | 51.06 | 52.66 | 62.23 |
| `loop_dm.ugf_mhz` | 92.2 | 61.1 | 59.2 | 97.3 |
| `loop_dm.pm_deg` | 65.2 | 69.2 | 69.2 | 64.5 |
| `loop_cm.pm_deg` | 58.9 | 64.5 | 65.3 | 55.1 |

The least gain, 51.1 dB, comes at fast transistors, 125 °C and a 1.08 V supply, 1.1 dB above the limit, where the PMOS cascodes sit near their knee. The sizer budgets the crossing of slow transistors with bcs resistors at 125 °C at 52.13 dB, and the simulation gives 52.66 dB there. The least CMFB margin, 55.1°, comes at fast transistors, wcs resistors and −40 °C. The supply current follows the tail's current, from 225 µA at slow transistors and −40 °C to 261 µA at fast transistors and 125 °C.

## Checks of the figures

A test runs `loop_dm` at tt on the sized schematic and holds the gain within 2 dB of the sizer's prediction, and the unity-gain frequency between 0.7 and 1.05 of gm1 / 2π CL,total, with gm1 summed over the input units at the operating point. At the committed sizes it printed a gain of 58.50 dB against 57.60 dB, and a unity-gain frequency of 78.2 MHz against 92.3 MHz by hand (gm1 of 834 µS over 1.438 pF), a ratio of 0.85 that the folding node's share of gm1 explains.

On the stand-in, `loop_dm` is held within 2 % of gm / 2π C (156.0 MHz), `step` within 3 % of a slew of 2 imax / C (49.0 V/µs), and `loop_cm` within 0.01 mV per µA of rout / (1 + T) (9.90 mV per µA) within 0.01 µA of the 1.212 µA that this shift gives for 1 % of the supply, and within 0.05 mV of 99.0 mV with 10 µA drawn; `swing` is held within 0.5 % of the 0.2638 Vpp at which a tanh-limited output loses 1 dB.

## Not simulated

No figure here includes layout parasitics, since `ota_fd` has no assembled layout.
