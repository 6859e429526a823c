* SOPHY bias and enable
.subckt sophy_bias en ibias nbias enb vdd vss

* Invert the enable
XMN_inv enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; half of delay_inv_n1_p2, about 1.2 ns into 0.1 pF at slow_cold, and 6 nA/um off at fast_hot
XMP_inv enb en vdd vdd sg13_lv_pmos w=2u l=0.13u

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
