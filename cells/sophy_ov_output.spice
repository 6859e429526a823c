* SOPHY overvoltage output stage
.subckt sophy_ov_output outa outb ov_on ov_off ov_n vdd vss

* mirror both load sides
XMPA cmp outa vdd vdd sg13_lv_pmos w=1u l=2u ; k = 0.25 of the 4/2 load, as in the brown-out stage
XMPB mirn outb vdd vdd sg13_lv_pmos w=1u l=2u ; same as XMPA

* pull cmp down through an NMOS mirror
XMND mirn mirn foot vss sg13_lv_nmos w=0.5u l=1u ; 1 uA/um at 0.5 uA, Vgs 0.35 V slow_cold and 0.17 V fast_hot tables
XMNP cmp mirn foot vss sg13_lv_nmos w=0.5u l=1u ; 1:1 with XMND

* open the mirror's foot while off
* With cmp held at vdd, XMNP alone would leak 45 nA/um at Vgs 0 (fast_hot table), about
* 22 nA; the switch below both mirror sources stacks two off devices instead.
XMNS foot ov_on vss vss sg13_lv_nmos w=0.5u l=0.13u ; 6 nA/um off at fast_hot table, a few mV at 1 uA when on

* hand the switch's charge back to the foot
* The foot floats once ov_on has fallen, and XMNS's gate edge pulled it 0.12 V below vss with cmp
* at vdd (stress bench's en and ov_en edges, schematic, typical). A half-size dummy on the foot takes
* the charge back, driven from a local inverter of ov_on. ov_off must not drive it, because it leads
* ov_on on both edges and the dummy would then pull the floating foot down as ov_en rises.
* The inverter's pull-down ends on the foot, so that it returns the dummy's charge at turn-on and its
* off current stays inside the XMNS stack.
XMNF foot balance foot vss sg13_lv_nmos w=0.25u l=0.13u ; half of XMNS
XMPH balance ov_on vdd vdd sg13_lv_pmos w=1u l=0.13u ; wide, so balance follows a falling ov_on closely; 15 nA off in window mode at fast_hot (block bench)
XMNH balance ov_on foot vss sg13_lv_nmos w=0.15u l=0.13u ; narrowest, 6 nA/um off at fast_hot table; the stage's off current rises 0.4 nA (block bench)

* hold cmp high and mirn low while the comparator is off
XMCC cmp ov_on vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; 6 nA/um off at fast_hot table, about 1 nA against the 0.5 uA of XMNP
XMCM mirn ov_off vss vss sg13_lv_nmos w=0.15u l=0.13u ; 6 nA/um off at fast_hot table

* invert cmp
XMNI over cmp vss vss sg13_lv_nmos w=1u l=0.13u ; n side of delay_inv_n1_p2
XMPI over cmp vdd vdd sg13_lv_pmos w=1u l=0.5u ; off while cmp is held high, 1.0 nA/um at fast_hot against 6 nA/um at 0.13 um

* gate with ov_on and drive the flag
* ov_on drives the device next to ov_n, as en does in the brown-out stage. With over low the stack
* node then rests a threshold below vdd, and a falling ov_on cannot pull it below vss.
XMNV ov_n ov_on ov_stack vss sg13_lv_nmos w=2u l=0.13u ; nand2_n2_p2, tphl 4.5 ns into 2 pF at slow_cold
XMNO ov_stack over vss vss sg13_lv_nmos w=2u l=0.13u ; nand2_n2_p2
XMPV ov_n over vdd vdd sg13_lv_pmos w=2u l=0.13u ; nand2_n2_p2, tplh 5.0 ns into 2 pF at slow_cold
XMPO ov_n ov_on vdd vdd sg13_lv_pmos w=2u l=0.13u ; nand2_n2_p2
.ends
