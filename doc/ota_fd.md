# ota_fd

`ota_fd` is a fully differential folded-cascode OTA with continuous-time common-mode feedback for IHP SG13G2 at 1.2 V. An NMOS input pair on an NMOS tail mirror folds into PMOS current sources. PMOS cascodes lead from the folding nodes to the outputs, and NMOS cascodes over NMOS current sinks lead from the outputs to ground. Each NMOS cascode has a one-transistor gain booster. Each side's sink is split into a fixed part and a part driven by the CMFB amplifier. Two matched rhigh chains sense the outputs, each bridged by a cap_cmim feed-forward capacitor, and an NMOS error pair compares their midpoint with `vocm`. All bias voltages come from `ibias` through mirrors.

`victile ota --spec specs/ota_fd.toml` sizes the block by gm/ID from the tables in `tables/`, writes the devices as nine tiles `ota_fd_NAME`, each with its GDS, SPICE, CDL, LEF and tile description, assembles them into `ota_fd` with its GDS, schematic `ota_fd.spice`, CDL view and LEF, and writes the assembly description `ota_fd.assembly.toml` and the sizes and predictions in `ota_fd/sizes.toml`. Five of the tiles are the row tiles of the floorplan, each holding several roles of one unit as groups, and the feed-forward capacitors are drawn over the sense chains. The tiles and the block pass DRC, LVS and the LEF check in signoff, and every binding row of the specification is met on the block's netlist extracted with wire resistance and capacitance. The datasheet, `doc/datasheet.md`, gives the figures of one signoff run as `make datasheet` writes them.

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

Every NMOS mirror copies the `ibias` diode. The `vbp` branch is a 20 µA copy of it, which flows through a cascode on `vocm` and a PMOS cascode on `vcp` into the `vbp` diode that every PMOS source copies. The `vcp` branch is a 10 µA copy of it into the `vcp` diode. No branch takes its current from another branch's output, so the chain has no state without current while `ibias` flows, and it needs no start-up circuit. The `startup` bench ramps the supply, `ibias` and `vocm` together from zero and finds both outputs settled at the three corners and at the four crossings. The bench failed a copy in which the `vbp` cascode's gate is on a node that `vbp` itself raises, the bias chain of the first sizing, while the mirrors were 5/2 µm and 16/2 µm units. Built from the 2.5/1 µm and 8/1 µm units, that copy draws 301 µA against the sized block's 264 µA half a microsecond after the ramp at tt and settles at all three corners, so the test that held it failing, `startup_fails_a_bias_chain_that_starts_late`, is kept as a listed miss and does not run.

The first sizing had three start-up devices and a `vcn` branch that fed only them, since the `vbp` cascode had moved from `vcn` to `vocm`. Both were taken out, which saves 10 µA and six sub-arrays.

## Common-mode feedback

The error pair carries 60 µA. Its sense side is loaded by a diode A of 4 units and by D, 8 units that copy the reference side's diode B of 12 units. C, 6 units on A's gate, carries the correction into the `vcmfb` diode, which the CMFB sinks copy. D carries two thirds of the sense side's current, and it carries the reference side's change with it, so a common-mode step at the error pair moves A's current (1 + 2/3) / (1 − 2/3) = 5 times as far as a plain diode load would. The load's units are 1.5/0.5 µm, so that A's node stays well above the loop's crossover. In a trial sizing with a load of A 4, D 4 and B 8 units, the CMFB margin at fast transistors was 49.4° on 3/1 µm units and 67.8° on 1.5/0.5 µm units. The `vcmfb` diode and the CMFB sinks are 2.5/1 µm units, which keeps the `vcmfb` node fast.

The loop was made stronger twice, each time because the common-mode check of the loop benches failed samples. The first sizing failed it in 2 of 40 mismatch samples, and the study Output common mode under mismatch traced most of the error to the `vbp` branch, whose current the PMOS sources multiply 14 times. The branch was raised to 20 µA and D was given a third of the sense side. The 2.5/1 µm mirror units have a quarter of the gate area of the 5/2 µm units before them and twice their threshold sigma, and with them that load failed the check in 2 of 40 samples again, at up to 13.6 mV. A load with D at three fifths of a 50 µA pair still failed 1 of 300 samples in `make mc`, at 12.5 mV, while the present load's largest error over 300 samples is 9.1 mV on the sub-arrays' schematic and 9.8 mV on the tiles'.

