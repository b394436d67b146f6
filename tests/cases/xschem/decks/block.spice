.subckt ota_fd vdd vss vinp vinn voutp voutn vocm ibias
r1 vinp voutn 1k
r2 vinn voutp 1k
.ends
