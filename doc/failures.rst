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

Power-down current of 204 nA at fast_hot
----------------------------------------

With en low, ``signoff sim signoff/sophy.toml power --corner fast_hot`` read
204 nA. About 178 nA ran from vdd through the clamped outb, the input device
on vref and the sg13_lv tail mirror, which leaks at Vgs = 0, and about 23 nA
leaked into ibias through the sg13_lv series switch (0.5/1 um).

An sg13_hv NMOS switch was put under the tail mirror (48 pA/um off at
fast_hot). That left 77 nA. An operating point with en low, listing every
device's drain and gate current, then showed the rest. The output inverter's
PMOS (4/0.13 um, off while the flag is asserted) and the enable inverter's
NMOS leaked by the short-channel path. Gate tunnelling in the long clamps that
enb holds on (0.3/2 and 0.15/2 um) drew about 8 nA through the enable inverter.
The gm/ID tables show that sg13_lv NMOS leaks least at L = 0.13 um
(6 nA/um, against 32 nA/um at 2 um) because of the halo implant, while
sg13_lv PMOS leaks less as L grows. The clamps and the ibias switch became
0.15/0.13 um, the enable inverter's NMOS 0.5/0.13 um and the output PMOS
4/0.5 um. The power-down current fell to 18.2 nA at fast_hot.

Tail starved by its power-down switches at slow_cold
----------------------------------------------------

The first hv tail switch (8/0.45 um) sat between the pair and the mirror, and
the ibias series switch was made sg13_hv as well. ``benches/blocks/comparator.sp``
at slow_cold then read 1.04 uA of supply current instead of 1.96 uA. Both
switches had their sources about 0.3 to 0.45 V above ground. An sg13_hv NMOS
at -40 C has a threshold of about 0.71 V before body effect, so en at 1.08 V
left them in weak inversion, and the ibias switch limited the bias current to
about half.

The tail switch moved under the mirror's sources, where en gives it the whole
supply as drive. A half-width copy stands under the bias diode, so the two
drops are equal and the 2:1 mirror ratio holds. The ibias switch went back to
sg13_lv at 0.15/0.13 um. The same bench then read 1.95 uA, a width of
11.39 mV and 57 ns of core delay at slow_cold, against 11.40 mV and 57 ns
before the change.

Unequal wiring of outa and outb in the first drawn core
-------------------------------------------------------

In the first drawing of the core the two Metal2 channels of the load rows were
mirror images, but the far track of each channel had open space beyond it
while the near track had its neighbour on one side. ``layout/wiring.py`` read
1.35 % between the wiring capacitance of outa and outb on the extracted
netlist of that drawing, against 2 % in the ``equal_wiring`` row. A vdd shield
on Metal2 was placed beyond each far track and tied to the well-tie ring at
both ends. The ``equal_wiring`` row of ``signoff run signoff/sophy_core.toml``
then read 0.23 % (33.39 fF on outa, 33.47 fF on outb).

Operating point reached only through the transient fallback at slow_cold
------------------------------------------------------------------------

After the power-down repair, ngspice's dynamic and true gmin stepping and its
source stepping all fail at slow_cold in the function and stress benches and
in trip sample 9, and the operating point comes from ngspice's transient
fallback ("Transient op finished successfully" in the run log). The function
bench starts with every rail at 0 V, so most nodes are set only by leakage.
``signoff sim signoff/sophy.toml function --corner slow_cold --samples 0``
shows the same on the schematic core and on the extracted core, and the same
command on the cells before the repair converged by dynamic gmin stepping. The
benches' own checks pass on the points found (0 errors in 212 checks of the
function bench). No fix was made, and the cause was not isolated further.

Stretch width window of 12 to 16 mV missed at both ends
-------------------------------------------------------

The stretch row for a width of 12 to 16 mV is missed at slow_cold (11.46 mV)
and at fast_hot (16.52 mV) on the extracted core in the CI run of
2026-12-25. The width follows absolute temperature, so the ratio of the
fast_hot width to the slow_cold width stays near 1.44 while the window allows
16/12 = 1.33. Three changes were tried with
``python3 -m sizing.run benches/blocks/comparator.sp`` at typical, slow_cold and
fast_hot, on the schematic:

