# Hand-sized ota_fd

This study sizes `ota_fd` at transistor level by hand and checks it with the three benches `benches/op.sp`, `benches/loop_dm.sp` and `benches/loop_cm.sp`. The schematic is `ota_fd.spice` in this folder. It uses only the kit devices `sg13_lv_nmos`, `sg13_lv_pmos`, `rhigh` and `cap_cmim`, and its ports are `vdd vss vinp vinn voutp voutn vocm ibias`. Every binding row of the specification is met at tt, slow, fast and at the crossing of ss transistors with bcs resistors at 125 °C, with the margins asked of the sizing.

## Topology

An NMOS input pair on an NMOS tail mirror folds into PMOS current sources. PMOS cascodes lead from the folding nodes to the outputs, and NMOS cascodes over NMOS sinks lead from the outputs to ground. Each NMOS cascode has a one-transistor gain booster: an NMOS common-source stage senses the sink drain and drives the cascode gate, loaded by a PMOS source from the `vbp` line. The booster holds the sink drain at its own gate-source voltage, about 0.30 V.

Each side's sink is split into a fixed 5 µA device on the `ibias` line and a 15 µA device driven by the CMFB amplifier. Two matched rhigh chains of 2.0 MΩ sense the outputs, each bridged by a 152 fF cap_cmim, and their midpoint `cmsense` drives one input of an NMOS error pair while `vocm` drives the other. The pair has diode loads; the sense side's load is mirrored 1:1 into the diode `xcmfb_diode`, whose gate line `vcmfb` drives the CMFB sinks 1:1. The tail mirror takes no CMFB correction.

`vocm` is 0.6 V, the low end of its range. At this value the four stacked devices between the rails have about equal margins at the slow corner (62 to 116 mV), and the tail keeps 118 mV of margin with the inputs at 0.6 V.

## Bias chain

The `ibias` pin is the drain and gate of the diode `xreference` (10 µA), and that node is the gate line of every NMOS mirror. Three 10 µA branches hang from it.

- `vbp`: an NMOS sink cascoded by `vcn` pulls 10 µA through a PMOS cascode at `vcp` and the PMOS diode `xvbp_diode`, whose gate is the cascode's drain. The diode thus sees the same drain voltage as the PMOS sources, and the NMOS sink the same as `xreference`.
- `vcn`: a PMOS source on `vbp` feeds two stacked NMOS diodes of the sink unit. `vcn` is then two gate-source voltages, and the NMOS cascode `xvbp_cascode_n` holds its sink near one gate-source voltage, as the boosters hold the main sinks. Only this branch uses `vcn`.
- `vcp`: an NMOS sink feeds the narrow PMOS diode `xvcp_diode` (1.05/0.75 µm). It sets `vcp` so that the PMOS sources keep about 62 mV above their knee at every corner; the diode's width trims that margin.

## Devices

Devices of one matched group share a unit; a device of count k is k units in parallel, written in the netlist as one kit device with the total width and k times the unit's fingers. Currents are at tt; the margin is VDS − VDSAT (PSP `vdss`) at the slow corner.

| unit | device | w/l/ng |
|---|---|---|
| N | sg13_lv_nmos | 5/2 µm, 1 finger |
| I | sg13_lv_nmos | 10/1 µm, 2 fingers |
| P | sg13_lv_pmos | 16/2 µm, 2 fingers |
| C | sg13_lv_pmos | 10/0.75 µm, 2 fingers |
| L | sg13_lv_pmos | 6/1 µm, 2 fingers |

