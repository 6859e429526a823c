# SOPHY brown-out monitor

SOPHY watches the 3.3 V I/O rail (VDDIO) of a power-management chip on IHP SG13G2 and asserts the active-low flag BOR_N when the rail falls below 2.90 V. The trip is held within 2% over process, supply, temperature and mismatch without trim, because it is set by a ratio of matched rppd units (9/44) and by a comparator whose hysteresis comes from the beta ratio of a cross-coupled PMOS load. The flag is also asserted while the monitor is disabled. The datasheet, `doc/datasheet.rst`, tells you how to use the IP and its behavioural model.

```
            +----------------+  top_off   +-------------------------------+
  en ------>| level shifter  |----------->| divider: hv switch, 35 Ru,    |
  vddio --->| (sg13_hv)      |            | tap, 9 Ru, hv clamp, MIM comp.|
            +----------------+            +---------------+---------------+
                  ^ en, enb                               | tap
            +-----+----------+   nbias    +---------------v---------------+
  ibias --->| bias, enable   |----------->| comparator: NMOS pair, diode  |<--- vref
  en ------>| (sg13_lv)      |            | loads, cross-coupled loads    |
            +-----+----------+            +---------------+---------------+
                  | en, enb                               | outa, outb
                  |                       +---------------v---------------+
                  +---------------------->| output: mirrors, push-pull    |---> bor_n
                                          | cmp node, NAND with en, INV   |     (2 pF)
                                          +-------------------------------+
```

## Results

The figures below come from `signoff run signoff/sophy.toml` and `signoff run signoff/sophy_core.toml` in the CI run of 2026-12-25 (`bash .ci/run` on a clean clone). In every bench the comparator core is simulated from its extracted layout (devices and wiring capacitance), while the divider, level shifter, bias and output stage are schematics with estimated wire loads. signoff's table calls such a row "met on the schematic", because four of the five blocks are schematics. The typical corner is tt, 1.2 V, 27 C, VDDIO 3.3 V.

| Row | Limit | Typical | Worst of three corners | Source |
|---|---|---|---|---|
| Falling VDDIO trip, mean ± 3 sigma of 30 mismatch samples | 2.842 to 2.958 V | 2.880 to 2.918 V | 2.874 V (fast_hot) to 2.925 V (slow_cold) | extracted core |
| Hysteresis width at the comparator input | 8 to 20 mV | 14.29 mV | 11.46 mV (slow_cold), 16.52 mV (fast_hot) | extracted core |
| Midpoint mismatch sigma, 30 samples | 2.0 mV or less | 1.01 mV | typical only | extracted core |
| Response into 2 pF, 20 mV past the falling threshold | 300 ns or less | 92 ns | 98 ns (fast_hot) | extracted core |
| Total power at 3.3 V and 1.2 V | 20 uW or less | 10.5 uW | typical only | extracted core |
| Flag correct after enable | 2 us or less | 91 ns | 97 ns (slow_cold) | extracted core |
| Flag after enable with VDDIO at 2.7 V | 0.1 V or less | 0.09 uV | 2.4 uV (fast_hot) | extracted core |
| Flag while disabled | 0.1 V or less | 0.36 uV | 2.4 uV (fast_hot) | extracted core |
| Flag glitch on a rising VDDIO ramp (5 us and 200 us) | 0.1 V or less | 0.02 uV | 2.0 uV (fast_hot) | extracted core |
| Flag edges on a rippled down-up ramp | exactly 2 | 2 | 2 | extracted core |
| Wrong flag time over a 0 to 0.75 V tap sweep | 0 us | 0 us | 0 us | extracted core |
| Highest voltage across sg13_lv devices, settled states | 1.32 V or less | 1.32 V | 1.32 V | extracted core |
| Wrong flag states over the mission profile | 0 | 0 | 0 | extracted core |
| Power-down current at 125 C (datasheet figure) | none | | 18.2 nA (fast_hot) | extracted core |
| Behavioural model's falling trip against the transistors | 1.0 mV or less | 0.0075 mV | 0.0024 mV (slow_cold), 0.0062 mV (fast_hot) | model against extracted core |
| Behavioural model's width on the whole-monitor ramp | 8 to 20 mV (own row) | 14.31 mV | 11.45 mV (slow_cold), 16.50 mV (fast_hot) | model fitted to extracted core |
| Comparator core area (datasheet figure) | none | 1217 um² (46.92 x 25.94 um) | | layout |

The comparator core alone, in `signoff/sophy_core.toml`, passes the kit's DRC and LVS and meets its rows on the extracted netlist:

