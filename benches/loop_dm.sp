ota_fd differential loop gain in unity feedback

* supplies and references
vsupply vdd 0 {vdd}
iref vdd ibias dc 10u
vcm vocm 0 dc 0.6

xdut vdd 0 vinp vinn voutp voutn vocm ibias ota_fd
cloadp voutp 0 1p
cloadn voutn 0 1p

* Each feedback path is broken by a zero-volt source that carries the voltage
* injection, with a current injection beside it. The two paths are driven in
* antiphase, so the probe sees the differential loop and the inputs keep the
* outputs' common mode at DC.
vprobep vinn voutp dc 0 ac 0.5
vproben vinp voutn dc 0 ac 0.5 180
iprobep 0 voutp dc 0 ac 0
iproben 0 voutn dc 0 ac 0 180

.control
set num_threads=1

* the output common mode within 1 % of the supply of vocm
op
let cm_err_mv = abs((v(voutp) + v(voutn))/2 - v(vocm))*1e3
let cm_limit_mv = 0.01*v(vdd)*1e3
let cm_ok = 0
if cm_err_mv <= cm_limit_mv
  let cm_ok = 1
end

* voltage run
ac dec 20 1 10g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=0.5
alter iproben acmag=0.5
* current run
ac dec 20 1 10g
let tv = -(ac1.v(voutp) - ac1.v(voutn))/(ac1.v(vinn) - ac1.v(vinp))
let ti = 1/(ac2.i(vproben) - ac2.i(vprobep)) - 1
* both runs combined
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* the loop for the datasheet's plots, in the run folder
set wr_singlescale
set wr_vecnames
wrdata loop_dm.dat loop_db loop_deg

* A loop that never crosses 0 dB leaves the crossing at zero, which fails
* the rows instead of voiding the run.
let ugf_hz = 0
let phase_ugf_deg = -180
meas ac loop_1hz_db find loop_db at=1
meas ac phase_1hz_deg find loop_deg at=1
meas ac ugf_hz when loop_db=0
meas ac phase_ugf_deg find loop_deg when loop_db=0

* the op plot's figures, brought into the last plot
let cm_err_mv = op1.cm_err_mv
let cm_limit_mv = op1.cm_limit_mv
let cm_ok = op1.cm_ok

* a negative loop has its phase near 0 at 1 Hz
let sign_ok = 0
if abs(phase_1hz_deg) <= 20
  let sign_ok = 1
end

* margin wrapped into (-180, 180]
let margin = 180 + phase_ugf_deg
let margin = margin - 360*floor((margin + 180)/360)
if margin = -180
  let margin = 180
end

let gain_db = 0
let ugf_mhz = 0
let pm_deg = -180
if cm_ok and sign_ok
  let gain_db = loop_1hz_db
  let ugf_mhz = ugf_hz/1e6
  let pm_deg = margin
end
let pm_wrapped_deg = margin
print cm_err_mv cm_limit_mv phase_1hz_deg pm_wrapped_deg gain_db ugf_mhz pm_deg
.endc
.end
