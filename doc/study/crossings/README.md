# Corner crossings

The configuration in this folder adds four corners to the locked three, so that `signoff sim` can run the OTA's benches on its schematic where the specification does not look. `make crossings` runs `op`, `loop_dm`, `loop_cm` and `startup` at each of them, one corner and bench at a time, and prints the figures and the rows that each run judges. It stops and fails at the first row that a run misses.

| corner | transistors | resistors and capacitors | temperature | supply |
|---|---|---|---|---|
| `ss_cold` | ss | typical | −40 °C | 1.2 V |
| `ff_hot_low` | ff | bcs | 125 °C | 1.08 V |
| `ss_bcs_hot` | ss | bcs | 125 °C | 1.2 V |
| `ff_wcs_cold` | ff | wcs | −40 °C | 1.2 V |

The low-supply crossing takes the bcs resistors and capacitors of the fast corner, whose transistors it shares. The specification's gain row is judged over mismatch samples at tt, and `signoff sim` leaves such a row out of a run without samples, so the configuration adds the row `dc_gain_nominal`, which judges the same figure against the same limit at each crossing without mismatch.

The figures of the committed design stand in the OTA's description, under Figures. A case that misses a row at a crossing is mended in the design, as the common-mode error of the first sizing was, or written down there as open.
