block included from a relative path

.include "block.spice"
xdut vdd 0 vinp vinn voutp voutn vocm ibias ota_fd
.end