| Row | Limit | Figure | Source |
|---|---|---|---|
| Core hysteresis width (core bench) | 8 to 20 mV | 14.28 mV typical, 11.46 mV slow_cold, 16.52 mV fast_hot | extracted core |
| Tail mirror Vds at a 0.59 V common mode, slow_cold | 0.15 V or more (own row) | 0.267 V | extracted core |
| Tail current change for 100 mV more common mode, slow_cold | 10 % or less (own row) | 4.58 % | extracted core |
| Wiring capacitance difference of outa and outb | 2 % or less (own row) | 0.23 % (33.39 and 33.47 fF) | extracted core |
| LU.b, distance of N+ Activ outside NWell to a p+ tie | 20 um or less (own rule script) | 12.51 um | layout |
| Wide-metal spacing, M1.e and M2.e | 0.22 and 0.24 um or more (own rule script) | 2.65 and 1.90 um | layout |

Adding the extracted core moved the response at fast_hot from 83 to 98 ns, because each load node (outa and outb) carries about 33 fF of wiring and junction capacitance. The power-down current fell from 204 nA to 18.2 nA at fast_hot with the changes described under Design notes.

The stretch row for a width of 12 to 16 mV is missed at slow_cold (11.46 mV) and at fast_hot (16.52 mV), because the width follows absolute temperature and its ratio between the two corners (about 1.44) is larger than 16/12. Three changes of the load that were tried are recorded in `doc/failures.rst`. The stretch row for an offset sigma of 1.5 mV is met (1.01 mV). Each unmet figure and each part that is not built yet is listed in `signoff/pending`.

Every block testbench was also run once, outside CI, at the five crossings of the specification's ranges that the three corners leave out (for example fast and hot at 1.08 V, or slow and cold with the fast passives). All 25 runs pass, and the table is in `doc/crossings.rst`.

The lv_stress figure bounds every sg13_lv gate and junction from above: it is the largest difference between any two nets that an sg13_lv device touches, taken in 24 settled states (vdd absent, 1.08 V and 1.32 V, en low and high, VDDIO at 0, 1.2, 2.4 and 3.6 V, and the level shifter started both ways while vdd is absent). It equals the 1.32 V supply at its top. Each state is held for 20 us before it is read. Nodes between two off devices are set by leakage, and before the hv tail switch was added the comparator's tail node still drifted by up to 25 mV between 5 us and 20 us at slow_cold with en low. Such a node lies between ground and the input gates, so it can't set the figure. The peak during en edges is printed as `lv_peak_v` and is not judged. It reads 1.40 V at typical, 1.35 V at slow_cold and 1.41 V at fast_hot, for a few nanoseconds at the en edges while the clamps switch. In an earlier run this peak came from the output mirror gate (mirn) undershooting ground and the load node outa overshooting vdd; the nets that set it in the current run were not read out.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vddio | supply, monitored | 0 to 3.6 V | I/O rail under watch, feeds the divider and the level shifter |
| vdd | supply | 1.08 to 1.32 V | core supply of the bias, comparator and output stage |
| vss | ground | | ground and substrate |
| vref | input | 0.6 V | reference, draws no DC current |
| ibias | input | | 1 uA sunk by the IP from a PMOS mirror of the host |
| en | input | vdd domain | active-high enable |
| bor_n | output | vdd domain | active-low brown-out flag, drives 2 pF |

## Getting started

