SOPHY brown-out and window monitor
==================================

SOPHY watches the 3.3 V I/O rail (VDDIO) of a chip on IHP SG13G2 and pulls
its active-low flag ``bor_n`` low when the rail falls below 2.90 V. A string
of matched rppd units divides VDDIO by 27/132 (9/44), and a comparator
compares the tap with the 0.6 V reference that you supply. The comparator's
hysteresis comes from a cross-coupled PMOS load with a beta ratio of 7/5, so
the falling trip holds within 2 % (2.842 to 2.958 V) over process, supply,
temperature and mismatch without trim. While ``en`` is low the divider is
open, the bias is clamped and the flag is asserted.

In window mode (``ov_en`` high) a second comparator, a copy of the first with
its inputs exchanged, watches a second tap of the same string (23/132) and
pulls ``ov_n`` low while VDDIO is above 3.484 V. ``ov_n`` is high while the
monitor or window mode is off. At the slow process corner at 125 C with
``vdd`` at 1.08 V, ``ov_n`` pulses low when ``en`` rises with ``ov_en`` high,
although VDDIO is inside the window, so your logic must ignore ``ov_n`` for a
short time after ``en`` rises.

Block diagram
-------------

::

              +----------------+  top_off   +-----------------------------------+
    en ------>| level shifter  |----------->| divider: hv switch, 105 Ru, tap,  |
    vddio --->| (sg13_hv)      |            | 4 Ru, ov_tap, 23 Ru, clamps, MIM  |
              +----------------+            +--------+------------------+-------+
                    ^ en, enb                   tap |           ov_tap |
              +-----+----------+  nbias  +----------v-------+  +-------v----------+
    ibias --->| bias, enable,  |-------->| comparator       |  | comparator,      |<--- vref
    en ------>| en AND ov_en   |-------->| inp tap, inn vref|  | inp vref, inn    |
    ov_en --->| (sg13_lv)      | ov_on   +----------+-------+  | ov_tap           |
              +-----+----------+ ov_off             |          +-------+----------+
                    | en, enb          +------------v-----+  +---------v--------+
                    +----------------->| output: NAND with|  | output: clamps to|---> ov_n
                                       | en, INV          |  | no overvoltage   |     (2 pF)
                                       +---------+--------+  +------------------+
                                                 +----------------------------------> bor_n (2 pF)

Only sg13_hv devices touch a node derived from VDDIO above 1.32 V. The two taps
are the only such nodes that reach an sg13_lv gate, and they stay below 27/132
of 3.65 V (0.747 V).

Modes
-----

.. list-table::
   :header-rows: 1

   * - ``en``
     - ``ov_en``
     - Divider
     - Brown-out comparator
     - Overvoltage comparator
     - ``bor_n``
     - ``ov_n``
   * - low
     - any
     - open, top and tap clamped
     - off, clamped
     - off, clamped to its no-overvoltage side
     - low
     - high
   * - high
     - low
     - on
     - on
     - off, clamped to its no-overvoltage side
     - brown-out flag
     - high
   * - high
     - high
     - on
     - on
     - on
     - brown-out flag
     - overvoltage flag

``bor_n`` fails safe: it is asserted whenever the IP cannot vouch for the
rail. ``ov_n`` is the opposite, because every way into window mode starts
from "no overvoltage". If you enable window mode during a real overvoltage,
``ov_n`` gives one asserting edge. The product of ``en`` and ``ov_en`` is made
inside the IP, so you can change ``ov_en`` at any time. The brown-out trip is
the same in both modes within 0.002 mV at VDDIO.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - ``vddio``
     - supply, monitored
     - 0 to 3.6 V
     - I/O rail under watch. It feeds the divider (2 uA at 3.3 V) and the level shifter.
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V
     - Core supply of the bias, comparator and output stage.
   * - ``vss``
     - ground
     - not judged
     - Ground and substrate.
   * - ``vref``
     - input
     - 0.6 V
     - Reference for the comparator. It draws no DC current.
   * - ``ibias``
     - input
     - 1 uA
     - Bias current, sunk by the IP from a PMOS mirror in your chip.
   * - ``en``
     - input
     - vdd domain
     - Active-high enable.
   * - ``ov_en``
     - input
     - vdd domain
     - Active-high window mode.
   * - ``bor_n``
     - output
     - vdd domain
     - Active-low brown-out flag, rated for 2 pF.
   * - ``ov_n``
     - output
     - vdd domain
     - Active-low overvoltage flag, rated for 2 pF.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Core supply ``vdd``
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Monitored rail ``vddio``
     - 0 V
     - 3.3 V
     - 3.6 V
   * - Reference ``vref``
     - not judged
     - 0.6 V
     - not judged
   * - Bias current into ``ibias``
     - not judged
     - 1 uA
     - not judged
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - Load on ``bor_n`` and on ``ov_n``
     - not judged
     - 2 pF
     - not judged

Raise ``en`` only once ``vref`` and ``ibias`` are valid, and pull it low
before either goes away. The flag relies on both while it is enabled:

.. list-table::
   :header-rows: 1

   * - Case, ``en`` high
     - typical
     - slow_cold
     - fast_hot
   * - ``vref`` at 0 V, VDDIO 2.7 V
     - released (1.2 V)
     - released (1.08 V)
     - released (1.32 V)
   * - ``vref`` at 0.3 V, VDDIO 2.7 V
     - released (1.2 V)
     - released (1.08 V)
     - released (1.32 V)
   * - ``ibias`` absent, VDDIO 2.7 V
     - asserted (17 nV)
     - asserted (1.1 nV)
     - asserted (2.5 uV)
   * - ``ibias`` absent, VDDIO 3.3 V
     - asserted (17 nV)
     - asserted (1.1 nV)
     - released (1.32 V)

With ``vref`` low the tap lies above it, so the flag is released during a
brown-out. With ``ibias`` absent the comparator has no tail current and the
flag mostly stays asserted, but at fast_hot leakage alone runs the comparator
and releases it at a healthy VDDIO. The flag is read 15 us after ``en`` rises,
from ``signoff sim signoff/sophy.toml references --corner
typical,slow_cold,fast_hot`` of 2026-12-25 on the extracted IP.

