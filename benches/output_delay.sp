SOPHY output stage flag delay
.include ../cells/sophy_output.spice

* feed the block from vdd
Vdd vdd 0 {vdd}

* stand in for the comparator load nodes
XMLA outa outa vdd vdd sg13_lv_pmos w=4u l=2u
XMLB outb outb vdd vdd sg13_lv_pmos w=4u l=2u
Cwire_outa outa 0 10f
Cwire_outb outb 0 10f

* switch the load currents with 10 ns edges, tap above the trip first
Ia outa 0 pwl(0 2u 2u 2u 2.01u 0.1u 4u 0.1u 4.01u 2u)
Ib outb 0 pwl(0 0.1u 2u 0.1u 2.01u 2u 4u 2u 4.01u 0.1u)

* drive en through 1 kOhm and enb from a kit inverter
Ven en_source 0 {vdd}
Ren en_source en 1k
XMBN enb en 0 0 sg13_lv_nmos w=1u l=0.13u
XMBP enb en vdd vdd sg13_lv_pmos w=2u l=0.13u

XOUT outa outb en enb bor_n vdd 0 sophy_output
Cload bor_n 0 2p

.control
save v(vdd) v(bor_n)
tran 1n 6u 0 2n

let half = v(vdd)[0] / 2
echo "run: output stage simulated, judging bor_n at $&half V"

* time each flag edge from the midpoint of its current edge
let assert_delay = -1
let release_delay = -1
meas tran assert_delay trig at=2.005u targ v(bor_n) val=$&half td=2u fall=1
meas tran release_delay trig at=4.005u targ v(bor_n) val=$&half td=4u rise=1

* check that the flag starts released and settles asserted
meas tran released avg v(bor_n) from=1.6u to=1.95u
meas tran asserted avg v(bor_n) from=3.6u to=3.95u
let released_ok = released gt 0.9 * v(vdd)[0]
let asserted_ok = asserted lt 0.1 * v(vdd)[0]
echo "released_flag_v = $&released"
echo "asserted_flag_v = $&asserted"

* report both edges and the larger
if assert_delay gt 0 & released_ok
  let assert_ns = assert_delay * 1e9
  echo "assert_ns = $&assert_ns"
else
  echo "assert_ns failed"
end
if release_delay gt 0 & asserted_ok
  let release_ns = release_delay * 1e9
  echo "release_ns = $&release_ns"
else
  echo "release_ns failed"
end
if assert_delay gt 0 & release_delay gt 0 & released_ok & asserted_ok
  let delay_ns = assert_delay * 1e9
  if release_delay gt assert_delay
    let delay_ns = release_delay * 1e9
  end
  echo "delay_ns = $&delay_ns"
else
  echo "delay_ns failed"
end
.endc
.end
