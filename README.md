# SOPHY brown-out and window monitor

SOPHY watches the 3.3 V I/O rail (VDDIO) of a power-management chip on IHP SG13G2 and asserts the active-low flag BOR_N when the rail falls below 2.90 V. The trip is held within 2% over process, supply, temperature and mismatch without trim, because it is set by a ratio of matched rppd units (27/132 = 9/44) and by a comparator whose hysteresis comes from the beta ratio of a cross-coupled PMOS load. The flag is also asserted while the monitor is disabled. In window mode (ov_en high) a second comparator on a second tap of the same string (23/132) also watches the rail from above and asserts OV_N while VDDIO is above 3.484 V. The datasheet tells you how to use the IP and its behavioural model.

```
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
```

| en | ov_en | bor_n | ov_n |
|---|---|---|---|
| low | any | low (asserted) | high |
| high | low | brown-out flag | high, overvoltage comparator off at power-down current |
| high | high | brown-out flag | low while VDDIO is above the overvoltage trip |

## Results

Every figure below comes from the CI run of 2026-12-26 (`bash .ci/run` on a clean clone with an empty `HOME`), which ran `signoff run signoff/sophy.toml` and `signoff run signoff/sophy_core.toml`. `signoff/sophy.toml` ends SIGNOFF OPEN, because the row on the peak during the en edges and the project's own power-down row are not met and stand in `signoff/pending`, and `signoff/sophy_core.toml` ends SIGNOFF PASS. All six blocks and the top cell are drawn, and every bench that instantiates the top cell simulates the flat extraction of the whole IP (devices, wiring capacitance and the routes between the blocks), so signoff labels these rows "met" rather than "met on the schematic". The locked rows of the specification run in brown-out mode (ov_en low), and the window rows in window mode. The typical corner is tt, 1.2 V, 27 C, VDDIO 3.3 V.

| Row | Limit | Typical | Worst of three corners | Source |
|---|---|---|---|---|
| Falling VDDIO trip, mean ± 3 sigma of 30 mismatch samples | 2.842 to 2.958 V | 2.875 to 2.921 V | 2.869 V (fast_hot) to 2.928 V (slow_cold) | extracted IP |
| Hysteresis width at the comparator input | 8 to 20 mV | 14.29 mV | 11.47 mV (slow_cold), 16.52 mV (fast_hot) | extracted IP |
| Midpoint mismatch sigma, 30 samples | 2.0 mV or less | 1.32 mV | typical only | extracted IP |
| Response into 2 pF, 20 mV past the falling threshold | 300 ns or less | 83 ns | 87 ns (fast_hot) | extracted IP |
| Total power at 3.3 V and 1.2 V | 20 uW or less | 10.5 uW | typical only | extracted IP |
| Flag correct after enable from a long power-down, VDDIO at the corner's level | 2 us or less | 106 ns | 122 ns (slow_cold) | extracted IP |
| Flag correct after enable, first and after 0.1 to 2 us low, VDDIO at 3.0 V and 20 mV at the comparator input above the rising trip (own row) | 2 us or less | 195 ns | 1688 ns (fast_hot) | extracted IP |
| Flag after enable with VDDIO at 2.7 V | 0.1 V or less | 1.0 uV | 3.1 uV (fast_hot) | extracted IP |
| Flag after enable with VDDIO at 2.91 V and 2.935 V, between the trips (own row) | 0.1 V or less | 1.0 uV | 3.2 uV (fast_hot) | extracted IP |
| Flag while disabled | 0.1 V or less | 0.2 uV | 2.3 uV (fast_hot) | extracted IP |
| Flag glitch on a rising VDDIO ramp (5 us and 200 us) | 0.1 V or less | 0.01 uV | 2.1 uV (fast_hot) | extracted IP |
| Flag edges on a rippled down-up ramp | exactly 2 | 2 | 2 | extracted IP |
| Wrong flag time over a 0 to 0.75 V tap sweep | 0 us | 0 us | 0 us | extracted blocks |
| Highest voltage across sg13_lv devices, settled states | 1.32 V or less | 1.32 V | 1.32 V | extracted IP |
| Highest voltage across one sg13_lv device during the en and ov_en edges (own row) | 1.32 V or less | 1.278 V | 1.340 V (slow_cold), 1.383 V (fast_hot), **not met** | extracted IP |
| Wrong flag states over the mission profile | 0 | 0 | 0 | extracted IP |
| Power-down current at 125 C (datasheet figure) | 18 nA or less (own row) | | 21.8 nA (fast_hot), **not met** | extracted IP |
| Behavioural model's falling trip against the transistors | 1.0 mV or less | 0.002 mV | 0.004 mV (fast_hot) | model against extracted blocks |
| Behavioural model's width on the whole-monitor ramp (own row) | 8 to 20 mV | 14.29 mV | 11.46 mV (slow_cold), 16.52 mV (fast_hot) | model fitted to extracted blocks |
| Behavioural model's flag after enable with VDDIO between the trips (own row) | 0.1 V or less | 1e-18 V | 1e-18 V | model fitted to extracted blocks |
| Behavioural model's delay against the transistors' at 5 mV and 50 mV of overdrive, brown-out and overvoltage (own rows) | 25 % or less | 0.72 % and 0.82 % | 0.74 % (fast_hot) and 0.82 % (typical) | model against extracted blocks |