The trip figures leave out the error of your reference. Each millivolt of
error on ``vref`` moves both brown-out trips by 44/9 mV (4.9 mV) and both
overvoltage trips by 132/23 mV (5.7 mV). Every figure
below was measured with ``vref`` fed through 10 kOhm, ``en`` and ``ov_en``
driven through 1 kOhm with 5 ns edges, and ``ibias`` taken from a PMOS mirror of 4/4 um
sg13_lv devices on ``vdd``.

The corners of the characterisation are these:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - ``vdd``
     - Temperature
     - Resistors, capacitors
     - VDDIO level
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typical
     - 3.3 V
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - 3.6 V
   * - fast_hot
     - ff
     - 1.32 V
     - 125 C
     - bcs
     - 3.6 V

Electrical characteristics
--------------------------

The figures come from the CI run of 2026-12-26 (``signoff run
signoff/sophy.toml``). In that run every bench but the two tap sweeps
simulates the flat extraction of the whole IP, with the devices, wiring
capacitance and routes of all six blocks and of the top cell. The tap sweeps
run on the extracted bias, comparator and output stage. The specification's
rows run in brown-out mode (``ov_en`` low), and the overvoltage rows in window
mode. Minimum and maximum are taken over the three corners, and for the trip
over the mean ± 3 sigma of 30 mismatch samples at each corner. Typical is the
typical corner, which for the trip is the mean of its 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 17 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Specification
     - Source and run
   * - Falling VDDIO trip, mean ± 3 sigma of 30 samples
     - 2.869 V (fast_hot)
     - 2.898 V
     - 2.928 V (slow_cold)
     - 2.842 to 2.958 V
     - extracted IP, CI 2026-12-26
   * - Sigma of the falling trip over mismatch, at VDDIO
     - 7.72 mV (slow_cold)
     - 7.78 mV
     - 7.86 mV (fast_hot)
     - not judged
     - extracted IP, CI 2026-12-26
   * - Hysteresis width at the comparator input
     - 11.47 mV (slow_cold)
     - 14.29 mV
     - 16.52 mV (fast_hot)
     - 8 to 20 mV (stretch 12 to 16 mV, missed at slow_cold and fast_hot)
     - extracted IP, CI 2026-12-26
   * - Hysteresis at VDDIO (width times 44/9)
     - 56.1 mV
     - 69.9 mV
     - 80.8 mV
     - not judged
     - from the row above
   * - Mismatch sigma of the hysteresis midpoint, 30 samples
     - not judged
     - 1.32 mV
     - not judged
     - 2.0 mV or less (stretch 1.5 mV, met)
     - extracted IP, CI 2026-12-26
   * - Response into 2 pF, VDDIO step to 98 mV below the falling trip (20 mV at the comparator input)
     - 74.5 ns (slow_cold)
     - 83.2 ns
     - 87.4 ns (fast_hot)
     - 300 ns or less
     - extracted IP, CI 2026-12-26
   * - Release into 2 pF, VDDIO step to 98 mV above the rising trip
     - 86.6 ns (slow_cold)
     - 99.5 ns
     - 110.6 ns (fast_hot)
     - not judged
     - extracted IP, CI 2026-12-26
   * - Total power at VDDIO 3.3 V and ``vdd`` 1.2 V, divider and bias current included
     - not judged
     - 10.5 uW
     - not judged
     - 20 uW or less
     - extracted IP, CI 2026-12-26
   * - Power-down current from VDDIO, ``vdd`` and ``ibias`` at 125 C
     - not judged
     - not judged
     - 21.8 nA (fast_hot)
     - 18 nA or less (own row, not met)
     - extracted IP, ``chk1`` (see Power-down)
   * - ``bor_n`` correct after ``en`` rises from a long power-down, VDDIO at the corner's level (3.3 V or 3.6 V)
     - 80.0 ns (fast_hot)
     - 106.2 ns
     - 122.1 ns (slow_cold)
     - 2 us or less
     - extracted IP, CI 2026-12-26
   * - ``bor_n`` correct after ``en`` rises, first and after 0.1, 0.5, 1 and 2 us low, VDDIO at 3.0 V and 98 mV above the rising trip, worst case
     - 160 ns (slow_cold)
     - 195 ns
     - 1688 ns (fast_hot)
     - 2 us or less (own row)
     - extracted IP, CI 2026-12-26
   * - ``bor_n`` asserted after ``en`` falls, VDDIO healthy
     - 2.9 ns (fast_hot)
     - 4.1 ns
     - 6.8 ns (slow_cold)
     - not judged
     - extracted IP, CI 2026-12-26
   * - ``bor_n`` after ``en`` rises with VDDIO at 2.7 V
     - 0.97 uV
     - 0.97 uV
     - 3.13 uV (fast_hot)
     - 0.1 V or less
     - extracted IP, CI 2026-12-26
   * - ``bor_n`` after ``en`` rises with VDDIO at 2.91 V and 2.935 V, between the trips
     - 0.99 uV
     - 0.99 uV
     - 3.16 uV (fast_hot)
     - 0.1 V or less (own row)
     - extracted IP, CI 2026-12-26
   * - ``bor_n`` while ``en`` is low
     - 0.21 uV
     - 0.21 uV
     - 2.27 uV (fast_hot)
     - 0.1 V or less
     - extracted IP, CI 2026-12-26
   * - ``bor_n`` before its release on a VDDIO ramp from 0 to 3.6 V in 5 us and in 200 us
     - 0.001 uV
     - 0.014 uV
     - 2.08 uV (fast_hot)
     - 0.1 V or less
     - extracted IP, CI 2026-12-26
   * - ``bor_n`` edges on a down-up ramp with 20 mV peak-to-peak ripple at 50 kHz and 1 MHz
     - 2
     - 2
     - 2
     - 2
     - extracted IP, CI 2026-12-26
   * - Time ``bor_n`` is wrong while the tap sweeps 0 to 0.75 V and back
     - 0 us
     - 0 us
     - 0 us
     - 0 us
     - block extractions, CI 2026-12-26
   * - Highest voltage across any sg13_lv gate or junction, settled states including power-down
     - 1.32 V
     - 1.32 V
     - 1.32 V
     - 1.32 V or less
     - extracted IP, CI 2026-12-26
   * - Highest voltage across one sg13_lv device during the ``en`` and ``ov_en`` edges
     - 1.278 V
     - 1.278 V
     - 1.383 V (fast_hot), 1.340 V (slow_cold)
     - 1.32 V or less (own row, not met at slow_cold and fast_hot)
     - extracted IP, CI 2026-12-26
   * - Wrong flag states over the mission profile (power-up, dip to 2.7 V, enable cycle, power-down)
     - 0
     - 0
     - 0
     - 0
     - extracted IP, CI 2026-12-26
   * - Whole IP area, bounding box
     - not judged
     - 18193 um2
     - not judged
     - not judged
     - drawn layout, CI 2026-12-26

