# Victile

Victile is a layout-primitive library and array compiler for the IHP SG13G2 1.2 V CMOS process, written in Rust. It draws its own devices, taps, vias and rings from the rule values in `tech/sg13g2.toml` and writes GDS through `gds21` and LEF through `lef21`. A netlister writes SPICE and CDL from the same tile description as the GDS tiler reads, so a cell's layout and netlists come from one record. Its first customer is a fully differential folded-cascode OTA with continuous-time common-mode feedback, `ota_fd`, which is sized by gm/ID, built from compiled row tiles, assembled into one layout by the compiler and re-simulated after R and C extraction.

## Commands

On a fresh machine these two commands do all the set-up.

| command | does |
|---|---|
| `make` | builds the crate and every cell of the cell list `specs/cells.toml` into `build/`, each with its GDS, SPICE, CDL and LEF, and the sized and assembled OTA `ota_fd` with its tiles |
| `make test` | builds as `make` does, runs `cargo test` and the tests of the own checks, runs the own checks and the kit's KLayout LVS on the built cells, the OTA's xschem testbench and `loop_dm` at the low-supply crossing of `make crossings`, compares `signoff/` with the locked specification, runs `signoff run signoff/ota_fd.toml` whole and prints `signoff/pending` and signoff's figure of the drawn area of the OTA's tiles |

