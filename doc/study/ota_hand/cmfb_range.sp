ota_fd CMFB correction range

vsupply vdd 0 {vdd}
iref vdd ibias dc 10u
vcm vocm 0 dc 0.6
xdut vdd 0 voutn voutp voutp voutn vocm ibias ota_fd
cloadp voutp 0 1p
cloadn voutn 0 1p

* equal currents into both outputs
iinjectp 0 injectp dc 0
vsensep injectp voutp dc 0
finjectn 0 voutn vsensep 1

.control
set num_threads=1
save voutp voutn @n.xdut.xcmfbp.nsg13_lv_nmos[ids]
dc iinjectp -15u 15u 3u
let vocm_err_mv = ((v(voutp) + v(voutn))/2 - 0.6)*1e3
let cmfb_sink_ua = @n.xdut.xcmfbp.nsg13_lv_nmos[ids]*1e6
print vocm_err_mv cmfb_sink_ua
.endc
.end
