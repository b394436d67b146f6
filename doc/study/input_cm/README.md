# Input common mode and tail headroom

This study checks whether the NMOS tail of the OTA input pair stays in saturation when the input common mode equals the output common mode. In unity feedback the inputs sit at vocm, which ranges from 0.6 V to 0.7 V. A bench that holds the inputs at 0.8 V through an ideal level shift gives the tail 0.2 V more drain voltage than that. The study simulates the input pair and its tail alone, at DC, in the IHP SG13G2 kit.

## Circuit

The input pair is two sg13_lv_nmos devices of 40 um by 1 um, each drawn as four fingers of 10 um. Both gates are driven by one common-mode source VCM, so the pair carries no differential signal. Both drains are held at 0.9 V by ideal sources that stand in for the folding nodes. The sources join at node `tail`, and all bulks are tied to ground.

The tail is a simple 1:1 NMOS mirror. A diode-connected sg13_lv_nmos is fed by an ideal 80 uA source, and a device of the same size drains the tail node. The baseline tail and mirror devices are 20 um by 2 um, drawn as two fingers of 10 um. The length of 2 um, twice that of the input pair, was chosen for output resistance. A W/L of 10 puts the tail VDSAT near 0.21 V at 80 uA in the typical corner, which is a usual first cut for a tail at this current. Three other tail sizes are simulated for comparison. These are 40 um by 1 um and 80 um by 2 um, which both have a W/L of 40, and 80 um by 4 um, which has a W/L of 20. The mirror device always has the size of the tail device, and every finger is 10 um wide.

The models come from the kit corner library `cornerMOSlv.lib`, sections mos_tt and mos_ss, with the PSP OSDI models loaded by the kit ngspice init file. The corners are mos_tt at 27 °C and mos_ss at 125 °C. The slow corner was also run at -40 °C to check which temperature is worse.

The figures are taken from the PSP operating-point outputs of the devices. VDSAT is the `vdss` output of the tail device, and the saturation margin VDS - VDSAT is its `vsat` output. The tail output resistance is 1/gds of the tail device. The tail current is the tail drain current `ids`, and the pair gm is the sum of the `gm` outputs of the two input devices.

## Running

The study is run from the repository root with

```
make -C doc/study/input_cm run RUN=/tmp/study_input_cm
```

RUN defaults to /tmp/study_input_cm. The target copies the kit ngspice init file into the run folder and writes a `corner.inc` there for each corner in turn. The deck `tail_headroom.cir` includes that file. ngspice then runs once per corner in batch mode with one thread, one process at a time. Each run sweeps VCM from 0.5 V to 0.9 V in 10 mV steps for each tail size and reads the figures at VCM of 0.6, 0.65, 0.7 and 0.8 V. The figures are printed as `name = number` lines, and the full output of each corner is kept as `<process>_<temperature>.log` in the run folder. The inputs are fixed, and a repeated run gave identical figures. The whole target takes under a second.

`vcm_edge` is the VCM at which VDS - VDSAT of the tail crosses zero. It is reported only where the crossing lies inside the sweep.

## Results

Table 1 gives the baseline tail of 20 um by 2 um at the three corners.

| Corner | VCM (V) | Tail current (uA) | V(tail) (mV) | VDSAT (mV) | VDS - VDSAT (mV) | Tail rout (kΩ) | Pair gm (mS) |
|---|---|---|---|---|---|---|---|
| mos_tt, 27 °C | 0.60 | 77.4 | 304 | 212 | 92 | 39.0 | 1.43 |
| mos_tt, 27 °C | 0.65 | 78.5 | 347 | 212 | 135 | 42.1 | 1.44 |
| mos_tt, 27 °C | 0.70 | 79.5 | 391 | 212 | 178 | 44.6 | 1.45 |
| mos_tt, 27 °C | 0.80 | 81.3 | 477 | 212 | 265 | 49.3 | 1.47 |
| mos_ss, 125 °C | 0.60 | 77.3 | 318 | 281 | 37 | 37.2 | 1.06 |
| mos_ss, 125 °C | 0.65 | 78.3 | 361 | 281 | 80 | 46.9 | 1.07 |
| mos_ss, 125 °C | 0.70 | 79.2 | 403 | 281 | 122 | 52.6 | 1.08 |
| mos_ss, 125 °C | 0.80 | 80.7 | 489 | 281 | 208 | 60.2 | 1.10 |
| mos_ss, -40 °C | 0.60 | 74.0 | 234 | 173 | 61 | 31.5 | 1.71 |
| mos_ss, -40 °C | 0.65 | 75.3 | 278 | 173 | 105 | 34.3 | 1.73 |
| mos_ss, -40 °C | 0.70 | 76.5 | 322 | 173 | 149 | 36.5 | 1.75 |
| mos_ss, -40 °C | 0.80 | 78.8 | 409 | 173 | 236 | 40.4 | 1.77 |