`loop_cm` draws an equal current from both outputs of the wired copy and prints the output common-mode shift per µA, the current that moves the common mode by 1 % of the supply, and the shift with 10 µA drawn from or fed into each output and with 20 µA drawn. The shift stays proportional to the current up to about 10 µA drawn from each output, and the CMFB sinks run out of range between 10 and 20 µA.

| figure | tt | slow | fast |
|---|---|---|---|
| `loop_cm.cm_shift_mv_per_ua` | −1.98 | −2.66 | −1.55 |
| `loop_cm.cm_range_ua` | 6.00 | 4.48 | 7.66 |
| `loop_cm.cm_sink_10ua_mv` | −20.3 | −27.4 | −15.8 |
| `loop_cm.cm_source_10ua_mv` | +19.6 | +26.3 | +15.4 |
| `loop_cm.cm_sink_20ua_mv` | −181.8 | −166.3 | −188.4 |

These were made by the `signoff sim` runs that the section Figures names. The tail-halved fault needs about 25 µA a side, past the range, and leaves the outputs railed, which the common-mode check of every loop bench fails.

## Sizing

The specification of the sizing names the unit of each matched group and the gm/ID at which one unit runs at tt. The NMOS mirror unit is 2.5/1 µm and the PMOS mirror unit 8/1 µm with two fingers. The sizer reads each unit's current at its gm/ID from the tt table. Every NMOS mirror copies the `ibias` diode and every PMOS mirror the `vbp` diode, so a device's count is its current over its unit's current. Two devices are sized by targets instead. The input pair takes the fewest units whose unity-gain frequency, predicted at every corner, reaches 60 MHz. The sense chains take the fewest rhigh units that hold 51 dB of gain, the specification's limit with 1 dB to spare, at every corner. The corners are the three locked ones and the two crossings that gave the least gain, slow transistors with bcs resistors at 125 °C and fast transistors with bcs resistors at 125 °C with a 1.08 V supply. The low-supply crossing takes its resistors from the fast corner, as its transistors. The sizer reads that crossing from the `mos_ff` tables at 125 °C. The feed-forward capacitor is the square MIM nearest 75 fF.

The gain is predicted as Gm · (Rout,p ‖ Rout,n ‖ Rsense), with Gm = gm1 · Rfold / (Rfold + 1/gm,pcas), Rfold = ro,in ‖ ro,source, Rout,p = ro,pcas + Rfold (1 + gm,pcas ro,pcas) and Rout,n = (1 + Abooster)(1 + gm,ncas ro,ncas)(ro,fixed ‖ ro,cmfb). Each gm and ro is read from the tables at the device's own current density, VDS and VSB at that corner. The source of each cascode moves with the signal while its body sits on a rail, so gm,pcas and gm,ncas include the device's gmb, which the tables give as gmb/gm. The unity-gain frequency is predicted as Gm / 2π CL,total, where CL,total is the 1 pF load, 50 fF of wiring, the feed-forward capacitor and the gate capacitance of the input devices. It reads about 7 % above the simulated figure.

The drain-source voltages of the stack are the specification's headroom at 1.2 V, except at the PMOS sources and cascodes. The folding nodes sit below `vdd` by the `vcp` diode's source-gate voltage less the PMOS cascodes', whatever the supply, so the sizer reads both source-gate voltages from each corner's table and takes their difference as the sources' drain voltage, and the rest of the supply down to `vocm` as the cascodes'. This gives the sources 0.239 V at tt, 0.283 V at slow and at the crossing with bcs resistors, 0.208 V at fast and 0.273 V at the low-supply crossing, where the cascodes are left 0.207 V. At the low-supply crossing the sizer also takes the supply's drop of 0.12 V from the input devices. The predicted gain lies 0.24 to 0.42 dB below the simulated one at the three corners, 0.12 dB below it at the crossing of slow transistors with bcs resistors and 0.10 dB above it at the low-supply crossing, which decides the sense chains. There the sizer predicts 51.11 dB for 19 units of 45.7 µm a side, and the schematic gives 51.01 dB, 1.01 dB above the specification's limit. The sizer before took the headroom's 0.3 V for the sources at every corner, which read the low-supply crossing 1.0 dB low and asked for 12 units of 77 µm a side, where 9 held 51.2 dB in simulation.

