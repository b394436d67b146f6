gm/id sweep
.lib {model_lib} {corner}
.temp {temperature}

* source at ground; the node order gives pmos its negative biases
Vgs {vgs_nodes} 0
Vds {vds_nodes} 0
Vsb {vsb_nodes} 0
Xm d g 0 b {device} w={width}u l={length}u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save v(g) v(d) v(b) {outputs}

foreach vsb {vsb_values}
  alter vsb dc = $vsb
  foreach vds {vds_values}
    alter vds dc = $vds
    dc vgs {vgs_start} {vgs_stop} {vgs_step}
    wrdata {points_file} v(g) v(d) v(b) {outputs}
  end
end
.endc

.end
