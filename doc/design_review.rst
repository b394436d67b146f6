Design review
=============

This is the project's table of the findings made by reading the plan, by hand calculation and by short simulation, before and during the design work. Each finding gives the failing case, its severity, the fix and the test or run that covers it. The last column says plainly whether that test exists now or is still to be built. A test that is still to be built stands in the sign-off pending list under the row named.

Findings R1 to R9 come from the review of the plan. R10 and R11 come from a second review of the plan, in which nothing was simulated; each was checked here as stated. R12 and R13 were found by the own centroid check on the OTA's sub-arrays, R14 by the start-up bench and R15 by the corner crossings. R16 to R20 come from the review of the OTA layout plan, whose findings the layout work takes up. R21 to R38 come from a repair of the benches and checks before the layout work; their failing cases were found by running the project, by probing copies of its netlist and layouts and by reading it, and R26 and R38 were found during that repair. R39 comes from a review of the own rule checks, and its case was run here. R40 was found while the spirals were built. R41 was found by running the project after the shorter mirror units of the OTA layout plan were put into the sizer, and R42 by the own centroid check on the first row tiles.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - state
   * - R1
     - At the 0.25 to 0.3 V that each device of the lower stack gets, NMOS gm/gds is only 25 to 30, so the planned output resistance gave 42 to 48 dB of gain at the slow corner, under the 50 dB row.
     - blocker
     - Every stack device is long, each cascode branch carries half the input current, Rsense is about 2 MΩ, and the sizer reads gm/gds at each device's own VDS and budgets the gain at slow transistors with bcs resistors at 125 °C too.
     - ``spec:dc_gain`` at every corner and over 40 samples on the extracted netlist; a test of the sizer's predicted gain against ngspice; the crossing run.
     - The sizer budgets the gain at the three corners and at the two crossings of least gain (R41), and a test holds the simulated tt gain of the sized schematic within 2 dB of its prediction. The schematic meets ``spec:dc_gain`` at tt, slow and fast and over 40 samples in ``signoff run``, and ``make crossings`` runs both crossings; the figures stand in the OTA's description, under Figures. The block's netlist extracted with wire resistance and capacitance meets ``spec:dc_gain`` at tt, slow and fast and over 40 samples in ``signoff run``, from 59.19 to 60.11 dB over the samples.
   * - R2
     - The sense resistors and the error pair's input capacitance make a pole near 4 MHz. A CMFB loop slow enough for 45° of phase margin left under 1 µA of correction, too little for the tail-halved fault.
     - blocker
     - A cap_cmim of 100 to 200 fF across each sense resistor cancels the pole. The loop is sized for 45° at every corner and at least 20 µA of correction per side.
     - ``spec:pm_cm`` at every corner; an AC run of the sense network with and without the capacitors against the hand-calculated pole and zero; the tail-halved fault reaching a valid operating point.
     - The sized schematic meets ``spec:pm_cm`` at every corner in ``signoff run``, in both of the connections that R24 adds; the margins and the correction range stand in the OTA's description. The capacitors are 75 fF since R41, so that start-up settles with the longer sense chains. The AC run of the sense network alone has not been run. The tail-halved fault is planted and caught (R28). The extracted netlist meets ``spec:pm_cm`` at every corner in ``signoff run``, with 64.3° at fast, 5.2° to 5.4° under the schematic's; the OTA's description gives the cause.
   * - R3
     - Via arrays of more than three cuts each way at the plain cut space break V1.b1 and V2.b1 of the kit's deck, and a width that gives no cut was written silently.
     - major
     - One axis of such an array is counted again at the array space of 0.29 µm with the floor rule, and a width that gives no cut is refused.
     - Unit tests of the Via1 counts at 0.285, 1.51, 1.60, 2.00 and 2.25 µm against the hand calculation, and at 0.29 µm, the least pad that holds a cut; signoff ``drc`` on the via-stack example.
     - The unit tests exist and pass. The via-stack example from Metal1 to Metal3 at 2.0 µm passes signoff ``drc`` in ``make test``. ``victile vias`` also refuses a pad under a metal's least area.
   * - R4
     - The planted non-centroid pattern ``AABB/BBAA`` is common-centroid, and ``ABAB`` has its centroids one pitch apart, so no single bound passes ``ABAB`` and fails a real non-centroid tile.
     - major
     - The tile description states its kind, and each kind has its own bound. The planted pattern is ``AABB/AABB``.
     - A test that the compiler states the kind of ``ABAB``, ``AABB/AABB`` and an overridden kind; tests of the check on four patterns; the non-centroid fault.
     - The kind test, the own centroid and ring check with its tests on ``ABBA/BAAB``, ``AABB/AABB``, ``AABB/BBAA`` and ``ABAB``, and the non-centroid fault exist, and signoff's faults check reports the fault caught.
   * - R5
     - ``inpair`` and ``cmsense`` named both the README's examples and the OTA's sub-arrays, so two different cells would share one name in one build.
     - major
     - The OTA's sub-arrays are named ``ota_fd_<role>``, and the build fails when two tile descriptions write one cell name.
     - A test that builds the OTA and the examples into one folder; signoff LVS of both cells at their own sizes.
     - ``victile cells`` builds the examples and the OTA's sub-arrays, named ``ota_fd_ROLE``, into one folder and refuses two different cells under one name, with a test that names an example ``ota_fd_inpair``. Signoff LVS passes ``inpair`` and ``ota_fd_inpair`` at their own sizes.
   * - R6
     - The symmetric spiral's crossover runs at 56.3°, and the kit allows only 0°, 45° and 90° on every metal.
     - major
     - Each crossover is a 45° section across one pitch between two straight sections that share the rest of the gap. By hand calculation, a single straight section at either end leaves the 45° section S/√2, 1.41 µm, from the arm end at the edge of the gap that it meets, under TM2.b, so the rest is split in two halves, which keep both arms at least S clear. The 45° section keeps the trace's width W along x, W/√2 across it, since a full width across would leave no clearance at all in the example's 15 µm gap.
     - ``every_edge_is_on_the_grid_and_manhattan_or_45_degrees``; ``spirals_that_cannot_be_drawn_are_refused`` for the least gap; signoff ``drc`` on ``symsq``.
     - The tests exist and pass, and ``symsq`` passes signoff's DRC.
   * - R7
     - The offset budget summed to about 2.84 mV against the 3 mV stretch row, with the NMOS sinks contributing as much as the input pair.
     - minor
     - Every contributor is referred to the input by its gm ratio, and each sink has at least 40 µm² of gate.
     - ``make mc`` with 300 samples on the offset bench.
     - The offset bench runs over 40 samples at tt in ``signoff run`` and over 300 in ``make mc``; the sigmas and the Pelgrom estimate stand in the OTA's description.
   * - R8
     - Slew and swing had no margin on their stretch rows.
     - minor
     - Budgets for both are written. The slew is expected near 31 V/µs and is listed if unmet.
     - The step and swing benches at the slow corner.
     - Both benches run in ``signoff run``, and both stretch rows are unmet at slow; signoff prints them as missed, and ``signoff/pending`` lists them under ``stretch:swing`` and ``stretch:slew``. The figures stand in the OTA's description.
   * - R9
     - A fault patch on Rust code would rebuild every dependency in each fault copy.
     - minor
     - ``target/`` stays in the project root, so a fault copy rebuilds only the victile crate.
     - The CI duration that the CI script prints.
     - The duration is printed. Four fault patches change ``src/`` (the Metal2 spacing cut, the tail halved, the inputs swapped and the CMFB sense gate tied), and each fault copy rebuilds only the victile crate; the time of signoff's faults check is in the log of ``.ci/run``. The time without ``target/`` in the copy has not been measured.
   * - R10
     - The port table gave no input common mode, and the differential loop bench held it with an ideal level shift at a value nobody set. At 0.8 V the NMOS tail has ample headroom. In ordinary unity feedback the inputs sit at ``vocm``, 0.6 to 0.7 V, and the tail has up to 0.2 V less.
     - major
     - The input common mode equals ``vocm``. The OTA's description states it in its port table, the tail is sized for it, and every bench holds the inputs at ``vocm`` with no level shift between output and input common mode.
     - The tail headroom study below; ``spec:ugf`` and ``spec:dc_gain`` from a loop bench with no level shift.
     - The rule is in the OTA's description, and the study was run. ``op`` and ``loop_dm`` take the inputs' common mode from the outputs through the feedback, and ``loop_cm`` holds the inputs at ``vocm``; no bench has a level shift.
   * - R11
     - Mirroring alternate columns gives every ``A`` of ``ABAB`` one orientation and every ``B`` the other, a systematic mismatch that DRC, LVS, the centroid bound and mismatch simulation all miss.
     - major
     - The compiler alternates each unit's mirror by that label's own occurrence within its row.
     - Compiler tests that count the mirrored and plain units of each label in ``ABAB`` and in every row of ``ABBA/BAAB`` with dummies, and a drawing test that puts the drain of a mirrored ``A`` on the left; the layout check's count of mirrored and plain units per label.
     - The compiler and drawing tests exist and pass. The own centroid check counts the gates of each label with the drain on their left and on their right from the layout, and a test of it fails a copy of ``ABAB`` redrawn with mirroring by column.

   * - R12
     - Mirroring each label's units by their occurrence within one row leaves a label with one unit in each row unbalanced: in ``AB/BA`` both units of each label were plain. The own centroid check found it on the OTA's booster sub-array.
     - major
     - The occurrence of each label is counted along each row and on from row to row.
     - A compiler test that counts the mirrored and plain units of each label in ``AB/BA`` and ``ABA/BAB``; the own centroid check on every built tile in ``make checks``.
     - The test exists and passes, and every built tile passes the check.
   * - R13
     - Two rows of a pair with an odd count of units each, such as ``ABA/BAB``, place the labels' centroids a third of a row pitch apart across the rows, over the common-centroid bound. The own centroid check found it on the OTA's CMFB sinks.
     - minor
     - The sizer gives a pair of an odd count one interdigitated row and an even count two alternating rows.
     - A sizer test of the patterns; the own centroid check on every built tile in ``make checks``.
     - The test exists and passes, and every built tile passes the check.
   * - R14
     - The branches that make ``vbp`` and ``vcn`` feed each other, so after a supply ramp the bias chain rested with no current and both outputs stayed near 0 V at tt and fast. The start-up bench found it on the sized schematic.
     - blocker
     - A start-up circuit of a weak PMOS pull-up, a sense device on ``vcn`` and a kick device from ``vbp`` to ``vcn``.
     - ``spec:startup`` on the schematic at tt, slow and fast in ``signoff run``; ``make crossings``.
     - Superseded by R23: with the ``vbp`` cascode on ``vocm`` no branch feeds another, and the start-up circuit and the ``vcn`` branch were taken out.
   * - R15
     - The tail's drain voltage is ``vocm`` less the input's gate-source voltage, while the mirrors' reference sees its own gate-source voltage, so the tail's current moved by −7 % and +5 % at two crossings (ss at −40 °C, and ff at 125 °C with 1.08 V) and the PMOS sources did not. The CMFB loop left the output common mode 37 and 32 mV from ``vocm`` there, and the start-up row missed. ``make crossings`` found it.
     - major
     - The cascode of the ``vbp`` branch is a unit of the input pair with its gate on ``vocm``, so the PMOS sources move with the tail. The PMOS cascodes run at a higher gm/ID, twice as many units, and the ``vcp`` diode is wider, which keeps the gain at the low-supply crossing.
     - ``make crossings``; ``spec:startup`` and the binding rows at the three corners.
     - ``make crossings`` gives at most 2.0 mV of common-mode error and a settled start-up at every crossing, and every row with a bench is met on the schematic. Since R41 the cascode is the input unit widened to the input units' current density.
   * - R16
     - A row tile without its ring fails on its own: an NMOS row of twelve 2.5/1 µm units without its ring gave LU.b on all 12 N+ areas and an untied substrate in LVS, and a PMOS row of eight 8/1 µm units gave LU.a on 8 and an untied well.
     - blocker
     - Every row tile keeps its own ring, and the rows of a region abut so that adjacent rows share one ring side.
     - Signoff's DRC and LVS of every row tile; the own ring check per tile; the merged frame per ring net in ``ota_fd``.
     - The row tiles are built. Each of the OTA's nine tiles keeps its own ring and passes signoff's DRC and LVS and the own ring check in ``make test``, and the compiler refuses a tile whose Activ lies past LU.a or LU.b from its ring (R39). ``ota_fd`` is assembled from the tiles, each in its own ring, and passes signoff's DRC and LVS. The rows do not yet abut on shared ring sides: ``unbuilt:layout:ota_fd``.
   * - R17
     - The own ring check requires one ring per tile, and the centroid and ring faults patch ``ota_fd_inpair``, which no longer exists once the input pair is a group in a row.
     - major
     - The check keeps one ring per row tile and judges ``ota_fd``'s merged frames per ring net; the non-centroid fault names the input-pair group, and the ring fault removes one side of that row's ring.
     - The two faults in ``signoff run``; tests of the check on a two-group tile.
     - The fault ``non_centroid`` writes the first AB block of every pair of an odd count BA, which the own check fails as the group ``inpair`` of ``ota_fd_ninput``, a third of a pitch where one pitch is wanted. The fault ``ring_side_removed`` removes the left side of every tile's ring, that row's among them. Both are caught in ``signoff run``. The check of ``ota_fd``'s merged frames waits for rows that share ring sides: ``unbuilt:layout:ota_fd``.
   * - R18
     - With half the tail units removed, the outputs sat 387, 381 and 378 mV above ``vocm``, and ``loop_dm`` still passed ``ugf`` and ``pm_dm`` at fast on a railed circuit.
     - major
     - Every loop and step bench first holds the output common mode within 1 % of the supply of ``vocm`` and prints failing figures otherwise.
     - The fault ``tail_halved`` failing ``spec:ugf``; ``loop_dm_common_mode_limit`` and the other common-mode tests of ``tests/bench_checks.rs``.
     - The checks, their tests and the fault exist and pass.
   * - R19
     - The plan's largest area saving was not derived from the sizer's counts, and with the buses kept beside the rows the row tiles come to about 3,725 µm² before any channel, over the 3,600 µm² budget.
     - major
     - The area table is derived from the compiler's pitches and the sizer's counts; Metal2 buses run over the devices; dummies stand at row ends; a bank too long for one row folds into two interleaved rows.
     - Signoff's area figures of the row tiles and of ``ota_fd``, printed by CI; the area by tile in the OTA's description.
     - Met for the block. ``ota_fd`` is assembled from the tiles and takes 3,952.6 µm² in signoff's figure ``ota_fd.area_um2``, under the specification's 4,000 µm² and over the 3,600 µm² budget since R48, and its binding rows are met on its extracted netlist; the sense unit is 45.7 µm long since then, which brought the tiles to 3,211.1 µm² in ``tiles_area_um2``, and the 19 sense units a side of R48 to 3,567.9 µm². The compiler puts the source and drain nets of a MOS row on Metal2 buses over its devices, the OTA is nine tiles, five of them row tiles of several groups with their dummies at the row ends, and the feed-forward MIMs lie over the sense chains. Before that the tiles took 3,343.1 µm² in signoff's goal figure ``tiles_area_um2``, which ``make test`` prints, against 5,208 µm² for the 22 sub-arrays before them; the OTA's description gives the area by tile against the plan's table. Each step was recorded with the tiles' sum in signoff's figures: buses over the devices and the row tiles, 4,298 µm²; the feed-forward MIMs over the sense chains, 4,014 µm²; the sizer's drain voltage of the PMOS sources at each corner, which cut the sense chains from 12 to 9 units a side, 3,670 µm²; MOS rings 0.3 µm instead of 0.5 µm from their slots, with a dummy added at each end of the sense chains' row, 3,675 µm²; and 3,343 µm² with rings 0.3 µm instead of 0.4 µm wide, end dummies tied to the ring by Metal1 instead of a bus, one shared channel between two rows that face each other, and Metal2 buses 0.26 µm wide at a 0.47 µm pitch instead of 0.3 µm at 0.52 µm. At that pitch the buses keep M2.b exactly, so the Metal2 spacing fault's 15 nm shift still reaches it, and two stubs that end on adjacent buses keep M1.b exactly. The first bus beside a row lies half a pitch from the row's edge; left at 0.26 µm with the new pitch, it put the facing groups of two rows 0.42 µm apart, and their stubs failed M1.b in signoff's DRC. An earlier trial at the 0.47 µm pitch had kept 0.2 µm buses, whose 0.27 µm space the fault's shift would not reach, and a trial at 0.41 µm failed M1.b. ``facing_rows_share_a_channel_where_their_columns_allow`` and ``dummies_at_the_row_ends_are_tied_to_the_ring`` cover the channel and the ties.
   * - R20
     - One SalBlock over two resistor rows covers the inner head contacts, and neither the kit's deck nor signoff's LVS flags it.
     - major
     - Each resistor row has its own SalBlock strip; EXTBlock and the implants are shared by the block.
     - ``every_rhigh_contact_lies_exactly_rhi_d_outside_its_rows_salblock``, on three rows of the multi-row example; signoff's DRC and LVS of ``sensebank``.
     - The test exists and passes, and ``sensebank`` passes signoff's DRC and LVS.
   * - R21
     - With the input pair's gates swapped, which closes the differential loop with positive feedback, ``loop_dm`` printed 58.53 dB, 78.13 MHz and a phase margin of 246.7°, and the rows ``ugf`` and ``pm_dm`` read as met. ``op`` and ``offset`` passed too, on the unstable balance point.
     - blocker
     - ``loop_dm`` requires the loop phase at 1 Hz to lie within 20° of 0° and wraps the phase margin into (−180°, 180°]; otherwise it prints 0 dB, 0 MHz and −180°.
     - The fault ``inputs_swapped``, which signoff reports caught by ``spec:pm_dm`` at −180° at every corner; the stand-in test ``loop_dm_fails_a_positive_loop``.
     - The bench and the fault exist, and the fault is caught.
   * - R22
     - With 1 Ω between the outputs, ``step`` printed a step of 24.6 µV and a slew rate of 54.7 V/µs, over the stretch row, where the real block gives 38.1 V/µs.
     - major
     - ``step`` requires the settled step to lie within 2 % of the applied 0.5 V and the common mode to hold before it reports a slew rate; otherwise it prints 0 V/µs. A step that never reaches its levels no longer divides by zero.
     - ``step_fails_the_sized_block_with_its_outputs_shorted`` on the sized schematic; on the stand-in, a settled step of 0.4889 V fails and 0.4909 V passes, and the slew rate is held within 3 % of 2 imax / C.
     - The bench and the tests exist and pass.
   * - R23
     - ``startup`` could not fail. It held ``ibias`` as an ideal source from the first instant, so the bias chain never started from a state without current, and it judged one instant against a fixed 12 mV. With the three start-up devices deleted it still printed ``settled`` = 1 at every corner. Reading the netlist showed that ``vcn`` drove only the start-up devices once the ``vbp`` cascode had moved to ``vocm``, and that no branch takes its current from another.
     - major
     - The supply, ``ibias`` and ``vocm`` ramp together from zero; each output is judged over the whole last microsecond against 1 % of the run's supply. The bias chain has no state without current, so the three start-up devices and the ``vcn`` branch were taken out, which saves 10 µA and six sub-arrays. A DC search from a guess with every PMOS gate at the supply and every NMOS gate at ground was run and returned to the operating point, but it returned there on the late-starting copy below as well, so it tells nothing and was not kept.
     - ``spec:startup`` on the schematic at the three corners and ``make crossings``; ``startup_fails_a_bias_chain_that_starts_late``, a copy with the first sizing's bias chain, which draws under a quarter of its current half a microsecond after the ramp; the stand-in tests of the worse output in both orders, of 1 % of a 1.08 V supply and of an excursion inside the last microsecond.
     - The bench, the tests and the design change exist; ``spec:startup`` is met on the schematic at the three corners and settles at the four crossings. Built from the shorter mirror units of R41, the late-starting copy starts with the ramp and settles at the three corners, so ``startup_fails_a_bias_chain_that_starts_late`` is kept as a listed miss that does not run. Open.
   * - R24
     - ``loop_cm`` measured only the loop with the inputs held by ideal sources. With the inputs wired to the outputs, the block's ordinary connection, the input pair and its tail add a second common-mode path, and the CMFB loop measured 14.4 dB, 9.0 MHz and 95.6° at tt against 58.3 dB, 12.0 MHz and 73.1°. With the CMFB sense gate tied to ``vocm``, ``op`` and ``startup`` still passed at every corner.
     - major
     - ``loop_cm`` measures two copies of the block, one in each connection, each with its own reference current, and reports the figures of the lesser margin. It also prints the common-mode shift per µA drawn from both outputs and the current that moves the common mode by 1 % of the supply.
     - The fault ``cmfb_sense_tied``, caught by ``spec:pm_cm``; the stand-in tests of the lesser margin in both orders and of the shift and range against rout / (1 + T). The correction range stands in the OTA's description.
     - The bench, the fault and the tests exist; the fault is caught.
   * - R25
     - No bench checked the operating point. With the tail halved the outputs sat 387, 381 and 378 mV above ``vocm``, yet ``loop_dm`` printed 44.7, 30.2 and 62.2 MHz and 88°, 97° and 81°, so ``ugf`` and ``pm_dm`` passed at fast on a railed circuit.
     - major
     - Every loop and step bench, and ``swing`` at its gain peak, first holds the output common mode within 1 % of the run's supply of ``vocm`` and prints failing figures otherwise.
     - The fault ``tail_halved`` (R28); the stand-in tests of each bench with unequal errors on the two outputs in both orders and with a common mode just inside and just past the bound.
     - The checks and tests exist and pass, and the tail-halved fault is caught.
   * - R26
     - The check of R25 failed the sized block in 2 of the 40 mismatch samples of ``signoff run``, with output common-mode errors of 15.5 and 13.3 mV. The CMFB returned 7.6 mV per µA drawn from each output, and the ``vbp`` branch's two sink units, whose error the PMOS sources multiply 14 times, gave 6.0 of the 7.0 mV rms over 150 samples.
     - blocker
     - A mirror of the reference diode on the sense side of the CMFB load doubles the CMFB's gain; the ``vcmfb`` diode and the CMFB sinks move to 2.5/1 µm units, which keeps the ``vcmfb`` node fast enough for the higher crossover; the ``vbp`` branch carries 20 µA. The supply current rises by 10 µA and the least CMFB margin falls from 72.5° to 58.7° at the locked corners.
     - The 40 samples of ``spec:dc_gain`` in ``signoff run``; ``make mc``; the study Output common mode under mismatch, whose largest term was compared with a hand calculation. The shorter mirror units of the OTA layout plan have a quarter of the gate area and will raise every mirror's mismatch, so this budget must be redone with them.
     - The design change exists; every binding row is met on the schematic at the three corners and over the 40 samples. The budget was redone with the shorter mirror units under R41.
   * - R27
     - ``make crossings`` and ``make mc`` piped ``signoff sim`` into ``grep``, which dropped signoff's exit status. With ``let settled = 0`` planted, ``make crossings CROSSINGS=ss_cold`` exited 0.
     - major
     - The Makefile's recipes run with ``pipefail``. The benches and the sample count of both targets can be narrowed from the command line.
     - The faults ``crossings_status`` and ``mc_status``, which run one bench of each target on a copy with a planted failing figure.
     - The Makefile change and the two faults exist, and both faults are caught.
   * - R28
     - The tail-halved fault was not planted, on the reason that it would not reach a valid operating point. That reason does not hold: the fault must fail ``spec:ugf``, and with the check of R25 it does at every corner.
     - major
     - The fault ``tail_halved`` patches the sizing so that the tail has 10 units of 20.
     - Signoff reports ``tail_halved`` caught by ``spec:ugf`` at 0 MHz at every corner. It runs on the schematic until the layout exists.
     - The fault exists and is caught.
   * - R29
     - A size on the 5 nm grid of an odd number of grid steps, in an odd row or column count, put the ring's centre off the grid, and ``victile array`` panicked with exit 101; 38 of 3,000 random command lines did so. An odd gate length or resistor width also put contacts and strips off the grid.
     - major
     - An opening of an odd number of grid steps is widened by one step at the right or top, and the gate and resistor strips are snapped to the grid.
     - The five failing command lines and a fixed sweep of 188 odd command lines in ``tests/cli.rs``, each on the grid and redrawn byte for byte by ``render``; the cell ``oddpitch``, which passes signoff's DRC and LVS.
     - The change, the tests and the cell exist and pass.
   * - R30
     - No size or count had an upper bound: ``vias --w 2000`` aborted on a 2 GB allocation and ``--w 1e7`` ran until stopped. ``render`` panicked on ``ng = 0`` and wrote a cell named ``9bad``; ``--dummies -1`` got an error that did not name the argument, and ``-o out/`` wrote ``./out.*``.
     - major
     - Every size and count has a bound, checked before a shape is built; ``render`` makes the checks of ``array``; the error for ``--dummies`` names it; a stem that ends in a separator or names a folder is refused.
     - Command-line tests just past each bound and just inside it, and of ``render``, ``--dummies -1`` and ``-o out/``.
     - The bounds and their tests exist and pass.
   * - R31
     - All 16 dummy units deleted from ``inpair`` passed the own check, and signoff's DRC and LVS, which drop shorted dummies.
     - major
     - The own check counts the devices of every slot of the description, dummies included, and each label's on its own net.
     - Tests with every dummy deleted, one dummy deleted, one finger of a dummy deleted, an extra device, a resistor dummy deleted and an extra MIM.
     - The check and its tests exist and pass.
   * - R32
     - ``ABBA/ABAB`` places its centroids half a pitch apart and passed as common-centroid, because the bound was half a slot pitch with a strict comparison.
     - major
     - A common-centroid group's centroids must coincide within half a grid step, 2.5 nm, in each axis. Every OTA tile measures 0.
     - Tests just inside and just past the bound in each axis with the offset known by construction, of the worst axis in both orders, and of ``ABBA/ABAB`` and ``ABAB/BAAB``.
     - The check and its tests exist and pass, and every built tile passes.
   * - R33
     - The ring was judged on Activ alone: ``inpair`` with its ring's pSD redrawn on nSD and ``pmirror`` without its NWell passed.
     - major
     - The ring is judged on Activ, Metal1, its implant and NWell, and on contacts along all four sides.
     - Tests of pSD redrawn on nSD, NWell deleted, a Metal1 side removed, one side's contacts removed, implants short of the ring by one grid step and a contact gap just past one pitch.
     - The check and its tests exist and pass, and every built tile passes.
   * - R34
     - The check that a tile starts at the origin was a ``debug_assert_eq!``, which the release build never runs.
     - minor
     - It holds by construction, so it became a test.
     - ``every_tile_of_the_odd_sweep_has_its_lower_left_corner_at_the_origin``.
     - The test exists and passes.
   * - R35
     - A draw of 20 single mutations of ``inpair.gds`` (seed 7129) was caught except for two: a Metal2 bus shrunk at one end, which is harmless, and a contact shrunk to 0.11 × 0.16 µm, which the kit's deck does not measure.
     - minor
     - The shrunk bus stands in ``signoff/pending`` under ``mutation:m2_bus_shrunk``. The own contact check ``checks/contacts.py`` holds every Cont to 0.16 × 0.16 µm and every ContBar to the kit's ContBar rule, and ``make checks`` runs it on every built cell.
     - ``test_the_shrunk_contact_of_inpair_is_caught`` shrinks a contact of ``inpair`` to 0.11 × 0.16 µm; the cases of ``tests/cases/rules/``; the fault ``contact_shrunk``.
     - The contact check, its tests and its fault exist and pass. The shrunk bus is open, a listed miss.
   * - R36
     - The documents had drifted from the runs and the code: the gain at the crossing in R1, the least CMFB margin in R2, the claim of R9 that no fault patch changes ``src/``, the README's statement that ``make`` printed the cell sizes, and the help of ``--kind``.
     - minor
     - Each figure is given once, in the OTA's description with its run, and the rows point there; R9, the README and the help were corrected.
     - This table and the OTA's description.
     - Done.
   * - R37
     - The pending list did not hold the missed stretch rows.
     - minor
     - ``stretch:swing`` and ``stretch:slew`` stand in ``signoff/pending`` with their least figure and corner.
     - ``signoff/pending``, which CI prints.
     - Done.
   * - R38
     - Three rows of unequal counts, such as ``ABA/BAB/ABA``, are called common-centroid by the compiler but place A's gates 0.966 µm above B's on average, because odd rows are mirrored top to bottom and the gate does not sit at the middle of its slot. The own check fails the tile. No OTA tile has three rows.
     - minor
     - Not mended: the row pairing and the gate position are the compiler's, and the OTA layout will choose its row patterns again.
     - ``test_three_rows_of_unequal_counts_are_common_centroid``, kept as an expected failure.
     - Open, a listed miss.
   * - R39
     - Four rows of 32 NMOS units of 10 × 0.5 µm compiled into a tile 46.5 × 57.0 µm whose innermost N+ Activ lies 22.635 µm from its ring, past LU.b, and nothing caught it. The latch-up rules of the kit's deck flag only an Activ area that lies wholly past 20 µm, and each unit's Activ reaches within 20 µm at its near edge.
     - major
     - The compiler refuses a MOS tile whose farthest Activ point lies past LU.b, or LU.a for PMOS, from its ring, and ``render`` refuses such a description. The own script ``checks/latch_up.py`` measures the farthest point of every cell's N+ and P+ Activ from a contacted tie.
     - ``make lu-b-tile``, and the fault ``latch_up_unguarded``, in which the compiler draws the tile and the script fails it, at 22.435 µm since the MOS rings moved 0.2 µm closer; the compiler's tests of a tile at 19.955 µm, which it draws, and at 20.020 µm, which it refuses; the cases of ``tests/cases/rules/``.
     - The refusal, the script, their tests and the fault exist and pass.
   * - R40
     - The kit's wide-line rules are measured as a separation between a metal and its own wide part, which does not see a notch of one polygon. The square spiral with its inductor marker deleted, whose turns are one polygon 2 µm apart, passed the kit's BEOL deck with recommended rules on, with no TM2.bR item. The own wide-space script had the same blind spot.
     - minor
     - The own script measures the wide parts among themselves as space and notch, and the rest of the metal against the wide parts apart. The kit's deck is not the project's to change.
     - The cases ``m1e_notch_just_past`` and ``tm2br_notch_just_past`` of ``tests/cases/rules/``.
     - The script's cases exist and pass. The kit's deck still passes such a notch.
   * - R41
     - With the layout plan's mirror units, NMOS 2.5/1 µm and PMOS 8/1 µm with two fingers, the least gain came at fast transistors, 125 °C and 1.08 V, which the sizer did not budget, and without the cascodes' body effect its prediction there read 1.9 dB low and asked for 18 sense units a side. The quarter gate area doubled the mirrors' threshold sigma, and the output common-mode check of ``loop_dm`` failed 2 of 40 samples at up to 13.6 mV. With chains of 11 units and the 151.6 fF feed-forward capacitors, start-up ended 12.6 and 23.5 mV from ``vocm`` at two crossings.
     - blocker
     - The sizer holds 51 dB at the three corners and at both crossings of least gain, reads the low-supply crossing from ``mos_ff`` tables at 125 °C with the supply's drop taken from the input devices' and PMOS cascodes' drain voltage, and counts each cascode's gmb. The CMFB amplifier carries 60 µA, with D at two thirds of the sense side on 1.5/0.5 µm load units; the ``vbp`` branch's NMOS cascode is the input unit widened to the input units' current density; the feed-forward capacitors are 75 fF.
     - ``signoff run`` with its 40 samples; ``make mc``; ``make crossings``; the sizer's tests of the corners, the low-supply headroom, the error load and the scaled unit; the test of a table's gmb/gm against a fresh ngspice run.
     - Every binding row is met on the schematic at tt, slow and fast and over 40 samples, the output common-mode error of ``loop_dm`` is at most 7.9 mV over 40 samples and 9.1 mV over 300 on the sub-arrays' schematic and 6.1 and 9.8 mV on the tiles', and the least crossing gain was 52.09 dB with 12 sense units a side. The sub-arrays took 6,486 µm² against 6,933 µm² with rhigh units at the 1.32 µm pitch, because the sense chains grew from 7 to 12 units a side, and 5,208 µm² at the 0.68 µm pitch in the signoff run on commit a59b429. The sizer read the low-supply crossing 1.0 dB low, because it took the headroom's 0.3 V as the PMOS sources' drain voltage at every corner. It now takes that voltage at each corner from the ``vcp`` diode's and the cascodes' source-gate voltages, 0.273 V at that crossing, reads it 0.11 dB high and keeps 9 units a side, which give 51.22 dB there in ``make crossings``; ``loop_gain_and_unity_gain_frequency_against_hand_calculations`` holds that voltage within 20 mV of the simulated one at tt. The offset sigma over 300 samples rose from 1.00 to 1.31 mV, and is 1.37 mV on the tiles' schematic, and the supply current by the sizer from 245 to 275 µA. The late-start test of R23 is a listed miss. Open.
   * - R42
     - With both sense chains ending on ``cmsense`` in one tile of groups, the own centroid check followed each chain through its bodies into the other and printed 24 bodies on ``voutp`` and ``voutp`` shorted to ``voutn``.
     - minor
     - The chains end on ``sense_p`` and ``sense_n`` in their tile, and the schematic joins both at ``cmsense``; each feed-forward MIM lies across its own chain.
     - ``make checks`` on ``ota_fd_cmsense``; ``a_joined_port_takes_its_net_in_the_schematic``.
     - The check passes the tile, and the test exists and passes.
   * - R48
     - The sizer took typical rhigh at the low-supply crossing; with the fast corner's bcs passives the gain was 49.86 dB.
     - minor
     - It takes bcs rhigh there, giving 19 sense units a side.
     - ``make crossings``; the sizer's corner test.
     - Met, 51.01 dB.