The table lists what the sizer wrote for the committed specification. Currents are at tt.

| role | tile | unit | units | kind | current |
|---|---|---|---|---|---|
| `inpair` | `ninput` | nmos 10/1 µm, 2 fingers | 3 each side | interdigitated | 50 µA each |
| `errorpair` | `ninput` | nmos 10/1 µm, 2 fingers | 2 each side | common-centroid | 30 µA each |
| `reference` | `nbias` | nmos 2.5/1 µm | 2 | single | 10 µA |
| `tail` | `nbias` | nmos 2.5/1 µm | 20 | single | 100 µA |
| `errortail` | `nbias` | nmos 2.5/1 µm | 12 | single | 60 µA |
| `vbpsink` | `nbias` | nmos 2.5/1 µm | 4 | single | 20 µA |
| `vcpsink` | `nbias` | nmos 2.5/1 µm | 2 | single | 10 µA |
| `fixedsink` | `nbias` | nmos 2.5/1 µm | 1 each side | interdigitated | 5 µA each |
| `ncascode` | `nsink` | nmos 2.5/1 µm | 4 each side | common-centroid | 20 µA each |
| `cmfbsink` | `nsink` | nmos 2.5/1 µm | 3 each side | interdigitated | 15 µA each |
| `cmfbdiode` | `nsink` | nmos 2.5/1 µm | 3 | single | 15 µA |
| `booster` | `nsink` | nmos 2.5/1 µm | 2 each side | common-centroid | 10 µA each |
| `source` | `psource` | pmos 8/1 µm, 2 fingers | 7 each side | interdigitated | 70 µA each |
| `boosterload` | `psource` | pmos 8/1 µm, 2 fingers | 1 each side | interdigitated | 10 µA each |
| `vbpdiode` | `psource` | pmos 8/1 µm, 2 fingers | 2 | single | 20 µA |
| `pcascode` | `pcascode` | pmos 10/0.75 µm, 2 fingers | 4 each side | common-centroid | 20 µA each |
| `vbpcascode` | `pcascode` | pmos 10/0.75 µm, 2 fingers | 4 | single | 20 µA |
| `errorload` | `errorload` | pmos 1.5/0.5 µm | A 4, D 8, B 12, C 6 | common-centroid | 30 µA in A and D together and in B, 15 µA in C |
| `vbpcascoden`, gate on `vocm` | `vbpcascoden` | nmos 12/1 µm, 2 fingers | 1 | | 20 µA |
| `vcpdiode` | `vcpdiode` | pmos 1.45/0.75 µm | 1 | | 10 µA |
| `cmsense` | `cmsense` | rhigh 0.5/45.7 µm | 19 in series each side | interdigitated | |
| `feedforward` | `cmsense`, over the chains' bodies | cap_cmim 7/7 µm | 1 each side | | |

One rhigh unit is 148.3 kΩ at tt, so each sense chain is 2.82 MΩ. The unit is 45.7 µm long, so that the sense chains' tile is no taller than the rows beside it in the floorplan. Each feed-forward capacitor is 74.6 fF. It is kept small because the sense midpoint follows the outputs' common mode with a time constant of about one chain's resistance times the capacitor. With 151.6 fF and chains of 11 units, the `startup` bench found the outputs 12.6 mV from `vocm` at slow transistors and −40 °C and 23.5 mV at fast transistors, wcs resistors and −40 °C, past the 12 mV it allows. The hand-sized design of the study Hand-sized ota_fd, which these choices follow, differs in the input pair (60 µm against the sizer's 30 µm), the PMOS cascodes (20 µm against 40 µm), the sense chains (8 units of 77 µm against 19 of 45.7 µm), the error load and the bias chain.

