* Behavioural stand-in of ota_fd for the tests of the benches' own checks.
* It takes its values from .param lines that the test writes: gm, rout,
* imax, sign, vos, cmoff, glitch, gmc, gmerr, rerr, cerr, kic, ccouple and
* rshort.
.subckt ota_fd vdd vss vinp vinn voutp voutn vocm ibias

* input capacitance, which the current run of loop_dm needs
cinp vinp 0 20f
cinn vinn 0 20f

* differential transconductor, each output limited to imax
bdiffp 0 voutp i = {imax}*tanh({sign}*{gm}*(v(vinp) - v(vinn) + {vos})/(2*{imax}))
bdiffn 0 voutn i = -{imax}*tanh({sign}*{gm}*(v(vinp) - v(vinn) + {vos})/(2*{imax}))
routp voutp vocm {rout}
routn voutn vocm {rout}

* common-mode reference, moved by cmoff and, between 2.4 and 2.6 us, by glitch
breference reference 0 v = v(vocm) + {cmoff} + ((time > 2.4e-6) && (time < 2.6e-6) ? {glitch} : 0)

* error amplifier into vcmfb and the sinks it drives
bsense sense 0 v = (v(voutp) + v(voutn))/2
gerror 0 vcmfb sense reference {gmerr}
rerror vcmfb 0 {rerr}
cerror vcmfb 0 {cerr}
gsinkp voutp 0 vcmfb 0 {gmc}
gsinkn voutn 0 vcmfb 0 {gmc}

* A common-mode path from the inputs through coupling capacitors. With the
* inputs held at vocm it loads each output with ccouple; with the inputs
* wired to the outputs the load becomes ccouple (1 - kic).
binput couple 0 v = {kic}*((v(vinp) + v(vinn))/2 - v(vocm))
ccouplep couple voutp {ccouple}
ccouplen couple voutn {ccouple}

rshort voutp voutn {rshort}
* a load for the reference current, which would float otherwise
rbias ibias vss 50k
.ends ota_fd
