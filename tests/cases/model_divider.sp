Resistive divider for the model bench's ngspice runner
V1 top 0 1
R1 top mid 1k
R2 mid 0 1k
.control
set wr_vecnames
set wr_singlescale
tran 1u 10u
let mid = v(mid)
wrdata wave.txt mid
.endc
.end
