SOPHY bias start
.include ../cells/sophy.spice
.include harness.sp

* supply and the bench mirror
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 10
xmirror mirror_out vdd_src bench_ibias
Vsense_ibias mirror_out ibias 0

* en through 1 kOhm with a 5 ns edge
Ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
Ren en_src en 1k

* window mode from the start, so both cores start with en
Vov_en ov_en_src 0 {vdd}
Rov_en ov_en_src ov_en 1k

* bias into both cores, every input at 0.6 V
xbias en ov_en ibias nbias enb ov_on ov_off vdd 0 sophy_bias
xcmp inp inn nbias en outa outb vdd 0 sophy_comparator
xov_cmp inn inp nbias ov_on ov_outa ov_outb vdd 0 sophy_comparator
Vcommon common 0 0.6
Rinp common inp 10k
Rinn common inn 10k

* other gates on en and enb in the monitor: shifter pull-downs, output NAND,
* divider tap and top clamps, output clamps, and 150 um of route each
XLen_shift 0 en 0 0 sg13_hv_nmos w=2u l=0.45u
XLen_nand_n 0 en 0 0 sg13_lv_nmos w=1u l=0.13u
XLen_nand_p vdd en vdd vdd sg13_lv_pmos w=1u l=0.13u
Cwire_en en 0 15f
XLenb_shift 0 enb 0 0 sg13_hv_nmos w=2u l=0.45u
XLenb_tap 0 enb 0 0 sg13_hv_nmos w=0.5u l=4u
XLenb_top 0 enb 0 0 sg13_hv_nmos w=4u l=0.45u
XLenb_mirror 0 enb 0 0 sg13_lv_nmos w=0.15u l=0.13u
XLenb_cmp 0 enb 0 0 sg13_lv_nmos w=0.15u l=0.13u
Cwire_enb enb 0 15f

* gates of the overvoltage output stage on ov_on and ov_off, and their routes
XLov_on_nand_n 0 ov_on 0 0 sg13_lv_nmos w=2u l=0.13u
XLov_on_nand_p vdd ov_on vdd vdd sg13_lv_pmos w=2u l=0.13u
XLov_on_clamp vdd ov_on vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Cwire_ov_on ov_on 0 15f
XLov_off_clamp 0 ov_off 0 0 sg13_lv_nmos w=0.15u l=0.13u
Cwire_ov_off ov_off 0 15f

.control
save v(vdd) v(en) v(nbias) i(vsense_ibias)
echo "bias_start: en rises at 1 us"
tran 0.1n 10u 0 1n
let tend = time[length(time) - 1]
if tend < 9.99u
  echo "bias_start: run stopped early, no figures"
  quit 1
end

* find the en edge at vdd/2
meas tran vdd_dc find v(vdd) at=0.5u
let half_vdd = vdd_dc / 2
let t_on = -1
meas tran t_on when v(en)=$&half_vdd rise=1
if t_on < 0
  echo "bias_start: en never rose, no figures"
  quit 1
end

* read the final level and the mirror current
meas tran nbias_final avg v(nbias) from=9.5u to=10u
meas tran mirror_final avg i(vsense_ibias) from=9.5u to=10u
let nbias_v = nbias_final
let mirror_ua = 1e6 * mirror_final
echo "nbias_v = $&nbias_v"
echo "mirror_ua = $&mirror_ua"
let level_miss = (nbias_final lt 0.1) + (nbias_final gt 0.8) + (mirror_ua lt 0.9)
if level_miss > 0
  echo "bias_start: nbias or the mirror current is off, no figures"
  quit 1
end

* last time nbias lies more than 1% from its final level
let after = time gt t_on
let settle = vecmax(time * after * (abs(v(nbias) - nbias_final) gt 0.01 * nbias_final)) - t_on
let settle_ns = 1e9 * settle
echo "settle_ns = $&settle_ns"
.endc
.end
