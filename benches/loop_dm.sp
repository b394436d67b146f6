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
meas ac gain_db find loop_db at=1
meas ac ugf_hz when loop_db=0
meas ac phase_ugf_deg find loop_deg when loop_db=0
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf_deg
print ugf_mhz pm_deg
.endc
.end
