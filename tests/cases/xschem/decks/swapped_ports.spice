block with its inputs swapped

.subckt ota_fd vdd vss vinn vinp voutp voutn vocm ibias
r1 vinp voutn 1k
.ends
xdut vdd 0 vinp vinn voutp voutn vocm ibias ota_fd
.end