The cascode of the `vbp` branch is the input pair's unit with its gate on `vocm`, widened to 12 µm so that it carries the branch's 20 µA at the input units' current density. Its source then sits at the tail's voltage, and the `vbp` sink sees the tail's own drain voltage. In a trial sizing with a 50 µA error pair, one plain input unit, at 20 % more current density than the input pair, left the output common mode 3.3 mV from `vocm` at tt, against 2.1 mV with the widened unit. The tail's current moves with temperature and supply because its drain voltage is `vocm` less the input's gate-source voltage, while the reference diode's is its own gate-source voltage. With the `vbp` sink at the same drain voltage, the PMOS sources move with the tail, and the CMFB loop is left no imbalance to null. The first sizing, with that cascode on `vcn`, left the output common mode 37 mV above `vocm` at slow transistors and −40 °C and 32 mV below it at fast transistors, 125 °C and 1.08 V.

## Tiles

A row tile holds the roles of one unit as groups, in one row or two, with one dummy at each row end. A pair of an even count stands in ABBA blocks and is common-centroid, a pair of an odd count stands in AB blocks and is interdigitated, and a role of one label is a single bank. Each block stays in one row, the longest blocks are placed first, each into the shorter row, and along each row every role's blocks are spread in proportion to their number. Every mirror bank of `ibias` therefore stands in one tile with the reference diode, and every mirror of `vbp` with the `vbp` branch's top device. Labels of different groups that share a net of the OTA share its bus, and the source and drain nets run on Metal2 over the devices where the unit has a lane for them. The two rows of `nbias` and of `psource` face each other with their gates and share one channel of buses between them. The rows of `errorload` keep a channel each, since its columns put the two gate nets in both orders. The dummies at the row ends are tied to the ring by Metal1 and need no bus. The error load is one common-centroid group of four labels. The sense chains end on nets of their own in their tile, `sense_p` and `sense_n`, which the schematic joins at `cmsense`, because the own centroid check follows each chain through its bodies. The sense chains' row has a dummy at each end as well. The two feed-forward MIMs stand one above the other over the chains' bodies, each across its own chain, with the Metal5 bottom plate's tab and the TopMetal1 top plate's island over the risers of the chain's two ends.

| tile | unit | rows | pattern | size | area |
|---|---|---|---|---|---|
| `nbias` | nmos 2.5/1 µm | 2 | `BCBDCBEBCBFGBCBDBCBCB/BCABDBCBCBEBCBADBCBCB` | 44.87 µm × 8.62 µm | 386.8 µm² |
| `nsink` | nmos 2.5/1 µm | 1 | `CDEABBAFGGFCDEABBACDE` | 44.87 µm × 6.89 µm | 309.2 µm² |
| `ninput` | nmos 10/1 µm, 2 fingers | 1 | `ABCDDCABAB` | 40.64 µm × 8.92 µm | 362.5 µm² |
| `psource` | pmos 8/1 µm, 2 fingers | 2 | `ABEABABAB/ABCDABEAB` | 37.65 µm × 11.43 µm | 430.3 µm² |
| `pcascode` | pmos 10/0.75 µm, 2 fingers | 1 | `CABBACCABBAC` | 40.46 µm × 7.79 µm | 315.2 µm² |
| `errorload` | pmos 1.5/0.5 µm | 2 | `BDCABDBCBDABCDB/BDCBADBCBDBACDB` | 22.53 µm × 7.84 µm | 176.6 µm² |
| `vbpcascoden` | nmos 12/1 µm, 2 fingers | 1 | `A` | 4.67 µm × 8.51 µm | 39.7 µm² |
| `vcpdiode` | pmos 1.45/0.75 µm | 1 | `A` | 3.32 µm × 4.24 µm | 14.1 µm² |
| `cmsense`, with the feed-forward MIMs | rhigh 0.5/45.7 µm | 1 | `AB` 19 times | 29.22 µm × 52.48 µm | 1,533.5 µm² |

