block defined in the deck, its port line continued

.subckt ota_fd vdd vss vinp vinn
+ voutp voutn vocm ibias
r1 vinp voutn 1k
.ends
xdut vdd 0 vinp vinn voutp voutn vocm ibias ota_fd
.end