`.ci/run` installs what is missing, calls `make test` and prints its duration. On a clean clone of c7bf842 with two cores and an empty HOME (`taskset -c 0,1 bash .ci/run`) it took 2,154 s, 36 minutes of the 60 allowed, of which the benches of the specification's rows on the extracted netlist took 1,341 s and the faults 523 s. Other targets are `make checks` (the own checks alone), `make xschem-testbench` (the OTA's loop gain from a testbench netlisted by xschem with the symbol, against loop_dm's, see `xschem/README.md`), `make klayout-lvs` (the kit's KLayout LVS alone), `make lu-b-tile` (the tile past LU.b, which the compiler must refuse), `make signoff` (the sign-off run alone), `make tables` (the gm/ID sweeps), `make crossings` (the OTA's benches at the corner crossings outside the locked corners), `make mc` (the mismatch rows with 300 samples), `make bench` (the timing of `victile array` and `victile ota`), `make datasheet` (the datasheet from a signoff run) and `make clean`.

## Tools

| tool | used for |
|---|---|
| Rust toolchain (`cargo`, with `RUSTUP_HOME=/root/.rustup`) | the crate and its tests |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, the specification's rows and the faults, on the kit's decks and models |
| IHP SG13G2 kit under `$PDK_ROOT` | the layer map that a test compares with `tech/sg13g2.toml`, the models of the resistor-chain and MIM tests, the KLayout LVS deck that `make klayout-lvs` runs, and the decks and models that `signoff` runs |
| Python with KLayout's module (`$PYTHON_EXE`) | the own checks in `checks/` and their tests |
| Python 3.11 or later (`python3`) | `veriloga/fit.py`, which writes the behavioural model from the datasheet with its standard library alone |
| KLayout (`klayout`) | the kit's KLayout LVS, which runs it in batch mode |
| ngspice | the gm/ID sweeps, the tests that compare a table point, a resistor chain, a MIM array and the OTA's loop with a fresh simulation, and the xschem testbench of the OTA |
| OpenVAF | the behavioural model's test, which compiles `veriloga/ota_fd.va` |
| xschem | the check of the OTA's symbol `xschem/ota_fd.sym` and the netlist of its testbench `tests/cases/xschem/loop_dm.sch` |
| GNU make, patch | the flow and the fault patches |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, and the project stands there now, with `tool:` rows, stretch rows and parts not built yet.

## victile

| command | writes |
|---|---|
| `victile array --unit UNIT --pattern ROWS [--dummies N] [--fold N] [--ring ptap\|ntap] [--kind KIND] -o PATH` | `PATH.gds`, `PATH.spice`, `PATH.cdl`, `PATH.lef` and `PATH.tile.toml`, a cell named after the last component of `PATH` |
| `victile vias --from METAL --to METAL --w WIDTH [-o PATH]` | a square via stack from any metal to any above it, TopMetal2 included, as one cell, by default `build/vias_FROM_TO_W` with W in nanometres |
| `victile square --len L --w W --s S --turns N [--metal METAL] [--exit METAL] [--org X,Y] [-o PATH]` | a square spiral as one cell, by default `build/square` on TopMetal2 with its exit on TopMetal1 |
| `victile symsq --len L --w W --s S --turns N --ilen ILEN [--metal METAL] [--exit METAL] [--org X,Y] [-o PATH]` | a symmetric centre-tapped square spiral as one cell, by default `build/symsq` on TopMetal2 with its crossings and centre tap on TopMetal1 |
| `victile cells --list FILE -o FOLDER` | every cell of a cell list, drawn in memory first, and the sized OTA where the list names its specification; two different cells under one name are refused and nothing is written |
| `victile ota --spec FILE [--tables FOLDER] [-o FOLDER]` | the OTA sized by gm/ID: its tiles `ota_fd_NAME`, the assembled block `ota_fd` with its GDS, schematic, CDL view and LEF, its assembly description `ota_fd.assembly.toml` and its sizes and predictions `ota_fd/sizes.toml`, by default in `build/` |
| `victile render --tile FILE -o PATH` | the GDS, SPICE, CDL and LEF of a tile description, as the tiler and netlister read it |

Bad input gets a one-line error that names the argument, a non-zero exit, and no file. The files of one command are written under temporary names and renamed only when all are complete. An `-o` stem that ends in a path separator or names an existing folder is refused, as is a command whose file would replace a folder. `render` makes the checks of `array` on the cell name, unit, ring and bounds of its description, and names the description's field in its errors.

Each LEF is a CLASS BLOCK abstract with every port as a pin on its own metal. A metal layer without a pin is obstructed by one rectangle around all its shapes. On a layer with a pin, every other shape is obstructed by its own rectangle, a polygon by its bounding box, and every pin of the layer is cut out of each such rectangle, so that a router reaches each pin through the gaps between the shapes. The ports of the array cells, the tiles, the via stacks and the spirals are INOUT.

Every size and count is checked against its bound before a shape is drawn.

| argument | bound |
|---|---|
| `--unit` l | 10 µm for MOS and 1 mm for `rhigh` and `cap_cmim`, the kit's largest |
| `--unit` w | 10 µm a finger for MOS and 1 mm for `rhigh` and `cap_cmim`, the kit's largest, and 5625 µm² for a `cap_cmim` unit, the largest MIM |
| `--unit` ng | 100, the kit's largest |
| `--pattern` | 16 rows of 64 slots |
| `--dummies` | 8 rings |
| the array as drawn, dummies included | 1024 slots, 4096 gates and 5 mm a side |
| `vias --w` | 80 µm, the side of the kit's bond pad |

A MOS tile is also refused when any point of its units' Activ lies farther from its ring's Activ than the latch-up rule of its well allows, LU.b (20 µm) for NMOS and LU.a (20 µm) for PMOS, and the error names the pattern and the distance. The latch-up rules of the kit's KLayout deck flag only an Activ area that lies wholly past the rule, so they do not flag such a tile. Four rows of 32 NMOS units of 10 × 0.5 µm reach 22.435 µm and are refused, as `make lu-b-tile` shows.

### Via arrays

A via array on a pad of width W holds n = floor((W − 2·overplot + s)/(a + s)) cuts along each axis, where a and s are the cut size and space and the overplot is the largest enclosure rule of the via's two metals, as `tech/sg13g2.toml` names them for each via. Where both axes would hold more than three cuts and the kit sets an array space (V1.b1 to V4.b1), one axis is counted again at that space. TopVia1 and TopVia2 have no array space. At 9 µm a TopVia2 pad holds 4 × 4 cuts, where rounding would give 5, and at 3.5 µm a TopVia1 pad holds 3 × 3, where rounding would give 4.

### Spirals

Both spirals are geometry only and claim no inductance. Lengths are in micrometres, and `--org` is the lower-left corner of the spiral's L by L square. Every side is one four-corner record, and two sides meet in a 45° mitre computed from their centrelines. The command prints the size and the DC resistance from end to end: each record's centreline length over its width across the centreline, times the sheet resistance of its metal, plus each cluster's cuts in parallel at the resistance per cut. Both values are the typical ones of the kit's interconnect technology file, and a test holds them equal to it.

The square spiral runs clockwise from the top-left corner at a pitch of W + S, four sides a turn and round(4·frac(N)) sides more. Its last side is trimmed by W, and a via cluster of the floor rule joins a W square pad on each metal to a lead on the exit metal. The lead runs on in the last side's direction under the turns until it lies one pitch past the spiral's outer edge. The ports are `a` at the outer end, on the spiral metal, and `b` at the end of the lead.

The symmetric spiral follows the SYMSQ construction of the ASITIC geometry notes. N whole turns, 2 or more, make N bottom rings that open upwards and N top rings that open downwards, with a gap of ILEN between their arm ends in the middle of the left and right sides. The path runs from port `a` at the left end of the outer bottom ring through the bottom and top rings of each level in turn, crossing one level inwards in the gap at alternate sides. At the innermost level a straight stub joins the two rings, and the path returns by the other half of each crossover to port `b` at the left end of the outer top ring. A crossover carries the path from bottom ring k to top ring k + 1 on the spiral metal and the other one under it on the exit metal, with a via cluster at each end. Its 45° piece crosses one pitch between two straight pieces of (ILEN − W − S)/2 each, rounded down to the grid, which keeps it S clear of both arm ends that face the gap, so ILEN must be at least W + 1.83·S. The centre tap `ct` leaves the middle of the stub on the exit metal and runs up its column under the top rings to the spiral's top edge. Each cluster's pad reaches from the cluster to the nearest edge, in each axis, of the first record in emit order that holds it.

Both spirals carry the kit's inductor marker `IND` over all their metal. In the kit's KLayout DRC the marker only exempts TopMetal2 from TM2.bR, the 5 µm space beside lines wider than 5 µm over runs above 50 µm, which the examples' 2 µm space breaks, and the command prints that fact. The kit's deck does not see the break even without the marker, since the turns of a spiral are one polygon (finding R40 of the design review), but the own wide-space script does, and it applies the same exception. In the kit's KLayout LVS, TopMetal1 and TopMetal2 inside the marker leave the wiring, and an inductor is extracted only where `IND.pin` shapes labelled LA and LB and a text naming `inductor2` mark it, which the spirals do not draw. Run with `--net_only` on `symsq`, with and without the marker, that LVS wrote a netlist with no subcircuit. Signoff's LVS stops on both spirals, whose subcircuits hold no device, so the own one-net check stands in: every metal and via shape forms one net that carries each port's label.

### Arrays

| argument | meaning |
|---|---|
| `--unit DEVICE:w=W,l=L[,ng=N]` | the unit with SPICE suffixes: `sg13_lv_nmos` or `sg13_lv_pmos` with w the total width over N fingers, `rhigh`, or `cap_cmim` of at least 3 µm a side |
| `--pattern ROWS` | rows separated by `/`, one capital letter per slot; each letter is a label |
| `--dummies N` | N rings of dummy MOS slots around the pattern, or N dummy resistors at each end of a resistor row (default 0); a MIM array takes none |
| `--fold N` | a one-row pattern longer than N slots folds into two interleaved rows, its even slots in the first and its odd ones in the second; the row must be even and at most 2N long |
| `--ring ptap\|ntap` | the guard ring (default `ptap`); NMOS takes `ptap`, PMOS `ntap`, and a resistor or MIM row either |
| `--kind common-centroid\|interdigitated` | the tile's kind; by default several rows, or one row in which every label has the same mean column, are common-centroid, and other rows are interdigitated |

Every slot holds the same unit on a fixed pitch. The ring is 0.3 µm wide, and its Activ stands 0.3 µm from the slots and buses of a MOS tile, the least that signoff's DRC was found to pass, and 0.5 µm from those of a resistor or MIM tile, since 0.3 µm put an rhigh block's pSD within pSD.b of the ring's. The ring is drawn about the centre of its opening, so an opening of an odd number of 5 nm grid steps across is widened by one step at its right or top, and a gate of an odd number of steps has its contact half a step left of its centre. Odd rows are mirrored top to bottom, so that MOS rows meet in pairs on the sides away from their gate contacts. Each label's units are mirrored left to right in turn by their own occurrence, counted along each row and on from row to row, so a label has as many mirrored as plain units, or one more of either when its count is odd. The source and drain nets of a MOS row run on Metal2 buses over its devices, one net to a lane, and take a Via1 on each source and drain strip of their net. The buses are 0.26 µm wide on a track pitch of 0.47 µm, which leaves M2.b between two buses and M1.b between two stubs that end on adjacent buses in one column. The lanes lie one pitch apart and at least half a pitch inside the row, so a unit 2 µm wide has five and a unit 2.5 µm wide six. Where a row has more source and drain nets than lanes, those that the row's gates also need go beside it first. Gates, and the nets that find no lane, reach a Metal2 bus of their net beside the row through a Metal1 stub and a Via1. Two rows that face each other share one channel of buses where each net then needs only one bus, and the order of the buses keeps the stubs of the two rows apart in every column; where the columns ask for no consistent order, each row keeps its own buses. The dummies at the row ends reach no bus. Their strips are joined by a Metal1 bar along the slot's edge to the ring's side, except their sources and drains where the body net has a lane over their row. Resistor and MIM rows have all their buses beside them. The buses of one port net run across the whole array and are joined by a Metal3 riser, on which the port is labelled. The ring net's buses run on to the ring's sides and drop onto them with Via1, and the ring is labelled on Metal1.

| device | terminals | nets of label A | netlisted as |
|---|---|---|---|
| `sg13_lv_nmos`, `sg13_lv_pmos` | drain, gate, source | `da`, `ga`, `sa`, body on the ring net | `XA1 da ga sa vss sg13_lv_nmos w= l= ng=` |
| `rhigh` | two heads | chain ends `a1` and `a2` | `XA1 a1 a_1 vdd rhigh w= l= b=0` |
| `cap_cmim` | top plate, bottom plate | `ta`, `ba` | `XA1 ta ba cap_cmim w= l=` |

The units of one resistor label are joined in series head to head in slot order, bottom heads and top heads in turn along a row, and the netlister writes the chain in that order. A joint between two units of a row uses a Metal2 segment that spans only those two units, and segments that do not overlap share a bus. A resistor pattern may take several rows, which are emitted left to right and right to left in turn, so that a chain runs on from row to row at alternate ends. Its last unit of a row leaves at the top, and a Metal1 jumper joins it to its first unit of the next row, which stands in the same column. Each label therefore needs an odd number of units in each row, with the last of a row in the column of the first of the next, as in `ABABAB/ABABAB`; any other multi-row resistor pattern is refused. Resistor rows whose labels have different mean columns are interdigitated by default. The units of a resistor row sit at a pitch of the body's width and the GatPoly space of the heads (Gat.b), 0.68 µm for w = 0.5 µm, the least pitch that signoff's DRC passes: at 0.67 µm it flags Gat.b between the heads. Each row has its own SalBlock strip over its bodies, Sal.c past the outer ones, so that every head contact lies exactly Rhi.d (0.2 µm) outside it, and pSD, nSD and EXTBlock cover the whole block. The units of one MIM label are joined in parallel. A MIM unit is a Metal5 bottom plate, the MIM with its Vmim cuts and a TopMetal1 top plate; the bottom plate reaches Metal1 through a Metal5 tab and the top plate through a TopMetal1 strip and a TopVia1 onto a Metal5 island, each over a stack of Via4 to Via1. A MIM pattern may take several rows, whose units join in parallel like those of one row. A resistor tile may also carry MIMs over its bodies, as the OTA's sense chains do, listed under `[[cap]]` in its tile description. Each stands between the risers of its two nets, one above the other from the bodies' lower end. Its bottom plate hangs a Metal5 tab over the one riser and its top plate runs down in a TopMetal1 strip to a Metal5 island over the other, and a Metal4 and a Metal3 pad with their vias join tab and island to the risers, which run on up to them. The netlist writes a `cap_cmim` card for each. The body net is `vss` in a ptap ring and `vdd` in an ntap ring. No instance carries `m`; dummies are repeated like every unit.

### Groups

An entry of a cell list may give its array several groups of the one unit, each a role with its own labels, its own nets on every terminal of each label and its own kind: `common-centroid`, `interdigitated`, or `single` for a bank of one label.

```
[[array.group]]
name = "tail"
kind = "common-centroid"
labels = [
    { name = "C", nets = { d = "bias", g = "bias", s = "vss" } },
    { name = "D", nets = { d = "tail", g = "bias", s = "vss" } },
]
```

Every letter of the pattern is a label of exactly one group, and no two labels have the same nets. Terminals of different groups on one net share that net's bus track, and the cell's ports are its nets. The netlister writes every device with its group's nets. The dummies of a MOS tile of groups stand at its row ends instead of around it. The tile description lists the groups, and the own centroid check judges each group by its own kind. A bank too long for one row folds into two interleaved rows with `--fold` or the entry's `fold`.

## Cells

The cell list `specs/cells.toml` holds the example cells below. The sizes are the cells' frames as the compiler drew them.

| cell | unit | pattern | ring | size | ports |
|---|---|---|---|---|---|
| `inpair` | `sg13_lv_nmos` w = 2 µm, l = 0.5 µm | `ABBA/BAAB`, one ring of dummies | ptap | 9.74 µm × 14.78 µm | `da ga sa db gb sb vss` |
| `pmirror` | `sg13_lv_pmos` w = 4 µm, l = 1 µm | `ABAB`, one ring of dummies | ntap | 13.02 µm × 17.48 µm | `da ga sa db gb sb vdd` |
| `cmsense` | `rhigh` w = 0.5 µm, l = 8 µm | `ABAB` | ntap | 5.02 µm × 14.12 µm | `a1 a2 b1 b2 vdd` |
| `sensebank` | `rhigh` w = 0.5 µm, l = 8 µm | `ABABAB/ABABAB/ABABAB`, one dummy at each row end | ntap | 7.74 µm × 37.26 µm | `a1 a2 b1 b2 vdd` |
| `capmim` | `cap_cmim` w = 5 µm, l = 5 µm | `ABAB` | ptap | 29.00 µm × 12.62 µm | `ta ba tb bb vss` |
| `capbank` | `cap_cmim` w = 5 µm, l = 5 µm | `ABAB/BABA` | ptap | 29.00 µm × 23.44 µm | `ta ba tb bb vss` |
| `pairs` | `sg13_lv_nmos` w = 2 µm, l = 0.5 µm | `EABBACDDCE` in three groups, `inpair` (A, B), `tail` (C, D) and the single bank E, one dummy at each row end | ptap | 18.08 µm × 5.45 µm | `outp inp tail outn inn bias sink vss` |
| `oddpitch` | `sg13_lv_nmos` w = 1.005 µm, l = 0.5 µm | `ABBA` | ptap | 6.96 µm × 4.46 µm | `da ga sa db gb sb vss` |
| `vias_metal1_metal3_2000` | Metal1 to Metal3, 2.0 µm square | | | 2.0 µm × 2.0 µm | `a` |
| `square` | TopMetal2, exit on TopMetal1: L = 150 µm, W = 8 µm, S = 2 µm, N = 3 | | | 150.0 µm × 160.0 µm | `a b` |
| `symsq` | TopMetal2, crossings on TopMetal1: L = 150 µm, W = 8 µm, S = 2 µm, N = 2, ILEN = 15 µm at (100, 100) | | | 150.0 µm × 150.0 µm | `a b ct` |

The OTA's nine tiles, which the OTA's description lists, are built from `specs/ota_fd.toml` into the same folder, and `ota_fd` is assembled from them. Five of the tiles are row tiles of several groups each, and the feed-forward MIMs are drawn over the bodies of the sense chains' tile. In `make test`, `signoff run signoff/ota_fd.toml` passes DRC on the kit's KLayout deck, LVS and the LEF check for the examples, the tiles and `ota_fd`, and DRC and LEF for the via stack and the two spirals. It extracts `ota_fd` with wire resistance and capacitance and runs the benches of the specification's rows on the extracted netlist at the three corners, and `loop_dm` and `offset` over 40 mismatch samples. Every binding row is met there. The stretch rows of swing and slew rate are missed, and signoff prints them so. Signoff's LVS stops on the via stack and the spirals because their schematics hold no device, so those items stand open in `signoff/pending` under `tool:` rows, and the own one-net check stands in for them. Signoff's extraction stops on the spirals too, because each spiral's ports are one conductor by design, and the DC resistance that `victile` prints, which a test holds to a hand calculation, stands in under two more `tool:` rows.

## Assembly

`victile ota --spec specs/ota_fd.toml -o build` writes the tiles and then `ota_fd.gds`, `ota_fd.spice`, `ota_fd.cdl` and `ota_fd.lef` beside them, from one record, the assembly description `ota_fd.assembly.toml`. The record lists each tile's instance with its lower-left corner and the OTA's net on each of its ports, and the top cell's own metal, cuts and pins. The GDS holds each tile as a structure of its own, placed unrotated, under the top cell `ota_fd`. The schematic and the CDL view hold the tiles' subcircuits and one instance of each, so the schematic that the benches simulate has the hierarchy of the layout.

The floorplan is fixed in `src/ota/assembly.rs`. The sense chains' tile stands alone on the left. The other tiles stand in rows on its right, from the bottom `nbias`, `nsink`, `ninput` with `vbpcascoden`, then in NWell `errorload` with `vcpdiode`, `pcascode` and `psource`. Each tile keeps its own ring. Two NMOS tiles, and an NMOS and a PMOS tile, stand 0.35 µm apart, which keeps their pSD over pSD.b apart and the NWell over NW.d from the NMOS ring's Activ. PMOS tiles abut, so that their NWells merge, since 0.5 µm between two of them failed NW.b.

Each port of a tile is its Metal3 riser. The router joins it by a Via3 to a Metal4 wire, which runs horizontally to its net's Metal5 trunk over the NMOS and PMOS rows and drops onto it by a Via4. The wires lie on lines 0.47 µm apart across the block, 0.26 µm wide, and a line holds wires of different nets only where their spans stand M4.b apart. A wire takes the free line nearest its riser's span, and a riser of a MOS tile is lengthened on Metal3 inside its tile where its span holds no free line. No wire or Via3 comes within a line pitch of a MIM's pads, which carry Via3 arrays of their own. Each tile's ring takes a stack of Via1, Metal2, Via2, Metal3 and Via3 on the side nearer its net's trunk, clear of the Via1 where the body's own buses drop onto the ring, and a wire to the `vdd` or `vss` trunk. The trunks stand 0.52 µm apart and are 0.3 µm wide; Metal5 stays off the sense chains' tile, whose MIMs use it. The block's eight ports are pins on their Metal5 trunks, labelled in the top cell. Its LEF gives `vdd` and `vss` as INOUT with USE POWER and GROUND, `vinp`, `vinn`, `vocm` and `ibias` as INPUT and `voutp` and `voutn` as OUTPUT. Its Metal5 obstructions are the trunks of the other nets and the MIMs' plates, tabs and islands, each by its own rectangle, so none covers a pin. The plan of the OTA layout joins the ports on Metal3 and Metal4; Metal3 is taken by the tiles' risers, so the trunks run on Metal5 instead. The risers of a resistor tile stand at most 2.5 µm apart about its centre, so that a MIM over the bodies reaches both of its nets' risers in a tile wider than the MIM.

## Own checks

| check | what it measures |
|---|---|
| `checks/centroid_ring.py GDS TILE` | the devices of every slot, each label's centroid from the layout (the gates on the label's gate net, the bodies of the label's resistor chain, or the MIMs on the label's top plate) against the bound of the tile's kind, the drain side of every gate of each MOS label, and the closure of the guard ring on each of its layers |
| `checks/one_net.py GDS NET [NET ...]` | every metal and via shape of a cell, from Metal1 to TopMetal2, forms one net that carries each of the names and no other |
| `checks/latch_up.py GDS` | the farthest distance from any point of N+ Activ outside NWell to a substrate tie (LU.b), and from any point of P+ Activ in NWell to a well tie (LU.a) |
| `checks/wide_space.py GDS` | the least space beside wide lines on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, M2.e to M5.f, TM2.bR) |
| `checks/contacts.py GDS` | the size of every Cont (Cnt.a) and ContBar (CntB.a, CntB.a1) |

