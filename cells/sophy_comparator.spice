* SOPHY comparator core
.subckt sophy_comparator inp inn nbias en outa outb vdd vss

* Mirror nbias into the tail
XMT1 tail nbias foot vss sg13_lv_nmos w=1u l=4u ; eight bias units for 2 uA, 0.25 uA/um and Vdsat 0.10 V, slow_cold table
XMT2 tail nbias foot vss sg13_lv_nmos w=1u l=4u
XMT3 tail nbias foot vss sg13_lv_nmos w=1u l=4u
XMT4 tail nbias foot vss sg13_lv_nmos w=1u l=4u
XMT5 tail nbias foot vss sg13_lv_nmos w=1u l=4u
XMT6 tail nbias foot vss sg13_lv_nmos w=1u l=4u
XMT7 tail nbias foot vss sg13_lv_nmos w=1u l=4u
XMT8 tail nbias foot vss sg13_lv_nmos w=1u l=4u

* Open the tail while disabled
* The switch sits under the mirror, where en gives it the whole supply as drive, and the
* bias diode stands on a half-width copy, so the two drops cancel. It is hv because the lv
* mirror leaks about 0.2 uA at Vgs 0 at fast_hot and the pair would pass that from outb.
XMTS foot en vss vss sg13_hv_nmos w=4u l=0.45u ; 22 uA/um at Vgs 1.08 V, slow_cold table, a few mV at 2 uA; 48 pA/um off at fast_hot

* Steer the tail with the input pair
XM1A outa inp tail vss sg13_lv_nmos w=3u l=2u ; 24 um2 a side for 1.13 mV pair sigma, gm/ID 27 at 0.083 uA/um, typical table
XM1B outa inp tail vss sg13_lv_nmos w=3u l=2u
XM1C outa inp tail vss sg13_lv_nmos w=3u l=2u
XM1D outa inp tail vss sg13_lv_nmos w=3u l=2u
XM2A outb inn tail vss sg13_lv_nmos w=3u l=2u
XM2B outb inn tail vss sg13_lv_nmos w=3u l=2u
XM2C outb inn tail vss sg13_lv_nmos w=3u l=2u
XM2D outb inn tail vss sg13_lv_nmos w=3u l=2u

* Load each side with a diode
XM3A outa outa vdd vdd sg13_lv_pmos w=0.8u l=2u ; Vsg 0.51 V at 0.25 uA/um, slow_cold table
XM3B outa outa vdd vdd sg13_lv_pmos w=0.8u l=2u
XM3C outa outa vdd vdd sg13_lv_pmos w=0.8u l=2u
XM3D outa outa vdd vdd sg13_lv_pmos w=0.8u l=2u
XM3E outa outa vdd vdd sg13_lv_pmos w=0.8u l=2u
XM4A outb outb vdd vdd sg13_lv_pmos w=0.8u l=2u
XM4B outb outb vdd vdd sg13_lv_pmos w=0.8u l=2u
XM4C outb outb vdd vdd sg13_lv_pmos w=0.8u l=2u
XM4D outb outb vdd vdd sg13_lv_pmos w=0.8u l=2u
XM4E outb outb vdd vdd sg13_lv_pmos w=0.8u l=2u

* Cross-couple the loads
* Alpha is 7/5 rather than the weak-inversion 1.2 because drain feedback in the
* input pair (25 to 30 mV/V at L = 2 um) takes about 4 mV off each trip at typical.
XM5A outa outb vdd vdd sg13_lv_pmos w=0.8u l=2u ; width on the extracted core 14.3 mV typical, 11.5 slow_cold, 16.5 fast_hot (CI run in the README)
XM5B outa outb vdd vdd sg13_lv_pmos w=0.8u l=2u
XM5C outa outb vdd vdd sg13_lv_pmos w=0.8u l=2u
XM5D outa outb vdd vdd sg13_lv_pmos w=0.8u l=2u
XM5E outa outb vdd vdd sg13_lv_pmos w=0.8u l=2u
XM5F outa outb vdd vdd sg13_lv_pmos w=0.8u l=2u
XM5G outa outb vdd vdd sg13_lv_pmos w=0.8u l=2u
XM6A outb outa vdd vdd sg13_lv_pmos w=0.8u l=2u
XM6B outb outa vdd vdd sg13_lv_pmos w=0.8u l=2u
XM6C outb outa vdd vdd sg13_lv_pmos w=0.8u l=2u
XM6D outb outa vdd vdd sg13_lv_pmos w=0.8u l=2u
XM6E outb outa vdd vdd sg13_lv_pmos w=0.8u l=2u
XM6F outb outa vdd vdd sg13_lv_pmos w=0.8u l=2u
XM6G outb outa vdd vdd sg13_lv_pmos w=0.8u l=2u

* Clamp both outputs while disabled
XM7 outa en vdd vdd sg13_lv_pmos w=0.3u l=1u
XM8 outb en vdd vdd sg13_lv_pmos w=0.3u l=1u

.ends
