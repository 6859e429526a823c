SOPHY mission profile in window mode
.include ../cells/sophy.spice
.include harness.sp

* core up, VDDIO up, enable in window mode, overvoltage to 3.6 V, dip to 2.7 V,
* overvoltage with window mode off, window mode on during it, VDDIO down
Vvdd vdd_src 0 pwl(0 0 2u {vdd})
Vvddio vddio_src 0 pwl(0 0 5u 0 25u 3.3 40u 3.3 45u 3.6 55u 3.6 60u 3.3 70u 3.3 75u 2.7 85u 2.7 90u 3.3
+ 100u 3.3 105u 3.6 115u 3.6 120u 3.3 125u 3.3 140u 0 150u 0)
Ven en_src 0 pwl(0 0 30u 0 30.005u {vdd})
Vov_en ov_en_src 0 pwl(0 {vdd} 95u {vdd} 95.005u 0 110u 0 110.005u {vdd})
Vvref vref_src 0 0.6
xh vddio_src vdd_src vref_src en_src ov_en_src bor_n ov_n harness

.control
set wr_vecnames
set wr_singlescale
save v(xh.vddio) v(xh.en) v(xh.ov_en) v(bor_n) v(ov_n)
tran 0.1u 150u 0 0.2u
let vddio = v(xh.vddio)
let en = v(xh.en)
let ov_en = v(xh.ov_en)
let bor_n = v(bor_n)
let ov_n = v(ov_n)
wrdata window_function.txt vddio en ov_en bor_n ov_n

* write the windows where each flag's answer is fixed
echo "expect bor_n 0 30e-6 low" > schedule.txt
echo "expect bor_n 32.5e-6 72.5e-6 high" >> schedule.txt
echo "expect bor_n 76e-6 86e-6 low" >> schedule.txt
echo "expect bor_n 92.5e-6 125e-6 high" >> schedule.txt
echo "expect bor_n 130e-6 150e-6 low" >> schedule.txt
echo "expect ov_n 3e-6 41.5e-6 high" >> schedule.txt
echo "expect ov_n 48e-6 55e-6 low" >> schedule.txt
echo "expect ov_n 60e-6 110e-6 high" >> schedule.txt
echo "expect ov_n 111.5e-6 115e-6 low" >> schedule.txt
echo "expect ov_n 120.5e-6 150e-6 high" >> schedule.txt
.endc
.end
