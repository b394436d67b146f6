ota_fd differential output swing at 1 dB gain loss

* supplies and references
vsupply vdd 0 {vdd}
iref vdd ibias dc 10u
vcm vocm 0 dc 0.6

xdut vdd 0 vinp vinn voutp voutn vocm ibias ota_fd
cloadp voutp 0 1p
cloadn voutn 0 1p

* open loop, inputs split about vocm
* the cmfb holds the output common mode
vid vid 0 dc 0
einp vinp vocm vid 0 0.5
einn vinn vocm vid 0 -0.5

.control
set num_threads=1
dc vid -4m 4m 10u
let vod = v(voutp) - v(voutn)
let gain = deriv(vod)
meas dc gain_peak max gain
meas dc vid_peak max_at gain
let gain_db = db(gain_peak)
* 1 dB below the peak, each side of it
let gain_1db = gain_peak*0.891251
meas dc vid_lo when gain=gain_1db rise=last to=vid_peak
meas dc vid_hi when gain=gain_1db fall=1 from=vid_peak
meas dc vod_lo find vod at=vid_lo
meas dc vod_hi find vod at=vid_hi
* the output common mode at the peak within 1 % of the supply of vocm
let voc = (v(voutp) + v(voutn))/2 - v(vocm)
meas dc voc_peak find voc at=vid_peak
let cm_err_mv = abs(voc_peak)*1e3
let cm_limit_mv = 0.01*v(vdd)[0]*1e3
let vout_pp_v = 0
if cm_err_mv <= cm_limit_mv
  let vout_pp_v = vod_hi - vod_lo
end
print gain_db cm_err_mv cm_limit_mv vod_lo vod_hi vout_pp_v
.endc
.end