The window monitor's rows are the project's own, and every one is met at every corner on the extracted IP:

| Row | Limit | Typical | Worst of three corners | Source |
|---|---|---|---|---|
| Rising overvoltage trip, mean ± 3 sigma of 30 mismatch samples | 3.415 to 3.554 V | 3.466 to 3.507 V | 3.458 V (slow_cold) to 3.513 V (fast_hot) | extracted IP |
| Overvoltage hysteresis width at its comparator input | 8 to 20 mV | 14.32 mV | 11.47 mV (slow_cold), 16.57 mV (fast_hot) | extracted IP |
| Overvoltage response into 2 pF, 20 mV past the rising threshold | 300 ns or less | 97 ns | 105 ns (fast_hot) | extracted IP |
| Total power in window mode, both comparators on | 20 uW or less | 13.0 uW | typical only | extracted IP |
| Largest glitch on either flag at ov_en edges (3.3 V) and at en rising with ov_en high | 0.1 V or less | 0.9 mV | 1.1 mV (fast_hot) | extracted IP |
| ov_n edges when enabled during an overvoltage (3.6 V) | exactly 1 | 1 | 1 | extracted IP |
| Wrong ov_n time over a 0 to 0.75 V overvoltage tap sweep | 0 us | 0 us | 0 us | extracted blocks |
| Brown-out trip in window mode against brown-out mode | 1 mV or less | 0.0001 mV | 0.0018 mV (fast_hot) | extracted IP |
| Wrong states of either flag over the window-mode mission profile | 0 | 0 | 0 | extracted IP |
| Behavioural model's rising overvoltage trip against the transistors | 1.0 mV or less | 0.003 mV | 0.004 mV (fast_hot) | model against extracted blocks |

The drawn blocks and the whole IP are checked in `signoff/sophy_core.toml`. Every cell passes the kit's DRC and LVS, the whole IP's LEF abstract passes signoff's LEF check, and each block meets a row of its own on its extraction:

| Cell | Row | Limit | Figure over the three corners | Area |
|---|---|---|---|---|
| sophy_divider | error of both taps after a 98 mV VDDIO step, 100 ns to 2 us | 2 mV or less | 0.20 to 0.59 mV (tap), 0.16 to 0.44 mV (ov_tap) | 12181 um² (138.80 x 87.76 um) |
| sophy_level_shifter | both top_off edges within 0.1 V, at VDDIO 3.6 V and 1.8 V | 500 ns or less | 17.6 to 21.4 ns | 89 um² (10.20 x 8.70 um) |
| sophy_bias | nbias within 1 % after en rises, both cores on nbias | 500 ns or less | 113.5 to 145.7 ns | 239 um² (29.32 x 8.15 um) |
| sophy_comparator | width, core alone; tail Vds and shift at slow_cold; outa and outb wiring | 8 to 20 mV; 0.15 V; 10 %; 2 % | 11.47 to 16.52 mV; 0.267 V; 4.58 %; 0.23 % | 1217 um² (46.92 x 25.94 um) |
| sophy_output | both bor_n edges into 2 pF | 50 ns or less | 28.8 to 30.7 ns | 140 um² (19.12 x 7.30 um) |
| sophy_ov_output | both ov_n edges into 2 pF; lowest ov_n below vdd as ov_on rises | 50 ns or less; 0.1 V or less | 27.6 to 33.1 ns; 9 uV | 140 um² (19.12 x 7.30 um) |
| sophy | wrong flag states over the mission profile; outa and outb wiring of both cores, routes included | 0; 2 % | 0; 0.50 % worst of both cores, routes included | 18193 um² (196.87 x 92.41 um) |