| instance | function | unit × count | total W/L (µm) | current (µA) | margin, slow (mV) |
|---|---|---|---|---|---|
| `xreference` | ibias diode | N × 2 | 10/2 | 10.0 | 113 |
| `xvbp_sink` | vbp branch sink | N × 2 | 10/2 | 10.0 | 117 |
| `xvbp_cascode_n` | vbp branch NMOS cascode | N × 2 | 10/2 | 10.0 | 174 |
| `xvbp_cascode` | vbp branch PMOS cascode | C × 1 | 10/0.75 | 10.0 | 39 |
| `xvbp_diode` | vbp diode | P × 1 | 16/2 | 10.0 | 61 |
| `xvcn_source` | vcn branch source | P × 1 | 16/2 | 10.3 | 323 |
| `xvcn_top`, `xvcn_bottom` | vcn diodes | N × 2 each | 10/2 | 10.3 | 153, 114 |
| `xvcp_sink` | vcp branch sink | N × 2 | 10/2 | 10.6 | 190 |
| `xvcp_diode` | vcp diode | single device | 1.05/0.75 | 10.6 | 417 |
| `xtail` | tail | N × 20 | 100/2 | 99.5 | 118 |
| `xinputp`, `xinputn` | input pair | I × 6 each | 60/1 | 49.7 | 444 |
| `xsourcep`, `xsourcen` | PMOS sources | P × 7 each | 112/2 | 70.1 | 62 |
| `xpcascodep`, `xpcascoden` | PMOS cascodes | C × 2 each | 20/0.75 | 20.4 | 116 |
| `xncascodep`, `xncascoden` | NMOS cascodes | N × 4 each | 20/2 | 20.4 | 109 |
| `xfixedp`, `xfixedn` | fixed sinks | N × 1 each | 5/2 | 5.0 | 104 |
| `xcmfbp`, `xcmfbn` | CMFB sinks | N × 3 each | 15/2 | 15.4 | 104 |
| `xboosterp`, `xboostern` | boosters | N × 2 each | 10/2 | 10.3 | 453 |
| `xbooster_loadp`, `xbooster_loadn` | booster loads | P × 1 each | 16/2 | 10.3 | 335 |
| `xerror_tail` | error amplifier tail | N × 6 | 30/2 | 29.8 | 115 |
| `xerror_sense`, `xerror_reference` | error pair | I × 2 each | 20/1 | 15.2, 14.6 | 210, 207 |
| `xload_sense`, `xload_reference` | error pair loads | L × 2 each | 12/1 | 15.2, 14.6 | 301, 302 |
| `xload_mirror` | mirror into vcmfb | L × 2 | 12/1 | 15.5 | 674 |
| `xcmfb_diode` | vcmfb diode | N × 3 | 15/2 | 15.5 | 114 |
| `xsensep1`…`8`, `xsensen1`…`8` | sense resistors | rhigh w=0.5 µm l=77 µm × 8 in series each | | | |
| `xfeedforwardp`, `xfeedforwardn` | feed-forward capacitors | cap_cmim 10 × 10 µm each | | | |

Each rhigh unit measures 249.7 kΩ at tt, so each sense resistor is 2.00 MΩ (1.98 MΩ slow, 1.74 MΩ fast, 1.19 MΩ at the crossing). Each capacitor is 151.6 fF at tt. The drawn device area is 770 µm² of NMOS gate, 650 µm² of PMOS gate, 616 µm² of rhigh body and 200 µm² of MIM, 2236 µm² in all before dummies, rings and wiring.

The supply current at tt is 247.1 µA: the PMOS sources 140.3 (99.5 into the input pair and 2 × 20.4 into the cascode branches), the boosters 20.6, the CMFB amplifier 45.3, the bias branches 30.9 and `ibias` 10.0.

## Results

| figure | tt | slow | fast | cross | limit | sizing target |
|---|---|---|---|---|---|---|
| `op.idd_ua` | 247.1 | 246.4 | 248.1 | 246.4 | ≤ 400 | ≤ 380 |
| `op.vocm_err_mv` | 1.96 | −1.73 | −1.09 | −1.73 | | |
| `loop_dm.gain_db` | 58.68 | 55.47 | 60.20 | 53.02 | ≥ 50 | ≥ 51 |
| `loop_dm.ugf_mhz` | 82.1 | 60.8 | 103.9 | 60.8 | ≥ 50 | ≥ 55 |
| `loop_dm.pm_deg` | 68.1 | 70.6 | 65.7 | 70.7 | ≥ 60 | ≥ 62 |
| `loop_cm.gain_db` | 57.50 | 54.69 | 59.06 | 54.69 | | |
| `loop_cm.ugf_mhz` | 13.9 | 10.4 | 17.2 | 10.1 | | |
| `loop_cm.pm_deg` | 71.1 | 71.4 | 69.8 | 70.6 | ≥ 45 | ≥ 48 |

