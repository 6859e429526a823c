* stress net test case
.subckt core a b vss
XM1 a b vss vss sg13_lv_nmos w=1u l=1u
XM2 mid a vss vss sg13_lv_nmos w=1u l=1u
.ends core

.subckt top hi lo vss
XH1 hi lo vss vss sg13_hv_nmos w=1u l=1u
xcore link lo vss core
XH2 hi link vss vss sg13_hv_pmos w=1u l=1u
.ends top
