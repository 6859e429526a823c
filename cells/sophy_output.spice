* SOPHY output stage
.subckt sophy_output outa outb en enb bor_n vdd vss

* mirror both load sides
XMPA cmp outa vdd vdd sg13_lv_pmos w=1u l=2u ; k = 0.25 of the 4/2 load, 0.5 uA/um as the load, Vsg 0.56 V slow_cold table
XMPB mirn outb vdd vdd sg13_lv_pmos w=1u l=2u ; same as XMPA, so the push and pull currents meet at the trip

* pull cmp down through an NMOS mirror
XMND mirn mirn vss vss sg13_lv_nmos w=0.5u l=1u ; 1 uA/um at 0.5 uA, Vgs 0.35 V slow_cold and 0.17 V fast_hot tables, small gate for a fast mirn
XMNP cmp mirn vss vss sg13_lv_nmos w=0.5u l=1u ; 1:1 with XMND

* clamp mirn and cmp while disabled
XMCM mirn enb vss vss sg13_lv_nmos w=0.15u l=0.13u ; 6 nA/um at Vgs 0 and L = 0.13 um, fast_hot table, so about 1 nA off
XMCC cmp enb vss vss sg13_lv_nmos w=0.15u l=0.13u ; as XMCM

* gate cmp with en
* en drives the device next to bor. With cmp low the stack node then rests a threshold below vdd,
* and a falling en cannot pull it below vss while bor is at vdd.
XMNE bor en bor_stack vss sg13_lv_nmos w=1u l=0.13u ; nand2_n1_p1, 0.54 ns into 50 fF at slow_cold
XMNC bor_stack cmp vss vss sg13_lv_nmos w=1u l=0.13u ; nand2_n1_p1
XMPC bor cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand2_n1_p1
XMPE bor en vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand2_n1_p1

* drive the flag
XMNO bor_n bor vss vss sg13_lv_nmos w=2u l=0.13u ; inv_n2_p4, 2.6 ns fall into 2 pF at slow_cold
XMPO bor_n bor vdd vdd sg13_lv_pmos w=4u l=0.5u ; 1.0 nA/um off at fast_hot against 6 nA/um at 0.13 um, while the flag is asserted; about 4 times the 2.7 ns of inv_n2_p4
.ends
