SOPHY tail headroom
.include ../cells/sophy.spice
.include harness.sp

* core blocks, both inputs on one common mode
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 10
Vsense_core vdd core_vdd 0
Ven en_src 0 {vdd}
Ren en_src en 1k
xmirror mirror_out vdd_src bench_ibias
Vsense_ibias mirror_out ibias 0
xbias en 0 ibias nbias enb ov_on ov_off vdd 0 sophy_bias
xcmp inp inn nbias en outa outb core_vdd 0 sophy_comparator
xout outa outb en enb bor_n vdd 0 sophy_output
Cload bor_n 0 2p

* common mode at 0.59 V, then 100 mV higher
Vcommon common 0 pwl(0 0.59 40u 0.59 41u 0.69 80u 0.69)
Rinp common inp 10k
Rinn common inn 10k

.control
save v(xcmp.tail) v(xcmp.foot) i(vsense_core)
tran 0.1u 80u 0 0.5u

* read both settled states
meas tran tail_low avg v(xcmp.tail) from=30u to=40u
meas tran foot_low avg v(xcmp.foot) from=30u to=40u
meas tran current_low avg i(vsense_core) from=30u to=40u
meas tran current_high avg i(vsense_core) from=70u to=80u
let tail_vds_v = tail_low - foot_low
let tail_ua = 1e6 * current_low
let tail_shift_pct = 100 * abs(current_high - current_low) / current_low
echo "tail_vds_v = $&tail_vds_v"
echo "tail_ua = $&tail_ua"
echo "tail_shift_pct = $&tail_shift_pct"
.endc
.end
