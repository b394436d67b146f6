ota_fd operating point in unity feedback

* supplies and references
vsupply vdd 0 {vdd}
iref vdd ibias dc 10u
vcm vocm 0 dc 0.6

* unity feedback: vinp on voutn, vinn on voutp
xdut vdd 0 voutn voutp voutp voutn vocm ibias ota_fd
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
op
* iref draws from vsupply, so ibias is counted
let idd_ua = -i(vsupply)*1e6
let vocm_err_mv = ((v(voutp) + v(voutn))/2 - v(vocm))*1e3
print idd_ua vocm_err_mv
.endc
.end