The layout must hold exactly as many devices as the slots of the tile description place, dummies included, and each label and the dummies must have that many on their own net. A MOS label's devices are the gates on its gate net beside its drain net, since labels of two groups may share a gate net. In a tile of groups each group is held to its own kind, and a single group to none. A device is one finger's gate of a MOS unit, the body of a resistor or a MIM. The centroids of the labels of a common-centroid tile must coincide within half a grid step, 2.5 nm, in each axis. An interdigitated tile is held to exactly one pitch along the row and none across it, within the same bound. The drain-side counts of a label may differ by one at most.

The guard ring is judged on the layers that the compiler draws it with, which the table below lists. A frame is one merged polygon with one hole that holds every device. The compiler draws no nSD for an ntap ring, so none is asked for.

| ring | layer | must |
|---|---|---|
| ptap and ntap | Activ, Metal1 | each form a frame |
| ptap | pSD | form a frame and cover the ring's Activ |
| ptap | nSD, NWell | lie nowhere on the ring's Activ |
| ntap | NWell | cover the ring and its opening |
| ntap | pSD | lie nowhere on the ring's Activ |

The contacts that lie in both the ring's Activ and its Metal1 must run along the straight part of all four sides, with no stretch longer than one contact pitch of 0.34 µm between two contacts or between a contact and the end of the straight part.