The letters of each row tile follow its groups in the order of the roles table, and the dummies at the row ends are not shown. The nine tiles take 3,567.9 µm², each in its own ring, in the goal figure `tiles_area_um2` of `signoff run signoff/ota_fd.toml`, which `make test` prints. Their slots, dummies included, take 2,573.9 µm² of it, and the sense chains' 38 units alone 1,212.4 µm². The 22 sub-arrays before the row tiles took 5,208 µm² in signoff's area figures on commit a59b429. The plan's table is set against the tiles below.

| block of the plan | plan | tiles | drawn |
|---|---|---|---|
| sense resistors with ring, MIMs above | 1,100 µm² | `cmsense` | 1,534 µm² |
| input pair with dummies and ring | 300 µm² | `ninput`, which holds the error pair too | 363 µm² |
| sources, cascodes, sinks, tail, CMFB amplifier, bias | 1,000 µm² | the other seven | 1,672 µm² |
| routing and spacing | 600 µm² | the top cell, not built | |

The tiles are 568 µm² over the 3,000 µm² of the plan. The sense chains are 2.82 MΩ a side, where the plan took 2 MΩ, because the sizer holds 51 dB at the low-supply crossing with bcs resistors, and their units take 1,212 µm² before their ring. The slots of the seven other tiles take 1,076 µm², more than the plan's 1,000 µm² for their block before any ring or bus, and the rings and buses of all nine take 994 µm². Each ring is 0.3 µm wide. A MOS tile's ring stands 0.3 µm from its slots and buses, and the sense chains' 0.5 µm.

## Layout

`ota_fd` is assembled from the nine tiles by the router that the README describes under Assembly. The sense chains' tile stands on the left, and the other tiles in rows on its right, the NMOS rows at the bottom and the PMOS rows, whose NWells merge, at the top. Each tile keeps its own ring.

| tile | lower-left corner | size |
|---|---|---|
| `cmsense` | (0.00, 0.00) µm | 29.22 µm × 52.48 µm |
| `nbias` | (29.57, 0.00) µm | 44.87 µm × 8.62 µm |
| `nsink` | (29.57, 8.97) µm | 44.87 µm × 6.89 µm |
| `ninput` | (29.57, 16.21) µm | 40.64 µm × 8.92 µm |
| `vbpcascoden` | (70.56, 16.21) µm | 4.67 µm × 8.51 µm |
| `errorload` | (29.57, 25.48) µm | 22.53 µm × 7.84 µm |
| `vcpdiode` | (52.10, 25.48) µm | 3.32 µm × 4.24 µm |
| `pcascode` | (29.57, 33.32) µm | 40.46 µm × 7.79 µm |
| `psource` | (29.57, 41.11) µm | 37.65 µm × 11.43 µm |

The block is 75.23 µm × 52.54 µm, 3,952.6 µm² in signoff's figure `ota_fd.area_um2`, under the specification's 4,000 µm² and 352.6 µm² over the layout's budget of 3,600 µm². The tiles take 3,567.9 µm² of it, and the gaps between them and the space that the rows leave free 385 µm², where the plan set 600 µm² aside for routing and spacing. The routing runs over the tiles. The top cell holds 57 Metal4 wires on their lines, 24 Metal5 trunks, 20 Metal3 lengthenings of risers and a via stack on each ring. The picture below was made by `make picture`, which draws `build/ota_fd.gds` with `doc/picture.py`.

![ota_fd as assembled](ota_fd.png)

Two parts of the plan are not built. The rows do not share ring sides, so the own ring check judges each tile's ring and not the merged frames of `ota_fd`. The floorplan is not mirror-symmetric, and the differential nets are not routed as mirror pairs. The extracted netlist gives `voutp` 55.8 fF of wiring capacitance and `voutn` 80.0 fF, and `foldp` 88.6 fF and `foldn` 99.2 fF, summed over its capacitors; both items stand in `signoff/pending` under `unbuilt:layout:ota_fd`.

## Budgets

| branch | current at tt |
|---|---|
| PMOS sources, both sides | 140 µA (100 µA into the input pair, 40 µA into the cascode branches) |
| boosters | 20 µA |
| CMFB amplifier and its mirror into `vcmfb` | 75 µA |
| bias branches `vbp` and `vcp` | 30 µA |
| `ibias` | 10 µA |
| total from `vdd` and `ibias` | 275 µA by the sizer, against a limit of 400 µA |