.. list-table::
   :header-rows: 1

   * - Change
     - typical
     - slow_cold
     - fast_hot
     - Ratio
   * - none (cross-coupled units 0.8 um, alpha 7/5)
     - 14.21 mV
     - 11.38 mV
     - 16.45 mV
     - 1.45
   * - cross-coupled units 0.829 um (alpha 1.45)
     - 16.33 mV
     - 13.11 mV
     - 18.78 mV
     - 1.43
   * - cross-coupled units 0.857 um (alpha 1.5)
     - 18.33 mV
     - 14.86 mV
     - 20.95 mV
     - 1.41
   * - every load unit 0.4 um wide (alpha 7/5, loads nearer moderate inversion)
     - 12.67 mV
     - 10.12 mV
     - 14.68 mV
     - 1.45

No change brought the ratio near 1.33, so none meets both ends, and the design
keeps alpha 7/5, which centres the binding 8 to 20 mV row. The row stays unmet
in ``signoff/pending``.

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
* The first model card took the transistors' trips as they were read, 1 us
  before each flag edge. The model lags its input as well, so its own edges
  came later and its trips read about 0.1 mV off in the model bench at
  typical. The bench now runs the model once on the same ramp and step and
  moves the card by the model's own error, which left 0.0075 mV.
* With ngspice's default tolerances and trapezoidal integration, the model
  tripped about 15 uV early at the tap on the slowest ramps of the ramp-rate
  record. That record and its DC sweep now use gear integration with
  ``reltol=1e-6`` and ``vntol=1n``.

Drawn blocks and the top cell
-----------------------------

* The first DRC runs of the divider failed M2.d, M3.d and M4.d (minimum metal
  area 0.144 um2) at four via stacks of the MIM capacitors, whose landing pads
  were 0.3 um squares. The pads are now 0.4 um squares, and the next DRC run
  of the divider was clean.
* The first DRC run of the output stage failed three rules. The pSD implant
  ended 0.05 um past the diffusion of XMPO, against the 0.18 um that pSD.c
  asks inside an NWell, so it now reaches 0.15 um inside the NWell edge. The
  vss stub held 0.128 um2 of Metal2 against 0.144 um2 (M2.d), so it is now
  0.4 by 0.6 um. A Via1 on the bor_n strap had no 0.05 um Metal1 endcap
  (V1.c1), so it now sits on the strap between two drain columns.
* The first LVS run of the top cell with the compact floorplan found en and
  enb shorted. The Metal2 turn of en to the level shifter ran to the right
  under the shifter and crossed the Metal2 drop of enb beside it. en now turns
  1 um lower, below the end of the enb drop, and LVS matched.
* After the top cell was listed with its layout, the planted tap clamp fault
  no longer failed function_typical, because the patch changed only the
  schematic while every bench simulated the extracted layout, whose clamp was
  still routed to enb (``signoff run signoff/sophy.toml``, faults 2 of 3).
  The patch now moves the top cell's route to en as well, LVS of the patched
  copy matches, and the fault gives 67 wrong flag states at typical.

Enable inside the hysteresis band
---------------------------------

With its state held at the asserted side while en is low, the model still
released the flag when enabled at 2.935 V on the schematic blocks, where the
transistors held it (``signoff sim signoff/sophy.toml model --corner
typical``). The divider's tap overshoots by about 10 mV for about 60 ns after
the switch closes, past the rising trip. The transistors ride it out, because
their tail current is still starting and the flip needs a charge that a few
millivolts of overdrive cannot move in that time. The model's state moves at
its full rate for any overdrive above 10 uV, so it flips. On the extracted
blocks of the first release the model held the flag at typical and fast_hot
and still released it at slow_cold. The divider with two taps settles more
slowly after enable (about 0.85 us against 0.42 us), so its tap stays above the
model's rising trip for longer than the card's delay, and the model now
releases the flag at typical and slow_cold and holds it at fast_hot
(``model.band_flag_v`` of 1.2, 1.08 and 0 V on the extracted blocks in the CI
run of the README).
The release-1 model compiled from the earlier commit does the same with the new
divider, so the change of the Verilog-A module is not the cause. The model
bench printed its flag in this case, and only the transistors were judged.
The model that now follows the transistors here, and the row that judges it,
are described in Model released by a tap overshoot that the transistors do
not see.

Model released by a tap overshoot that the transistors do not see
-----------------------------------------------------------------

