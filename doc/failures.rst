Design failures
===============

Each entry gives what failed, the cause, the fix and the run that showed it.
Block testbenches are run with ``python3 -m sizing.run benches/blocks/NAME.sp
--corner CORNER``. The whole-monitor runs are ``signoff run
signoff/sophy.toml`` or ``signoff sim`` on one bench.

Hysteresis far below the window with a beta ratio of 1.2
--------------------------------------------------------

With five diode units and six cross-coupled units a side (alpha = 1.2) the
width was 4.33 mV at typical, 3.52 mV at slow_cold and 4.74 mV at fast_hot,
against 8 to 20 mV. The weak-inversion estimate predicted about 12 mV.

The input pair's current rises with its drain voltage: a single-device sweep
showed Vgs at 1 uA falling by 9 to 13 mV for 0.4 V more Vds (25 to 30 mV/V) at
all three corners. In either state the device with the high drain is favoured,
which takes about 4 mV off each trip at typical. Lengths of 4 um and 8 um only
reduced this to 8.4 and 6.6 mV/V.

The cross-coupled loads were raised to seven units (alpha = 7/5), which gave
14.2, 11.4 and 16.5 mV in ``benches/blocks/comparator.sp`` at the three
corners, and 14.2, 11.4 and 16.5 mV in the whole-monitor trip bench.

Divider overshoot or slow tail with one compensation capacitor
--------------------------------------------------------------

With only Ct across the 35-unit arm, sized at 9/35 of the tap capacitance
(322 fF), the tap jumped to the right value after a 98 mV VDDIO step and then
sagged, leaving about 3 mV of error 100 ns later. With Ct enlarged to about
400 fF to remove that tail, the tap overshot by about 16% for 20 to 50 ns at
enable (0.786 V against 0.675 V at typical), which at VDDIO = 2.7 V would put
the tap above the rising trip.

The kit's rppd model gives each unit about 7 fF to its body terminal, about
306 fF spread along the string, which a single lumped capacitor can't
compensate.

A third MIM capacitor (135 fF) from the top of the string into its middle
(node n26) supplies that distributed charge. The step error fell to 0.02 mV at
100 ns at typical and the enable overshoot to between -1.8 and +8.6 mV over the
corners, in ``benches/blocks/divider.sp``.

Trip runs stopping with "timestep too small"
--------------------------------------------

In the first ``signoff run``, 6 of the 90 mismatch runs of the trip bench
stopped with "Timestep too small" at the comparator's regeneration, naming the
VDDIO pin node. A 0.2 us maximum step, the trapezoidal method, a larger
``itl4``, ``rshunt`` or a smaller ``reltol`` each moved the failure to other
samples rather than removing it, when all 90 decks were rerun with each change.

The truncation-error tolerance was tightened with ``trtol=1`` in the signoff
configuration's ngspice options, kept with Gear integration. All 90 decks then
finished, and the next ``signoff run`` measured every trip sample. The run time
of a trip run rose by about 4%.

Bench faults met on the way
---------------------------

* The mission-profile measurement stepped its check times by repeated
  addition, so the last check of the last window fell a rounding error past the
  end of the run and the measurement refused it. Check times are now computed
  from an index and clamped to the window.
* The stress bench counted its states in an ngspice vector, which each new
  transient plot hid, so every state after the first failed to write its file.
  The raw files are now named from the loop values.
* The trip measurement refused a rising trip at or below the falling one, so
  a comparator that lost its hysteresis printed no width and the hysteresis
  row could not fail on it. A width is now printed whenever each crossing gives
  exactly one edge, even when it is zero or negative.
* In the divider testbench a measure at ``0.5*vdd`` failed because a deck
  parameter is not visible in ``.control``; v(vdd) is read instead.