The stretch row for a width of 12 to 16 mV is missed at slow_cold (11.47 mV) and at fast_hot (16.52 mV), because the width follows absolute temperature and its ratio between the two corners (about 1.44) is larger than 16/12. Three changes of the load that were tried are recorded in the failure notes. The stretch row for an offset sigma of 1.5 mV is met (1.32 mV).

The row on the peak across one sg13_lv device during the en and ov_en edges is the project's own, and it is met at typical (1.278 V) but not at slow_cold (1.340 V) or fast_hot (1.383 V). When en rises, the divider's top switch closes and the tap steps by about 0.7 V within 2 ns. The gate-drain capacitance of the input pair then lifts outa (and ov_outb in window mode) about 80 mV above vdd, because the load clamps have just released and the tail current has not started yet, so the input pair's drain junctions see 1.383 V for a few nanoseconds at fast_hot. At slow_cold, when en falls with the flag released, en turns the NAND's upper device off before enb clamps cmp and turns the lower one off, so the stack node between them floats and is pulled 0.25 V below ground. en now drives the upper device because, on the lower one, it undershot the stack node at every en falling edge. A trial that released the clamps 30 ns later was not enough, because the tap edge is faster than a clamp can absorb. An enable sequence driven from the bias current (a Miller ramp on the top switch, preset and late clamps, a delayed NAND enable) was tried on the schematic. It reached 1.3221 V at fast_hot, but it released the flag inside the hysteresis band at slow_cold and was never drawn, so the IP keeps this enable, and the failure notes keep the attempt. The settled states, which the specification's 1.32 V row judges, stay at the supply. The open item and its figures stand in `signoff/pending`.

Every block testbench of the brown-out monitor was run once, outside CI, at the five crossings of the specification's ranges that the three corners leave out, and the trip row ran with its 30 samples at each of them on the extracted IP of the first drawn release (one tap). All 30 runs passed, with trip windows from 2.872 to 2.922 V, and the table is in `doc/crossings.rst`. The crossings were not run again on the window monitor, and `make crossings` does not judge the overvoltage figures.

Each unmet figure and each part that is not built yet is listed in `signoff/pending`.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vddio | supply, monitored | 0 to 3.6 V | I/O rail under watch, feeds the divider and the level shifter |
| vdd | supply | 1.08 to 1.32 V | core supply of the bias, comparator and output stage |
| vss | ground | | ground and substrate |
| vref | input | 0.6 V | reference, draws no DC current |
| ibias | input | | 1 uA sunk by the IP from a PMOS mirror of the host |
| en | input | vdd domain | active-high enable |
| ov_en | input | vdd domain | active-high window mode |
| bor_n | output | vdd domain | active-low brown-out flag, drives 2 pF |
| ov_n | output | vdd domain | active-low overvoltage flag, drives 2 pF |

## Getting started

You need ngspice 45, OpenVAF, OpenROAD (for `make route`), KLayout (for `make picture`), Magic and Netgen (which signoff runs), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command, which is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine two commands do all the set-up and the checks:

| Command | What it does |
|---|---|
| `make sim` | draws every block and the top cell and runs the whole monitor at the typical corner through every bench, printing its figures |
| `make check` | installs the Python packages, rebuilds the sizing tables, draws the layout and its LEF abstract, routes the abstract in OpenROAD, runs the own rule script and pytest, and then `signoff run` on `signoff/sophy.toml` and `signoff/sophy_core.toml`; this is what `.ci/run` calls |

Other targets are used while designing:

| Command | What it does |
|---|---|
| `make layout` | writes every block and the top cell to `build/layout/` and the LEF abstract to `build/lef/sophy.lef` |
| `make route` | places the LEF abstract as a macro in a 320 x 220 um die in OpenROAD, routes its six signal pins to die pins, feeds its three supply straps from a TopMetal1 and TopMetal2 grid, and fails on any violation, unrouted pin or unfed strap |
| `make rules` | measures LU.b and the wide-metal spacing on every block and the whole IP with `layout/rules.py`, and fails on a broken rule |
| `make picture` | redraws `doc/sophy_comparator_layout.png` and `doc/sophy_layout.png` from the GDS with KLayout |
| `make crossings` | runs every block testbench and the trip row with 30 samples at the five corner crossings, outside CI, and rewrites `doc/crossings.rst`; about 15 min on 2 cores |
| `make model` | compiles `model/sophy_comparator.va` with OpenVAF into `build/model/` |
| `make records` | fits the model at typical with the model bench and runs the records too long for CI on it, one page each in `doc/records/` |
| `make curves` | runs the trip testbench over temperature and supply and the response testbench at the typical corner, writes `doc/curves.csv` and redraws the datasheet's pictures, with the trip bands of the last whole `signoff run` |