Input common mode and tail headroom
-----------------------------------

The shortest run that shows R10 is the input pair and its tail alone, at DC, reported in the study Input common mode and tail headroom. The pair is two 40/1 µm devices with their drains held at 0.9 V, on a 20/2 µm tail mirror fed by 80 µA. The figures below are from that study's run at mos_ss and 125 °C.

.. list-table::
   :header-rows: 1

   * - input common mode
     - tail VDS
     - tail VDS − VDSAT
     - tail output resistance
     - tail current
   * - 0.6 V
     - 318 mV
     - 37 mV
     - 37.2 kΩ
     - 77.3 µA
   * - 0.8 V
     - 489 mV
     - 208 mV
     - 60.2 kΩ
     - 80.7 µA

The case holds for the plan. The tail stays in saturation at 0.6 V, but with a margin of 37 mV and 38 % less output resistance, and the margin reaches zero at 0.556 V. A bench at 0.8 V shows 208 mV and hides this. The tail is therefore to be sized for a VDS of about 0.3 V at the slow corner, with a VDSAT well under that, and the loop benches hold the inputs at ``vocm``.

Departures from the plan
------------------------

The plan's command table writes each command's files into the folder given by ``-o``. The compiler takes ``-o`` as the output stem instead, so that ``-o inpair`` writes ``inpair.gds`` and its three companions as the first command of the plan shows, and the cell is named after the stem.

``make test`` runs the sign-off and prints the pending list as well as the Rust tests, so that the README's test command is the whole of what CI runs. ``make signoff`` still runs the sign-off alone.