You need ngspice 45, OpenVAF, KLayout (for `make picture`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command, which is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | draws the comparator core and runs the whole monitor at the typical corner through every bench, printing its figures |
| `make check` | installs the Python packages, rebuilds the sizing tables, draws the core, runs the own rule script and pytest, and then `signoff run` on `signoff/sophy.toml` and `signoff/sophy_core.toml`; this is what `.ci/run` calls |

Other targets are used while designing:

| Command | What it does |
|---|---|
| `make layout` | writes the comparator core to `build/layout/sophy_comparator.gds` |
| `make rules` | measures LU.b and the wide-metal spacing on the core with `layout/rules.py` and fails on a broken rule |
| `make picture` | redraws `doc/sophy_comparator_layout.png` from the GDS with KLayout |
| `make crossings` | runs every block testbench at the five corner crossings, outside CI, and rewrites `doc/crossings.rst` |
| `make model` | compiles `model/sophy_comparator.va` with OpenVAF into `build/model/` |
| `make records` | fits the model at typical with the model bench and runs the records too long for CI on it (falling-ramp rate, ripple frequency, shortest dip against depth, long brown-out sequence), one page each in `doc/records/`; about 3 min on 2 cores |
| `make curves` | runs the trip testbench over temperature and supply and the response testbench at the typical corner, writes `doc/curves.csv` and redraws the datasheet's pictures, with the trip bands of the last whole `signoff run` |

`.ci/run` also installs the system packages it uses and passes with an empty `HOME`. The whole CI run, `bash .ci/run` on a clean clone with an empty `HOME`, took 3 min 54 s of wall time on 8 cores on 2026-12-25, and both `signoff run signoff/sophy.toml` and `signoff run signoff/sophy_core.toml` ended SIGNOFF PASS. `signoff/pending` then held only the missed stretch row and the open tool item of the rule script. The longest single bench run is the stress bench, at about 100 s of CPU time at each corner, measured with `/usr/bin/time` on its ngspice deck.

Three planted faults in `tests/faults/` are applied by signoff's fault check to a copy of the project and must each fail a check that passes without them:

| Fault | Caught by |
|---|---|
| The divider's tap clamp driven from en instead of enb | function_typical row |
| The cross-coupled loads equal to the diode loads, in the schematic and in the layout script | hysteresis row, and model_width row in a second entry |
| The core's substrate-tie ring drawn without its p+ implant | the kit's DRC in `signoff/sophy_core.toml`, and LU.b in `make rules` |

signoff takes a command bench's figures only when the command simulates the cell through the netlist that signoff hands it, so the rule script's figures can't be signoff rows. `make rules` holds them in `make check` instead, and `signoff/pending` keeps this as an open tool item.

## Design notes

| Block | File | Key sizes |
|---|---|---|
| Divider | `cells/sophy_divider.spice` | 35 + 9 rppd units of 0.5/72 um (36.7 kOhm each), dummies at both ends, hv PMOS switch 20/0.45 um, hv NMOS tap clamp 0.5/4 um, MIM capacitors of 1.21 pF at the tap, 322 fF across the upper arm and 135 fF into its middle |
| Level shifter | `cells/sophy_level_shifter.spice` | hv NMOS pull-downs 2/0.45 um, cross-coupled hv PMOS 0.5/2 um |
| Bias | `cells/sophy_bias.spice` | enable inverter, series switch 0.15/0.13 um, four-unit NMOS diode (1/4 um units) on an hv NMOS switch of 2/0.45 um, clamp 0.15/0.13 um |
| Comparator | `cells/sophy_comparator.spice` | eight-unit tail (2 uA) on an hv NMOS switch of 4/0.45 um, input pair of 4 x 3/2 um a side, diode loads of 5 units and cross-coupled loads of 7 units of 0.8/2 um PMOS |
| Output | `cells/sophy_output.spice` | PMOS mirrors 1/2 um (k = 0.25), NMOS mirror 0.5/1 um, clamps 0.15/0.13 um, NAND2 and an inverter of 2/0.13 and 4/0.5 um into 2 pF |

The beta ratio of the load is 7/5 rather than the weak-inversion value of about 1.2, because the drain voltage of the input pair moves its current by 25 to 30 mV/V at L = 2 um and takes about 4 mV off each trip. The divider carries a third MIM capacitor into the middle of the upper arm, because the rppd units' own capacitance (about 7 fF each) spoils the compensation of a single capacitor across the arm. Both are described in `doc/failures.rst`.

The power-down current is set by leakage at fast_hot. An sg13_hv NMOS switch, driven by en, sits under the sources of the tail mirror, where en gives it the whole supply as gate drive, and a half-width copy sits under the bias diode, so both sources are lifted by the same few millivolts and the 2:1 mirror ratio holds. The switches and clamps that are off while the monitor is disabled are sg13_lv NMOS of 0.15/0.13 um, because the halo implant makes sg13_lv NMOS leak least at the shortest length (6 nA/um at L = 0.13 um against 32 nA/um at 2 um). The output inverter's PMOS is 4/0.5 um for the opposite reason, since sg13_lv PMOS leaks less as L grows. These changes took the power-down current from 204 nA to 18.2 nA at fast_hot, and every binding row stayed met.

The comparator core is drawn by `layout/sophy_comparator.py` (46.92 x 25.94 um, picture in `doc/sophy_comparator_layout.png`). From the bottom, it holds the hv tail switch, the tail mirror row, the input pair as a cross-quad (AABB over BBAA), and the PMOS loads in two rows inside one NWell with an n+ well-tie ring. Every row ends in dummies, and a p+ substrate-tie ring surrounds the core. One mirror about the vertical centre line swaps side A and side B everywhere, so outa and outb are mirror-image routes on Metal2, and a vdd shield beyond each outer track gives both nets the same surroundings. Every port and the tail node are labelled on metal in the top cell.


Device sizes come from the gm/ID and delay tables in `sizing/tables`, which `sizing/gmid.py` and `sizing/delay.py` build from ngspice sweeps of the kit's devices at the three corners. `python3 -m sizing.lookup` interpolates them, and `python3 -m sizing.run benches/blocks/NAME.sp --corner CORNER` runs a block's own testbench outside signoff.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, and the top cell `sophy` |
| `benches/` | the signoff testbenches, their shared harness, the measurement step `measure.py`, and block testbenches in `blocks/` |
| `sizing/` | table builders, look-up, block runner, and the generated tables |
| `layout/` | the core layout script, its picture script, the wiring and rule measurements |
| `model/` | the Verilog-A comparator model, the top cell that uses it, the model bench and the records script |
| `signoff/` | configurations of the monitor and the core, the locked limits copies and the pending list |
| `tests/` | pytest for the table and measurement code, test cases, and the planted faults |
| `doc/` | the datasheet with its pictures and `curves.py` that draws them, the model records, design review table, failure notes, the crossing table and the core layout picture |