`signoff sim signoff/sophy.toml references --corner typical,slow_cold,fast_hot` runs the testbench that shows the flag with the reference or the bias missing. No row judges it, so `signoff run` leaves it out, and the datasheet gives its figures.

`.ci/run` installs the system packages it uses and passes with an empty `HOME`. The CI run of 2026-12-26, on a clean clone of commit 475878e, took 15 min 35 s of wall time on 8 cores: 516 pytest tests passed, the rows of `signoff/sophy.toml` took 697 s and its faults 161 s, and the tables above come from it. Every whole-IP run uses ngspice's KLU solver, because the extracted divider's bar-to-bar coupling made Sparse 1.3 about seven times slower (see the failure notes). `make sim` runs its 18 benches in one `signoff sim` call, one ngspice thread a run on every core, and prints each bench's figures as it finishes; on a fresh clone with 8 cores it took 7 min 34 s, set-up included, before the reenable testbench joined it, which takes about one minute of one core at the typical corner. The commits after that run change only the README, the datasheet, the wording of `signoff/pending` and the benches that `make sim` runs.

Five planted faults in `tests/faults/`, in seven fault entries, are applied by signoff's fault check to a copy of the project and must each fail a check that passes without it:

| Fault | Caught by |
|---|---|
| The divider's clamp input driven from en instead of enb, in the top cell's schematic and its layout | function_typical row |
| The cross-coupled loads equal to the diode loads, in the schematic and in the layout script | hysteresis row, and model_width row in a second entry |
| The core's substrate-tie ring drawn without its p+ implant | the kit's DRC in `signoff/sophy_core.toml`, and LU.b in `make rules` |
| The outb route from the core to the output stage drawn with a 40 um detour, which LVS cannot see | ip_equal_wiring row on the whole IP's extraction |
| The overvoltage comparator's inputs left unexchanged (the tap on inp, vref on inn), in the schematic and the top layout | window_function row |

signoff takes a command bench's figures only when the command simulates the cell through the netlist that signoff hands it, so the rule script's figures can't be signoff rows. `make rules` holds them in `make check` instead, and `signoff/pending` keeps this as an open tool item.

## Design notes

| Block | File | Key sizes |
|---|---|---|
| Divider | `cells/sophy_divider.spice`, written by `cells/sophy_divider.py` | 105 + 4 + 23 rppd units of 0.5/24 um (12.5 kOhm each), dummies at both ends, hv PMOS switch 20/0.45 um, hv NMOS top clamp 4/0.45 um and tap clamp 0.5/4 um, MIM capacitors of 1.21 pF from each tap to vss, 331 fF and 273 fF from the top to the taps and 152 fF into the upper arm |
| Level shifter | `cells/sophy_level_shifter.spice` | hv NMOS pull-downs 2/0.45 um, cross-coupled hv PMOS 0.5/2 um |
| Bias | `cells/sophy_bias.spice` | enable inverter, NAND2 and inverter for ov_on = en AND ov_en, series switch 0.15/0.13 um, four-unit NMOS diode (1/4 um units) on an hv NMOS switch of 2/0.45 um, clamp 0.15/0.13 um |
| Comparator | `cells/sophy_comparator.spice` | eight-unit tail (2 uA) on an hv NMOS switch of 4/0.45 um, input pair of 4 x 3/2 um a side, diode loads of 5 units and cross-coupled loads of 7 units of 0.8/2 um PMOS |
| Output | `cells/sophy_output.spice` | PMOS mirrors 1/2 um (k = 0.25), NMOS mirror 0.5/1 um, clamps 0.15/0.13 um, NAND2 of 0.5/0.13 um and an inverter of 1/0.13 and 1.5/0.5 um into 2 pF |
| Overvoltage output | `cells/sophy_ov_output.spice` | mirrors as the brown-out stage, PMOS clamp of cmp to vdd and NMOS clamp of the mirror gate to the foot, foot switch 0.5/0.13 um with a charge-balancing dummy, inverter of 0.5/0.5 um PMOS and 1/0.13 um NMOS, and a NAND2 of 0.6/0.13 um NMOS and 1/0.13 um PMOS into 2 pF |

