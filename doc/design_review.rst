Design review
=============

The plan was reviewed before design work by reading, with hand calculations
from the kit's model cards. The table keeps each finding with its failing case,
its severity, the fix, and the bench or test that now covers it. A second
reading of the plan added the last row. Figures named here are schematic
figures of the CI run listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The response bench held VDDIO 10 mV above the falling trip, inside the
       hysteresis band, so the flag was already asserted and the 98 mV step
       gave no edge.
     - Blocks the response row
     - The response bench finds its own falling trip on a 1 mV/us pre-ramp,
       restarts released above the rising trip, settles at trip + 10 mV for
       1 us and steps to trip - 98 mV in 10 ns. A delay is printed only when
       the flag was high before the step.
     - ``response`` bench, 68 to 83 ns over the corners;
       ``test_response_needs_released_flag``
   * - R2
     - The input device's gate-drain capacitance kicks about 3 fC into the
       265 kOhm tap, 10 to 17 mV at slow_cold, against a 10.5 mV hysteresis.
     - Risks no_chatter, trip, hysteresis and response
     - Compensated divider: a MIM capacitor at the tap and one across the
       35-unit arm in the 9/44 ratio. The tap clamp releases before the top
       switch closes.
     - ``kick_mv`` of the ``trip`` bench, 0.83 to 1.31 mV; ``ripple`` bench,
       2 edges at every corner
   * - R3
     - The falling load node is moved by i2 - alpha i1, about 0.5 uA at 20 mV
       and 125 C, which put the response near 300 ns.
     - Risks the response row
     - Budget of 200 ns as charge over current, output mirrors at k = 0.25,
       compensated divider.
     - ``response`` bench, 83 ns at fast_hot
   * - R4
     - At fast_hot vdd is 1.32 V, so an en edge coupling past the rail reads
       1.321 V as a transient peak.
     - Risks the lv_stress row
     - The stress bench judges settled states and prints the transient peak as
       ``lv_peak_v``, which no row judges.
     - ``stress`` bench, ``lv_max_v`` 1.32 V at every corner;
       ``test_stress_takes_worst_state_in_both_orders``
   * - R5
     - Through the divider the tap spans only 0.34 to 0.71 V, and a flag judged
       against fixed thresholds is wrong for its own delay at each crossing.
     - Blocks the tap_range row
     - The taprange bench drives the core blocks without the divider through a
       265 kOhm rppd string with the tap capacitors and judges the flag only
       at or below 0.5813 V and at or above 0.6251 V.
     - ``taprange`` bench, 0 us at every corner;
       ``test_taprange_counts_late_flag``
   * - R6
     - v(tap) at the flag edge carries the kick, so the width read there is up
       to 14 mV low.
     - Risks the hysteresis row
     - Trip points are read 1 us before each edge, and figures are printed only
       when each crossing gives exactly one edge.
     - ``trip`` bench, width 11.4 to 16.5 mV; ``test_trip_refuses_extra_edges``
   * - R7
     - signoff takes a very small error in mV for a unit slip, and a signed
       error fails by its sign.
     - Risks the model_agreement row
     - The model bench must print the magnitude and list ``trip_error_mv`` in
       ``as_printed``.
     - Not built yet: the model bench stands in ``signoff/pending``
   * - R8
     - The divider's unit sigma is 0.34 % with the width term, the clamp
       leakage raises the trip, and a 30-sample deviation reads up to 1.26
       times sigma.
     - Minor
     - Budget corrected; the judged window is about 2.861 to 2.937 V.
     - ``trip_fall`` row, 2.871 to 2.926 V over 30 samples at each corner
   * - R9
     - An enable edge at the start of the ripple run adds a third edge, and
       ripple far below the tap corner never tests the fast hysteresis.
     - Minor
     - en is high from the start, the run begins above the rising trip, and
       ripple is applied at 50 kHz and at 1 MHz.
     - ``ripple`` bench, 2 edges at every corner;
       ``test_worst_count_in_both_orders``
   * - S1
     - The specification requires the falling trip, hysteresis width and
       response from the extracted comparator, but nothing made the trip and
       response benches use its extracted netlist. Drawn routing could add
       about 20 fF to the falling load node (about 18 ns at fast_hot) or shift
       the trip unseen.
     - Blocks the extracted rows once the core is drawn
     - When the core is drawn, sophy_comparator gets its layout key in the
       signoff configuration, so every bench, trip and response included,
       simulates its extracted netlist at every corner while the other blocks
       stay schematic. signoff extracts the netlist in the same run, so it is
       never stale, and a missing layout fails the run.
     - Not built yet: the core layout stands in ``signoff/pending``