The model bench, enabled at 2.935 V, gave ``model.band_flag_v`` of 1.2 V at
typical and 1.08 V at slow_cold on the extracted blocks, where the transistors
hold the flag asserted at every corner. Two causes were found.

* The model's state moved at its full rate for any overdrive above 10 uV,
  while the transistors' delay grows as the overdrive falls: 223 ns at 5 mV
  against 53 ns at 50 mV at typical. The state now moves at a rate of
  ``|s| / (|s| + vknee)``, with ``delay`` and ``vknee`` fitted to the
  transistors' delays at 5 and 50 mV at each corner.
* The model's inputs took no charge. On the enable bench with the tap saved,
  the transistors' tap stays below ``vref`` at typical (3.6 mV below it before
  the pair wakes) and peaks 3.2 mV above it at slow_cold, below the 5.7 mV
  rising trip. With the model in their place the tap peaked 11.4 mV above
  ``vref`` at typical and 16.5 mV at slow_cold, and stayed above the rising
  trip for about 0.7 us at slow_cold, so any model that follows the
  transistors' delay must release the flag there. The core's input pair takes
  about 62 fF over the tap's step at ``en``, and the divider's compensation
  counts on it. The model bench now measures that charge on the transistors
  and each model input takes it as ``cin``. The model's tap then peaks
  5.3 mV above ``vref`` at slow_cold.

With both changes ``model.band_flag_v`` is 0 V at all three corners and the
model's delay lies within 0.9% of the transistors' at 5 and 50 mV for both
comparators (``signoff sim signoff/sophy.toml model`` at each corner, model
against extraction). model_agreement, ov_model_agreement and model_width stay
met, and the cross_equal_model_width fault still fails model_width (0.39 mV
at typical).

Two attempts fell short on the way:

* The overdrive-dependent rate alone, with the flag drawn straight from the
  state, gave 0.118 V at typical (the model bench's enable deck with a card
  fitted to the transistors' delays). The state moved a fifth of the way toward
  the trip and turned back, and the flag followed it linearly, where the
  transistors' output stage shows nothing of such a move. The flag is now the
  state through a steep output stage (``gain`` of 4), which still crosses
  ``vdd``/2 where the state does. The model bench then gave 1.9 mV at
  typical.
* With the new rate and output stage, the model bench at slow_cold still gave
  1.08 V, because
  the model's tap stayed past the rising trip for longer than the fitted delay
  at that overdrive. The input charge above removed the cause.

Overvoltage output stage leaking with cmp held at vdd
-----------------------------------------------------

As first drawn, ``sophy_ov_output`` drew 30 nA while off at fast_hot. With cmp
clamped to vdd, the mirror device XMNP has the whole supply across it at
Vgs = 0 (45 nA/um at L = 1 um in the fast_hot table, about 22 nA). An sg13_lv
switch XMNS (0.5/0.13 um, gate ov_on) under both mirror sources brought the off
current to 14.7 nA, against 9 nA for the brown-out stage
(``benches/blocks/ov_output.sp`` at fast_hot, ``idle_na_off``).

Unequal load on outa and outb from one gate riser
-------------------------------------------------

A single ov_on riser to the foot switch's gate passed over the end of XMPA's
gate and put 15 aF more on outa than on outb in the extraction of
``sophy_ov_output``. The gate is now fed from both ends.

NAND stack and foot nodes below ground at the enable edges
-----------------------------------------------------------

On the whole-IP schematic the stack node of each output NAND undershot ground
when its enable input fell, because that input drove the device next to vss:
1.312 V across XMNC of the brown-out stage at en falling and 1.363 V across
XMNV of the overvoltage stage at ov_on falling (a transient-only copy of the
stress bench at typical). With en and ov_on on the device next to the output,
neither stage appears among the highest devices.

The foot node under the overvoltage mirror then floated when ov_on fell and
went 0.12 V below ground (1.322 V across XMNP). A dummy on the foot driven by
ov_off made it worse, because ov_off switches before ov_on on both edges and
dumped its charge while XMNS was still off (1.352 V with a 0.25 um dummy,
1.436 V with 0.5 um). Two series NMOS in the dummy's driver floated their
middle node (1.448 V), and a long-channel driver leaked 33 nA at fast_hot
(49 nA/um at L = 0.5 um against 6.3 nA/um at 0.13 um in the table). The dummy
(0.25/0.13 um) is now driven by a local inverter of ov_on whose pull-down
returns to the foot, so the foot stays within 15 mV of ground at typical and
5 mV at fast_hot, and the off current is 15.1 nA.

In the CI run of the README the new order left the brown-out stage worse at
slow_cold: 1.335 V across the NAND's upper device at the second en falling
edge of the stress bench, against 1.154 V before. With the flag released, en
turns the upper device off first, enb then clamps cmp and turns the lower one
off, and the stack node between them floats 0.25 V below ground, where the
cold leakage leaves it. The row stays open, with both causes, in the pending
list.

Divider with two taps: capacitor plates, schematic loads and settling
---------------------------------------------------------------------

XCB and XCOB were drawn with their top plate on vss, so that each tap's two
capacitors share one Metal5 plate, while the schematic still named the tap as
their first terminal. LVS failed on the plate order
(``signoff extract signoff/sophy_core.toml sophy_divider``), and the schematic
now names vss first.

Capacitor sizes tuned on the extraction overshot by 30.4 mV and settled in
2.5 us on the schematic block bench, because the shielded tap tracks add 60 fF
at tap and 33 fF at ov_tap. The block bench's stand-in wiring now carries those
loads (64 fF and 37 fF), and the sizes were centred between the two.

The two taps, joined by four units (50 kOhm), settle together: 3.2 pF through
about 270 kOhm is about 0.85 us, twice the single tap's time. The MIMs move by
10% at the wcs and bcs corners while the string's own capacitance does not, so
8 to 10 mV remain after enable. ``benches/blocks/divider.sp`` gives
``enable_ns`` (tap within 1 mV) of 572, 2428 and 1597 ns on the schematic and
1023, 1894 and 1935 ns on the extracted divider at typical, slow_cold and
fast_hot, against the 2 us of the enable_time row. The whole-IP enable rows,
whose VDDIO lies far from both trips, are met.

Whole-IP runs ten times slower on the extracted divider
-------------------------------------------------------

With the drawn two-tap divider, one trip run on the extracted IP took 112 s
against 10.5 s on the schematic, with the same 4047 time points. ngspice's
statistics showed the cause: the extraction couples every bar to its
neighbours, and Sparse 1.3 filled the factors to 32242 entries (5865 without
those couplings), so factoring took 13.2 of 17.2 s in a 150 us trial. A vss
Metal2 shield between the bar heads and the long tracks under the row removed
the largest hubs (112 s to 93 s). KLU, which orders the matrix first, then
gave 3697 entries and 9.8 s, with the same waveform.

With KLU the nominal trip run at typical stopped with "Timestep too small" at
the rising trip, naming the VDDIO pin node, and with ``trtol=7`` instead of 1
three of 30 mismatch runs stopped the same way. A charge tolerance of
``chgtol=1e-16`` with ``trtol=1`` finished every run: the nominal run and 30
samples of the trip bench at each corner, and 30 samples of the overvoltage
trip bench at each corner.

Power-down current of 36.6 nA with the window monitor
-----------------------------------------------------

With the second core and output stage, the power bench read 36.6 nA at
fast_hot on the extracted IP (vdd 31.95, VDDIO 2.46, ibias 2.21 nA), against
18.2 nA before. A copy of the power bench with a 0 V source in series with
every MOS terminal gave each device's current at 90 to 100 us. The largest
path, 8 nA, ran from vdd through the cmp clamp XMCC of ``sophy_ov_output``,
the off mirror device XMNP, the foot, XMND in reverse, mirn and the mirn clamp
XMCM to vss. The foot switch XMNS carried 0.6 nA, so the stack of two off
devices that it was meant to form did not exist. The next were the brown-out
flag driver's PMOS XMPO (5.2 nA), the enable inverter of ``sophy_bias``
(3.6 nA) and the ov_n NAND (3.4 to 3.9 nA).

The mirn clamp now returns to the foot and is driven from balance, so every
path from cmp and mirn to vss runs through XMNS. An off sg13_lv PMOS leaks in
step with its drive at any length (35 to 40 pA per uA of drive at fast_hot for
4/0.5 and 4/1 um), so the devices that are off with the supply across them
were narrowed as far as the 50 ns output stage rows allow. The runs below are
``signoff sim signoff/sophy.toml power --corner fast_hot --samples 0`` into the
named ``--out`` folder. The schematic runs held a first cut of a bias-current
enable sequence, which was tried on a side line and not taken (see the next
section), so only the extracted figures hold for the IP as built.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Extracted IP
     - Schematic
     - Run folders
   * - Before
     - 36.6 nA
     - 117.6 nA
     - ``base_ext_pd``, ``base_sch_pd``
   * - 1. Two foot switches in series, mirn clamp on the foot, XMPO 2/0.5 um on
       four 0.5 um fingers, both NANDs and the overvoltage inverter narrowed
     - 21.8 nA
     - 109.4 nA
     - ``a1_ext_pd``, ``a1_sch_pd``
   * - 2. XMPO 1.5/0.5 um on two 0.75 um fingers, because four 0.5 um fingers
       leaked 3.7 nA in the extraction against 2.8 nA for the schematic's 2 um
     - 20.6 nA
     - 108.8 nA
     - ``a2_ext_pd``, ``a2_sch_pd``
   * - 3. The ov_n NAND's NMOS stack 0.6 um on 0.3 um fingers
     - 20.1 nA
     - 107.9 nA
     - ``a3_ext_pd``, ``a3_sch_pd``
   * - Attempt 3 with one foot switch
     - 21.6 nA
     - 109.5 nA
     - ``a4_ext_pd``, ``a4_sch_pd``
   * - As built: the overvoltage inverter's NMOS back at 1 um
     - 21.8 nA
     - 110.0 nA
     - ``a5_ext_pd``, ``a5_sch_pd``

With two switches in series the foot floated to 1.1 V while the stage was off.
When ov_on rose, mirn, kicked by its 0.24 fF of extracted coupling to ov_on,
turned XMNP on and pulled cmp down to 0.53 V, and ov_n fell 0.106 V below vdd
on the extracted block at typical, against the 0.1 V of the ov_output_start
row (``signoff sim signoff/sophy_core.toml ov_output_delay``). With the
coupling removed from the netlist the dip was 25 uV, and with one switch it is
4 uV, because the foot then floats only to about 0.7 V. One switch costs about
1.5 nA against two.

The overvoltage inverter's NMOS went back to 1 um. At 0.5 um, over fell late
enough when en fell in window mode, with ov_on falling at once as the bias
drives it, that the NAND's stack node undershot and put 1.420 V across
XMNO at fast_hot, against 1.410 V for the worst device of the previous release
and 1.411 V at 1 um (stress bench on the schematic with the release-2 bias,
runs ``hyb_stress_fast_hot``, ``rel2_stress_fast_hot`` and
``hyb_xmni1_stress_fast_hot``). The lv_peak row was already open at that
corner. At slow_cold the narrower NAND stack lets its middle node undershoot
a little further as ov_on falls: 1.304 V across XMNV against 1.287 V before
(``hyb_final_stress_slow_cold``, ``rel2_stress_slow_cold``), inside the
1.32 V row. On the schematic of the bias-current enable sequence that was
tried, whose ov_on falls over about 100 ns, the stress bench read 1.3241 V at
fast_hot with the new stages and 1.3241 V with the old ones.

The aim of 18 nA at fast_hot is not reached. On the extracted IP the output
stages now draw 4.8 nA (``sophy_output``) and 4.9 nA (``sophy_ov_output``)
from vdd, against 9.9 and 14.6 nA before. The rest is held in blocks outside
the output stages: the enable inverter's PMOS (3.5 nA, which feeds the off NMOS below it
and the enb gates), the ibias switch (2.2 nA from ibias), the ov_on inverter's
PMOS (1.6 nA), the ov_off NAND (1.0 nA), the comparators' load clamps (1.3 nA)
and the divider's top switch and the level shifter (2.5 nA from VDDIO). The
first cut of the bias-current enable sequence drew 94 nA from vdd in
``sophy_bias`` on the schematic, against about 8 nA for the release-2 bias:
the hold inverter's off 0.15/1 um NMOS 20 nA, gate tunnelling of the two
always-on 0.15/10 um devices 31 nA and the ramp mirror's three 1/4 um PMOS
34 nA. The project's row of 18 nA at fast_hot (powerdown_aim) stands open in the pending
list.