Over signoff's 40 mismatch samples at tt, `loop_dm.gain_db` ranges from 58.29 to 59.31 dB (σ 0.23 dB), the UGF from 80.9 to 83.2 MHz and the phase margin from 67.4° to 68.5°.

The CMFB correction range was found by injecting equal currents into both outputs in unity feedback. Over ±15 µA per side, the CMFB sink of each side moves between the figures below, so the correction range is at least 24 µA per side at every corner.

| corner | CMFB sink at −15 µA (µA) | nominal (µA) | at +15 µA (µA) | vocm error at ±15 µA (mV) |
|---|---|---|---|---|
| tt | 2.9 | 15.4 | 28.1 | −112, +119 |
| slow | 3.0 | 15.1 | 27.6 | −148, +148 |
| fast | 2.5 | 15.2 | 28.2 | −94, +90 |
| cross | 3.0 | 15.1 | 27.6 | −148, +148 |

## Benches

`op.sp` wires `vinp` to `voutn` and `vinn` to `voutp`. `idd_ua` is the current of the supply source, which also feeds the 10 µA `ibias` source.

`loop_dm.sp` breaks both feedback paths with a zero-volt source, in series from the output to the opposite input, and places a current source at the output side of each. Two AC runs drive the voltage sources and then the current sources in antiphase. The voltage run gives Tv, the ratio of returned to injected differential voltage, and the current run gives Ti from the injected and forward differential currents. The loop gain is T = (Tv·Ti − 1)/(Tv + Ti + 2), which keeps the input gate load on the outputs; an L-C break would drop it and read the slow UGF about 25 % high. At DC the probe is a wire, so the inputs take the outputs' common mode. The method returned 2·gm·R and gm/(2π(CL + Cin)) exactly on an ideal transconductor with a known gate load.

`loop_cm.sp` measures two copies of the block. In one the inputs' common mode is held at `vocm` with ideal differential feedback from the outputs, so the input pair and its tail add no common-mode path; in the other the inputs are wired to the outputs, and the input pair's tail closes a second common-mode loop. Each copy gets an AC current injected into the net `vcmfb` inside the OTA, and the bench runs twice: once as is, and once with 1 F from each output to ground, which opens the CMFB loop at the outputs without moving the operating point. The ratio of the two driving-point impedances at `vcmfb` is 1 + T, and the bench reports the copy with the lesser margin. For this design the wired copy read only 15 to 17 dB of CMFB loop gain with 87° to 90° of phase margin, so the held copy gives the figures above. The bench needs the net `vcmfb` to remain a labelled net of the layout's top cell.

## Running

From the repository root,

```
make -C doc/study/ota_hand run RUN=/tmp/study_ota_hand
```

writes one deck per bench and corner into RUN, each the bench with `.param vdd=1.2`, the corner's `.lib` lines, `.temp` and an `.include` of `ota_fd.spice` after its title, and prints the figures of the results table. `make -C doc/study/ota_hand detail` prints the operating point of every transistor from `devices.sp`, and `make -C doc/study/ota_hand range` prints the correction range from `cmfb_range.sp`. Each target takes a few seconds.

The same figures and the mismatch samples come from signoff on the schematic, with `ota_hand.toml`, which includes the locked limits, names this schematic and the three benches, and adds the crossing as a corner:

```
signoff sim doc/study/ota_hand/ota_hand.toml op --schematic
signoff sim doc/study/ota_hand/ota_hand.toml loop_dm --schematic
signoff sim doc/study/ota_hand/ota_hand.toml loop_cm --schematic
```

## Hand calculations

The formulas below take the small-signal parameters of the operating point that `detail` prints (tt; slow for the last two columns, whose transistors also serve the crossing).

| quantity | formula | tt | slow |
|---|---|---|---|
| gm1 | gm/ID ≈ 19 (tt) at 0.83 µA/µm, L = 1 µm, × 50 µA | 953 µS | 713 µS |
| Rfold | ro,in ‖ ro,source | 22.8 kΩ | 24.9 kΩ |
| Gm | gm1 · Rfold / (Rfold + 1/(gm + gmb)pcas) | 829 µS | 611 µS |
| Rout,p | ro,pcas + Rfold (1 + (gm + gmb) ro)pcas | 2.19 MΩ | 1.94 MΩ |
| Abooster | gm,b (ro,b ‖ ro,load) | 37 | 32 |
| Rout,n | (1 + Ab)(1 + (gm + gmb) ro)ncas (ro,fixed ‖ ro,cmfb) | 118 MΩ | 104 MΩ |
| Rsense | 8 × 249.7 kΩ (slow 248.0, cross 148.9) | 2.00 MΩ | 1.98 MΩ |

