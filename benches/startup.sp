ota_fd start-up from a supply ramp

* the supply ramps from 0 to vdd in 1 us; ibias and vocm are there from
* the start, as a reference block would give them
vsupply vdd 0 pwl(0 0 1u {vdd})
iref vdd ibias dc 10u
vcm vocm 0 dc 0.6

* unity feedback: vinp on voutn, vinn on voutp
xdut vdd 0 voutn voutp voutp voutn vocm ibias ota_fd
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
tran 5n 3u
* both outputs 2 us after the ramp, against vocm, in mV
meas tran voutp_end find v(voutp) at=3u
meas tran voutn_end find v(voutn) at=3u
meas tran vocm_end find v(vocm) at=3u
let errp_mv = abs(voutp_end - vocm_end)*1e3
let errn_mv = abs(voutn_end - vocm_end)*1e3
let worst_mv = errp_mv
if errn_mv > errp_mv
  let worst_mv = errn_mv
end
* settled within 1 % of vdd
let settled = 0
if worst_mv < 12
  let settled = 1
end
print worst_mv settled
.endc
.end