Enable sequence tried for the peak across sg13_lv devices
---------------------------------------------------------

Release 2 left the lv_peak row at 1.383 V at fast_hot and 1.335 V at
slow_cold on the extracted IP. At fast_hot ``vdd`` is the row's limit itself,
so a node that rests at ``vdd`` may rise only by the tens of microvolts that
the harness's 10 Ohm drops, and a node that rests at ``vss`` may not fall below
it while another terminal of one of its sg13_lv devices sits at ``vdd``. The
whole-IP runs below are ``signoff sim signoff/sophy.toml stress --schematic``
(run folders named in brackets), and the probes are a transient-only copy of
the stress bench's first run on the same schematic, which lists the worst
device and the node behind it.

* A Miller ramp on the top switch, one ramped enable (``bor_on``) from the
  bias current for the level shifter, the comparator and the output stage,
  and a delayed ``hold`` for the output clamps never released the flag at a
  healthy VDDIO (enable bench at typical, ``s0_enable_tt``), because the
  comparator's clamps and tail, the NAND and the level shifter switched at
  corner-dependent levels of one ramp. lv_peak read 1.324 V at fast_hot
  (``s0_stress_ff``).
* Separate ramps for the preset clamp, the late clamp and the NAND's enable,
  squared by sg13_lv inverters with long devices for low leakage, lifted the
  inverters' outputs above ``vdd`` by up to 0.76 V at en falling (probe
  ``p1_ff``): a long device's channel charge has nowhere to go while the other
  device of its inverter turns off. Every logic node of the sequence is now
  on thick-oxide gates, which the row does not judge, and only the ramps and
  the clamp gates reach sg13_lv devices.
