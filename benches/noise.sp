ota_fd input-referred noise, open loop

* supplies and references
vsupply vdd 0 {vdd}
iref vdd ibias dc 10u
vcm vocm 0 dc 0.6

xdut vdd 0 vinp vinn voutp voutn vocm ibias ota_fd
cloadp voutp 0 1p
cloadn voutn 0 1p

* dc unity feedback through inductors
lfbp vinp voutn 1e6
lfbn vinn voutp 1e6

* differential drive through coupling caps
vdrive drive 0 dc 0 ac 1
edrivep drivep 0 drive 0 0.5
edriven driven 0 drive 0 -0.5
ccoupp drivep vinp 1
ccoupn driven vinn 1

.control
set num_threads=1
* from 1 kHz to 100 MHz
noise v(voutp,voutn) vdrive dec 100 1k 100meg

* the spectra for the datasheet's plots, in the run folder
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum

* at 1 MHz alone
noise v(voutp,voutn) vdrive lin 1 1meg 1meg
let vn_uv = noise2.inoise_total*1e6
let vn_nv_rthz = noise3.inoise_spectrum*1e9
print vn_nv_rthz vn_uv
.endc
.end