The mismatch sigma of the midpoint is taken at the tap, where 1.32 mV is
6.5 mV at VDDIO, so most of the 7.78 mV trip sigma comes from the comparator.
The rest comes from the divider, whose 132 shorter units carry more contact
resistance and mismatch than the 44 units of the first release (6.29 mV).
The stretch width of 12 to 16 mV is missed at slow_cold (11.47 mV) and at
fast_hot (16.52 mV). The width grows with temperature and with supply, and its
spread over the corners (16.52/11.47 = 1.44) is wider than the ratio of that
window (16/12). The binding window of 8 to 20 mV is met with at least 3.4 mV
to spare.

The window monitor's rows are the project's own. They come from the same CI
run, in window mode, on the extracted IP:

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 17 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Source and run
   * - Rising overvoltage VDDIO trip, mean ± 3 sigma of 30 samples
     - 3.458 V (slow_cold)
     - 3.486 V
     - 3.513 V (fast_hot)
     - 3.415 to 3.554 V
     - extracted IP, CI 2026-12-26
   * - Sigma of the rising overvoltage trip over mismatch, at VDDIO
     - 6.77 mV (slow_cold)
     - 6.85 mV
     - 6.90 mV (fast_hot)
     - not judged
     - extracted IP, CI 2026-12-26
   * - Overvoltage hysteresis width at its comparator input
     - 11.48 mV (slow_cold)
     - 14.32 mV
     - 16.57 mV (fast_hot)
     - 8 to 20 mV
     - extracted IP, CI 2026-12-26
   * - Overvoltage hysteresis at VDDIO (width times 132/23)
     - 65.9 mV
     - 82.2 mV
     - 95.1 mV
     - not judged
     - from the row above
   * - Response of ``ov_n`` into 2 pF, VDDIO step to 114.8 mV above the rising trip (20 mV at the comparator input)
     - 87.8 ns (slow_cold)
     - 96.7 ns
     - 105.0 ns (fast_hot)
     - 300 ns or less
     - extracted IP, CI 2026-12-26
   * - Release of ``ov_n`` into 2 pF, VDDIO step to 114.8 mV below the falling trip
     - 85.6 ns (slow_cold)
     - 98.8 ns
     - 107.6 ns (fast_hot)
     - not judged
     - extracted IP, CI 2026-12-26
   * - Total power in window mode at VDDIO 3.3 V and ``vdd`` 1.2 V
     - not judged
     - 13.0 uW
     - not judged
     - 20 uW or less
     - extracted IP, CI 2026-12-26
   * - Power-down current with ``ov_en`` high, at 125 C
     - not judged
     - not judged
     - 23.8 nA (fast_hot)
     - not judged
     - extracted IP, ``chk1`` (see Power-down)
   * - Largest dip of either flag at the ``ov_en`` edges (VDDIO 3.3 V) and when ``en`` rises with ``ov_en`` high
     - 0.7 mV (slow_cold)
     - 0.9 mV
     - 1.1 mV (fast_hot)
     - 0.1 V or less
     - extracted IP, CI 2026-12-26
   * - ``ov_n`` edges when ``en`` rises with ``ov_en`` high and VDDIO at 3.6 V
     - 1
     - 1
     - 1
     - exactly 1
     - extracted IP, CI 2026-12-26
   * - Time ``ov_n`` is wrong while the overvoltage tap sweeps 0 to 0.75 V and back
     - 0 us
     - 0 us
     - 0 us
     - 0 us
     - block extractions, CI 2026-12-26
   * - Brown-out falling trip in window mode against brown-out mode, at VDDIO
     - 0.00014 mV (typical)
     - 0.00014 mV
     - 0.0018 mV (fast_hot)
     - 1 mV or less
     - extracted IP, CI 2026-12-26
   * - Wrong states of either flag over the window-mode mission profile
     - 0
     - 0
     - 0
     - 0
     - extracted IP, CI 2026-12-26

The overvoltage response bench is the one bench that takes VDDIO above the
3.6 V top of the monitored range, to the rising trip plus 114.8 mV (at most
3.61 V in the CI run). The benches that judge ``ov_n`` released hold VDDIO at 3.3 V,
because the slow_cold and fast_hot corners put VDDIO at 3.6 V, above the
overvoltage trip.

At the typical corner the divider draws 2.03 uA from VDDIO and the core
2.15 uA from ``vdd``, besides the 1 uA bias input. Window mode adds the
second comparator's 2 uA tail and its output stage, 13.0 uW in all. At fast_hot, where VDDIO is
3.6 V and ``vdd`` 1.32 V, the same testbench prints 13.2 uW in brown-out
mode and 14.9 uW in window mode, which are not judged.

The settled states keep every sg13_lv device within the 1.32 V of the
specification, but the ``en`` edges do not at slow_cold and fast_hot. When
``en`` rises, the divider's switch closes and the tap steps by about 0.7 V
within 2 ns, and the gate-drain capacitance of the input pair lifts ``outa``
(and ``ov_outb`` in window mode) about 60 mV above ``vdd`` for a few
nanoseconds, before the tail current has started. The input pair's drain
junctions see 1.383 V at fast_hot. When ``en`` falls with the flag released
at slow_cold, ``en`` turns the NAND's upper device off before the clamp pulls
``cmp`` low, and the floating stack node between them is pulled 0.26 V below
ground (1.340 V). This is an open item of the design.

Each drawn block, and the whole IP, was also checked on its own in the CI run
of 2026-12-26 (``signoff run signoff/sophy_core.toml``). Every cell passes
the kit's DRC (density and antenna rules not run) and LVS, and the whole IP's
LEF abstract passes signoff's LEF check. Each row below is the worst of the
three corners on the cell's extraction:

