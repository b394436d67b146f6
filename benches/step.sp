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
tran 0.2n 150n
let vod = v(voutp) - v(voutn)
meas tran vod_start find vod at=19n
meas tran vod_end find vod at=150n
let vstep = vod_end - vod_start
let v10 = vod_start + 0.1*vstep
let v90 = vod_start + 0.9*vstep
meas tran t10 when vod=v10 rise=1
meas tran t90 when vod=v90 rise=1
let slew_v_us = 0.8*vstep/(t90 - t10)/1e6
* last time outside the 1 % band
let err = abs(vod - vod_end)
let band = 0.01*vstep
meas tran t_out when err=band fall=last
let settle_ns = (t_out - 20n)*1e9
print vstep slew_v_us settle_ns
.endc
.end