* At en falling the tails stopped before the clamps closed, and the rising
  ``outa`` lifted ``cmp`` to 1.53 V through the mirror's gate (probe
  ``p2_ff``). The bias and the tails now run until the late clamp has closed,
  the clamp ramps fall through 10 um limiters so that the low output rises
  slowly, and ``cmp`` is clamped first.
* The tap fell 3.5 mV below ground when the switch's gate dropped to its
  Miller plateau (about 12 mV on the open top through XCG and the switch's
  overlap), while ``outa`` sat clamped at ``vdd`` (probe ``p11_ff``). XCK now
  lifts the top as ``shift`` rises, before the gate moves. A tap clamp that
  held the tap hard while the top fell at en falling pulled ``ov_tap`` 20 mV
  below ground through XCO (probe ``p21_ff``). The clamp now works through a long
  thick-oxide limiter (0.3/20 um on VDDIO), so the tap follows the falling top.
* The tail switch's closing pulls the floating tail node down by about 0.3 V
  and the inputs with it through the pair's gates, 1 mV on a tap held by the
  limited clamp (probe ``p25_ff``). Two 2.2 um MIM capacitors from the tail
  switch's gate to the inputs now lift them by more than that.
* With every node of the sequence on the rails at typical (1.205 V) and
  slow_cold (1.174 V), fast_hot read 1.3222 V (``s3_stress``). The worst
  device is XMPB of the brown-out output stage: at en falling ``hold``
  clamps ``cmp`` from ``vdd`` to ground within a few nanoseconds, and ``cmp``
  pulls ``mirn``, which floats at ground while the flag is released, 2.2 mV
  below it through XMNP's gate. A slower ``hold`` gave 1.336 V (probe
  ``p39_ff``), because ``hold`` itself then dips while it is held only by a
  limiter.
* That sequence left slow_cold stuck at en falling: the ramp sources kept
  0.2 uA flowing into ramps that 10 um limiters could not discharge at
  1.08 V, so ``shift`` stayed high and the level shifter drew 69 uA in
  power-down (``s5_rows``). The limiters are now 4 um long. The ramp
  mirror stood on the bias foot, and in power-down it leaked into the clamped
  ``nbias`` through the diode's reverse path, about 40 nA at fast_hot through
  the six sources that it biased. It now has a switch of its own, and the
  power-down current at fast_hot is 28.4 nA against 76.2 nA (``s4_rows`` and
  ``s6_rows``).
* In the last state (``s6_rows``) lv_peak reads 1.2085, 1.2071 and 1.3221 V
  at typical, slow_cold and fast_hot. enable_band fails at slow_cold
  (1.08 V): with VDDIO at 2.935 V the tap overshoots its final 0.600 V by
  16 mV about 200 ns after the switch closes (wcs MIM capacitors), and the
  late clamp, whose threshold is lowest at slow_cold, lets go while the tap
  is still above the rising trip (probe ``band_ss``). The late clamp must wait
  for the tap to settle within the band, which at slow_cold takes about
  1.5 us more, against the 2 us of the enable row (1.79 us today). A slower
  gate ramp (a 30 um pull-down) still overshot by 13 mV (probe ``band2_ss``).
  Starting the late ramp at en rather than at ``shift``, so that at
  slow_cold it would let go before the taps rise, still released the flag,
  because with a 9 um capacitor it crossed its threshold just as the taps
  started (probe ``band4_ss``), while typical held it (``band4_tt``).

