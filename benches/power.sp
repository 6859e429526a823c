SOPHY supply power and power-down current
.include ../cells/sophy.spice
.include harness.sp

Vvddio vddio_src 0 {vddio}
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 pwl(0 {vdd} 60u {vdd} 60.005u 0)
xh vddio_src vdd_src vref_src en_src bor_n harness

.control
save v(xh.vddio) v(xh.vdd) i(v.xh.vsense_vddio) i(v.xh.vsense_vdd) i(v.xh.vsense_ibias)
tran 0.1u 100u 0 0.5u

* power of both supplies, bias current counted at vdd
let power = v(xh.vddio) * i(v.xh.vsense_vddio) + v(xh.vdd) * (i(v.xh.vsense_vdd) + i(v.xh.vsense_ibias))
let current = i(v.xh.vsense_vddio) + i(v.xh.vsense_vdd) + i(v.xh.vsense_ibias)
meas tran idle avg power from=40u to=55u
meas tran divider avg i(v.xh.vsense_vddio) from=40u to=55u
meas tran core avg i(v.xh.vsense_vdd) from=40u to=55u
meas tran down avg current from=90u to=100u
let total_uw = 1e6 * idle
let divider_ua = 1e6 * divider
let core_ua = 1e6 * core
let pd_na = 1e9 * abs(down)
echo "total_uw = $&total_uw"
echo "divider_ua = $&divider_ua"
echo "core_ua = $&core_ua"
echo "pd_na = $&pd_na"
.endc
.end