| figure | hand | simulated |
|---|---|---|
| gain, tt | Gm (Rout ‖ Rsense) = 829 µS × 1.035 MΩ: 58.7 dB | 58.7 dB |
| gain, slow | 611 µS × 0.97 MΩ: 55.5 dB | 55.5 dB |
| gain, cross | 611 µS × (1.90 ‖ 1.19 MΩ): 53.0 dB | 53.0 dB |
| UGF, tt | Gm / 2π(1 pF + 0.20 pF at the output + 0.24 pF input gate): 92 MHz | 82 MHz |
| UGF, slow | 611 µS / 2π · 1.46 pF: 67 MHz | 61 MHz |
| folding pole, tt | (gm + gmb)pcas / 2π · 150 fF: 310 MHz | |
| PM_dm, tt | 90° − atan(82/310): 75° | 68° |
| CMFB gain, slow | gm,error/2 × Rcm = 110 µS × 5.8 MΩ: 56 dB | 54.7 dB |
| sense network, slow | zero 1/2π Rs Cff = 481 kHz, pole 1/2π (Rs/2)(2Cff + Cin) = 387 kHz, high-frequency gain 0.80 | |
| CMFB UGF, slow | 0.80 × 110 µS / 2π · 1.05 pF: 13 MHz | 10.4 MHz |
| CMFB poles, slow | error load node 117 MHz, vcmfb node 163 µS / 2π · 0.52 pF = 50 MHz | |
| PM_cm, slow | 90° − atan(13/117) − atan(13/50): 69° | 71.4° |

The output capacitance of 0.20 pF besides the load is measured from the differential output impedance and holds the 152 fF feed-forward capacitor. The PMOS side sets Rout: the input devices' output resistance (34 kΩ) dominates the folding node, and with the boosters the NMOS side is some 50 times higher. For the common mode, the folding node sees the PMOS source alone, so Rcm ≈ 6 MΩ. The hand phase margins ignore the booster loops' poles near the NMOS cascode sources, which cost the few degrees left between hand and simulation.

## Sizing steps

| step | change | cross gain (dB) | slow UGF (MHz) | least PM_dm (°) | idd (µA) |
|---|---|---|---|---|---|
| 1 | first cut: input 40/1 µm at 40 µA, tail 80 µA, PMOS cascode 20/0.5 µm, plain NMOS cascodes on a stacked-diode `vcn`, CMFB sinks 10 + 10 µA | 49.5 | 54.4 | 75.4 | 196 |
| 2 | input 60/1 µm, PMOS cascode 20/0.75 µm | 50.5 | 55.5 | 68.5 | 195 |
| 3 | tail 100 µA, PMOS sources 70 µA, boosted NMOS cascodes | 53.0 | 61.8 | 65.7 | 238 |
| 4 | CMFB sinks 5 + 15 µA with a 30 µA error pair, for a wider correction range; reference diode without its cascode | 53.0 | 60.8 | 65.7 | 247 |

The plan's budget of 280 µA counted the tail beside the PMOS sources, though the tail current comes from them; the block draws 247 µA with the larger tail. The plan's half-circuit with ideal bias gave 52.4 dB slow; here the input devices' low output resistance limited the PMOS side, and the boosters, the plan's next step, were needed for the crossing.

## Not simulated

- Layout parasitics: every figure is from the schematic.
- Start-up: no supply ramp was run, and the DC operating points were found by ngspice's gmin stepping.
- Mismatch beyond signoff's 40 samples of `loop_dm` at tt; the other benches and corners ran without mismatch.
- Supply voltages other than 1.2 V, the sf and fs corners, and ff at temperatures other than −40 °C.
- Noise, offset, slew, swing, CMRR and PSRR.
- The tail-halved fault. With half the tail current each side's sinks must take 25 µA more, and the CMFB sink can rise by at most 15 µA above nominal, so the outputs will not hold `vocm` under that fault.
- The layout area: only the drawn device area above was summed.
