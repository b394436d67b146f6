Design review
=============

This is the project's table of the findings made by reading the plan, by hand calculation and by short simulation, before and during the design work. Each finding gives the failing case, its severity, the fix and the test or run that covers it. The last column says plainly whether that test exists now or is still to be built. A test that is still to be built stands in the sign-off pending list under the row named.

Findings R1 to R9 come from the review of the plan. R10 and R11 come from a second review of the plan, in which nothing was simulated; each was checked here as stated. R12 and R13 were found by the own centroid check on the OTA's sub-arrays, R14 by the start-up bench and R15 by the corner crossings.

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
     - The sizer budgets the gain at the four corners, and a test holds the simulated tt gain of the sized schematic within 2 dB of its prediction. The schematic meets ``spec:dc_gain`` at tt, slow and fast and over 40 samples in ``signoff run``, and ``make crossings`` gives 52.2 dB at slow transistors with bcs resistors at 125 °C. The extracted figures wait for the OTA's layout: ``ota_fd:spec:dc_gain``.
   * - R2
     - The sense resistors and the error pair's input capacitance make a pole near 4 MHz. A CMFB loop slow enough for 45° of phase margin left under 1 µA of correction, too little for the tail-halved fault.
     - blocker
     - A cap_cmim of 100 to 200 fF across each sense resistor cancels the pole. The loop is sized for 45° at every corner and at least 20 µA of correction per side.
     - ``spec:pm_cm`` at every corner; an AC run of the sense network with and without the capacitors against the hand-calculated pole and zero; the tail-halved fault reaching a valid operating point.
     - The sized schematic meets ``spec:pm_cm`` at every corner in ``signoff run``, with 73° at the least. The study Hand-sized ota_fd measured at least 24 µA of correction per side. The AC run of the sense network alone has not been run. The tail-halved fault is not planted: ``unbuilt:fault:tail_halved``. The extracted figures wait for the layout: ``ota_fd:spec:pm_cm``.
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
     - Each crossover is a 45° section across one pitch and a straight section over the rest of the gap.
     - A unit test that every non-Manhattan edge is at 45° after snapping; signoff ``drc`` on the spiral example.
     - To be built: ``unbuilt:command:symsq``.
   * - R7
     - The offset budget summed to about 2.84 mV against the 3 mV stretch row, with the NMOS sinks contributing as much as the input pair.
     - minor
     - Every contributor is referred to the input by its gm ratio, and each sink has at least 40 µm² of gate.
     - ``make mc`` with 300 samples on the offset bench.
     - The offset bench gives a sigma of 0.85 mV over 40 samples at tt in ``signoff run`` and 0.90 mV over the 300 samples of ``make mc``, against a Pelgrom estimate of 0.95 mV.
   * - R8
     - Slew and swing had no margin on their stretch rows.
     - minor
     - Budgets for both are written. The slew is expected near 31 V/µs and is listed if unmet.
     - The step and swing benches at the slow corner.
     - Both benches run in ``signoff run``. At slow the slew rate is 34 V/µs and the swing 0.39 Vpp, so both stretch rows are unmet, and signoff prints them as missed.
   * - R9
     - A fault patch on Rust code would rebuild every dependency in each fault copy.
     - minor
     - ``target/`` stays in the project root, so a fault copy rebuilds only the victile crate.
     - The CI duration that the CI script prints.
     - The duration is printed. No fault patch on Rust code exists yet, so the saving has not been measured.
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
     - ``spec:startup`` is met on the schematic at the three corners and at the four crossings of ``make crossings``.
   * - R15
     - The tail's drain voltage is ``vocm`` less the input's gate-source voltage, while the mirrors' reference sees its own gate-source voltage, so the tail's current moved by −7 % and +5 % at two crossings (ss at −40 °C, and ff at 125 °C with 1.08 V) and the PMOS sources did not. The CMFB loop left the output common mode 37 and 32 mV from ``vocm`` there, and the start-up row missed. ``make crossings`` found it.
     - major
     - The cascode of the ``vbp`` branch is a unit of the input pair with its gate on ``vocm``, so the PMOS sources move with the tail. The PMOS cascodes run at a higher gm/ID, twice as many units, and the ``vcp`` diode is wider, which keeps the gain at the low-supply crossing.
     - ``make crossings``; ``spec:startup`` and the binding rows at the three corners.
     - ``make crossings`` gives at most 3.1 mV of common-mode error and a settled start-up at every crossing, and every row with a bench is met on the schematic.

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