A tie counts only where its Activ carries a contact under Metal1, and an Activ area without such a tie fails. A tie then counts whole, however far its Activ reaches past its contacts, which the kit's LU.d1 limits to 6 µm and no own check measures. The distance is Euclidean, from each point of the Activ to the nearest point of a tie's Activ. The ties are grown by a band on each side of every edge and a 512-sided polygon at every vertex, so a distance reads at most 0.4 nm long, and the figure is the least growth that covers every part of the Activ, found to 1 nm.

A line is wide where the line less half the rule's width on each side still holds metal, as in the kit's deck, and TopMetal2 inside the kit's inductor marker is exempt from TM2.bR. The space is measured between facing edges of a wide part and any metal whose parallel run is longer than the rule's run, and the least one up to four times the rule is printed. A notch of one polygon counts as a space. The kit's deck measures these rules as a separation between the metal and its own wide part, which does not see such a notch. The square spiral with its marker deleted, whose turns are one polygon 2 µm apart, passed the kit's BEOL deck with recommended rules on and no TM2.bR item, while the own script fails it at 2.000 µm. The rule values and the width and run of each rule are in `tech/sg13g2.toml`, and a test holds them equal to the kit's DRC rule table.

A square Cont must be 0.16 µm on a side, and any other rectangle is a ContBar of width 0.16 µm and length at least 0.34 µm. A Cont that is not a rectangle fails.

