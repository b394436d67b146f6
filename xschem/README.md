# xschem symbol of ota_fd

`ota_fd.sym` is the xschem symbol of the fully differential OTA `ota_fd` (see `doc/ota_fd.md`), for placing the block in a schematic. It is a subcircuit symbol: an instance netlists as `x1 <nets> ota_fd`, with its nets in the port order of `.subckt ota_fd` in `build/ota_fd.spice`, and a netlist that uses it includes that file. The body is a truncated triangle with the inputs, `vocm` and `ibias` on the left, the outputs on the right, `vdd` on top and `vss` at the bottom. `vinp` carries a + mark and `vinn` a − mark.

## Pins

| order | pin | direction | position (x, y) |
|---|---|---|---|
| 1 | `vdd` | inout | 0, −100 |
| 2 | `vss` | inout | 0, 100 |
| 3 | `vinp` | in | −120, −60 |
| 4 | `vinn` | in | −120, −20 |
| 5 | `voutp` | out | 120, −20 |
| 6 | `voutn` | out | 120, 20 |
| 7 | `vocm` | in | −120, 20 |
| 8 | `ibias` | in | −120, 60 |

Where the netlist that the symbol includes is missing, xschem lists an instance's nets in the order of the pin boxes in the symbol file, and otherwise in the order of that netlist's `.subckt` line (see Netlist). Each box also carries `pinnumber` with its position in the file.

## Netlist

The symbol's `spice_sym_def` attribute holds a Tcl expression that xschem evaluates when it writes a netlist. In place of a subcircuit made from a schematic, xschem then writes one line after the netlist's top level, where CLONE stands for the absolute path of a clone:

```
.include "CLONE/build/ota_fd.spice"
```

The path comes from the first row of this table that applies.

| where | path |
|---|---|
| the Tcl variable `OTA_FD_NETLIST`, set in an `xschemrc` or with `--tcl 'set OTA_FD_NETLIST FILE'` | that file, a relative path taken from the folder that xschem was started in |
| the folder that xschem loaded `ota_fd.sym` from | `../build/ota_fd.spice` from there, the netlist that `make` writes in the same clone |

xschem finds the symbol's folder in its own list of loaded symbols (`xschem symbols`). The default therefore holds whether a schematic names the symbol by an absolute path or as `ota_fd.sym` through `XSCHEM_LIBRARY_PATH`, and in the schematic of a subcircuit as well as at the top. The path is written absolute, since ngspice reads a relative include from the deck's folder, and quoted, so that a folder name with spaces reaches ngspice whole. xschem also reads the port list of `.subckt ota_fd` from the file and writes an instance's nets in that order, matching the pins by name. Where the file is missing, xschem prints `has_included_subcircuit: error opening file` and writes the line all the same, and ngspice then stops with `Could not find include file`. `make views` writes the file.

The included file holds the block and its tiles but no models. A deck that simulates it loads the kit's model sections with `.lib` lines, as the testbench below does, and the kit's OSDI models with `osdi` lines in a `.spiceinit`, as the kit's own `.spiceinit` and signoff do.

The attribute was tried with xschem 3.4.7 with the symbol placed by an absolute path and through `XSCHEM_LIBRARY_PATH`, one level down in a hierarchy, in a folder whose name holds a space, with `OTA_FD_NETLIST` set, and with a netlist whose ports were reordered. In 3.4.7 an `@` token such as `@symref` inside `tcleval()` is not replaced in the line that xschem writes, although it is replaced where xschem reads the ports, so the expression asks `xschem symbols` for the symbol's file instead.

## Making and checking

| command | does |
|---|---|
| `python3 xschem/make_symbol.py` | writes `xschem/ota_fd.sym`; Python standard library only |
| `python3 xschem/make_symbol.py build/ota_fd.sym` | what `make` runs; signoff's rebuilt check holds the committed symbol equal to this one |
| `xschem/check_symbol.sh` | places the symbol once in `build/xschem_check/test.sch` with a port of each pin's name and direction on each pin, netlists it to SPICE with xschem in batch mode, and compares the instance line and the pins' directions with the port list above |
| `make xschem-testbench` | netlists the testbench `tests/cases/xschem/loop_dm.sch`, simulates it and compares its loop gain with loop_dm's, as described below |

The check exits non-zero when xschem is missing, when xschem exits non-zero, when the instance line differs from `x1 vdd vss vinp vinn voutp voutn vocm ibias ota_fd`, or when a pin's direction differs. With xschem 3.4.7 it printed:

```
xschem: XSCHEM V3.4.7
netlist: x1 vdd vss vinp vinn voutp voutn vocm ibias ota_fd
pins:    vdd:inout vss:inout vinp:in vinn:in voutp:out voutn:out vocm:in ibias:in
PASS: pins in port order with their directions
```