The Miller ramp held the tap's slope to 7.9, 9.2 and 11.6 mV/ns over 5 ns at
typical, slow_cold and fast_hot (``s6_rows``), against 132 and 141 mV/ns at
typical and fast_hot with the switch driven straight from ``top_off`` (probes
``f1_tt`` and ``f1_ff``).

The sequence was not taken into the IP. It still missed the row at fast_hot,
it broke enable_band at slow_cold, and its hundred or so devices in the bias
were never drawn, so no extracted run exists. The IP keeps release 2's enable,
and lv_peak stays open with its extracted figure. Two points carry over to the
next attempt: the brown-out output stage needs separate clamp inputs for
``mirn`` and ``cmp``, so that ``mirn`` is held before ``cmp`` falls, and the
late clamp must wait for the tap to settle inside the band, which the 2 us
enable row allows only with a faster-settling divider at slow_cold.

Overvoltage stage's strap plate outside the strap
-------------------------------------------------

The first CI run of the supply straps failed the tie-ring fault of
``sophy_core.toml``: its build stopped in ``make layout`` because the abstract
writer found Metal5 in the window round the ``vss`` strap. Without the
comparator's ring implant the core's outline is 0.2 um smaller, the
overvoltage output stage sits 0.4 um lower, and the via stack from its ring
to the strap, drawn from the ring up through Metal5, then reached 0.2 um below
the strap's lower edge. In the IP as drawn the plate lay only 0.2 um inside
the strap. The stack's Metal5 plate and Via4 cuts are now kept inside the
strap, with the same four rows of Via4 cuts, and the fault is caught again
(``signoff run signoff/sophy_core.toml --only drc,lvs,pex,lef,faults``, run
``core_faults``).

Flag late after a short power-down near the rising trip
-------------------------------------------------------

With ``en`` low for 0.1 to 2 us and raised again, VDDIO at 3.0 V (about 6 mV
at the tap above the rising trip at typical), ``bor_n`` was released 2.42 to
3.41 us after ``en`` on the extracted IP at typical, against the 2 us of the
enable row. With VDDIO 98 mV above the rising trip (20 mV at the tap) it took
1.29 to 2.29 us, and the first enable of the run 0.19 us (``signoff sim
signoff/sophy.toml reenable --corner typical``, run ``re_base``). The worst
cases at slow_cold and fast_hot were 3.45 and 3.16 us (run ``re_old``). The enable
bench raises ``en`` once from an operating point, where the divider starts
empty, and only at the corner's VDDIO, 2.7 V and inside the band, so it never
showed this.

While ``en`` was low only the tap was clamped. The top, cut off by the open
switch, discharged through the 105-unit upper arm in about a microsecond, so
after a short power-down XCT, XCO and XCM still held charge out of the
string's ratio. When the switch closed, the tap landed about 0.2 V low and
came back through the string with a time constant of about 0.85 us, and the
comparator, which had already resolved to the asserted side, released only
once the tap passed the rising trip.

An hv NMOS of 4/0.45 um (XMT) now clamps the top to vss on ``enb`` beside the
tap clamp. The top falls to 10 % within 25 ns of ``en`` (extracted IP,
slow_cold, VDDIO 3.6 V, run ``topfall``), so the capacitors empty in the
string's ratio and the taps land on it at the next enable. The worst release
over the first enable, the four power-downs and both levels fell to 195, 160 and 1688 ns at
typical, slow_cold and fast_hot on the extracted IP (run ``re_ext``), and it
is now the ``reenable_time`` row. The 1688 ns at fast_hot is the first enable
at 3.0 V, which read 1697 ns before the change. There the divider's compensation
leaves the tap 21.7 mV low 100 ns after ``en`` (run ``tapstep``), against
3.7 mV at slow_cold, and raising the compensation would make the tap overshoot
at slow_cold, where 2.935 V lies only about 1.4 mV at the tap above the
band's middle. Over 12 mismatch samples at fast_hot the 3.0 V case took 1.20
to 2.36 us, because a sample's rising trip reached 2.988 V, 2.4 mV at the tap
below the level (run ``re_mc``).