Each check prints its figures as `name = value` and ends in one line of PASS, FAIL or ERROR; an input it cannot read is an error, never a pass. The last line of the three rule scripts also gives each rule's figure as `rule=figure`, and `make checks` prints it for every built cell. Their hand-written cases are in `tests/cases/rules/`. LU.a, LU.b, Cnt.a, CntB.a, M1.e, M1.f, M2.e, M4.f and TM2.bR each have a case at or just inside the limit and one just past it, the other wide-line rules a case just past it, and the five wide-line rules named have cases with the width and with the run at the threshold. Areas, ties and neighbours are drawn in both orders, and ties without a contact or without Metal1 are drawn beside the Activ.

## Kit KLayout LVS

Every command that writes a cell's views also writes `STEM.cdl` beside `STEM.spice`, a CDL subcircuit for the kit's KLayout LVS. The kit's schematic reader takes a MOS device only as an `M` card and reads an `X` instance of `sg13_lv_nmos` as an unknown subcircuit, so the CDL view writes each unit of a tile as the element card of the kit's model, with the same ports, nets and slot order as the SPICE view.

| device | card of label A |
|---|---|
| `sg13_lv_nmos`, `sg13_lv_pmos` | `MA1 da ga sa vss sg13_lv_nmos w= l= ng=` |
| `rhigh` | `RA1 a1 a_1 vdd rhigh w= l= b=0` |
| `cap_cmim` | `CA1 ta ba cap_cmim w= l=` |

