# Victile

Victile is a layout-primitive library and array compiler for the IHP SG13G2 1.2 V CMOS process, written in Rust. It draws its own devices, taps, vias and rings from the rule values in `tech/sg13g2.toml` and writes GDS through `gds21` and LEF through `lef21`. A SPICE netlister reads the same tile description as the GDS tiler, so a cell's layout and netlist come from one record. Its first customer is a fully differential folded-cascode OTA with continuous-time common-mode feedback, which is not built yet.

## Commands

On a fresh machine these two commands do all the set-up.

| command | does |
|---|---|
| `make` | builds the crate and every layout, netlist and LEF of the project into `build/` (for now the `inpair` example) |
| `make test` | builds as `make` does, runs `cargo test`, compares `signoff/` with the locked specification, runs `signoff run signoff/ota_fd.toml` whole and prints `signoff/pending` |

`.ci/run` installs what is missing and calls `make test`. Other targets are `make signoff` (the sign-off run alone), `make bench` (the timing of `victile array`) and `make clean`.

## Tools

| tool | used for |
|---|---|
| Rust toolchain (`cargo`, with `RUSTUP_HOME=/root/.rustup`) | the crate and its tests |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF and the specification's rows, on the kit's decks and models |
| IHP SG13G2 kit under `$PDK_ROOT` | the layer map that a test compares with `tech/sg13g2.toml`, and the decks and models that `signoff` runs |
| GNU make, patch | the flow |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, and the project stands there now, because the OTA and its benches are not built yet.

## victile array

`victile array` compiles an array of one unit device and writes four files beside the output stem given with `-o`. The cell is named after the stem's last component.

```
victile array --unit sg13_lv_nmos:w=2u,l=0.5u --pattern ABBA/BAAB --dummies 1 --ring ptap -o build/inpair
```

| argument | meaning |
|---|---|
| `--unit DEVICE:w=W,l=L[,ng=N]` | the unit device with SPICE suffixes; `sg13_lv_nmos` is the device built so far, and w is the total width over N fingers |
| `--pattern ROWS` | rows separated by `/`, one capital letter per slot; each letter is a label |
| `--dummies N` | N rings of dummy slots around the pattern (default 0) |
| `--ring ptap` | the guard ring (default `ptap`) |
| `--kind common-centroid\|interdigitated` | the tile's kind; by default a pattern of several rows is common-centroid and one row is interdigitated |
| `-o PATH` | the output stem; its folder must exist |
| `--kit ihp-sg13g2` | the process kit (the only one known) |

| file | contents |
|---|---|
| `NAME.tile.toml` | the tile description: unit, slots with labels and transforms, terminal nets per label, ring, Metal2 buses and Metal3 risers, ports |
| `NAME.gds` | the layout, one cell |
| `NAME.spice` | a subcircuit with one kit device per slot; dummies are repeated like every unit and no instance carries `m` |
| `NAME.lef` | a CLASS BLOCK abstract with the ports as pins and Metal1 and Metal2 under obstructions |

Bad input gets a one-line error that names the argument, a non-zero exit, and no file. The four files are written under temporary names and renamed only when all four are complete.

## Tile layout

Every slot holds the same unit on a fixed pitch. Odd rows are mirrored top to bottom, so rows meet in pairs on the sides away from their gate contacts, and each row faces its own group of Metal2 buses. Within a row, each label's units alternate left to right mirroring by their own occurrence, so every label has as many mirrored as unmirrored units in every row. Each net of a row has one Metal2 bus, reached from each terminal by a Metal1 stub and a Via1. The buses of one signal net are joined by a Metal3 riser with a Via2 on each, and the port is labelled on that riser. The ring net's buses run on to the ring's left and right sides and drop onto them with Via1. The ring is labelled on Metal1.

## Cells

| cell | unit | pattern | size | ports |
|---|---|---|---|---|
| `inpair` | `sg13_lv_nmos` w = 2 µm, l = 0.5 µm | `ABBA/BAAB`, one ring of dummies, ptap ring | 10.34 µm × 20.88 µm | `da ga sa db gb sb vss` |

The size is the one that `make` printed. `signoff run signoff/ota_fd.toml` passes DRC on the kit's KLayout deck, LVS (24 devices and 7 ports match) and the LEF check for `inpair`.

## Performance

`make bench` runs the `inpair` command above 200 times and prints the mean time of one whole command, including the writing of the four files. On the 8-core development machine it printed `victile array (inpair): 4159 us per run, mean of 200 runs`, against a goal of 20 ms.

## Documents

The project's design review, with the test or run that covers each finding, and the description of the OTA with its port table are in `doc/`.