The simulated supply current lies about 11 µA below the sizer's figure, because the 2.5/1 µm mirror units at their drain voltage of about 0.26 V carry some 5 % less than the reference diode at its own gate-source voltage.

The plan budgeted the slew rate at the cascode branch current, 2 · 20 µA over the load, about 28 V/µs. In simulation each output slews faster, up to 63 V/µs on one side, because the side whose input device turns off passes its whole source current. The `step` bench reads 36 to 47 V/µs between 10 % and 90 % of the differential step, since the input capacitance carries the first 11 % of the step straight through and the last part of it is linear settling. The 50 V/µs stretch row stays unmet. The output swing is limited by the NMOS cascodes' saturation voltage above the boosted sink nodes and the PMOS cascodes' below the folding nodes, and the 1 Vpp stretch row stays unmet as well.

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

The runs of this section were made on the build of commit 4c4b93f. The schematic's figures were made by `signoff sim signoff/ota_fd.toml BENCH --schematic --corner CORNER --samples 0` on the schematic that `make` built from the committed specification, and the extracted ones by the same command without `--schematic`, on the netlist that signoff extracts from `build/ota_fd.gds` with wire resistance and capacitance. That netlist, `build/signoff/ota_fd/netlists/ota_fd.spice`, is headed as extracted by Magic, and signoff's report gives it 1,189 fF and 2,408 resistors of wiring. `signoff run signoff/ota_fd.toml` in `make test` judges the rows on the same extracted netlist. The predictions are the sizer's, printed by the same build.

| figure | tt | tt, extracted | slow | slow, extracted | fast | fast, extracted | limit |
|---|---|---|---|---|---|---|---|
| `op.idd_ua` | 263.9 | 262.6 | 265.2 | 264.2 | 268.0 | 266.5 | at most 400 |
| `op.vocm_err_mv` | −1.64 | −1.34 | −1.84 | −1.48 | −1.49 | −1.22 | |
| `startup.settled` | 1 | 1 | 1 | 1 | 1 | 1 | at least 1 |
| `startup.worst_mv` | 1.64 | 1.34 | 1.83 | 1.46 | 1.49 | 1.23 | |
| `loop_dm.gain_db` | 59.71 | 59.55 | 57.07 | 56.90 | 60.69 | 60.53 | at least 50 |
| gain predicted by the sizer (dB) | 59.29 | | 56.83 | | 60.27 | | |
| `loop_dm.ugf_mhz` | 78.3 | 69.2 | 58.6 | 52.1 | 98.8 | 87.1 | at least 50 |
| UGF predicted by the sizer (MHz) | 83.0 | | 62.1 | | 103.7 | | |
| `loop_dm.pm_deg` | 69.8 | 66.5 | 72.4 | 69.1 | 67.6 | 64.3 | at least 60 |
| `loop_cm.pm_held_deg` | 69.9 | 64.5 | 71.1 | 65.7 | 69.5 | 64.3 | |
| `loop_cm.pm_wired_deg` | 77.4 | 71.1 | 79.1 | 73.0 | 76.9 | 70.4 | |
| `loop_cm.pm_deg`, the lesser | 69.9 | 64.5 | 71.1 | 65.7 | 69.5 | 64.3 | at least 45 |
| `loop_cm.gain_db` | 68.66 | 50.02 | 66.24 | 51.65 | 69.36 | 48.36 | |
| `loop_cm.ugf_mhz` | 36.6 | 30.3 | 28.5 | 23.7 | 43.8 | 36.2 | |
| `step.slew_v_us` | 42.8 | 41.3 | 36.5 | 36.4 | 47.3 | 45.6 | at least 50, stretch, unmet |
| `step.settle_ns` | 12.7 | 17.4 | 14.2 | 18.9 | 11.6 | 16.0 | |
| `swing.vout_pp_v` | 0.526 | 0.517 | 0.355 | 0.346 | 0.625 | 0.616 | at least 1, stretch, unmet |
| `noise.vn_nv_rthz` at 1 MHz | 12.4 | 12.5 | 16.9 | 17.0 | 9.6 | 9.7 | |
| `noise.vn_uv`, 1 kHz to 100 MHz | 110.1 | 114.2 | 152.4 | 159.8 | 83.8 | 86.5 | |

