SOPHY lv device stress in settled states
.include ../cells/sophy.spice
.include harness.sp

* the first run pulses en and ov_en at the corner's supplies, later runs hold settled states
* en rises at 5 us, ov_en pulses at 8 and 13 us, en falls at 15 us with ov_en high,
* and en pulses again from 18 to 22 us in window mode
.param supply={vdd} enable=0 window=0 rail={vddio} shifter=1 toggle=1
.param held={enable * supply} pulsed={toggle ? supply : enable * supply}
.param window_held={window * supply} window_pulsed={toggle ? supply : window * supply}
Vvddio vddio_src 0 {rail}
Vvdd vdd_src 0 {supply}
Vvref vref_src 0 0.6
Ven en_src 0 pwl(0 {held} 5u {held} 5.005u {pulsed} 15u {pulsed} 15.005u {held}
+ 18u {held} 18.005u {pulsed} 22u {pulsed} 22.005u {held})
Vov_en ov_en_src 0 pwl(0 {window_held} 8u {window_held} 8.005u {window_pulsed} 11u {window_pulsed}
+ 11.005u {window_held} 13u {window_held} 13.005u {window_pulsed})
xh vddio_src vdd_src vref_src en_src ov_en_src bor_n ov_n harness

* start the level shifter in a chosen state; with the core supply up, en overrides it
* The first run starts it as en low sets it. Forced the other way, the switch holds the top at
* VDDIO while both clamps are on, and the top clamp then pulls the tap below ground as en takes over.
.ic v(xh.xdut.top_off)={shifter * rail}

.control
set filetype=ascii

* peak during en and ov_en edges
tran 10n 25u
write transient.raw
alterparam toggle = 0

* core supply absent: en low, level shifter forced both ways
foreach rail 0 1.2 2.4 3.6
  foreach shifter 0 1
    alterparam supply = 0
    alterparam enable = 0
    alterparam window = 0
    alterparam rail = $rail
    alterparam shifter = $shifter
    reset
    tran 0.1u 20u 19.8u
    write state_0_0_0_{$rail}_{$shifter}
  end
end

* core supply at both ends of its range, en and ov_en low and high
foreach supply 1.08 1.32
  foreach enable 0 1
    foreach window 0 1
      foreach rail 0 1.2 2.4 3.6
        alterparam supply = $supply
        alterparam enable = $enable
        alterparam window = $window
        alterparam rail = $rail
        alterparam shifter = 0
        reset
        tran 0.1u 20u 19.8u
        write state_{$supply}_{$enable}_{$window}_{$rail}_0
      end
    end
  end
end
.endc
.end