The beta ratio of the load is 7/5 rather than the weak-inversion value of about 1.2, because the drain voltage of the input pair moves its current by 25 to 30 mV/V at L = 2 um and takes about 4 mV off each trip. The divider carries a third MIM capacitor into the middle of the upper arm, because the rppd units' own capacitance (about 7 fF each) spoils the compensation of a single capacitor across the arm. Both are described in the failure notes.

The power-down current is set by leakage at fast_hot. An sg13_hv NMOS switch, driven by en, sits under the sources of the tail mirror, where en gives it the whole supply as gate drive, and a half-width copy sits under the bias diode, so both sources are lifted by the same few millivolts and the 2:1 mirror ratio holds. The switches and clamps that are off while the monitor is disabled are sg13_lv NMOS of 0.15/0.13 um, because the halo implant makes sg13_lv NMOS leak least at the shortest length (6 nA/um at L = 0.13 um against 32 nA/um at 2 um). The output inverter's PMOS was made 4/0.5 um, since sg13_lv PMOS leaks less per um as L grows. These changes took the power-down current from 204 nA to 18.2 nA at fast_hot, and every binding row stayed met. The window monitor's second core and output stage raised it to 36.6 nA, mostly through a path around the overvoltage stage's foot switch. The mirn clamp now returns to the foot, so the foot switch carries every leak of that mirror, and the devices that are off with the supply across them in both output stages are as narrow as the 50 ns output stage rows allow, because an off sg13_lv PMOS leaks in step with its drive at any length, so the flag driver's PMOS is now 1.5/0.5 um. The extracted IP now draws 21.8 nA at fast_hot (VDDIO 2.46, vdd 17.13, ibias 2.21 nA), against the project's own aim of 18 nA, which stays open. The datasheet gives the figures by supply, and the failure notes the attempts and the blocks that hold the rest.

The layout is drawn by one short gdstk script a block in `layout/`, which share the drawing helpers of `layout/draw.py`, and by `layout/sophy.py` for the top cell (picture in `doc/sophy_layout.png`). The divider is one row of 134 identical rppd bars of 0.5 x 24 um: a dummy, the upper-arm units, the 23 lower-arm units in the middle with the four units between the taps two on each side, more upper-arm units and a dummy, so the arms of both taps share the row's centre within half a pitch and a linear gradient across the row cancels to first order. Its five MIM capacitors stand under the row. The hv switch and the top clamp beside it sit in thick oxide at the left end, and the tap clamp at the right end. A vss shield separates the bar heads from the long tracks under the row. The comparator core holds, from the bottom, the hv tail switch, the tail mirror row, the input pair as a cross-quad (AABB over BBAA), and the PMOS loads in two rows inside one NWell. One mirror about its vertical centre line swaps side A and side B everywhere, so outa and outb are mirror-image routes. The bias, the core and the output stage are stacked on that centre line beside the divider, so en reaches the bias and the core on one straight Metal3 line and outa and outb rise to the output stage's two mirrors as mirror images. The overvoltage core and its output stage are stacked above them on the same line, both mirrored left to right, so the overvoltage tap reaches the core's inn from the divider side and vref reaches its inp from the right. Each tap runs to its core on Metal2 between two vss shields, and ov_on, ov_off and nbias rise to the overvoltage stack on the right. The level shifter sits in the divider's empty right end, in an NWell of its own on vddio. Every block has a p+ substrate-tie ring, and Metal1 straps join the rings.

Device sizes come from the gm/ID and delay tables in `sizing/tables`, which `sizing/gmid.py` and `sizing/delay.py` build from ngspice sweeps of the kit's devices at the three corners. `python3 -m sizing.lookup` interpolates them, and `python3 -m sizing.run benches/blocks/NAME.sp --corner CORNER` runs a block's own testbench outside signoff.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, hand-written except the divider's, which `cells/sophy_divider.py` writes, and the top cell `sophy` |
| `benches/` | the signoff testbenches, their shared harness, the measurement step `measure.py`, and block testbenches in `blocks/` |
| `sizing/` | table builders, look-up, block runner, corner crossings, and the generated tables |
| `layout/` | one layout script a block, the top cell, the shared drawing helpers, the LEF writer, the picture script, and the wiring and rule measurements |
| `model/` | the Verilog-A comparator model, the top cell that uses it, the model bench and the records script |
| `signoff/` | configurations of the monitor and of the drawn blocks, the locked limits copies and the pending list |
| `tests/` | pytest for the table, measurement and layout code, test cases, and the planted faults |
| `doc/` | the datasheet with its pictures and `curves.py` that draws them, the model records, design review table, failure notes, the crossing table and the layout pictures |