Extraction moves five figures by more than 1 dB, 5 % or 2°. Each was traced at tt by running signoff's extracted deck again with some of the netlist's wiring capacitors taken out; these runs are not part of `make test`.

| figure | extracted | no wiring capacitor | none on the folding nodes | none on the outputs | none on the CMFB nets |
|---|---|---|---|---|---|
| `loop_dm.ugf_mhz` | 69.2 | 78.4 | 72.1 | 73.9 | |
| `loop_dm.pm_deg` | 66.5 | 70.7 | 72.1 | 65.6 | |
| `loop_cm.pm_held_deg` | 64.5 | 71.0 | | | 71.3 |
| `loop_cm.ugf_mhz` | 30.3 | 37.4 | | | 37.0 |
| `loop_cm.gain_db` | 50.02 | 50.02 | | | 50.02 |
| `step.settle_ns` | 17.4 | 13.1 | | | |

The CMFB nets are `vcmfb`, `sinkp`, `sinkn`, `error_sense`, `error_reference` and `cmsense`. The differential loop loses its unity-gain frequency to the wiring of the outputs and of the folding nodes, about 5 MHz and 3 MHz of it, and its phase margin to that of the folding nodes, whose pole the PMOS cascodes set. The settling time follows the loop. The CMFB loop loses about 7° of phase margin to the wiring of its own nets, which run from the error load's row and the input row across the block to the sinks' row. Its held gain falls by 19 dB with or without the wiring capacitors, so wire resistance moves it: the bench measures the loop as the ratio of two driving-point impedances at its probe on `vcmfb`, and in the extracted netlist that piece of `vcmfb` stands 38 to 51 Ω of wire from the nine gates it drives, computed from the netlist's wire resistors alone, which limits the ratio at low frequency. The held gain is no row of the specification. The layout does nothing about these yet. The unity-gain frequency keeps 2.1 MHz over its limit at slow, and the CMFB loop 19.3° of phase margin over its limit at fast.

In `signoff run signoff/ota_fd.toml`, which `make test` runs, the 40 mismatch samples at tt on the extracted netlist hold `loop_dm.gain_db` between 59.19 and 60.11 dB. `signoff sim signoff/ota_fd.toml loop_dm --corner tt --samples 40` runs the same samples, and the largest output common-mode error of `loop_dm` among them is 7.2 mV, against a bound of 12 mV; on the schematic it is 6.1 mV.

The benches without a row were run the same way, with 40 samples for `offset`, `cmrr` and `psrr` at tt.

| figure | schematic | extracted | limit |
|---|---|---|---|
| `offset.vos_mv`, sigma of 40 samples | 1.74 | 1.02 | at most 3, stretch |
| `cmrr.cmrr_db`, median of 40 samples | 62.3 | 64.7 | |
| `cmrr.cmrr_db`, least of 40 samples | 53.7 | 51.8 | |
| `psrr.psrr_db`, median of 40 samples | 87.1 | 88.6 | |

The 40 offset samples lie between −4.37 and 2.43 mV on the schematic and between −1.75 and 2.28 mV on the extracted netlist. The extracted netlist numbers its devices in another order, so each sample's mismatch draws can fall on other devices than in the schematic.

`make mc` runs the two benches of the mismatch rows with 300 samples at tt on the schematic. It printed a `loop_dm.gain_db` of 59.25 to 60.31 dB (sigma 0.21 dB), a `loop_dm.pm_deg` of 68.3° to 70.8°, an output common-mode error of `loop_dm` of at most 9.8 mV, and an `offset.vos_mv` sigma of 1.37 mV, with the samples between −4.37 and 3.82 mV.

