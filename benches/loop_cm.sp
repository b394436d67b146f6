ota_fd common-mode feedback loop gain

* supplies and references
vsupply vdd 0 {vdd}
iref vdd ibias dc 10u
vcm vocm 0 dc 0.6

xdut vdd 0 vinp vinn voutp voutn vocm ibias ota_fd
cloadp voutp 0 1p
cloadn voutn 0 1p

* The differential feedback holds the inputs' common mode at vocm, so the
* input pair and its tail add no common-mode path around the CMFB loop.
efbp vinp vocm voutn voutp 0.5
efbn vinn vocm voutp voutn 0.5
* The outputs start near vocm; from zero the sense chain leaves the first
* iteration singular.
.nodeset v(voutp)=0.6 v(voutn)=0.6

* The probe injects a current into the CMFB amplifier's output, net vcmfb.
* The second run shorts both outputs to ground for AC, which opens the loop
* there; the ratio of the two driving-point impedances is then 1 + T.
iprobe 0 xdut.vcmfb dc 0 ac 1
cshortp voutp 0 1e-18
cshortn voutn 0 1e-18

.control
set num_threads=1
* closed loop
ac dec 20 1 10g
alter cshortp 1
alter cshortn 1
* opened at the outputs
ac dec 20 1 10g
let loop = ac2.v(xdut.vcmfb)/ac1.v(xdut.vcmfb) - 1
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find loop_db at=1
meas ac ugf_hz when loop_db=0
meas ac phase_ugf_deg find loop_deg when loop_db=0
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf_deg
print ugf_mhz pm_deg
.endc
.end