The power-down current at fast_hot was 21.802 nA after the change against
21.801 nA before (VDDIO 2.459 against 2.458 nA), because the switch's leakage
now flows through the top clamp with the top at ground rather than 2.6 mV above
it (runs ``chk1`` and ``pw``).

The first stress run on the new divider read a peak of 1.713 V at fast_hot,
16 ns into its transient (run ``chk1``). The bench set ``top_off`` to 0 V at
the start of that run with ``en`` low, so the switch held the top at VDDIO
while both clamps were on, and when ``en`` took over the level shifter the top
clamp pulled the top down and, through XCT, the tap 0.4 V below ground. No
state with ``vdd`` up holds the switch closed while ``en`` is low, so the
first run now starts the level shifter as ``en`` low sets it. On the corrected
bench the IP before the change read 1.2723, 1.3415 and 1.3831 V at typical,
slow_cold and fast_hot, and the IP after it 1.2779, 1.3398 and 1.3831 V (runs
``st`` of both). Each peak is still an ``en`` edge, the typical one at
``en`` falling in the brown-out NAND's stack.

Datasheet claims on enabling inside the band and on ov_n pulses
---------------------------------------------------------------

The datasheet said that the flag stays asserted when ``en`` rises with VDDIO
anywhere between the trips, because the IP comes out of power-down asserted
and releases only above the rising trip. The latch in fact resolves on the tap
against the middle of the band, moved by the tap's error at ``en``. On the
extracted IP at slow_cold, with VDDIO at 2.9565 V (about 1 mV at the
comparator input below the rising trip), ``bor_n`` was released after ``en``
rose from a long power-down, while at typical and fast_hot it stayed asserted
(run ``bandedge``). The enable_band row at 2.91 V and 2.935 V holds, and the
datasheet, the model's comment and the row's reason now say only that.

The datasheet also said that ``ov_n`` could be wired to a protective shutdown
because a mode change never pulses it. At ss, ``vdd`` 1.08 V and 125 C with
typical resistors and capacitors, inside the operating conditions, the modes
bench on the extracted IP read 0.857 V: with ``ov_en`` high and VDDIO at
3.3 V, ``en`` rising pulled ``ov_n`` to 0.22 V, below ``vdd``/2 for 31 ns,
and ``ov_en`` rising with ``en`` high dipped it by 0.12 V (run
``modes_sshl``). Before ``en`` rises, the overvoltage stage's foot leaks up
to 1.02 V and ``mirn`` sits at 1.05 V, because the gate of XMCM (``balance``,
at ``vdd``) is then within a threshold of its source on the foot. When
``ov_on`` closes XMNS, XMNP sees ``mirn``'s held gate and pulls ``cmp`` to
0.43 V before the load currents exist. At fast_hot the foot rests at 0.72 V
with ``mirn`` on it, and ``cmp`` stays above 1.03 V (run ``foot``). The
stage is unchanged, and the datasheet withdraws both claims and tells you to
ignore ``ov_n`` for a short time after ``en`` rises.

Testbench and script faults met on the way
------------------------------------------

* The mode-change measurement first took bor_n's dip after en rose from the
  flag's midpoint crossing, so a clean release read as a 0.53 V glitch
  (``signoff sim`` of the modes bench at typical on the schematic). It now
  takes the largest fall below an earlier level after that crossing.
* On the whole-IP schematic the modes bench, which holds three monitors,
  stopped with "Timestep too small" at the 5 ns edges at fast_hot. The same
  deck with ``trtol=7`` finished. On the extracted IP with KLU it finishes at
  every corner with the project's options.

* The enable measurement first checked the healthy flag at the moment en fell
  through ``vdd``/2, where the model's flag is already half way down, so the
  model bench stopped. The check now takes the flag's highest level while en
  is high.
* The crossing record's trip stage looked for " met " in signoff's row line,
  which reads "met:", so every crossing was recorded as failed although its
  window lay inside the limits (first ``make crossings`` with the trip stage,
  fast_hot_low_supply at 2.8781 to 2.9159 V). The line is now matched as
  "met:" or "met on the schematic:", with tests for both and for a missing or
  unmeasured row.
