* SOPHY testbench harness

* one monitor with its bench sources, current sensors and load
.subckt harness vddio_src vdd_src vref_src en_src ov_en_src bor_n ov_n ibias_ref=1u
Rvddio vddio_src vddio_pin 10
Vsense_vddio vddio_pin vddio 0
Rvdd vdd_src vdd_pin 10
Vsense_vdd vdd_pin vdd 0

* rail decoupling
* A pin node with only femtofarads behind 10 Ohm has a time constant of femtoseconds,
* which the comparator's kick excites until ngspice stops with a timestep too small.
* 100 pF on each rail is the chip's own decoupling near the IP, 1 ns behind 10 Ohm.
Cdecouple_vddio vddio_pin 0 100p
Cdecouple_vdd vdd_pin 0 100p

* reference, enables, bias and flag loads
Rvref vref_src vref 10k
Ren en_src en 1k
Rov_en ov_en_src ov_en 1k
xmirror mirror_out vdd_src bench_ibias iref={ibias_ref}
Vsense_ibias mirror_out ibias 0
Cload bor_n 0 2p
Cload_ov ov_n 0 2p
xdut vddio vdd 0 vref ibias en ov_en bor_n ov_n sophy
.ends harness

* bias current from a PMOS mirror, as the host chip supplies it
.subckt bench_ibias out supply iref=1u
Iref ref 0 {iref}
XMref ref ref supply supply sg13_lv_pmos w=4u l=4u
XMout out ref supply supply sg13_lv_pmos w=4u l=4u
.ends bench_ibias
