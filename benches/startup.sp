ota_fd start-up from a supply ramp

* The supply, the reference current and vocm ramp together from 0 in 1 us,
* as a reference block fed from the same supply would give them, so the
* block starts from a state with no current anywhere.
vsupply vdd 0 pwl(0 0 1u {vdd})
iref vdd ibias pwl(0 0 1u 10u)
vcm vocm 0 pwl(0 0 1u 0.6)

* unity feedback: vinp on voutn, vinn on voutp
xdut vdd 0 voutn voutp voutp voutn vocm ibias ota_fd
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
tran 5n 3u

* each output against vocm over the last microsecond, in mV
let errp = abs(v(voutp) - v(vocm))*1e3
let errn = abs(v(voutn) - v(vocm))*1e3
meas tran errp_mv max errp from=2u to=3u
meas tran errn_mv max errn from=2u to=3u
let worst_mv = errp_mv
if errn_mv > errp_mv
  let worst_mv = errn_mv
end

* settled within 1 % of the supply of this run
meas tran vdd_end find v(vdd) at=3u
let limit_mv = 0.01*vdd_end*1e3
let settled = 0
if worst_mv <= limit_mv
  let settled = 1
end
print worst_mv limit_mv settled
.endc
.end