It failed, as it should, on copies of the symbol with `vinp` and `vinn` swapped and with `voutn` made an input, and with xschem off the `PATH`. xschem's own connectivity check does not catch a wrong direction, so the script reads the directions from the file. Where the included netlist exists, the instance line follows its `.subckt` line and not the order of the pin boxes, so the copy with `vinp` and `vinn` swapped fails on the pins line alone.

## Testbench

`tests/cases/xschem/loop_dm.sch` is a testbench drawn by hand from xschem's own device symbols and `ota_fd.sym`, with no symbol of the kit. It measures the differential loop gain of the block as `benches/loop_dm.sp` does, at tt, 27 °C and 1.2 V with 1 pF on each output.

| instance | symbol | nets | value |
|---|---|---|---|
| `xdut` | `ota_fd.sym` | `vdd 0 vinp vinn voutp voutn vocm ibias` | |
| `vsupply` | `vsource.sym` | `vdd 0` | 1.2 V |
| `iref` | `isource.sym` | `vdd ibias` | 10 µA |
| `vcm` | `vsource.sym` | `vocm 0` | 0.6 V |
| `cloadp`, `cloadn` | `capa.sym` | `voutp 0`, `voutn 0` | 1 pF |
| `vprobep`, `vproben` | `vsource.sym` | `vinn voutp`, `vinp voutn` | 0 V, AC 0.5 at 0° and at 180° |
| `iprobep`, `iproben` | `isource.sym` | `0 voutp`, `0 voutn` | 0 A, AC 0 at 0° and at 180° |
| `MODELS` | `code_shown.sym` | | `.lib` of the kit's `mos_tt`, `res_typ` and `cap_typ` under `$PDK_ROOT/ihp-sg13g2`, resolved by `tcleval`, and `.temp 27` |
| `CONTROL` | `code_shown.sym` | | loop_dm's control block for the gain: the output common mode, the voltage and current runs and the loop at 1 Hz |

As in loop_dm, `gain_db` is the loop gain at 1 Hz in dB where the output common mode lies within 1 % of the supply of `vocm` and the loop's phase at 1 Hz within 20° of 0, and 0 otherwise.

`make xschem-testbench` runs `checks/xschem_testbench.py tests/cases/xschem/loop_dm.sch build/xschem_testbench`, and `make test` runs it after `make checks`. The script empties the run folder `build/xschem_testbench` and gives xschem a HOME of its own in it. It netlists the testbench with xschem in batch mode, with `xschem/` added to `XSCHEM_LIBRARY_PATH` as a project's `xschemrc` would add it. It then follows the deck's includes and requires one instance of `ota_fd` and one `.subckt ota_fd` with the ports above and at least one card. ngspice runs the deck in the run folder with one thread and a `.spiceinit` that loads the kit's OSDI models under `$PDK_ROOT/ihp-sg13g2`, as signoff's does. Last, the script reads loop_dm's gain from `signoff sim signoff/ota_fd.toml loop_dm --schematic --corner tt --samples 0` and compares the two.

| exit | verdict | when |
|---|---|---|
| 0 | PASS | the two gains differ by 0.1 dB or less |
| 1 | FAIL | they differ by more |
| 2 | ERROR | xschem, ngspice or signoff is missing, or `PDK_ROOT` is unset |
| 2 | ERROR | xschem exits non-zero or writes no deck |
| 2 | ERROR | the deck and the files it includes hold no instance of `ota_fd`, or not exactly one `.subckt ota_fd` with the ports above and at least one card |
| 2 | ERROR | ngspice exits non-zero or prints an error line |
| 2 | ERROR | `gain_db` from ngspice, or from signoff's line `loop_dm tt:`, is missing, repeated or not a number |

Its tests in `checks/test_xschem_testbench.py` take their decks and logs from `tests/cases/xschem/`. They hold a gain 0.0999 dB from loop_dm's to pass and one 0.1001 dB away to fail, each way. The empty `.subckt ota_fd ... .ends` that xschem writes for a copy of the symbol without `spice_sym_def`, netlisted from the testbench, fails, as do the other inputs of the table.

Run with `taskset -c 6,7 make xschem-testbench` on the build of commit 4c4b93f, with xschem 3.4.7 and ngspice-45, the check printed the figures below in 6 s. On the build of the commit that added the testbench it took from 7 s to 9 s in three runs, one of them inside `make test` in a fresh clone.

| figure | value |
|---|---|
| `gain_db_xschem` | 59.7052 dB |
| `gain_db_loop_dm` | 59.7050 dB |
| `difference_db` | 0.0002 dB |

signoff prints the gain to five significant digits, which accounts for the difference.

## Notes

The note that the file is generated by `make_symbol.py` sits in the header text under xschem's version line, where xschem's own library and the IHP kit keep their licence text. xschem keeps that text when it saves and leaves it out of netlists. Loaded and saved again by xschem 3.4.7, the generated file comes back unchanged.

There is no `ota_fd.sch` behind the symbol. For a copy of the symbol without `spice_sym_def`, xschem reports that it cannot open one and writes an empty `.subckt ota_fd ... .ends` into every netlist that uses it, which the testbench's check refuses.
