v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 400 -140 400 -100 {lab=vdd}
N 400 100 400 140 {lab=0}
N 240 -60 280 -60 {lab=vinp}
N 240 -20 280 -20 {lab=vinn}
N 240 20 280 20 {lab=vocm}
N 240 60 280 60 {lab=ibias}
N 520 -20 560 -20 {lab=voutp}
N 520 20 560 20 {lab=voutn}
C {ota_fd.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 400 -140 0 0 {name=p1 lab=vdd}
C {gnd.sym} 400 140 0 0 {name=l1 lab=0}
C {lab_pin.sym} 240 -60 0 0 {name=p2 lab=vinp}
C {lab_pin.sym} 240 -20 0 0 {name=p3 lab=vinn}
C {lab_pin.sym} 240 20 0 0 {name=p4 lab=vocm}
C {lab_pin.sym} 240 60 0 0 {name=p5 lab=ibias}
C {lab_pin.sym} 560 -20 0 1 {name=p6 lab=voutp}
C {lab_pin.sym} 560 20 0 1 {name=p7 lab=voutn}
C {vsource.sym} -200 -100 0 0 {name=vsupply value=1.2 savecurrent=false}
C {lab_pin.sym} -200 -130 0 0 {name=p8 lab=vdd}
C {gnd.sym} -200 -70 0 0 {name=l2 lab=0}
C {isource.sym} -80 -100 0 0 {name=iref value="dc 10u"}
C {lab_pin.sym} -80 -130 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} -80 -70 0 0 {name=p10 lab=ibias}
C {vsource.sym} 40 -100 0 0 {name=vcm value="dc 0.6" savecurrent=false}
C {lab_pin.sym} 40 -130 0 0 {name=p11 lab=vocm}
C {gnd.sym} 40 -70 0 0 {name=l3 lab=0}
C {capa.sym} 680 60 0 0 {name=cloadp m=1 value=1p}
C {lab_pin.sym} 680 30 0 0 {name=p12 lab=voutp}
C {gnd.sym} 680 90 0 0 {name=l4 lab=0}
C {capa.sym} 800 60 0 0 {name=cloadn m=1 value=1p}
C {lab_pin.sym} 800 30 0 0 {name=p13 lab=voutn}
C {gnd.sym} 800 90 0 0 {name=l5 lab=0}
C {vsource.sym} 920 60 0 0 {name=vprobep value="dc 0 ac 0.5" savecurrent=false}
C {lab_pin.sym} 920 30 0 0 {name=p14 lab=vinn}
C {lab_pin.sym} 920 90 0 0 {name=p15 lab=voutp}
C {vsource.sym} 1040 60 0 0 {name=vproben value="dc 0 ac 0.5 180" savecurrent=false}
C {lab_pin.sym} 1040 30 0 0 {name=p16 lab=vinp}
C {lab_pin.sym} 1040 90 0 0 {name=p17 lab=voutn}
C {isource.sym} 1160 60 2 0 {name=iprobep value="dc 0 ac 0"}
C {lab_pin.sym} 1160 30 0 0 {name=p18 lab=voutp}
C {gnd.sym} 1160 90 0 0 {name=l6 lab=0}
C {isource.sym} 1280 60 2 0 {name=iproben value="dc 0 ac 0 180"}
C {lab_pin.sym} 1280 30 0 0 {name=p19 lab=voutn}
C {gnd.sym} 1280 90 0 0 {name=l7 lab=0}
C {code_shown.sym} -200 200 0 0 {name=MODELS only_toplevel=true value="tcleval(.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
)"}
C {code_shown.sym} 680 200 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1

* the output common mode within 1 % of the supply of vocm
op
let cm_err_mv = abs((v(voutp) + v(voutn))/2 - v(vocm))*1e3
let cm_limit_mv = 0.01*v(vdd)*1e3
let cm_ok = 0
if cm_err_mv <= cm_limit_mv
  let cm_ok = 1
end

* voltage run, then current run
ac dec 20 1 10g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=0.5
alter iproben acmag=0.5
ac dec 20 1 10g
let tv = -(ac1.v(voutp) - ac1.v(voutn))/(ac1.v(vinn) - ac1.v(vinp))
let ti = 1/(ac2.i(vproben) - ac2.i(vprobep)) - 1
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_1hz_db find loop_db at=1
meas ac phase_1hz_deg find loop_deg at=1

* a negative loop has its phase near 0 at 1 Hz
let cm_err_mv = op1.cm_err_mv
let cm_ok = op1.cm_ok
let gain_db = 0
if cm_ok and abs(phase_1hz_deg) <= 20
  let gain_db = loop_1hz_db
end
print cm_err_mv phase_1hz_deg gain_db
.endc
"}