.. list-table::
   :header-rows: 1

   * - Cell
     - Check
     - Result
     - Limit
   * - sophy_divider
     - Tap error against 27/132 of the pin voltage, 100 ns to 2 us after a 98 mV VDDIO step from 3.0 V
     - 0.59 mV (slow_cold)
     - 2 mV or less
   * - sophy_divider
     - Overvoltage tap error against 23/132 of the pin voltage, on the same step
     - 0.44 mV (slow_cold)
     - 2 mV or less
   * - sophy_level_shifter
     - Both ``top_off`` edges within 0.1 V of their final level, at VDDIO 3.6 V and 1.8 V
     - 21.4 ns (fast_hot)
     - 500 ns or less
   * - sophy_bias
     - ``nbias`` within 1 % of its final level after ``en`` rises, window mode, both cores on ``nbias``
     - 145.7 ns (fast_hot)
     - 500 ns or less
   * - sophy_comparator
     - Hysteresis width of the core alone, loaded by the output stage
     - 11.47 to 16.52 mV over the corners
     - 8 to 20 mV
   * - sophy_comparator
     - Tail mirror Vds at a 0.59 V common mode, and the tail current change for 100 mV more, slow_cold
     - 0.267 V and 4.6 %
     - 0.15 V or more, 10 % or less
   * - sophy_comparator
     - Difference of the extracted wiring capacitance of ``outa`` and ``outb``
     - 0.23 %
     - 2 % or less
   * - sophy_output
     - Both ``bor_n`` edges into 2 pF after the load currents switch between 2 uA and 0.1 uA
     - 30.7 ns (slow_cold), ``signoff sim`` runs ``rows_output_delay_*``
     - 50 ns or less
   * - sophy_ov_output
     - Both ``ov_n`` edges into 2 pF after the load currents switch between 2 uA and 0.1 uA
     - 33.1 ns (slow_cold), ``signoff sim`` runs ``rows_ov_output_delay_*``
     - 50 ns or less
   * - sophy_ov_output
     - Lowest ``ov_n`` below ``vdd`` after ``ov_on`` rises, load currents on the no-overvoltage side
     - 0.009 mV (fast_hot), same runs
     - 0.1 V or less
   * - sophy
     - Largest difference of the wiring capacitance of ``outa`` and ``outb`` of either core, routes to the output stages included
     - 0.50 % (34.83 and 35.01 fF) for the overvoltage core, 0.22 % (34.50 and 34.58 fF) for the brown-out core
     - 2 % or less
   * - sophy
     - Wrong flag states over the mission profile
     - 0 at every corner
     - 0

Area
----

The whole IP measures 196.87 x 92.41 um (18193 um2) over its bounding box, as
``make layout`` prints it for the drawn layout. The divider takes most of it: one row of 134 rppd
bars of 0.5 x 24 um, whose 23 lower-arm units sit in the middle with the four
units between the taps beside them, so the arms of both taps share the row's
centre, and its five MIM capacitors under the row. The bias, the brown-out
core and its output stage are stacked on one centre line beside the divider,
and the overvoltage core and its output stage above them on the same line,
mirrored left to right. The level shifter sits in the divider's empty right
end, beside its last capacitor, in an NWell of its own on VDDIO, and
``top_off``, ``enb`` and VDDIO reach the divider's switch end on Metal4 tracks
over the resistor row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - sophy_divider
     - 138.80 x 87.76 um
     - 12181 um2
   * - sophy_comparator
     - 46.92 x 25.94 um
     - 1217 um2
   * - sophy_bias
     - 29.32 x 8.15 um
     - 239 um2
   * - sophy_output
     - 19.12 x 7.30 um
     - 140 um2
   * - sophy_ov_output
     - 19.12 x 7.30 um
     - 140 um2
   * - sophy_level_shifter
     - 10.20 x 8.70 um
     - 89 um2
   * - sophy (whole IP)
     - 196.87 x 92.41 um
     - 18193 um2

``make layout`` writes the GDS of every cell to ``build/layout`` and the LEF
abstract of the whole IP to ``build/lef/sophy.lef``. The abstract is read from
the GDS: each pin is the labelled shape of its own metal, its direction comes
from the ``*.PININFO`` line of the top cell's schematic, and its use from the
supply names. The supplies are Metal5 straps 2.4 um wide, which a chip's grid
reaches from TopMetal1. Coordinates below count from the lower left corner of
the bounding box.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Metal
     - Place
   * - ``vdd``
     - inout
     - power
     - Metal5
     - strap along the bottom edge, full width, y 0 to 2.4 um
   * - ``vss``
     - inout
     - ground
     - Metal5
     - strap from x 60.0 to 196.72 um, y 83.65 to 86.05 um
   * - ``vddio``
     - inout
     - power
     - Metal5
     - strap along the top edge from x 60.0 to 196.72 um, y 90.01 to 92.41 um
   * - ``en``, ``ibias``, ``ov_en``
     - input
     - signal
     - Metal3
     - bottom edge
   * - ``vref``
     - input
     - signal
     - Metal2
     - right edge
   * - ``bor_n``, ``ov_n``
     - output
     - signal
     - Metal2
     - right edge

