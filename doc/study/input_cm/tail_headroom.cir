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

* tail sizes in um, the first is the baseline
set widths = ( 20 40 80 80 )
set lengths = ( 2 1 2 4 )

let size = 0
while size < 4
  let size = size + 1
  set w = $widths[$&size]
  set l = $lengths[$&size]
  alterparam wtail_um = $w
  alterparam ltail_um = $l
  reset
  echo
  echo tail w=$w um l=$l um

  save v(tail) @n.xtail.nsg13_lv_nmos[ids] @n.xtail.nsg13_lv_nmos[vdss]
  save @n.xtail.nsg13_lv_nmos[vsat] @n.xtail.nsg13_lv_nmos[gds]
  save @n.xinp.nsg13_lv_nmos[gm] @n.xinn.nsg13_lv_nmos[gm]
  dc vcm 0.5 0.9 0.01

  * PSP reports vdss as the saturation voltage and vsat as vds - vdss
  let itail = @n.xtail.nsg13_lv_nmos[ids]
  let vdsat = @n.xtail.nsg13_lv_nmos[vdss]
  let margin = @n.xtail.nsg13_lv_nmos[vsat]
  let rout = 1/@n.xtail.nsg13_lv_nmos[gds]
  let gmpair = @n.xinp.nsg13_lv_nmos[gm] + @n.xinn.nsg13_lv_nmos[gm]

  if margin[0] < 0
    meas dc vcm_edge when margin=0
  else
    echo vcm_edge below sweep
  end

  * the sweep steps 10 mV from 0.5 V, so point k sits at 0.5 V + k*10 mV
  foreach mv 600 650 700 800
    let k = ($mv - 500)/10
    let itail_$mv = itail[k]
    let vtail_$mv = v(tail)[k]
    let vdsat_$mv = vdsat[k]
    let margin_$mv = margin[k]
    let rout_$mv = rout[k]
    let gmpair_$mv = gmpair[k]
    print itail_$mv vtail_$mv vdsat_$mv margin_$mv rout_$mv gmpair_$mv
  end
end
.endc
.end