Without mismatch the schematic is symmetric, so `cmrr` and `psrr` print a floor of 160 dB below the differential path; their figures mean something only over samples. The Pelgrom estimate from the kit's mismatch coefficients, with each group's error referred to the input by its gm at the operating point, gives an offset sigma of 1.26 mV, of which the input pair gives 1.01 mV, the CMFB sinks 0.56 mV, the PMOS sources 0.39 mV and the fixed sinks 0.34 mV. The white-noise estimate 16kT / 3gm1 · (1 + gm,source/gm1 + gm,sink/gm1) gives 8.3 nV/√Hz at tt against 12.4 simulated. The model's channel noise lies above γ = 2/3, and flicker noise adds to it at 1 MHz by an amount that was not measured at this sizing.

`make crossings` runs `op`, `loop_dm`, `loop_cm` and `startup` on the schematic at four corner crossings outside the locked corners, with the resistors and capacitors that the study Corner crossings names for each. It printed the figures below and met every row that it judges.

| figure | ss, typical resistors and capacitors, −40 °C | ff, bcs resistors and capacitors, 125 °C, 1.08 V | ss, bcs resistors and capacitors, 125 °C | ff, wcs resistors and capacitors, −40 °C |
|---|---|---|---|---|
| `op.idd_ua` | 239.5 | 288.0 | 265.2 | 268.0 |
| `op.vocm_err_mv` | −1.96 | −1.08 | −1.84 | −1.48 |
| `startup.settled` | 1 | 1 | 1 | 1 |
| `startup.worst_mv` | 1.95 | 1.08 | 1.84 | 3.96 |
| `loop_dm.gain_db` | 61.80 | 51.01 | 54.52 | 62.71 |
| gain predicted by the sizer (dB) | | 51.11 | 54.40 | |
| `loop_dm.ugf_mhz` | 90.7 | 62.6 | 59.2 | 97.8 |
| `loop_dm.pm_deg` | 68.6 | 72.1 | 72.3 | 67.7 |
| `loop_cm.pm_deg` | 68.2 | 77.0 | 76.7 | 65.5 |

The least gain, 51.01 dB, comes at fast transistors with bcs resistors and capacitors, 125 °C and a 1.08 V supply, 1.01 dB above the limit, where the PMOS cascodes sit near their knee and the bcs sense chains load the outputs. On the extracted netlist `signoff sim doc/study/crossings/crossings.toml loop_dm --corner ff_hot_low --samples 0` gives 50.64 dB there, a unity-gain frequency of 55.6 MHz and a phase margin of 69.1°. The sizer budgets both this crossing and that of slow transistors with bcs resistors at 125 °C. The least CMFB margin, 65.5°, comes at fast transistors, wcs resistors and −40 °C, where the longest time constant of the sense chains also leaves start-up 3.96 mV from `vocm`. The supply current follows the tail's current, from 239 µA at slow transistors and −40 °C to 288 µA at fast transistors and 125 °C. The other crossings were not run on the extracted netlist.

## Checks of the figures

A test runs `loop_dm` at tt on the sized schematic and holds the gain within 2 dB of the sizer's prediction, and the unity-gain frequency between 0.7 and 1.05 of gm1 / 2π CL,total, with gm1 summed over the input units at the operating point. At the committed sizes it printed a gain of 59.71 dB against 59.29 dB, and a unity-gain frequency of 78.3 MHz against 89.8 MHz by hand (gm1 of 742 µS over 1.315 pF), a ratio of 0.87 that the folding node's share of gm1 explains. The same run reads the folding nodes and holds the PMOS sources' drain voltage within 20 mV of the sizer's; it printed 0.2432 V against 0.2386 V.

On the stand-in, `loop_dm` is held within 2 % of gm / 2π C (156.0 MHz), `step` within 3 % of a slew of 2 imax / C (49.0 V/µs), and `loop_cm` within 0.01 mV per µA of rout / (1 + T) (9.90 mV per µA) within 0.01 µA of the 1.212 µA that this shift gives for 1 % of the supply, and within 0.05 mV of 99.0 mV with 10 µA drawn; `swing` is held within 0.5 % of the 0.2638 Vpp at which a tanh-limited output loses 1 dB.

## Not simulated

The corner crossings, but for `loop_dm` at the low-supply crossing, and `make mc` were run on the schematic only.