Metal1 to Metal4 are obstructed over the whole outline. Metal5 is obstructed
everywhere but in a window 1 um wider than each strap, and ``make layout``
fails if any other Metal5 shape lies in such a window. TopMetal1 is obstructed
only over its drawn shapes (the divider's MIM plates, grown by 1 um), so that
your grid can cross the IP to the straps. The straps end 60 um from the
divider's switch end, so that none of them runs over the top switch.

``make route`` proves the abstract in OpenROAD. It reads the kit's technology
LEF and ``sophy.lef``, places the IP as a macro in a 320 x 220 um die with a
die pin for each signal pin, routes the six signal nets with the global and
detailed routers, and feeds the three straps from a TopMetal1 and TopMetal2
grid. It fails unless the router reports no violation, every signal net joins
its die pin to the IP's pin in one piece, every grid is connected, and at least
one via reaches each strap. The check run on this layout found no violation,
six signal nets routed, and 8, 6 and 6 vias onto the ``vdd``, ``vddio`` and
``vss`` straps.

The flag drivers return their edge currents to the ``vss`` strap on spines of
their own. The brown-out stage's spine leaves its substrate-tie ring right above
the driver's sources, where the ring's 0.3 um of Metal1 would otherwise carry
the current sideways, and rises on Metal4 to the strap. The overvoltage stage
lies under the strap and reaches it through one via stack. The divider, the
level shifter, the bias and both cores share one ground, which reaches the
strap up a Metal4 spine in the channel between the divider and the cores, fed
by the Metal1 straps to both cores' rings, and through a via stack at the top
of the divider's right ring. These grounds meet only at the strap. The
extraction holds capacitance only, so the resistances below are a hand
calculation from the typical figures of the kit's interconnect technology file
(sg13g2 typical ITF): Metal1 0.110 Ohm/sq, Metal2 to Metal5 0.088 Ohm/sq, and
9 Ohm for each Via1 to Via4 cut.

.. list-table::
   :header-rows: 1

   * - Ground path to the ``vss`` strap
     - Made of
     - Resistance
   * - ``bor_n`` driver (sophy_output)
     - 20 cuts on each of Via1 to Via3 (1.35 Ohm), Metal4 36.8 x 3.0 um
       (1.08 Ohm), 24 Via4 cuts (0.38 Ohm)
     - 2.8 Ohm
   * - ``ov_n`` driver (sophy_ov_output)
     - 40 cuts on each of Via1 to Via4
     - 0.9 Ohm
   * - brown-out core's ring
     - Metal1 strap 4.8 x 1.0 um (0.53 Ohm), 10 cuts on each of Via1 to Via3
       (2.7 Ohm), Metal4 52.9 x 2.0 um (2.33 Ohm), 16 Via4 cuts (0.56 Ohm)
     - 6.1 Ohm
   * - overvoltage core's ring
     - the same strap and vias, Metal4 16.7 x 2.0 um (0.73 Ohm)
     - 4.5 Ohm
   * - divider's right ring, at its top
     - 20 cuts on each of Via1 to Via4
     - 1.8 Ohm

At the brown-out driver's edge current of about 0.9 mA, its own spine rises by
about 2.5 mV, and none of that reaches the cores' ground.

.. figure:: sophy_layout.png
   :alt: Layout of the whole IP

   Whole IP, from ``make picture``.

.. figure:: sophy_comparator_layout.png
   :alt: Layout of the comparator core

   Comparator core, from ``make picture``.

Power-down
----------

When you pull ``en`` low, the level shifter lifts ``top_off`` to VDDIO, which
opens the divider's hv PMOS switch, and two hv NMOS clamps pull the top of the
string and the tap to ground. The capacitors of the divider then empty in the
string's own ratio, so the taps land on that ratio at the next enable however
briefly ``en`` was low.
The bias gates are clamped, the series switch opens ``ibias`` so that your
mirror saturates instead of passing 1 uA, and an hv switch under the tail
mirror opens the comparator. ``bor_n`` is asserted through the NAND with
``en``. The overvoltage side is off too, because ``ov_on`` is the product of
``en`` and ``ov_en``: its tail switch is open, its load nodes and ``cmp`` are
clamped to ``vdd``, its mirror gate is held at the mirror's foot, whose switch
to ``vss`` is open, and ``ov_n`` is high. With ``en`` high and ``ov_en`` low
the overvoltage side stays in that state.

The power bench prints the power-down current of each supply and their sum
(``pd_na``, and ``window_pd_na`` with ``ov_en`` high). The table gives them at
125 C (fast_hot: ff, ``vdd`` 1.32 V, VDDIO 3.6 V) from ``signoff sim
signoff/sophy.toml power --corner fast_hot --samples 0`` on the extracted
IP as built (run ``chk1``).

.. list-table::
   :header-rows: 1

   * - Mode
     - VDDIO
     - ``vdd``
     - ``ibias``
     - Total
   * - ``ov_en`` low
     - 2.46 nA
     - 17.13 nA
     - 2.21 nA
     - 21.8 nA
   * - ``ov_en`` high
     - 2.32 nA
     - 19.29 nA
     - 2.21 nA
     - 23.8 nA

The project's own row of 18 nA at fast_hot is not met. The output stages draw
4.8 nA (brown-out) and 4.9 nA (overvoltage) from ``vdd``, the bias about 6 nA
from ``vdd`` and 2.2 nA through the ``ibias`` switch, the comparators' clamps
1.3 nA, and the divider's top switch and the level shifter 2.5 nA from VDDIO.
The failure notes list the attempts and the blocks that hold the rest.
The same testbench printed 0.37 nA at the typical corner in the CI run of
2026-12-26, and 3.7 nA on the schematic (``rows_power_typical``). It was not
run at slow_cold.

Timing
------

Enable, with VDDIO above the rising trip and with VDDIO at 2.7 V::

                 en rises                              en falls
                    v                                     v
    en       _______/-------------------------------------\__________
    bor_n    ______________________/----------------------\__________
                    |<--- t_en --->|
    bor_n    ______________________________________________________
    (2.7 V)

``t_en`` is measured from ``en`` at ``vdd``/2 to the last rising edge of
``bor_n``. After a long power-down (``en`` low since the start of the run)
with VDDIO at the corner's level (3.3 V at typical, 3.6 V at slow_cold and
fast_hot) it is 80 to 122 ns over the corners, against the 2 us
specification.

The reenable testbench raises ``en`` after a long power-down and then again
after ``en`` was low for 0.1, 0.5, 1 and 2 us, with VDDIO at 3.0 V and at
98 mV above the rising trip (20 mV at the comparator input), and times each
release to the last time ``bor_n`` enters 90 % of ``vdd``. The worst of these
is 195 ns at typical, 160 ns at slow_cold and 1688 ns at fast_hot. The
1688 ns is VDDIO at 3.0 V, about 5 mV at the comparator input above the
rising trip at fast_hot, where the tap lands about 22 mV low when the switch
closes and settles through the string. The first enable at 3.0 V takes as
long. With mismatch the rising trip of a part can lie within a few
millivolts of 3.0 V. Over 12 mismatch samples at fast_hot (``signoff sim
signoff/sophy.toml reenable --corner fast_hot --samples 12``, extracted IP)
the release at 3.0 V took 1.20 to 2.36 us, and at 98 mV above each sample's
own rising trip 113 to 155 ns. Count on the 2 us only with VDDIO at least
98 mV above the rising trip. A copy of the testbench with ``ov_en`` high, run
once on the extracted IP at the three corners, gave at most 239, 172 and
1717 ns, with ``ov_n`` high throughout.

