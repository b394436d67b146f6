# Output common mode under mismatch

This study finds which devices of `ota_fd` move its output common mode under mismatch. The script writes a bench that prints the output common-mode error in unity feedback and the `delvto` and `factuo` that the kit's mismatch models drew for every MOS unit. It runs that bench with `signoff sim` at tt over a number of samples, averages the draws over the units of each label of each sub-array, and fits the error as a linear function of these averages, each scaled to its own spread. A coefficient is then the error that one sigma of that group's draw adds.

```
make views
$PYTHON_EXE doc/study/cm_mismatch/cm_mismatch.py 150
```

The bench is written to `build/study/cm_mismatch.sp` from `build/ota_fd.spice`, so it always probes the schematic as built.

## Results

The first sizing failed the common-mode check of `loop_dm` in 2 of the 40 samples of `signoff run` (15.5 and 13.3 mV against 12 mV). An earlier form of this script, which printed the same figures from the same bench, run with 150 samples on that schematic, gave an rms error of 7.0 mV, with a fit that left 0.56 mV unexplained. The `vbp` sink alone added 6.0 mV per sigma, because the PMOS sources multiply its two units' error 14 times, and the CMFB returned only 7.6 mV of common-mode shift for each µA drawn from both outputs.

The second sizing had a CMFB load with a mirror of the reference diode on the sense side, the CMFB mirror on short units and a `vbp` branch of 20 µA. With 150 samples the script printed an rms error of 3.55 mV, a largest error of 9.12 mV and a `vbp` sink term of −2.25 mV per sigma.

The committed design has the 2.5/1 µm and 8/1 µm mirror units, whose quarter gate area doubles each unit's threshold sigma, and a CMFB amplifier of 60 µA whose load gives D two thirds of the sense side, as the OTA's description says. The script printed the figures below for it with 150 samples.

| figure | value |
|---|---|
| rms output common-mode error | 3.28 mV |
| largest error | 8.83 mV |
| error left by the fit | 0.18 mV |

| group | label | parameter | error per sigma |
|---|---|---|---|
| `vbpsink` | A | delvto | −2.12 mV |
| `vbpdiode` | A | delvto | +0.78 mV |
| `errorpair` | A | delvto | +0.76 mV |
| `errorpair` | B | delvto | −0.76 mV |
| `tail` | A | delvto | +0.69 mV |
| `errorload` | D | delvto | −0.58 mV |
| `cmfbdiode` | A | delvto | −0.54 mV |
| `errorload` | B | delvto | +0.38 mV |

The rms error includes the common mode's mean offset of −1.76 mV over the samples, and the samples' standard deviation about it is 2.77 mV.

The largest term was compared with a hand calculation. The mean of four 2.5/1 µm units has a threshold sigma of 3.9 mV·µm / √2.5 µm² / √4 = 1.23 mV, which at a gm/ID of 14.7 moves the `vbp` branch by 1.81 %, the 140 µA of the PMOS sources by 2.54 µA, and the common mode by 2.54 µA times 0.99 mV per µA, half of the 1.98 mV that `loop_cm` prints for each µA drawn from each output. That is 2.5 mV against the fitted 2.12 mV. The hand figure leaves out the part of the reference diode's error that the tail cancels.

The script is a study and has no tests of its own.
