ota_fd operating point of every transistor

vsupply vdd 0 {vdd}
iref vdd ibias dc 10u
vcm vocm 0 dc 0.6
xdut vdd 0 voutn voutp voutp voutn vocm ibias ota_fd
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
op
echo device ids_ua vds_v vdsat_v margin_mv gm_us gmb_us ro_kohm cgg_ff
set type = nmos
foreach name xreference xvbp_sink xvbp_cascode_n xvcn_top xvcn_bottom xvcp_sink xtail xinputp xncascodep xfixedp xcmfbp xboosterp xerror_tail xerror_sense xerror_reference xcmfb_diode
  let ids = abs(@n.xdut.{$name}.nsg13_lv_{$type}[ids])*1e6
  let vds = abs(@n.xdut.{$name}.nsg13_lv_{$type}[vds])
  let vdsat = abs(@n.xdut.{$name}.nsg13_lv_{$type}[vdss])
  let margin = (vds - vdsat)*1e3
  let gm = @n.xdut.{$name}.nsg13_lv_{$type}[gm]*1e6
  let gmb = @n.xdut.{$name}.nsg13_lv_{$type}[gmb]*1e6
  let ro = 1e-3/@n.xdut.{$name}.nsg13_lv_{$type}[gds]
  let cgg = abs(@n.xdut.{$name}.nsg13_lv_{$type}[cgg])*1e15
  echo $name $&ids $&vds $&vdsat $&margin $&gm $&gmb $&ro $&cgg
end
set type = pmos
foreach name xvbp_cascode xvbp_diode xvcn_source xvcp_diode xsourcep xpcascodep xbooster_loadp xload_sense xload_reference xload_mirror
  let ids = abs(@n.xdut.{$name}.nsg13_lv_{$type}[ids])*1e6
  let vds = abs(@n.xdut.{$name}.nsg13_lv_{$type}[vds])
  let vdsat = abs(@n.xdut.{$name}.nsg13_lv_{$type}[vdss])
  let margin = (vds - vdsat)*1e3
  let gm = @n.xdut.{$name}.nsg13_lv_{$type}[gm]*1e6
  let gmb = @n.xdut.{$name}.nsg13_lv_{$type}[gmb]*1e6
  let ro = 1e-3/@n.xdut.{$name}.nsg13_lv_{$type}[gds]
  let cgg = abs(@n.xdut.{$name}.nsg13_lv_{$type}[cgg])*1e15
  echo $name $&ids $&vds $&vdsat $&margin $&gm $&gmb $&ro $&cgg
end
.endc
.end