With VDDIO at 2.7 V the flag stays asserted. Inside the band the flag can
come up in either state. It stayed asserted at 2.91 V and 2.935 V on the
extracted IP at the three corners, and was released at slow_cold with VDDIO
at 2.9565 V, about 1 mV at the comparator input below the rising trip (a run
of the extracted IP outside CI). When ``en`` falls, ``bor_n`` is pulled low
through the NAND and the output inverter within 2.9 to 6.8 ns.

Brown-out, with ``vdd`` present and ``en`` high::

    VDDIO  ------------\                                /-----------------
    V_R    .............\............................../.................. rising trip
    V_F    ..............\............................/................... falling trip
                          \__________________________/
    bor_n  --------------------\                              /-----------
                                \____________________________/
                         |<--->|                       |<--->|
                          t_resp                        t_rel

``V_F`` is the falling trip (2.869 to 2.928 V over the corners and
mismatch). ``V_R`` lies above it by the hysteresis at VDDIO (56 to 81 mV).
``t_resp`` is the response row, 75 to 87 ns for a step to 98 mV below
``V_F``, and ``t_rel`` is 87 to 111 ns for a step to 98 mV above ``V_R``.
The response to a smaller or slower excursion is not characterised here. On a
rising VDDIO ramp from 0 V the flag stays asserted, without a glitch, until
``V_R``. A ramp through both trips that carries 20 mV
peak-to-peak ripple at 50 kHz or 1 MHz gives one edge at each trip.

Window mode, with ``en`` and ``ov_en`` high::

    VDDIO  ....................../------------\...........................
    V_OR   ...................../..............\.......................... rising overvoltage trip
    V_OF   ..................../................\......................... falling overvoltage trip
           ------------------/                  \-------------------------
    ov_n   ----------------------\                  /------------------------
                                  \________________/
                           |<--->|                |<--->|
                           t_ov                    t_ovrel
    bor_n  ------------------------------------------------------------------

``V_OR`` is the rising overvoltage trip (3.458 to 3.513 V over the corners and
mismatch), and ``V_OF`` lies below it by 66 to 95 mV. ``t_ov`` is 88 to
105 ns for a step to 114.8 mV above ``V_OR``, and ``t_ovrel`` is 86 to 108 ns
for a step to 114.8 mV below ``V_OF``. ``bor_n`` does not move. At
typical, slow_cold and fast_hot, when ``ov_en`` rises or falls with VDDIO
inside the window (3.3 V), or ``en`` rises with ``ov_en`` high, neither flag
dips by more than 1.1 mV. At the slow process corner at 125 C with ``vdd`` at
1.08 V, which lies inside the operating conditions, ``en`` rising with
``ov_en`` high pulls ``ov_n`` from 1.08 V down to 0.22 V, below ``vdd``/2 for
about 31 ns starting about 70 ns after ``en``, and ``ov_en`` rising with
``en`` high dips it by 0.12 V (the modes testbench at ss, 1.08 V and 125 C
with typical resistors and capacitors, run once on the extracted IP outside
CI). When ``ov_en`` rises
during an overvoltage, ``ov_n`` falls once, 71 to 91 ns later, and when ``en``
rises with ``ov_en`` high, 126 to 149 ns later. When ``ov_en`` falls during an
overvoltage, ``ov_n`` rises within 10 ns.

.. figure:: window_flags.png
   :alt: VDDIO, en, ov_en, bor_n and ov_n over the window-mode mission profile

   Window-mode mission profile at the typical corner: VDDIO up to 3.3 V, en
   rising with ov_en high, an overvoltage to 3.6 V, a dip to 2.7 V, an
   overvoltage with window mode off, window mode switched on during it, and
   VDDIO down. CI run of 2026-12-25, window_function bench, extracted IP.

Curves
------

.. figure:: trip_corners.png
   :alt: Both trips at each corner with their 3 sigma bands

   Rising overvoltage trip (upper) and falling brown-out trip (lower) at each
   corner, mean and 3 sigma band of 30 mismatch samples, against the limits
   of 3.415 to 3.554 V and 2.842 to 2.958 V. CI run of 2026-12-25, extracted
   IP.

The two hysteresis curves and the response waveform come from ``make
curves``, run on 2026-12-25, which calls ``signoff sim signoff/sophy.toml
trip --corner typical --samples 0`` once with ``--at
temp=-40,0,27,85,125`` and once with ``--at vdd=1.08,1.14,1.2,1.26,1.32``,
and the response testbench once at the typical corner. ``--at`` replaces only
the named setting and keeps the rest of the typical corner. Every point
therefore uses the tt models for the lv and hv devices and the diodes, the
typical rppd, MIM and HBT corners, and devices without mismatch. The temperature sweep holds
``vdd`` at 1.2 V, and the supply sweep holds 27 C. ``vref`` is 0.6 V and the
bias mirror runs from ``vdd``. VDDIO follows the trip testbench's own ramp
(3.10 to 2.75 to 3.10 V, at 0.5 mV/us through both trips), so the corner's
VDDIO level of 3.3 V is not used. The whole IP is its extracted layout. ``make curves`` writes the points
to ``doc/curves.csv`` and redraws the pictures. It reads the trip bands from
``build/signoff/sophy/spec/values.csv``, which the last whole ``signoff run``
left, and fails when that file is missing. Set ``SIGNOFF_VALUES`` to draw them
from another run.

.. figure:: hysteresis_temperature.png
   :alt: Hysteresis width against temperature

   Hysteresis width at the comparator input against temperature, tt,
   ``vdd`` 1.2 V. ``make curves`` of 2026-12-25, extracted IP.

From -40 to 125 C the width at tt rises from 12.3 to 16.3 mV and the falling
trip falls from 2.903 to 2.894 V. Note that the 125 C point lies above the
16 mV stretch limit, although it is inside the 8 to 20 mV specification.

