* SOPHY bias and enable
.subckt sophy_bias en ibias nbias enb vdd vss

* Invert the enable
XMN_inv enb en vss vss sg13_lv_nmos w=1u l=0.13u ; about 0.6 ns into 0.1 pF at slow_cold, delay_inv_n1_p2 table
XMP_inv enb en vdd vdd sg13_lv_pmos w=2u l=0.13u

* Open the bias input while disabled
XMS ibias en nbias vss sg13_lv_nmos w=0.5u l=1u ; L/W of 2 keeps the bench mirror's leakage near 20 nA at fast_hot

* Set nbias with four tail units
XMD1 nbias nbias vss vss sg13_lv_nmos w=1u l=4u ; 0.25 uA/um, gm/ID 18.5 and Vdsat 0.13 V, typical table
XMD2 nbias nbias vss vss sg13_lv_nmos w=1u l=4u
XMD3 nbias nbias vss vss sg13_lv_nmos w=1u l=4u
XMD4 nbias nbias vss vss sg13_lv_nmos w=1u l=4u

* Clamp nbias while disabled
XMC nbias enb vss vss sg13_lv_nmos w=0.3u l=2u ; W/L of 0.15 keeps its leakage off the diode at fast_hot

* Estimate wiring
Cwire_nbias nbias vss 2f ; about 20 um of Metal1 along the diode row
Cwire_enb enb vss 1f ; about 10 um of Metal1 inside the cell

.ends
