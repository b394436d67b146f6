ota_fd supply rejection in unity feedback

* supplies and references
vsupply vdd 0 dc {vdd} ac 0
iref vdd ibias dc 10u
vcm vocm 0 dc 0.6

xdut vdd 0 vinp vinn voutp voutn vocm ibias ota_fd
cloadp voutp 0 1p
cloadn voutn 0 1p

* unity feedback through the drive sources
vdrivep vinp voutn dc 0 ac 0.5
vdriven vinn voutp dc 0 ac 0.5 180

.control
set num_threads=1
* differential drive
ac lin 1 1k 1k
alter vdrivep acmag=0
alter vdriven acmag=0
alter vsupply acmag=1
* supply drive
ac lin 1 1k 1k
let vod1 = ac1.v(voutp) - ac1.v(voutn)
let vid1 = ac1.v(vinp) - ac1.v(vinn)
let vod2 = ac2.v(voutp) - ac2.v(voutn)
let vid2 = ac2.v(vinp) - ac2.v(vinn)
let voc2 = (ac2.v(voutp) + ac2.v(voutn))/2
* open-loop gains at 1 kHz
let adm = mag(vod1/vid1)
let asd = mag(vod2 - vod1/vid1*vid2)
let asc = mag(voc2)
* a symmetric netlist has no supply to dm path, so floor it at -160 dB
if asd < 1e-8
  let asd = 1e-8
end
if asc < 1e-8
  let asc = 1e-8
end
let dm_gain_db = db(adm)
let vdd_to_dm_db = db(asd)
let vdd_to_cm_db = db(asc)
let psrr_db = dm_gain_db - vdd_to_dm_db
print dm_gain_db vdd_to_dm_db vdd_to_cm_db psrr_db
.endc
.end
