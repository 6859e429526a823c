* SOPHY level shifter
.subckt sophy_level_shifter en enb top_off vddio vss

* pull-downs
XMN1 top_off en vss vss sg13_hv_nmos w=2u l=0.45u ; 22 uA/um at Vgs 1.08 V, slow_cold table, so 44 uA against the 17 uA of a load
XMN2 outb enb vss vss sg13_hv_nmos w=2u l=0.45u

* cross-coupled loads
XMP1 top_off outb vddio vddio sg13_hv_pmos w=0.5u l=2u ; 34 uA/um at 3.3 V, slow_cold table, and still 4.6 uA/um at 1.5 V
XMP2 outb top_off vddio vddio sg13_hv_pmos w=0.5u l=2u
.ends