The deck compares the width and length of each device. A card with another width or length failed the comparison in runs with w = 2.5 µm on `inpair`, l = 9 µm on `cmsense` and l = 6 µm on `capmim`. The reader does not read ng, which is written as in the SPICE view. The deck merges the series units of a resistor chain into one resistor of their summed length on both sides, so the chains match with its default simplification.

Dummies are left out of the CDL view. The deck's layout extraction drops a dummy whose terminals all lie on the body net, while its reader keeps the same dummy in the schematic, so a CDL view with the dummies fails on them alone. `inpair` with its 16 dummies in the CDL view failed and matched without them, and a row of `rhigh` units with one dummy at each end did the same. The CDL view therefore leaves out every dummy whose terminals all lie on the body net and gives their count in its first line, and the SPICE view keeps every dummy. The CDL view of a via stack or a spiral holds its ports and no card.

`make klayout-lvs` runs the kit's `run_lvs.py` in its flat mode on every GDS in `build/` against the CDL view beside it, two cells at a time (`KIT_LVS_JOBS`). Each cell has its own run folder `build/klayout_lvs/CELL`, which is emptied first. `run_lvs.py` exits 0 on a mismatch, so `checks/kit_lvs.py` reads the verdict from the summary table of the run's own log, `lvs_run_*.log`. A cell matches only where that log holds one status line that reads PASS and one outcome line that reads `Comparison mode: PASS (netlists match).`. A missing CDL view, run folder, log, status line or outcome line, a second log or status line, and a non-zero exit of `run_lvs.py` are failures. The script prints `CELL = match`, `CELL = one net` or `CELL = no match` with the reason for every cell, then the counts and the seconds taken, and ends in one line of KIT_LVS PASS, FAIL or ERROR. Its hand-written logs are in `tests/cases/kit_lvs/`.

