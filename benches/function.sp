SOPHY mission profile
.include ../cells/sophy.spice
.include harness.sp

* core up, VDDIO up, enable, dip to 2.7 V, enable cycle, VDDIO down
Vvdd vdd_src 0 pwl(0 0 2u {vdd})
Vvddio vddio_src 0 pwl(0 0 5u 0 25u {vddio} 40u {vddio} 50u 2.7 60u 2.7 70u {vddio} 100u {vddio} 120u 0 130u 0)
Ven en_src 0 pwl(0 0 30u 0 30.005u {vdd} 80u {vdd} 80.005u 0 90u 0 90.005u {vdd})
Vvref vref_src 0 0.6
* brown-out mode, ov_en low
xh vddio_src vdd_src vref_src en_src 0 bor_n ov_n harness

.control
set wr_vecnames
set wr_singlescale
save v(bor_n)
tran 0.1u 130u 0 0.2u
let bor_n = v(bor_n)
wrdata function.txt bor_n

* write the windows where the flag's answer is fixed
echo "expect 0 30e-6 low" > schedule.txt
echo "expect 32.5e-6 44e-6 high" >> schedule.txt
echo "expect 52e-6 62e-6 low" >> schedule.txt
echo "expect 68e-6 80e-6 high" >> schedule.txt
echo "expect 80.5e-6 90e-6 low" >> schedule.txt
echo "expect 92.5e-6 101e-6 high" >> schedule.txt
echo "expect 106e-6 130e-6 low" >> schedule.txt
.endc
.end
