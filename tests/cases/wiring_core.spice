* wiring test case: outa carries 1.5 + 0.25 + 0.5 fF, outb 1.5 + 0.25 + 0.45 fF
.subckt sophy_comparator inp inn nbias en outa outb vdd vss
X0 outa inp tail vss sg13_lv_nmos w=3u l=2u
C0 outa vss 1.5f
C1 outb vss 1.5f
C2 outa outb 0.25f
C3 outa vdd 0.5f
C4 vdd outb
+ 450a
C5 tail vss 2f
.ends
