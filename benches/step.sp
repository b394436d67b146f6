ota_fd differential step in unity feedback

* supplies and references
vsupply vdd 0 {vdd}
iref vdd ibias dc 10u
vcm vocm 0 dc 0.6

xdut vdd 0 vinp vinn voutp voutn vocm ibias ota_fd
cloadp voutp 0 1p
cloadn voutn 0 1p

* unity feedback through the step sources
* a 0.5 V differential step, 0.25 V in each path
vstepp vinp voutn pulse(0 0.25 20n 100p 100p 1 2)
vstepn vinn voutp pulse(0 -0.25 20n 100p 100p 1 2)

.control
set num_threads=1

* the output common mode within 1 % of the supply of vocm before the step
op
let cm_err_mv = abs((v(voutp) + v(voutn))/2 - v(vocm))*1e3
let cm_limit_mv = 0.01*v(vdd)*1e3
let cm_ok = 0
if cm_err_mv <= cm_limit_mv
  let cm_ok = 1
end

tran 0.2n 150n
let cm_err_mv = op1.cm_err_mv
let cm_limit_mv = op1.cm_limit_mv
let cm_ok = op1.cm_ok
let vod = v(voutp) - v(voutn)

* the step for the datasheet's plots, in the run folder
set wr_singlescale
set wr_vecnames
wrdata step.dat vod
meas tran vod_start find vod at=19n
meas tran vod_end find vod at=150n
let vstep = vod_end - vod_start

* the settled step within 2 % of the applied 0.5 V
let step_ok = 0
if abs(vstep - 0.5) <= 0.02*0.5
  let step_ok = 1
end

* A step that never reaches its levels leaves the times apart by a
* nanosecond, which the validity test then overrides.
let t10 = 20n
let t90 = 21n
let t_out = 150n
let v10 = vod_start + 0.1*vstep
let v90 = vod_start + 0.9*vstep
meas tran t10 when vod=v10 rise=1
meas tran t90 when vod=v90 rise=1
* last time outside the 1 % band
let err = abs(vod - vod_end)
let band = 0.01*vstep
meas tran t_out when err=band fall=last

let slew_v_us = 0
let settle_ns = 1000
if cm_ok and step_ok
  let slew_v_us = 0.8*vstep/(t90 - t10)/1e6
  let settle_ns = (t_out - 20n)*1e9
end
print cm_err_mv cm_limit_mv vstep slew_v_us settle_ns
.endc
.end
