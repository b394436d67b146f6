empty subcircuit as xschem writes it for a symbol without a schematic

xdut vdd 0 vinp vinn voutp voutn vocm ibias ota_fd
.subckt ota_fd vdd vss vinp vinn voutp voutn vocm ibias
*.ipin vinp
.ends
.end
