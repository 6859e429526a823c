* SOPHY bias and enable
.subckt sophy_bias en ov_en ibias nbias enb ov_on ov_off vdd vss

* Invert the enable
XMN_inv enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; half of delay_inv_n1_p2, about 1.2 ns into 0.1 pF at slow_cold, and 6 nA/um off at fast_hot
XMP_inv enb en vdd vdd sg13_lv_pmos w=2u l=0.13u

* Gate the window mode with en
XMN_ov ov_off ov_en ov_stack vss sg13_lv_nmos w=0.5u l=0.13u ; half of delay_nand2_n1_p1, whose full width gives 1.2 ns into 0.2 pF at slow_cold; ov_off carries a few tens of fF
XMN_oven ov_stack en vss vss sg13_lv_nmos w=0.5u l=0.13u ; off in power-down, so the stack leaks less than the 3 nA of one device at fast_hot
XMP_ov ov_off ov_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; half of delay_nand2_n1_p1
XMP_oven ov_off en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* Invert into ov_on
XMN_ovon ov_on ov_off vss vss sg13_lv_nmos w=0.5u l=0.13u ; half of delay_inv_n1_p2, on in power-down
XMP_ovon ov_on ov_off vdd vdd sg13_lv_pmos w=1u l=0.5u ; off in power-down, 1.0 nA/um at fast_hot against 6 nA/um at 0.13 um (gm/ID table)

* Open the bias input while disabled
XMS ibias en nbias vss sg13_lv_nmos w=0.15u l=0.13u ; L = 0.13 um leaks least at Vgs 0 (6 nA/um, fast_hot table); an hv switch here would starve at slow_cold with its source on nbias

* Set nbias with four tail units
XMD1 nbias nbias foot vss sg13_lv_nmos w=1u l=4u ; 0.25 uA/um, gm/ID 18.5 and Vdsat 0.13 V, typical table
XMD2 nbias nbias foot vss sg13_lv_nmos w=1u l=4u
XMD3 nbias nbias foot vss sg13_lv_nmos w=1u l=4u
XMD4 nbias nbias foot vss sg13_lv_nmos w=1u l=4u

* Match the tail switch under the diode
XMDS foot en vss vss sg13_hv_nmos w=2u l=0.45u ; half of the tail switch for half its current, so both sources sit equally high

* Clamp nbias while disabled
XMC nbias enb vss vss sg13_lv_nmos w=0.15u l=0.13u ; L = 0.13 um leaks least at Vgs 0 (6 nA/um, fast_hot table) and its gate draws no tunnel current worth counting

.ends
