include of a file that does not exist

.include "not_built/ota_fd.spice"
xdut vdd 0 vinp vinn voutp voutn vocm ibias ota_fd
.end
