block defined but not placed

.include "block.spice"
r1 vdd 0 1k
.end
