SOPHY level shifter bench
.include ../../cells/sophy_level_shifter.spice
.include ../../cells/sophy_divider.spice

* Power two copies, at VDDIO = 3.6 V and 1.5 V, each shifter through its own ammeter
Vvdd vdd 0 {vdd}
Vhigh io_high 0 3.6
Vlow io_low 0 1.5
Vls_high io_high ls_high 0
Vls_low io_low ls_low 0

* Drive en through 1 kOhm with 5 ns edges, and enb from a kit lv inverter on vdd
Ven en_src 0 PWL(0 0 1u 0 1.005u {vdd} 3u {vdd} 3.005u 0)
Ren en_src en 1k
XMNinv enb en 0 0 sg13_lv_nmos w=1u l=0.13u
XMPinv enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
Cen en 0 30f
Cenb enb 0 30f

* Load each shifter with its own divider and a comparator gate on the tap
xls_high en enb off_high ls_high 0 sophy_level_shifter
Cwire_high off_high 0 3f
xdiv_high io_high tap_high ov_tap_high off_high enb 0 sophy_divider
Ctap_high tap_high 0 30f

xls_low en enb off_low ls_low 0 sophy_level_shifter
Cwire_low off_low 0 3f
xdiv_low io_low tap_low ov_tap_low off_low enb 0 sophy_divider
Ctap_low tap_low 0 30f

.option method=gear
.save v(vdd) v(en) v(off_high) v(off_low) i(vls_high) i(vls_low)
.tran 0.1n 5u

.control
run
meas tran vdd_dc find v(vdd) at=0.5u
let half_vdd = vdd_dc / 2
meas tran t_en_rise when v(en)=$&half_vdd rise=1
meas tran t_en_fall when v(en)=$&half_vdd fall=1

* Measure delays to 50% of each copy's VDDIO
let t_high_fall = -1
let t_high_rise = -1
let t_low_fall = -1
let t_low_rise = -1
meas tran t_high_fall when v(off_high)=1.8 fall=1
meas tran t_high_rise when v(off_high)=1.8 rise=1
meas tran t_low_fall when v(off_low)=0.75 fall=1
meas tran t_low_rise when v(off_low)=0.75 rise=1
let fall_ns_3v6 = (t_high_fall - t_en_rise) * 1e9
let rise_ns_3v6 = (t_high_rise - t_en_fall) * 1e9
let fall_ns_1v5 = (t_low_fall - t_en_rise) * 1e9
let rise_ns_1v5 = (t_low_rise - t_en_fall) * 1e9
echo "fall_ns_3v6 = $&fall_ns_3v6"
echo "rise_ns_3v6 = $&rise_ns_3v6"
echo "fall_ns_1v5 = $&fall_ns_1v5"
echo "rise_ns_1v5 = $&rise_ns_1v5"

* Print settled levels
meas tran off_high_low find v(off_high) at=2.9u
meas tran off_high_high find v(off_high) at=4.9u
meas tran off_low_low find v(off_low) at=2.9u
meas tran off_low_high find v(off_low) at=4.9u
echo "top_off_3v6 = $&off_high_high V with en low, $&off_high_low V with en high"
echo "top_off_1v5 = $&off_low_high V with en low, $&off_low_low V with en high"

* Measure static VDDIO current, en low then en high
meas tran i_high_off avg i(vls_high) from=0.7u to=0.95u
meas tran i_high_on avg i(vls_high) from=2.7u to=2.95u
meas tran i_low_off avg i(vls_low) from=0.7u to=0.95u
meas tran i_low_on avg i(vls_low) from=2.7u to=2.95u
let idle_na_3v6_en_low = i_high_off * 1e9
let idle_na_3v6_en_high = i_high_on * 1e9
let idle_na_1v5_en_low = i_low_off * 1e9
let idle_na_1v5_en_high = i_low_on * 1e9
echo "idle_na_3v6_en_low = $&idle_na_3v6_en_low"
echo "idle_na_3v6_en_high = $&idle_na_3v6_en_high"
echo "idle_na_1v5_en_low = $&idle_na_1v5_en_low"
echo "idle_na_1v5_en_high = $&idle_na_1v5_en_high"
.endc
.end