| cells | status line | outcome line |
|---|---|---|
| the array examples, the OTA's nine tiles and `ota_fd` | PASS | Comparison mode: PASS (netlists match). |
| `vias_metal1_metal3_2000`, `square`, `symsq` | FAIL | Comparison mode: FAIL (netlists do not match). |

A cell without a device extracts no subcircuit, and the deck's strict port mode then fails the comparison. With `--ignore_top_ports_mismatch` the via stack passed, but it passed as well against a schematic of another cell with other ports, and `square` passed against one with a 1 kΩ resistor from `a` to `b`, so such a pass compares nothing. For a cell whose CDL view holds no card, the target therefore still runs the kit's LVS, requires that the extracted netlist holds no device either, and lets the own one-net check stand in: every metal and via shape of the GDS must form one net that carries each port of the CDL view. Such a cell is printed as `one net`, and any device on either side fails it. The target took 57 s for 21 cells on the 8-core development machine, in `make test`.

## Benches

The benches in `benches/` are plain ngspice decks that instantiate `ota_fd` by name and print their figures as `name = number`; signoff gives them the models, corners, seeds and netlist. Each checks what its figure assumes before it reports the figure, and prints a failing value when that does not hold, as the OTA's description lists. The loop and step benches first hold the output common mode within 1 % of the run's supply of `vocm`.

| bench | measures |
|---|---|
| `op` | supply current with `ibias`, output common-mode error |
| `loop_dm` | differential loop gain, unity-gain frequency and phase margin in unity feedback |
| `loop_cm` | CMFB loop gain and margin with the inputs held at `vocm` and wired to the outputs, the lesser of the two, and the common-mode shift per µA drawn from both outputs |
| `startup` | whether both outputs settle after the supply, `ibias` and `vocm` ramp together from zero |
| `step` | slew rate and settling of a 0.5 V differential step in unity feedback |
| `swing` | differential output swing at 1 dB of gain loss |
| `offset`, `cmrr`, `psrr`, `noise` | input offset, common-mode and supply rejection, input-referred noise |

`tests/bench_checks.rs` runs the benches on a behavioural stand-in of the block in `tests/cases/standin/` and on broken copies of it and of the sized schematic.

## Faults

`signoff run` plants each fault in a copy of the project, and each must be caught.

