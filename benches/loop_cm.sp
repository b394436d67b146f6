ota_fd common-mode feedback loop gain

* supplies and references, a reference current for each copy
vsupply vdd 0 {vdd}
irefh vdd ibiash dc 10u
irefw vdd ibiasw dc 10u
vcm vocm 0 dc 0.6

* Two copies of the block in its two connections. In xheld the differential
* feedback holds the inputs' common mode at vocm, so the input pair adds no
* common-mode path. In xwired the inputs are wired to the outputs as in the
* block's ordinary use, and the input pair and its tail add a second path.
xheld vdd 0 hinp hinn houtp houtn vocm ibiash ota_fd
choldp houtp 0 1p
choldn houtn 0 1p
efbp hinp vocm houtn houtp 0.5
efbn hinn vocm houtp houtn 0.5

xwired vdd 0 voutn voutp voutp voutn vocm ibiasw ota_fd
cloadp voutp 0 1p
cloadn voutn 0 1p

* The outputs start near vocm; from zero the sense chain leaves the first
* iteration singular.
.nodeset v(houtp)=0.6 v(houtn)=0.6 v(voutp)=0.6 v(voutn)=0.6

* Each probe injects a current into the CMFB amplifier's output, net vcmfb.
* The second run shorts the outputs to ground for AC, which opens the loop
* there; the ratio of the two driving-point impedances is then 1 + T.
iprobeh 0 xheld.vcmfb dc 0 ac 1
iprobew 0 xwired.vcmfb dc 0 ac 1
cshorthp houtp 0 1e-18
cshorthn houtn 0 1e-18
cshortp voutp 0 1e-18
cshortn voutn 0 1e-18

* equal currents drawn from both wired outputs, 1 uA per volt of vdraw
vdraw draw 0 dc 0
gdrawp voutp 0 draw 0 1u
gdrawn voutn 0 draw 0 1u

.control
set num_threads=1

* the output common mode within 1 % of the supply of vocm, in both
* connections
op
let limit_mv = 0.01*v(vdd)*1e3
let cm_err_mv = abs((v(houtp) + v(houtn))/2 - v(vocm))*1e3
let wired_mv = abs((v(voutp) + v(voutn))/2 - v(vocm))*1e3
if wired_mv > cm_err_mv
  let cm_err_mv = wired_mv
end
let cm_ok = 0
if cm_err_mv <= limit_mv
  let cm_ok = 1
end

* output common-mode shift against the current drawn from each output
dc vdraw -40 40 0.5
let shift_mv = ((v(voutp) + v(voutn))/2 - v(vocm))*1e3
meas dc shift_at_0_mv find shift_mv at=0
meas dc shift_at_1_mv find shift_mv at=1
let cm_shift_mv_per_ua = shift_at_1_mv - shift_at_0_mv
* the shift with 10 uA either way and 20 uA drawn, against no current
meas dc shift_sink_10_mv find shift_mv at=10
meas dc shift_source_10_mv find shift_mv at=-10
meas dc shift_sink_20_mv find shift_mv at=20
let cm_sink_10ua_mv = shift_sink_10_mv - shift_at_0_mv
let cm_source_10ua_mv = shift_source_10_mv - shift_at_0_mv
let cm_sink_20ua_mv = shift_sink_20_mv - shift_at_0_mv
* The correction range is the least current, either way, that moves the
* output common mode by 1 % of the supply. A range past the sweep reads as
* its end, 40 uA.
let excess = abs(shift_mv - shift_at_0_mv) - op1.limit_mv
let range_sink_ua = 40
let range_source_ua = 40
meas dc range_sink_ua when excess=0 cross=1 from=0 to=40
meas dc range_source_ua when excess=0 cross=last from=-40 to=0

* no current drawn in the AC runs
alter vdraw dc=0

* closed loop
ac dec 20 1 10g
alter cshorthp 1
alter cshorthn 1
alter cshortp 1
alter cshortn 1
* opened at the outputs
ac dec 20 1 10g
let loop_held = ac2.v(xheld.vcmfb)/ac1.v(xheld.vcmfb) - 1
let loop_wired = ac2.v(xwired.vcmfb)/ac1.v(xwired.vcmfb) - 1
let held_db = db(loop_held)
let held_deg = 180/pi*cph(loop_held)
let wired_db = db(loop_wired)
let wired_deg = 180/pi*cph(loop_wired)

* the loops for the datasheet's plots, in the run folder
set wr_singlescale
set wr_vecnames
wrdata loop_cm.dat held_db held_deg wired_db wired_deg

* A loop that never crosses 0 dB leaves its crossing at zero, which fails
* the row instead of voiding the run.
let ugf_held_hz = 0
let phase_held_deg = -180
let ugf_wired_hz = 0
let phase_wired_deg = -180
meas ac gain_held_db find held_db at=1
meas ac phase_held_1hz_deg find held_deg at=1
meas ac ugf_held_hz when held_db=0
meas ac phase_held_deg find held_deg when held_db=0
meas ac gain_wired_db find wired_db at=1
meas ac phase_wired_1hz_deg find wired_deg at=1
meas ac ugf_wired_hz when wired_db=0
meas ac phase_wired_deg find wired_deg when wired_db=0

* negative loops have their phase near 0 at 1 Hz
let sign_ok = 0
if abs(phase_held_1hz_deg) <= 20 and abs(phase_wired_1hz_deg) <= 20
  let sign_ok = 1
end

* margins wrapped into (-180, 180]
let pm_held_deg = 180 + phase_held_deg
let pm_held_deg = pm_held_deg - 360*floor((pm_held_deg + 180)/360)
if pm_held_deg = -180
  let pm_held_deg = 180
end
let pm_wired_deg = 180 + phase_wired_deg
let pm_wired_deg = pm_wired_deg - 360*floor((pm_wired_deg + 180)/360)
if pm_wired_deg = -180
  let pm_wired_deg = 180
end
let ugf_held_mhz = ugf_held_hz/1e6
let ugf_wired_mhz = ugf_wired_hz/1e6

* the connection with the lesser margin gives the figures
let gain_db = gain_held_db
let ugf_mhz = ugf_held_mhz
let pm_deg = pm_held_deg
if pm_wired_deg < pm_held_deg
  let gain_db = gain_wired_db
  let ugf_mhz = ugf_wired_mhz
  let pm_deg = pm_wired_deg
end

let cm_err_mv = op1.cm_err_mv
let cm_limit_mv = op1.limit_mv
if op1.cm_ok = 0 or sign_ok = 0
  let gain_db = 0
  let ugf_mhz = 0
  let pm_deg = -180
end

* the lesser correction of the two directions
let cm_shift_mv_per_ua = dc1.cm_shift_mv_per_ua
let cm_sink_10ua_mv = dc1.cm_sink_10ua_mv
let cm_source_10ua_mv = dc1.cm_source_10ua_mv
let cm_sink_20ua_mv = dc1.cm_sink_20ua_mv
let cm_range_ua = dc1.range_sink_ua
if -dc1.range_source_ua < cm_range_ua
  let cm_range_ua = -dc1.range_source_ua
end
print cm_err_mv cm_limit_mv pm_held_deg pm_wired_deg gain_db ugf_mhz pm_deg cm_shift_mv_per_ua cm_range_ua
print cm_sink_10ua_mv cm_source_10ua_mv cm_sink_20ua_mv
.endc
.end
