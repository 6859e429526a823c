Design review
=============

The plan was reviewed before design work by reading, with hand calculations
from the kit's model cards. The table keeps each finding with its failing case,
its severity, the fix, and the bench or test that now covers it. A second
reading of the plan added row S1, and a reading of the plan for the drawn core,
the model and the datasheet added R10 to R14. A run of the first release as
built added R15 to R19 and R24, and a reading of the plan for the drawn IP and
the window monitor added R20 to R23 and the notes at the end. A run of release
2 as built added R25 to R30, a reading of the plan for release 3 added R31
to R35, and runs of release 3a as built added R36 and R37. R34 belongs to the
hysteresis flattening, which is not built. Figures named
here come from the CI run listed in the README unless a row names another run.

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
     - The model bench prints the magnitude and lists ``trip_error_mv`` in
       ``as_printed``.
     - ``model_agreement`` row, 0.0075 mV at typical in
       ``signoff sim signoff/sophy.toml model``; ``test_agreement_in_both_orders``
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
     - sophy_comparator has its layout key in the signoff configuration, so
       every bench, trip and response included, simulates its extracted
       netlist at every corner while the other blocks stay schematic. signoff
       extracts the netlist in the same run, so it is never stale, and a
       missing layout fails the run.
     - Every bench of ``signoff/sophy.toml``; the extracted load nodes carry
       about 33 fF each, and the response at fast_hot rose from 83 to 98 ns
   * - R10
     - A mirror about the centre line maps ABBA onto ABBA, so the mirror image
       of the outa route lands on side A's drains again and shorts outb onto
       outa, or the two routes are drawn differently.
     - Blocks the drawn core
     - The pair is a cross-quad (AABB over BBAA) and the loads follow the same
       scheme, so one mirror swaps A and B everywhere. outa and outb run on
       neighbouring full-width Metal2 tracks in two channels of opposite
       order, because a route that crosses the centre line maps onto itself.
       A vdd shield beyond each outer track gives both nets the same
       surroundings.
     - LVS match in ``signoff/sophy_core.toml``; ``equal_wiring`` row,
       0.23 % between outa and outb
   * - R11
     - On the trip ramp a 100 ns delay moves the edge by 0.01 mV, so a delay
       fitted there is never measured, and trips read at the flag edge carry
       the transistors' kickback, which the model lacks.
     - Risks model_agreement
     - Trips come from a slow ramp read 1 us before each edge, the delay from
       a step 20 mV past the falling trip, and agreement is judged on the
       static falling trip of the whole-monitor ramp, with the delay error
       printed apart.
     - ``model`` bench and ``model_agreement`` row at every corner;
       ``delay_error_ns`` is printed and not judged
   * - R12
     - With the cross-coupled pair equal to the diode pair the model is
       refitted to about 0 mV width and still agrees within 1 mV, so the
       fault moves no model figure that fails.
     - Blocks a required fault
     - A row of the project's own holds model.width_mv to 8 to 20 mV, and a
       second fault entry with the same patch must fail it. The model accepts
       a width of zero, and the characterisation takes the outermost flag
       edges, so a core without hysteresis gives a width near zero instead of
       stopping the bench.
     - ``model_width`` row and the ``cross_equal_model_width`` fault (about
       -0.19 mV with the patch applied); ``test_model_accepts_zero_width``
   * - R13
     - A 12 um wide Metal2 line 0.30 um from its neighbour over a 15 um run
       passes a 0.24 um check but breaks the kit's 0.6 um rule.
     - Risks the rule script
     - The 0.6 um case is measured on Metal1 and on Metal2 to Metal5.
     - ``test_mnf_flags_a_wide_line_0p3um_from_its_neighbour`` on every
       metal from Metal1 to Metal5, and ``test_mnf_passes_at_0p6um`` on Metal1
       and Metal2
   * - R14
     - signoff's values exist only at typical, slow_cold and fast_hot, where
       process, supply and temperature move together, so a curve against
       temperature drawn from them mixes all three.
     - Risks the datasheet
     - Curves come from a recorded sweep that holds the other conditions
       fixed, and waveforms from the run folder of a named run.
     - ``make curves`` sweeps temperature at tt and 1.2 V and supply at 27 C
       with ``signoff sim --at``, writes ``doc/curves.csv`` and draws the
       curves of the datasheet; the response waveform is read from the run
       folder of its named run; ``tests/test_curves.py``
   * - R15
     - The trip bench with 30 samples at ff, -40 C, 1.32 V and at ss, -40 C,
       1.08 V, both with bcs passives, lost one sample each to "timestep too
       small" at the falling flag edge on the harness node behind the 10 Ohm
       VDDIO source, which carried only femtofarads.
     - Risks every 30-sample row
     - The harness gives both rails 100 pF of decoupling at the pin, the
       chip's own decoupling near the IP, with no change to the ngspice
       tolerances. ``make crossings`` runs the trip row with its 30 samples at
       each of the five crossings and records the window, failures included.
     - ``benches/harness.sp``; the trip row at the three corners (90 of 90
       samples) and at the five crossings in ``doc/crossings.rst``
   * - R16
     - Enabled with VDDIO between the trips, the transistors keep bor_n
       asserted while the model released it.
     - Risks the model's use
     - The model's state is held at the asserted side while en is low. A row
       of the project's own holds the transistors' flag after enable at
       2.91 V and 2.935 V, and the model bench prints the model's flag in the
       same case.
     - ``enable_band`` row at every corner; ``model.band_flag_v``;
       ``test_enable_band_takes_the_worse_copy_in_both_orders``. The model's
       different answer on the schematic blocks is explained in the failure
       notes.
   * - R17
     - lv_peak_v read 1.40 to 1.41 V at the en edges, from nets not named.
     - Risks the 1.32 V requirement
     - The peak is now taken across the terminals of each sg13_lv device,
       not across any two nets. At en rising the divider's tap steps by about
       0.7 V within 2 ns of the top switch closing, and the gate-drain
       capacitance of the input pair lifts outa about 60 mV above vdd while
       the load clamps have just released and the tail current has not
       started. The input pair's drain junctions and the gate of XMPA see it.
       At en falling the NAND's stack node (bor_stack) undershot ground by
       60 to 110 mV while the NAND output was at vdd. en now drives the NAND
       device next to the output in both output stages, which removes that
       undershoot. Releasing the clamps only after the tap has settled is not
       built, so the row stays open at fast_hot.
     - ``lv_peak`` row, open in ``signoff/pending`` with its figures
   * - R18
     - The trip, stress and function benches were said to reach their
       operating point only through ngspice's transient fallback.
     - Risks every latch start
     - The fallback is taken at slow_cold alone: by the function bench and
       the stress bench, which start with every supply at 0 V, where every
       node between off devices has only leakage paths, and by 3 of the 30
       mismatch samples of the trip bench. The other runs converge by gmin
       stepping. No bench depends on the state that the fallback leaves.
       While en is low the load clamps hold outa and outb at vdd and the NAND
       holds bor_n low, so the first enable finds a defined state. Each trip
       sample is measured only when its flag starts released and gives
       exactly one falling and one rising edge, and the function bench now
       checks the flag from 0 s.
     - Run logs of ``signoff run signoff/sophy.toml`` (CI run in the README);
       ``function`` rows, first window from 0 s; all 90 trip samples measured
   * - R19
     - The release delay and the delay at en falling were not characterised.
     - Gap in the datasheet
     - The response bench also steps VDDIO from 10 mV below the rising trip
       to 98 mV above it and prints ``release_ns``. The enable bench pulses
       en and prints ``disable_ns``.
     - ``response`` and ``enable`` benches at every corner;
       ``test_response_known_release_delay``,
       ``test_enable_known_ready_and_disable_times``
   * - R20
     - With only the leaf blocks listed, the top cell's wire estimates must
       go for LVS, so every locked row would run with bare wires between the
       blocks.
     - Blocks the drawn IP
     - ``signoff/sophy.toml`` lists the top cell with its layout beside the
       leaves, so every deck that instantiates the top simulates the flat
       extraction of the whole IP. The wire estimates left the top cell in
       the same commit. The model bench, which instantiates the blocks,
       gets each block's own extraction.
     - Run folders of ``signoff sim signoff/sophy.toml trip`` (one flat
       extracted ``sophy``, no wire estimate) and ``model`` (five extracted
       blocks)
   * - R21
     - A copy of the output stage cannot give ov_n high in brown-out mode,
       and entering window mode would glitch it.
     - Blocks the window monitor
     - ``sophy_ov_output`` is a cell of its own. While ov_on (en and ov_en,
       made in ``sophy_bias``) is low, a PMOS clamps cmp to vdd and an NMOS
       clamps the mirror gate to vss, and ov_n comes from a NAND of ov_on and
       the inverted cmp, so it can fall only while ov_on is high and cmp is
       low. The overvoltage model card holds its state on the released side
       while disabled.
     - ``mode_glitch`` and ``ov_enable_edges`` rows at every corner;
       ``ov_output_start`` row; ``model.ov_off_flag_v``;
       ``window_function`` row
   * - R22
     - The output stage's own row as first written had no edge to time.
     - Risks the output stage row
     - The row keeps the block bench's stimulus, load currents switched
       between 2 uA and 0.1 uA, and times both edges into 2 pF.
     - ``output_delay`` row in ``signoff/sophy_core.toml``
   * - R23
     - A lower-arm unit drawn at half length was planned as a fault that
       only the extraction catches, but LVS holds each merged arm to its
       length within 1 %.
     - Misleads the layout fault
     - The planted layout fault is the outb route to the output stage drawn
       with a 40 um detour, which LVS cannot see.
     - ``outb_detour`` fault, caught by ``ip_equal_wiring``
   * - R24
     - With the reference absent or low, the flag releases during a
       brown-out.
     - Gap in the datasheet
     - No circuit change, because the reference is the chip's. The datasheet
       states the order in which en must follow vref and ibias, and what the
       flag does when either is missing.
     - ``references`` bench at every corner
   * - R25
     - At en rising at fast_hot the floating tail node, the tap's 0.69 V step
       in about 1 ns and the clamp gates' edge lifted outa to 1.383 V, above
       the 1.32 V that is ``vdd`` itself at that corner.
     - Blocks the lv_peak row
     - Open. A bias-current enable sequence with a Miller ramp on the top
       switch was tried on the schematic and reached 1.3221 V at fast_hot,
       but broke enable_band at slow_cold and was not drawn, so it was not
       taken (failure notes).
     - lv_peak, open in ``signoff/pending`` at 1.3829 V (extracted, fast_hot)
   * - R26
     - At en falling at slow_cold the brown-out NAND's stack node, isolated
       by both off devices, sat at -0.257 V for over 400 ns.
     - Blocks the lv_peak row
     - Open, with R25. The sequence tried clamped cmp first and lowered the
       NAND's enable after it, which kept every node on the rails at
       slow_cold (1.2071 V on the schematic).
     - lv_peak, open in ``signoff/pending``
   * - R27
     - The model's state moved at its full rate for any overdrive above
       10 uV, so the tap's 10 mV overshoot of about 60 ns after enable
       released bor_n inside the band (``band_flag_v`` 1.2 V at typical)
       where the transistors hold it.
     - Misleads a user of the model
     - The state's rate grows with the overdrive through a knee fitted from
       the block's delays at 5, 20 and 50 mV, and the model carries the
       input charge of the pair, so the tap it loads does not overshoot.
     - ``model_band``, ``model_delay`` and ``ov_model_delay`` rows at every
       corner; ``test_model_bench``
   * - R28
     - The overvoltage stage's off-state stack never formed: 8 nA ran round
       the foot switch, and the power-down current read 36.6 nA at fast_hot.
     - Misses the power-down aim
     - The mirn clamp returns to the foot, so every leak of that mirror runs
       through the foot switch, and the devices that are off with the supply
       across them are as narrow as the output stage rows allow. 21.8 nA at
       fast_hot against the 18 nA aim, which stays open after three recorded
       attempts.
     - ``powerdown_aim`` row, open in ``signoff/pending``; the power bench
       prints the current of each supply
   * - R29
     - The abstract declared ov_n an input, and its supply pins were 0.3 um
       Metal2 stubs that no chip grid reaches with margin.
     - Blocks integration
     - Each pin's direction comes from the ``*.PININFO`` line of the top
       cell's schematic and its use from the supply names. vdd, vddio and
       vss are 2.4 um Metal5 straps, and TopMetal1 is obstructed only over
       its drawn shapes.
     - ``make route`` (OpenROAD: the IP as a macro, six signal nets routed,
       the three straps fed from a grid, no violation); signoff's ``lef``
       check; ``test_lef`` and ``test_route``
   * - R30
     - Both flag drivers returned their edge currents through the brown-out
       comparator's 0.3 um substrate ring (about 10 Ohm, by hand), and 27 %
       of the outline was empty.
     - Risks the trip under the flag's own edge
     - Each output stage has a vss spine of its own to the strap, the
       divider and cores share another, and they meet only at the strap.
       The level shifter sits in the divider's right end, which took the
       outline from 19732 to 18193 um2.
     - The ground-path resistances in the datasheet's layout section (hand
       figures); ``make layout`` prints the area
   * - R31
     - A tail clamp to vss would make the vref-side device conduct
       microamps in power-down.
     - Would break the power rows
     - No tail clamp is drawn, and the sequence tried had none.
     - ``powerdown_current`` row at fast_hot
   * - R32
     - A slow level-shifter input only delays the latch's fast edge, and
       outa rests at vdd held by the cross device while the tap is below
       vref.
     - Blocks the lv_peak row
     - Open, with R25. The sequence tried put the slope control in the top
       switch itself (7.9 to 11.6 mV/ns at the tap against 132 to 141 mV/ns
       without it, schematic).
     - lv_peak, open in ``signoff/pending``
   * - R33
     - A clamp on every stack node would add about 15 nA of power-down
       current.
     - Would miss the power-down aim
     - No stack node is clamped; the sequence tried ordered the edges
       instead.
     - ``powerdown_aim`` row
   * - R35
     - Straps and keep-outs drawn only in the LEF writer would leave the
       layout without them.
     - Risks integration
     - The straps are drawn in the top cell's layout, and the abstract is
       generated from the GDS, with every other Metal5 shape kept out of a
       strap's window.
     - signoff's ``lef`` check; ``make layout`` fails on Metal5 in a strap's
       window; ``make route``
   * - R36
     - After 0.1 to 2 us of power-down, VDDIO at 3.0 V, the flag took up to
       3.4 us, since only the tap was clamped.
     - Missed the enable row
     - An hv NMOS clamps the top too.
     - ``reenable_time`` row
   * - R37
     - At ss, 1.08 V, 125 C, en rising with ov_en high pulled ov_n to 0.22 V
       for 31 ns.
     - Misleads a user of ov_n
     - Datasheet: ignore ov_n briefly after en rises; stage unchanged.
     - A modes run at that crossing, outside CI

Notes of the release-2 review
-----------------------------

The review of the window monitor's plan also gave these points below the bar.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Point
     - Covered by
   * - The second tap needs compensation and capacitance of its own (about
       1.5 pF more MIM), or the overvoltage kick reaches 4 to 5 mV.
     - XCO and XCOB in ``sophy_divider`` (1.51 pF more MIM); ``ov_tap_error``
       row; ``ov_trip.kick_mv``
   * - The overvoltage response bench may take VDDIO to 3.65 V.
     - ``benches/ov_response.sp`` steps to the rising trip plus 115 mV, the
       one bench above 3.6 V
   * - The corners' VDDIO of 3.6 V lies above the overvoltage trip, so benches
       that judge ov_n released hold VDDIO at 3.3 V.
     - ``modes``, ``power`` (window copy) and ``window_function`` benches
   * - The locked rows run in brown-out mode, and one row holds the brown-out
       trip in window mode within 1 mV of it.
     - Every locked bench ties ov_en low; ``trip_mode_shift`` row at every
       corner
   * - The stress bench's en-edge peak includes the ov_en edges.
     - ``benches/stress.sp`` pulses ov_en while en is high and holds 40
       settled states with ov_en low and high; ``lv_stress`` and ``lv_peak``
       rows
