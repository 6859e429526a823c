* SOPHY testbench harness

* one monitor with its bench sources, current sensors and load
.subckt harness vddio_src vdd_src vref_src en_src bor_n
Rvddio vddio_src vddio_pin 10
Vsense_vddio vddio_pin vddio 0
Rvdd vdd_src vdd_pin 10
Vsense_vdd vdd_pin vdd 0
Rvref vref_src vref 10k
Ren en_src en 1k
xmirror mirror_out vdd_src bench_ibias
Vsense_ibias mirror_out ibias 0
Cload bor_n 0 2p
xdut vddio vdd 0 vref ibias en bor_n sophy
.ends harness

* 1 uA bias from a PMOS mirror, as the host chip supplies it
.subckt bench_ibias out supply
Iref ref 0 1u
XMref ref ref supply supply sg13_lv_pmos w=4u l=4u
XMout out ref supply supply sg13_lv_pmos w=4u l=4u
.ends bench_ibias
