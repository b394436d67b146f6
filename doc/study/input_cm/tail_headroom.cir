input pair and tail headroom against input common mode

* corner.inc is written into the run folder by the Makefile. It holds the
* corner .lib line and .temp, so one deck serves every corner.
.include corner.inc

.param wtail_um=20 ltail_um=2

* tail mirror
ibias 0 bias dc 80u
xmirror bias bias 0 0 sg13_lv_nmos w={wtail_um*1u} l={ltail_um*1u} ng={wtail_um/10}
xtail tail bias 0 0 sg13_lv_nmos w={wtail_um*1u} l={ltail_um*1u} ng={wtail_um/10}

* input pair
vcm cm 0 dc 0.7
xinp foldn cm tail 0 sg13_lv_nmos w=40u l=1u ng=4
xinn foldp cm tail 0 sg13_lv_nmos w=40u l=1u ng=4

* ideal folding nodes
vfoldn foldn 0 dc 0.9
vfoldp foldp 0 dc 0.9

.control
set num_threads=1

foreach size 20/2 80/2 40/1
  echo
  echo tail $size
  alterparam wtail_um = 20
  reset
  dc vcm 0.5 0.9 0.01
  let itail = @n.xtail.nsg13_lv_nmos[ids]
  let margin = @n.xtail.nsg13_lv_nmos[vsat]
  let vdsat = @n.xtail.nsg13_lv_nmos[vdss]
  let routtail = 1/@n.xtail.nsg13_lv_nmos[gds]
  let gmpair = @n.xinp.nsg13_lv_nmos[gm] + @n.xinn.nsg13_lv_nmos[gm]
  foreach mv 600 650 700 800
    let k = ($mv - 500)/10
    print v(tail)[$&k]
  end
end
.endc
.end
