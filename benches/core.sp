SOPHY comparator core hysteresis
.include ../cells/sophy.spice
.include harness.sp

* core blocks without the divider
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 10
Vvref vref_src 0 0.6
Rvref vref_src vref 10k
Ven en_src 0 {vdd}
Ren en_src en 1k
xmirror mirror_out vdd_src bench_ibias
Vsense_ibias mirror_out ibias 0
xbias en 0 ibias nbias enb ov_on ov_off vdd 0 sophy_bias
xcmp tap vref nbias en outa outb vdd 0 sophy_comparator
xout outa outb en enb bor_n vdd 0 sophy_output
Cload bor_n 0 2p

* divider source impedance, with the tap ramped at 0.1 mV/us through both trips
* The drive stands for the divider's open-circuit tap, so 44/9 of it is the VDDIO that
* the flag would see.
Vdrive drive 0 pwl(0 0.634 10u 0.612 240u 0.589 250u 0.595 530u 0.623 540u 0.634)
XR1 drive s1 0 rppd w=0.5u l=72u b=0
XR2 s1 s2 0 rppd w=0.5u l=72u b=0
XR3 s2 s3 0 rppd w=0.5u l=72u b=0
XR4 s3 s4 0 rppd w=0.5u l=72u b=0
XR5 s4 s5 0 rppd w=0.5u l=72u b=0
XR6 s5 s6 0 rppd w=0.5u l=72u b=0
XR7 s6 tap 0 rppd w=0.5u l=72u b=0
XCt drive tap cap_cmim w=14.6u l=14.6u
XCb tap 0 cap_cmim w=28.3u l=28.3u

.control
set wr_vecnames
set wr_singlescale
save v(tap) v(drive) v(bor_n)
tran 0.1u 540u 0 0.2u

* hand the waveforms to the trip measurement
let tap = v(tap)
let vddio = v(drive) * 44 / 9
let bor_n = v(bor_n)
wrdata trip.txt tap vddio bor_n
.endc
.end
