* SOPHY divider
.subckt sophy_divider vddio tap top_off enb vss

* top switch
XMS top top_off vddio vddio sg13_hv_pmos w=20u l=0.45u ng=2 ; 102 uA/um at 2.8 V and |Vds| 1 V, slow_cold table, about 300 Ohm in triode, under the 710 Ohm that is 0.05% of the upper arm (wcs)

* upper arm, top to tap
XR1 top n1 vss rppd w=0.5u l=72u b=0 ; 144 squares, 37 kOhm typical, so 44 units draw 2 uA at 3.3 V
XR2 n1 n2 vss rppd w=0.5u l=72u b=0
XR3 n2 n3 vss rppd w=0.5u l=72u b=0
XR4 n3 n4 vss rppd w=0.5u l=72u b=0
XR5 n4 n5 vss rppd w=0.5u l=72u b=0
XR6 n5 n6 vss rppd w=0.5u l=72u b=0
XR7 n6 n7 vss rppd w=0.5u l=72u b=0
XR8 n7 n8 vss rppd w=0.5u l=72u b=0
XR9 n8 n9 vss rppd w=0.5u l=72u b=0
XR10 n9 n10 vss rppd w=0.5u l=72u b=0
XR11 n10 n11 vss rppd w=0.5u l=72u b=0
XR12 n11 n12 vss rppd w=0.5u l=72u b=0
XR13 n12 n13 vss rppd w=0.5u l=72u b=0
XR14 n13 n14 vss rppd w=0.5u l=72u b=0
XR15 n14 n15 vss rppd w=0.5u l=72u b=0
XR16 n15 n16 vss rppd w=0.5u l=72u b=0
XR17 n16 n17 vss rppd w=0.5u l=72u b=0
XR18 n17 n18 vss rppd w=0.5u l=72u b=0
XR19 n18 n19 vss rppd w=0.5u l=72u b=0
XR20 n19 n20 vss rppd w=0.5u l=72u b=0
XR21 n20 n21 vss rppd w=0.5u l=72u b=0
XR22 n21 n22 vss rppd w=0.5u l=72u b=0
XR23 n22 n23 vss rppd w=0.5u l=72u b=0
XR24 n23 n24 vss rppd w=0.5u l=72u b=0
XR25 n24 n25 vss rppd w=0.5u l=72u b=0
XR26 n25 n26 vss rppd w=0.5u l=72u b=0
XR27 n26 n27 vss rppd w=0.5u l=72u b=0
XR28 n27 n28 vss rppd w=0.5u l=72u b=0
XR29 n28 n29 vss rppd w=0.5u l=72u b=0
XR30 n29 n30 vss rppd w=0.5u l=72u b=0
XR31 n30 n31 vss rppd w=0.5u l=72u b=0
XR32 n31 n32 vss rppd w=0.5u l=72u b=0
XR33 n32 n33 vss rppd w=0.5u l=72u b=0
XR34 n33 n34 vss rppd w=0.5u l=72u b=0
XR35 n34 tap vss rppd w=0.5u l=72u b=0

* lower arm, tap to ground
XR36 tap n36 vss rppd w=0.5u l=72u b=0
XR37 n36 n37 vss rppd w=0.5u l=72u b=0
XR38 n37 n38 vss rppd w=0.5u l=72u b=0
XR39 n38 n39 vss rppd w=0.5u l=72u b=0
XR40 n39 n40 vss rppd w=0.5u l=72u b=0
XR41 n40 n41 vss rppd w=0.5u l=72u b=0
XR42 n41 n42 vss rppd w=0.5u l=72u b=0
XR43 n42 n43 vss rppd w=0.5u l=72u b=0
XR44 n43 vss vss rppd w=0.5u l=72u b=0

* row-end dummies
XRD1 vss vss vss rppd w=0.5u l=72u b=0
XRD2 vss vss vss rppd w=0.5u l=72u b=0

* tap clamp
XMC tap enb vss vss sg13_hv_nmos w=0.5u l=4u ; 12.5 pA/um at Vgs 0 and L 2, fast_hot table, so a few pA at L 4

* compensation
XCT top tap cap_cmim w=14.6u l=14.6u ; 322 fF = 9/35 of the 1.21 pF below plus 46 fF of gate, clamp and wiring at the tap
XCB tap vss cap_cmim w=28.3u l=28.3u ; 1.21 pF keeps a 3 fC kick near 2 mV
* Feed the string's own capacitance (7 fF a unit) from the top at n26. Without it XCT
* must either overshoot the tap by 15% at enable or leave a 0.45 us tail after a step.
XCM top n26 cap_cmim w=9.45u l=9.45u ; 135 fF, set for the least tap error 1 us after a VDDIO step
.ends
