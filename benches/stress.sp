SOPHY lv device stress in settled states
.include ../cells/sophy.spice
.include harness.sp

* the first run pulses en at the corner's supplies, later runs hold settled states
.param supply={vdd} enable=0 rail={vddio} shifter=0 toggle=1
.param held={enable * supply} pulsed={toggle ? supply : enable * supply}
Vvddio vddio_src 0 {rail}
Vvdd vdd_src 0 {supply}
Vvref vref_src 0 0.6
Ven en_src 0 pwl(0 {held} 5u {held} 5.005u {pulsed} 15u {pulsed} 15.005u {held})
xh vddio_src vdd_src vref_src en_src bor_n harness

* start the level shifter in a chosen state; with the core supply up, en overrides it
.ic v(xh.xdut.top_off)={shifter * rail}

.control
set filetype=ascii

* peak during en edges
tran 10n 20u
write transient.raw
alterparam toggle = 0

* core supply absent: en low, level shifter forced both ways
foreach rail 0 1.2 2.4 3.6
  foreach shifter 0 1
    alterparam supply = 0
    alterparam enable = 0
    alterparam rail = $rail
    alterparam shifter = $shifter
    reset
    tran 0.1u 20u 19.8u
    write state_0_0_{$rail}_{$shifter}
  end
end

* core supply at both ends of its range, en low and high
foreach supply 1.08 1.32
  foreach enable 0 1
    foreach rail 0 1.2 2.4 3.6
      alterparam supply = $supply
      alterparam enable = $enable
      alterparam rail = $rail
      alterparam shifter = 0
      reset
      tran 0.1u 20u 19.8u
      write state_{$supply}_{$enable}_{$rail}_0
    end
  end
end
.endc
.end