With the baseline tail, the saturation margin reaches zero at a VCM of 0.556 V in mos_ss at 125 °C and 0.530 V in mos_ss at -40 °C. In mos_tt at 27 °C the margin stays positive down to 0.5 V.

At mos_ss and 125 °C the margin at VCM = 0.6 V is 37 mV, against 208 mV at 0.8 V. Over the same step the tail output resistance falls from 60.2 kΩ to 37.2 kΩ, which is 38 % lower. The tail current falls by 4.2 %, from 80.7 uA to 77.3 uA, and the pair gm falls by 3.4 %. The hot slow corner is the worst of the three for margin. At -40 °C the input VGS is larger and V(tail) is lower, but the tail VDSAT falls by more.

Table 2 compares the four tail sizes at mos_ss and 125 °C. The gate area is that of one device, and the mirror device adds the same again.

| Tail W/L (um) | Gate area (um²) | VDSAT (mV) | Margin at 0.6 V (mV) | Margin at 0.8 V (mV) | rout at 0.6 V (kΩ) | rout at 0.8 V (kΩ) | Current at 0.6 V (uA) | Current at 0.8 V (uA) |
|---|---|---|---|---|---|---|---|---|
| 20/2 | 40 | 281 | 37 | 208 | 37.2 | 60.2 | 77.3 | 80.7 |
| 40/1 | 40 | 192 | 124 | 293 | 24.5 | 28.5 | 80.1 | 86.4 |
| 80/2 | 160 | 193 | 122 | 292 | 30.0 | 35.3 | 80.9 | 86.1 |
| 80/4 | 320 | 229 | 87 | 258 | 45.4 | 57.0 | 79.5 | 82.8 |

Between VCM of 0.6 V and 0.8 V the tail current changes by 4.0 % to 7.3 % of its value at 0.8 V for every size, including the sizes with more than 120 mV of margin. That change matches the tail output resistance times the change in tail VDS, so it comes from the finite output resistance of the simple mirror and not from the tail leaving saturation. For the same reason the tail current differs from 80 uA, since the diode device sits at VDS = VGS. The tail output resistance is the better indicator of how close the tail is to the knee, because the margin from `vdss` is a model quantity with a soft boundary. The logs also hold the four sizes at mos_tt 27 °C and mos_ss -40 °C. There the margin keeps the same order among the sizes, but the 80 um by 4 um tail has about the same rout at VCM = 0.6 V as the baseline, 38.3 kΩ against 39.0 kΩ at 27 °C and 31.2 kΩ against 31.5 kΩ at -40 °C.

## Conclusion

The baseline 20 um by 2 um tail does not leave saturation at a VCM of 0.6 V in mos_ss at 125 °C, but only 37 mV of margin remains and its output resistance is already 38 % below the value at 0.8 V. A bench that holds the input common mode at 0.8 V shows 208 mV of margin and hides this. An input common mode at the low end of vocm leaves the tail a VDS of about 0.30 V to 0.32 V at 27 °C and 125 °C, and 0.23 V at -40 °C, because the input pair VGS at close to 40 uA per device is about 0.28 V to 0.37 V. The tail VDSAT therefore has to stay well below 0.3 V at the slow corner.

A W/L of 40, as in 80 um by 2 um or 40 um by 1 um, lowers VDSAT to 0.19 V and gives about 120 mV of margin at VCM = 0.6 V. It costs output resistance, however, since both sizes have a lower rout at 0.6 V than the baseline. The 80 um by 4 um tail, with a W/L of 20, gives 87 mV of margin and the highest rout at VCM = 0.6 V of the four sizes at the slow corner, at eight times the gate area of the baseline. At equal VDSAT the longer device keeps more output resistance, as 80 um by 2 um against 40 um by 1 um shows, so the tail should be widened and kept long or made longer rather than shortened. Benches for the OTA should hold the input common mode at 0.6 V, the low end of vocm.

## Not covered

No OTA was simulated. The folding devices, cascodes, loads and common-mode feedback are absent, and the input drains are held at an ideal 0.9 V. The 80 uA reference is an ideal current source. The input pair carries no differential signal, and no mismatch or Monte Carlo run was made. Only the mos_tt and mos_ss corners were used, so the ff, sf and fs corners are not covered. The study is DC only, with no AC, noise or transient analysis, so common-mode rejection was not computed. No layout parasitics are included, and the bulks of the input devices were only tied to ground.