| fault | planted | caught by |
|---|---|---|
| `non_centroid` | the first AB block of every pair of an odd count in a row tile written BA, which puts the input pair's centroids in `ota_fd_ninput` a third of a pitch apart | `make checks` |
| `ring_side_removed` | the guard ring drawn without its left side | `make checks` |
| `m2_spacing_cut` | the second Metal2 bus of every group moved 15 nm towards the first | signoff's DRC |
| `tail_halved` | the OTA's tail sized with half its units | `spec:ugf`, on the extracted netlist |
| `inputs_swapped` | the gates of the OTA's input pair swapped | `spec:pm_dm` |
| `cmfb_sense_tied` | the CMFB error pair's sense gate tied to `vocm` | `spec:pm_cm` |
| `cmfb_sense_open` | the router leaves out the wire from the sense chain end `sense_p` to the CMFB sense net | signoff's LVS of `ota_fd` |
| `crossings_status` | the start-up bench made to report an unsettled block | `make crossings` |
| `crossing_typical_rhigh` | the sizer's low-supply crossing budgeted with typical rhigh, which leaves the sense chains too short for the gain there | `make crossings` at that crossing |
| `mc_status` | the loop bench made to report no gain | `make mc` |
| `latch_up_unguarded` | the compiler no longer refuses a tile past LU.b | `make lu-b-tile` |
| `contact_shrunk` | every MOS gate contact drawn 0.11 µm wide | `make checks` |

## Performance

`make bench` runs the `inpair` command of the cell list, `victile array --unit sg13_lv_nmos:w=2u,l=0.5u --pattern ABBA/BAAB --dummies 1 --ring ptap`, and the two spiral examples of the cell list, `victile square --len 150 --w 8 --s 2 --turns 3 --metal TopMetal2 --exit TopMetal1` and `victile symsq --len 150 --w 8 --s 2 --turns 2 --ilen 15 --org 100,100`, 200 times each, and `victile ota --spec specs/ota_fd.toml`, which assembles the OTA as well, 20 times. It prints the mean time of one whole command, including the writing of its files. On the 8-core development machine it printed the lines below, against goals of 20 ms for each cell command and 0.5 s for the OTA.

```
victile array (inpair): 7228 us per run, mean of 200 runs
victile square: 5338 us per run, mean of 200 runs
victile symsq: 5241 us per run, mean of 200 runs
victile ota: 124803 us per run, mean of 20 runs
```

## Datasheet

`doc/datasheet.md` is written by `make datasheet` and is never edited by hand. The target reads the signoff run in `DATASHEET_RUN`, by default `build/signoff/ota_fd`, which `make test` or `make signoff` leaves. It refuses a run whose report lists an input that the tree no longer holds in the same form, so the run must be made from the tree as it stands. The target then runs `cmrr` and `psrr` over the 40 mismatch samples at tt and `noise` at the three corners by `signoff sim` on the extracted netlist, since no row of the specification runs them.

| step | script | writes |
|---|---|---|
| collect | `doc/datasheet/collect.py` | copies of the run's `spec/values.csv` and `spec/table.md`, every figure that each bench printed in the run and in the three `signoff sim` runs as `figures.csv`, and `run.toml`, which names the run, its verdict, the commit and the extractor named in the extracted netlist's header |
| plot | `doc/datasheet/plot.py` | the PNG plots of the loops, the step and the noise spectrum from the curves that the benches write into their run folders |
| render | `doc/datasheet/render.py` | `doc/datasheet.md` from the copies in `doc/datasheet/`, the specification, the ports table of the OTA's description and the bench conditions of `benches/loop_dm.sp` |

The copies, the plots and the datasheet are committed together. A test renders the datasheet again from the committed copies and fails when it differs from `doc/datasheet.md`, and the renderer refuses a figure of `values.csv` that differs from what the run's log printed. The plots are made with matplotlib 3.10.0, which the target installs into `build/venv` from PyPI. The layout picture of the datasheet is the one of `make picture`.

## Documents

The OTA's hand-over views beside the schematic are the datasheet, the LEF `lef/ota_fd.lef`, which signoff holds equal to the built one, the xschem symbol in `xschem/`, made by its generator there, and the behavioural Verilog-A model in `veriloga/`, which `veriloga/fit.py` generates from the extracted netlist's figures at tt in the datasheet's copies in `doc/datasheet/`. A test holds the model within 1 dB of gain, 10 % of unity-gain frequency and 20 % of slew rate of those figures. The project's design review, with the test or run that covers each finding, the description of the OTA with its ports, sizes, budgets and figures, and the studies of the input common mode, of the hand-sized OTA, of the corner crossings and of the output common mode under mismatch are in `doc/`. The gm/ID tables are described beside them in `tables/`.