.. figure:: hysteresis_supply.png
   :alt: Hysteresis width against supply

   Hysteresis width at the comparator input against ``vdd``, tt, 27 C.
   ``make curves`` of 2026-12-25, extracted IP.

From 1.08 to 1.32 V the width rises from 13.2 to 15.2 mV and the falling trip
falls from 2.901 to 2.896 V.

.. figure:: response.png
   :alt: VDDIO step and bor_n

   VDDIO step and ``bor_n`` at the typical corner. ``make curves`` of
   2026-12-25, response testbench, extracted IP.

The response testbench first finds both trips on slow ramps, then starts
again released, settles 10 mV above the falling trip and steps to 98 mV below
it in 10 ns. It then settles 10 mV below the rising trip and steps to 98 mV
above it. It leaves the waveform of both steps in its run folder as
``response.txt`` (time, VDDIO and ``bor_n``), here
``build/curves/response/spec/response/typical/response.txt``, and the picture
shows the falling one. The delay is timed from the middle of the step to
``bor_n`` at ``vdd``/2, and reads 85 ns, as in the CI run of 2026-12-25.
The CI run of 2026-12-26 reads 83.2 ns.

Behavioural model
-----------------

For system simulations you can replace each comparator and its output stage
with a Verilog-A model, ``model/sophy_comparator.va`` (module
``sophy_comparator_va``). Its hysteresis comes from a smooth internal state
with positive feedback, so it has no discontinuous event. Compile it with
OpenVAF and load it in ngspice before the circuit is read, together with the
kit's own compiled models (``psp103``, ``psp103_nqs``, ``r3_cmc`` and
``mosvar``), which the kit's ``.spiceinit`` loads with ``osdi`` lines::

    openvaf model/sophy_comparator.va -o build/model/sophy_comparator.osdi

    .control
    pre_osdi build/model/sophy_comparator.osdi
    .endc

``model/sophy_model.spice`` defines ``sophy_model``, which has the pins of the
top cell ``sophy`` and stands in for it. The divider, level shifter and bias
stay transistors, so your deck must include the kit's models and
``cells/sophy_divider.spice``, ``cells/sophy_level_shifter.spice`` and
``cells/sophy_bias.spice``. Each comparator and its output stage are one
instance of a model card that your deck defines: ``sophy_cmp`` for the
brown-out side and ``sophy_ov_cmp`` for the overvoltage side, whose inputs
are exchanged as in the transistors. The parameter ``held`` sets the state
while the card's enable is low: -1 holds the flag low (brown-out, the
default) and 1 holds it high (overvoltage)::

    .model sophy_cmp sophy_comparator_va vfall=-7.12m vrise=7.08m delay=21.1n vknee=75.4m cin=62.4f held=-1
    .model sophy_ov_cmp sophy_comparator_va vfall=-7.09m vrise=7.12m delay=30.2n vknee=57.0m cin=62.5f held=1
    xmon vddio vdd vss vref ibias en ov_en bor_n ov_n sophy_model

The state moves toward its target at a rate that grows with the overdrive
``s`` (the input past the midpoint, plus the positive feedback) and saturates
well above ``vknee``::

    tau dx/dt = |s| / (|s| + vknee) * (tanh(s / vsmooth) - x),  tau = delay / ln 2

After a step of ``d`` past a trip of half width ``h``, this gives a delay of
``delay * (1 + vknee * ln(2 (d + h) / d) / (ln 2 * (d + 2 h)))``, so ``delay``
is the delay at a large overdrive. The model bench fits ``delay`` and
``vknee`` so that this delay meets the transistors' at 5 mV and at 50 mV of
overdrive. Each input takes ``cin`` to ``vss``, the charge that the core's
input pair takes when the tap steps from its clamp to ``vref`` at ``en``,
because the divider's compensation counts on that load.

The model bench (``signoff sim signoff/sophy.toml model``) fits both cards at
each corner and leaves them in its run folder as ``sophy_comparator.model``.
The fitted cards of the model bench's runs at each corner on the extracted
blocks (``signoff sim signoff/sophy.toml model --corner CORNER``) are these
(``vfall`` and ``vrise`` are ``inp`` minus ``inn``, so for the overvoltage
card they are ``vref`` minus the overvoltage tap):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - typical
     - slow_cold
     - fast_hot
   * - ``vfall``
     - tap minus ``vref`` at the falling trip
     - -7.12 mV
     - -5.71 mV
     - -8.24 mV
   * - ``vrise``
     - tap minus ``vref`` at the rising trip
     - 7.08 mV
     - 5.69 mV
     - 8.19 mV
   * - ``delay``
     - delay at a large overdrive
     - 21.1 ns
     - 26.7 ns
     - 18.3 ns
   * - ``vknee``
     - overdrive at which the state moves at half its full rate
     - 75.4 mV
     - 43.4 mV
     - 97.0 mV
   * - ``cin``
     - charge per volt that each input takes
     - 62.4 fF
     - 62.3 fF
     - 62.3 fF
   * - ``vfall`` of ``sophy_ov_cmp``
     - ``vref`` minus the overvoltage tap at the rising overvoltage trip
     - -7.09 mV
     - -5.70 mV
     - -8.22 mV
   * - ``vrise`` of ``sophy_ov_cmp``
     - ``vref`` minus the overvoltage tap at the falling overvoltage trip
     - 7.12 mV
     - 5.71 mV
     - 8.24 mV
   * - ``delay`` of ``sophy_ov_cmp``
     - delay at a large overdrive
     - 30.2 ns
     - 39.3 ns
     - 29.7 ns
   * - ``vknee`` of ``sophy_ov_cmp``
     - overdrive at which the state moves at half its full rate
     - 57.0 mV
     - 31.4 mV
     - 64.7 mV
   * - ``cin`` of ``sophy_ov_cmp``
     - charge per volt that each input takes
     - 62.5 fF
     - 62.3 fF
     - 62.5 fF

