Divider with an undefined subcircuit, which ngspice must refuse
V1 top 0 1
R1 top mid 1k
X2 mid 0 missing_cell
.control
set wr_vecnames
set wr_singlescale
tran 1u 10u
let mid = v(mid)
wrdata wave.txt mid
.endc
.end
