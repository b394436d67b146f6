# gm/ID tables

These tables hold the gm/ID characterisation of the IHP SG13G2 low-voltage devices `sg13_lv_nmos` and `sg13_lv_pmos`, swept in ngspice with the kit's PSP 103.6 models. The sizer interpolates them by gm/ID, length, VDS and VSB. They are generated files: change `sweep.py` or `sweep.cir` and run the command again instead of editing them.

| file | kit corner | temperature |
|---|---|---|
| `sg13_lv_nmos_tt.csv`, `sg13_lv_pmos_tt.csv` | `mos_tt` | 27 C |
| `sg13_lv_nmos_ss.csv`, `sg13_lv_pmos_ss.csv` | `mos_ss` | 125 C |
| `sg13_lv_nmos_ff.csv`, `sg13_lv_pmos_ff.csv` | `mos_ff` | -40 C |
| `sg13_lv_nmos_ff_hot.csv`, `sg13_lv_pmos_ff_hot.csv` | `mos_ff` | 125 C |

The corners come from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib`. The first three are the transistor corners of the specification's tt, slow and fast corners. The sizer reads the fourth at the crossing of fast transistors, 125 C and a 1.08 V supply, where the OTA's gain is least.

## Grid

| quantity | values |
|---|---|
| L | 0.13, 0.3, 0.5, 1, 2, 4 um |
| W | 5 um, ng = 1 |
| VGS | 0.1 to 1.2 V in 25 mV steps (45 values) |
| VDS | 0.1, 0.2, 0.3, 0.4, 0.6, 0.9, 1.2 V |
| VSB | 0, 0.2, 0.4 V |

Each file has 5670 rows. The source is at ground. The PMOS gets negative gate and drain voltages and its bulk sits VSB above the source. All voltages in the tables are magnitudes, and VSB is always a reverse body bias.

## Format

The first line is a comment naming the generator, the deck, the kit corner, the temperature and W. The second line is the header. One row per point follows, sorted by `l_um`, `vsb_v`, `vds_v`, `vgs_v`. Results have 5 significant digits.

| column | unit | from the PSP operating-point outputs |
|---|---|---|
| `l_um` | um | drawn length |
| `vsb_v`, `vds_v`, `vgs_v` | V | bias magnitudes |
| `id_w_ua_um` | uA/um | `ids` / W |
| `gm_id` | 1/V | `gm` / `ids` |
| `gm_gds` | 1 | `gm` / `gds` |
| `ft_ghz` | GHz | `gm` / (2 pi (`cgg` + `cgsol` + `cgdol`)) |
| `cgg_w_ff_um` | fF/um | (`cgg` + `cgsol` + `cgdol`) / W |
| `gmb_gm` | 1 | `gmb` / `gm` |

The outputs are read from the inner device `n.xm.nsg13_lv_nmos` or `n.xm.nsg13_lv_pmos` of the kit's subcircuit. PSP reports them with positive signs for both polarities. `ids` is the channel current alone, without gate, junction, GIDL or avalanche current. PSP's `cgg` leaves out the gate overlap capacitances, so `cgsol` and `cgdol` are added. The resulting fT differs from PSP's own `fug` output by less than 1e-8 relative. Per-width figures divide by the drawn W of 5 um. The model's effective widths are 5.02 um for the NMOS and 4.97 um for the PMOS.

## Command

```
python3 tables/sweep.py [--run /tmp/tables_run] [--jobs 4]
```

The script needs ngspice on `PATH` and the kit under `$PDK_ROOT` (default `/opt/pdk`). It runs one deck per device, corner and length, 48 in all, and `--jobs` sets how many run at once. Each deck runs in its own folder `RUN/<device>_<corner>_l<L>/`. The folder holds the filled-in deck, a copy of the kit's `.spiceinit`, `ngspice.log` and the raw `points.txt`. ngspice runs with `PDK=ihp-sg13g2`, `OMP_NUM_THREADS=1` and `set num_threads=1`. The script fails with a message naming the point in these cases:

- ngspice fails.
- A value is not finite.
- `ids`, `gm`, `gds` or the gate capacitance is not positive, which would leave a column undefined.
- A point is missing or appears twice.

After writing each CSV, the script reads it back and checks every row against the grid and the computed values.

| jobs | run time (48 runs, ngspice-45) |
|---|---|
| 3 | 4.8 to 5.2 s |
| 1 | 13.6 s |

Together the eight files take 2.7 MB.

## Sanity check

The check point is tt, VDS = 0.6 V, VSB = 0 and gm/ID = 15 /V. The "tables" rows interpolate linearly in gm/ID between the two grid points that bracket 15. The "direct" rows come from the same deck run with 0.5 mV VGS steps.

| device | L (um) | source | VGS (V) | ID/W (uA/um) | gm/gds |
|---|---|---|---|---|---|
| nmos | 0.5 | earlier run | 0.34 | 3.2 | 27 |
| nmos | 0.5 | tables | 0.343 | 3.31 | 26.5 |
| nmos | 0.5 | direct | 0.342 | 3.25 | 26.4 |
| nmos | 2 | earlier run | 0.30 | 0.9 | 42 |
| nmos | 2 | tables | 0.298 | 0.939 | 40.7 |
| nmos | 2 | direct | 0.297 | 0.928 | 40.7 |
| pmos | 0.5 | earlier run | 0.45 | 0.95 | 125 |
| pmos | 0.5 | tables | 0.448 | 0.927 | 118 |
| pmos | 0.5 | direct | 0.448 | 0.919 | 118 |
| pmos | 2 | earlier run | 0.44 | 0.25 | 340 |
| pmos | 2 | tables | 0.434 | 0.248 | 316 |
| pmos | 2 | direct | 0.434 | 0.242 | 316 |

The tables reproduce VGS within 6 mV and ID/W within 5 % at all four points. They also reproduce gm/gds at nmos L = 0.5 um. At the other three points gm/gds is lower than in the earlier run: by 3 % for nmos L = 2 um, by 6 % for pmos L = 0.5 um and by 7 % for pmos L = 2 um. The direct sweep gives the same gm/gds as the tables, so the gap does not come from interpolation. The earlier run's set-up is not recorded, so the cause of the gap is not known. Linear interpolation on the 25 mV grid puts ID/W 1 to 3 % above the direct sweep.

## Weak inversion

Along a VGS sweep, gm/ID is not monotonic at the low end. It peaks at VGS between 0.1 and 0.33 V. In 906 of the 1008 curves the peak lies at most 1.3 % above the value at 0.1 V, and in all 252 curves of the `ff_hot` tables. In pmos ff with L >= 0.3 um and VSB > 0, gm/ID and gm/gds fall steeply towards VGS = 0.1 V, where ID/W is at most 1.4e-6 uA/um. The worst case is L = 4 um, VSB = 0.4 V and VDS = 1.2 V, where gm/ID is 12.9 at 0.1 V against a peak of 42.9. A reader that inverts gm/ID to VGS must use the branch above the peak.
