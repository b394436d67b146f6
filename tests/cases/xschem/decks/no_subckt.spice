instance without a definition

xdut vdd 0 vinp vinn voutp voutn vocm ibias ota_fd
.end
