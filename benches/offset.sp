ota_fd input offset in unity feedback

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
* output differential equals the offset over 1 + 1/A
let vos_mv = (v(voutp) - v(voutn))*1e3
print vos_mv
.endc
.end
