# Verilog-A model of ota_fd

`ota_fd.va` is a behavioural model of `ota_fd` with the schematic's eight ports in the same order: `vdd vss vinp vinn voutp voutn vocm ibias`. It was fitted by hand to the schematic's figures at tt, 27 °C and 1.2 V, and it holds nothing that changes with corner, temperature or supply.

## What the model holds

- A differential transconductance `gm` acting on V(vinp) − V(vinn) through one non-dominant pole `fp2`. Each output receives ±gm/2 times the filtered input.
- An output resistance `rout` and capacitance `cout` on each side. The resistance returns to the `vocm` pin's voltage, so it draws no current from that pin.
- Common-mode feedback: a transconductance `gcm` from the output common mode less `vocm` into both outputs. The outputs sit exactly at `vocm` at DC.
- An input capacitance `cin` from each input to `vss`.
- A constant supply current `idd` from `vdd` to `vss`, and a resistor `rbias` from `ibias` to `vss` that sinks the reference current.
- Clipping at the rails by a clamp conductance `gclip` that turns on smoothly over `vclip` beyond `vdd` or below `vss`.

`gm` is an instance parameter and the others are model parameters.

The parameters were fitted to the first sizing, and `rout` again to the gain of the block as now sized. The sized block has since changed its mirror units, CMFB amplifier and bias chain, which moved the CMFB loop's unity-gain frequency to 36.6 MHz and the supply current to 263.9 µA at tt, as the OTA's description gives them. `gcm` and `idd` have not been fitted again, and the figures below are those of the first sizing, apart from `rout` and the test's run, whose table was made on the block as now sized.

## Parameters

| parameter | value | fitted to |
|---|---|---|
| `gm` | 796 µS | `loop_dm.ugf_mhz`, 78.15 MHz, together with `fp2` |
| `rout` | 1.026 MΩ | `loop_dm.gain_db`, 58.24 dB, as gm · rout |
| `cout` | 0.224 pF | the schematic's output capacitance, measured |
| `cin` | 0.265 pF | the schematic's input capacitance, measured |
| `fp2` | 181 MHz | `loop_dm.pm_deg`, 66.7° |
| `gcm` | 92 µS | `loop_cm.ugf_mhz`, 12.0 MHz |
| `idd` | 234.3 µA | `op.idd_ua`, 244.3 µA, less the 10 µA into `ibias` |
| `rbias` | 31.0 kΩ | the `ibias` node of the schematic, 0.310 V at 10 µA |
| `gclip` | 10 mS | not fitted |
| `vclip` | 10 mV | not fitted |

`cin` and `cout` were measured on the schematic at tt between 1 and 10 MHz, with the outputs loaded by 1 pF and the feedback closed at DC through 1 MH inductors so that it is open at those frequencies. In unity feedback each output therefore carries 1 pF, plus 0.224 pF of its own, plus the other side's input capacitance of 0.265 pF. The same measurement gives an open-loop transconductance of 753 µS. A single pole at 181 MHz, which sets the phase margin, also lowers the magnitude near the unity-gain frequency, so `gm` fitted to the loop's unity-gain frequency lies 6 % above that figure.

The model's common-mode loop was measured as the ratio of the outputs' driving-point impedances with `gcm` and with `gcm` = 0, using the loading of `loop_cm`. The `loop_cm` bench itself cannot run on the model, because it injects into the schematic's internal net `vcmfb`.

## Compiling and comparing

The model compiles with OpenVAF into a library that ngspice loads through OSDI:

```
openvaf veriloga/ota_fd.va -o ota_fd.osdi
```

A deck loads the library with `pre_osdi PATH` in its control block, or with an `osdi PATH` line in `.spiceinit`. It then replaces the schematic with a wrapper of the same name:

```
.subckt ota_fd vdd vss vinp vinn voutp voutn vocm ibias
N1 vdd vss vinp vinn voutp voutn vocm ibias ota_fd_va_model
.model ota_fd_va_model ota_fd
.ends ota_fd
```

`cargo test --release --test veriloga` compiles the model into a temporary folder and runs `benches/loop_dm.sp` at tt three times. It runs the schematic, which it sizes and builds in memory as `tests/ota_figures.rs` does, then the model, and then the model with `gm` halved on the instance. The model must come within 1 dB of the schematic's gain and within 10 % of its unity-gain frequency. The run with `gm` halved must fail both bounds. The test printed these figures:

| run | gain (dB) | UGF (MHz) | PM (°) |
|---|---|---|---|
| schematic | 58.24 | 78.29 | 69.8 |
| model | 58.24 | 78.17 | 66.7 |
| model, `gm` halved | 52.22 | 41.52 | 77.2 |

The other benches were run once by hand on the model at tt, in the same way.

| figure | schematic | model |
|---|---|---|
| `op.idd_ua` | 244.3 | 244.3 |
| `op.vocm_err_mv` | −0.8 | 0.0 |
| `loop_cm.gain_db` | 58.33 | 39.8, by the impedance ratio |
| `loop_cm.ugf_mhz` | 12.0 | 12.0, by the impedance ratio |
| `startup.settled` | 1 | 1 |
| `swing.vout_pp_v` | 0.595 | 1.945 |
| `step.slew_v_us` | 38.1 | 119.2 |
| `step.settle_ns` | 16.1 | 8.3 |

## What the model leaves out

- The output swing. The model clips at the rails, while the schematic's gain falls by 1 dB at 0.595 Vpp differential. With a large input the clamp lets an output pass a rail by a few tens of millivolts.
- Slewing. The output current is not limited, so the step is linear settling alone.
- The common-mode loop's DC gain, which is 39.8 dB against 58.33 dB. Only its unity-gain frequency was fitted.
- Noise, offset and mismatch, CMRR and PSRR.
- Any dependence on corner, temperature, supply voltage, `vocm` or the `ibias` current. The supply current stays at `idd` whatever the reference current.
- The input common-mode range. The model responds only to the differential input.
- Layout parasitics, which the schematic does not have either.