The brown-out card holds its state at the asserted side while ``en`` is low,
so it comes out of power-down with the flag asserted.
The overvoltage card holds its state at the released side while ``ov_on`` is
low, and the model bench checks that its ``ov_n`` stays high with ``en`` low
and with ``ov_en`` low (``ov_off_flag_v``, 0.3 uV at most). Enabled with
VDDIO between the brown-out trips, the model keeps the flag asserted at every
corner (``band_flag_v``, own row). The transistors do so at 2.91 V and
2.935 V. The flag is the
state through a steep output stage, ``vdd/2 (1 + tanh(gain x) / tanh(gain))``
with ``gain`` 4, so it crosses ``vdd``/2 where the state does and a state that
turns back before the trip barely moves it.

The model draws no supply current and drives ``bor_n`` through 10 Ohm, so
take power and edge shapes from the transistor figures. The delays are those
of the comparator and output stage fed through the divider's source
impedance, which are up to 3 ns longer than the response rows of the whole
monitor. Between the two fitted overdrives the model is a little slow, by 4 to
7% at 20 mV.

Model agreement
---------------

The model bench first characterises the extracted comparator core with its
extracted output stage and bias at the corner. It reads both trips on a slow
ramp 1 us before each flag edge, the delays on steps 5, 20 and 50 mV past the
falling trip, and the charge that the tap input takes at ``en``. It fits
``delay`` and ``vknee`` to the delays at 5 and 50 mV, runs the model on the
same ramp and steps, and moves the card by the model's own error once. Then it runs the trip testbench's whole-monitor ramp twice, once on
transistors and once with the model in place of the comparator and output
stage, and compares the falling trips at the tap, read 1 us before the edge.
It does the same for the overvoltage side in window mode, on the overvoltage
trip testbench's ramp, and compares the rising trips at the overvoltage tap.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Falling trip, model against transistors
     - 0.002 mV
     - 0.003 mV
     - 0.004 mV
     - 1.0 mV or less
   * - Width of the model on the whole-monitor ramp
     - 14.29 mV
     - 11.46 mV
     - 16.51 mV
     - 8 to 20 mV (own row)
   * - Flag of the model enabled inside the band
     - 0 V
     - 0 V
     - 0 V
     - 0.1 V or less (own row)
   * - Delay at 5 mV, transistors and model
     - 219.6 and 218.0 ns
     - 182.9 and 181.7 ns
     - 227.4 and 225.7 ns
     - not judged
   * - Delay at 50 mV, transistors and model
     - 51.7 and 51.5 ns
     - 48.7 and 48.5 ns
     - 52.3 and 52.1 ns
     - not judged
   * - Worst delay error at 5 and 50 mV
     - 0.72%
     - 0.65%
     - 0.74%
     - 25% or less (own row)
   * - Delay, model against transistors, at 20 mV
     - 5.8 ns
     - 4.0 ns
     - 5.4 ns
     - not judged
   * - Rising overvoltage trip, model against transistors
     - 0.003 mV
     - 0.002 mV
     - 0.004 mV
     - 1.0 mV or less (own row)
   * - Width of the overvoltage model on its whole-monitor ramp
     - 14.31 mV
     - 11.46 mV
     - 16.57 mV
     - not judged
   * - Overvoltage delay at 5 mV, transistors and model
     - 244.6 and 242.6 ns
     - 205.4 and 204.2 ns
     - 255.9 and 254.1 ns
     - not judged
   * - Overvoltage delay at 50 mV, transistors and model
     - 63.2 and 63.0 ns
     - 62.5 and 62.3 ns
     - 66.4 and 66.2 ns
     - not judged
   * - Worst overvoltage delay error at 5 and 50 mV
     - 0.82%
     - 0.60%
     - 0.70%
     - 25% or less (own row)
   * - Overvoltage delay, model against transistors, at 20 mV
     - 6.3 ns
     - 4.8 ns
     - 4.9 ns
     - not judged

These figures come from the model bench's runs at each corner (``signoff
sim signoff/sophy.toml model --corner CORNER``). Its transistor runs use the extracted blocks, joined by the
schematic top cell without the routes between the blocks, because a deck that
instantiates the blocks gets each block's own extraction. Mismatch is not
simulated in the model bench.

Records
-------

The records below are too long for CI and run on the behavioural model at
the typical corner, in brown-out mode. ``make records`` ran them on
2026-12-25, before the divider, level shifter, bias and output stage were
drawn and before the window monitor was added, with the card that
the model bench had fitted to the extracted core (vfall -7.26 mV, vrise
7.23 mV, delay 97.6 ns) and the other blocks as schematics, in 128 runs with
no failure. They were not run again on the drawn blocks. Each page in
``doc/records`` gives its testbench, the card and every point. They are model
figures.

.. list-table::
   :header-rows: 1

   * - Record
     - Result
   * - Falling trip against the VDDIO ramp rate, 1 V/s to 10 V/us
     - The trip stays within 0.2 mV of the static 2.898 V up to 1 V/ms and
       moves 1.0 mV lower at 10 V/ms and 9.4 mV at 100 V/ms. From there on the
       flag lags by about 95 ns, so the trip falls by the rate times that delay.
       The delay is not resolved below 10 V/s, where it stands for a few
       microvolts.
   * - Flag edges against the ripple frequency, 10 kHz to 10 MHz at 20 mV
       peak-to-peak
     - No flag edge at any frequency, 20 mV above the rising trip, midway
       between the trips in either state, and 20 mV below the falling trip.
   * - Shortest VDDIO dip that asserts the flag, against its depth
     - 96 ns at 10 mV below the falling trip, 93 ns at 100 mV and 87 ns at
       500 mV. The model's delay barely depends on the overdrive, so a real
       comparator can need a longer dip when the dip is shallow.
   * - Brown-out sequence of 4 ms (dips, sags, recoveries and an enable cycle)
     - 7540 checks of the flag state, none wrong.

In that run the model still released the flag when ``en`` rose with VDDIO
between the trips, so the sequence did not count those checks. The
transistors keep the flag asserted at 2.91 V and 2.935 V at every corner (the row on
the enable testbench above), and the model now starts asserted.

Logic
-----

SOPHY contains no clocked or synthesised logic. The enable gating is a NAND
and an inverter in each output stage, and an inverter and the NAND and
inverter that form ``ov_on`` in the bias block, all drawn as transistors and
covered by the analog testbenches. There is
therefore no logic testbench, reset test or synthesis and layout flow. SOPHY
has no feedback amplifier, and its bias comes from your ``ibias``, so no
stability or start-up figures apply.
