# SOPHY brown-out monitor

SOPHY watches the 3.3 V I/O rail (VDDIO) of a power-management chip on IHP SG13G2 and asserts the active-low flag BOR_N when the rail falls below 2.90 V. The trip is held within 2% over process, supply, temperature and mismatch without trim, because it is set by a ratio of matched rppd units (9/44) and by a comparator whose hysteresis comes from the beta ratio of a cross-coupled PMOS load. The flag is also asserted while the monitor is disabled.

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

The figures below come from the schematic (every block as transistors, with junction areas and estimated wire loads) in the `signoff run signoff/sophy.toml` of 2026-12-25, the run that `make check` makes. No figure comes from an extracted layout yet, because the comparator core is not drawn. The typical corner is tt, 1.2 V, 27 C, VDDIO 3.3 V.

| Row | Limit | Typical | Worst of three corners | Source |
|---|---|---|---|---|
| Falling VDDIO trip, mean ± 3 sigma of 30 mismatch samples | 2.842 to 2.958 V | 2.876 to 2.919 V | 2.871 V (fast_hot) to 2.926 V (slow_cold) | schematic |
| Hysteresis width at the comparator input | 8 to 20 mV | 14.2 mV | 11.4 mV (slow_cold), 16.5 mV (fast_hot) | schematic |
| Midpoint mismatch sigma, 30 samples | 2.0 mV or less | 1.28 mV | typical only | schematic |
| Response into 2 pF, 20 mV past the falling threshold | 300 ns or less | 76 ns | 83 ns (fast_hot) | schematic |
| Total power at 3.3 V and 1.2 V | 20 uW or less | 10.5 uW | typical only | schematic |
| Flag correct after enable | 2 us or less | 73 ns | 80 ns (slow_cold) | schematic |
| Flag after enable with VDDIO at 2.7 V | 0.1 V or less | 0.6 uV | 19 uV (fast_hot) | schematic |
| Flag while disabled | 0.1 V or less | 0.4 uV | 19 uV (fast_hot) | schematic |
| Flag glitch on a rising VDDIO ramp (5 us and 200 us) | 0.1 V or less | 0.06 uV | 19 uV (fast_hot) | schematic |
| Flag edges on a rippled down-up ramp | exactly 2 | 2 | 2 | schematic |
| Wrong flag time over a 0 to 0.75 V tap sweep | 0 us | 0 us | 0 us | schematic |
| Highest voltage across sg13_lv devices, settled states | 1.32 V or less | 1.32 V | 1.32 V | schematic |
| Wrong flag states over the mission profile | 0 | 0 | 0 | schematic |
| Power-down current at 125 C (datasheet figure) | none | | 204 nA (fast_hot) | schematic |

The stretch row for a width of 12 to 16 mV is missed at slow_cold (11.4 mV), because the width is proportional to absolute temperature and 16/12 is narrower than the ratio of 398 K to 233 K. The stretch row for an offset sigma of 1.5 mV is met (1.28 mV). The behavioural model's agreement is not measured yet. Each unmet figure and each part that is not built yet is listed in `signoff/pending`.

The lv_stress figure bounds every sg13_lv gate and junction from above: it is the largest difference between any two nets that an sg13_lv device touches, taken in 24 settled states (vdd absent, 1.08 V and 1.32 V, en low and high, VDDIO at 0, 1.2, 2.4 and 3.6 V, and the level shifter started both ways while vdd is absent). It equals the 1.32 V supply at its top. Each state is held for 20 us before it is read. At slow_cold with en low the comparator's tail node is set by leakage and still drifts by up to 25 mV between 5 us and 20 us, so it is not fully settled. It lies between ground and the input gates, so it can't set the figure. The peak during en edges is printed as `lv_peak_v` and is not judged. It reads 1.46 V at typical and 1.56 V at fast_hot, because the output mirror gate (mirn) undershoots ground by 0.20 V at typical and 0.22 V at fast_hot, and the load node outa overshoots vdd by 70 mV and 14 mV, for a few nanoseconds at the en edge while the clamps switch. These are the two ends of the spread, on different devices.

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

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command, which is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the whole monitor at the typical corner through every bench and prints its figures |
| `make check` | installs the Python packages, rebuilds the sizing tables, runs pytest and then `signoff run signoff/sophy.toml`; this is what `.ci/run` calls |

`.ci/run` also installs the system packages it uses and passes with an empty `HOME`. The whole CI run, `bash .ci/run` on a clean clone with an empty `HOME`, took 3 min 20 s of wall time on 8 cores. The longest single bench run is the stress bench, at about 100 s of CPU time at each corner, measured with `/usr/bin/time` on its ngspice deck.

Two planted faults in `tests/faults/` are applied by signoff's fault check to a copy of the project and must each fail a row that passes without them: the divider's tap clamp driven from en instead of enb (caught by function_typical), and the cross-coupled loads drawn equal to the diode loads (caught by the hysteresis row).

## Design notes

| Block | File | Key sizes |
|---|---|---|
| Divider | `cells/sophy_divider.spice` | 35 + 9 rppd units of 0.5/72 um (36.7 kOhm each), dummies at both ends, hv PMOS switch 20/0.45 um, hv NMOS tap clamp 0.5/4 um, MIM capacitors of 1.21 pF at the tap, 322 fF across the upper arm and 135 fF into its middle |
| Level shifter | `cells/sophy_level_shifter.spice` | hv NMOS pull-downs 2/0.45 um, cross-coupled hv PMOS 0.5/2 um |
| Bias | `cells/sophy_bias.spice` | enable inverter, series switch, four-unit NMOS diode (1/4 um units), clamp |
| Comparator | `cells/sophy_comparator.spice` | eight-unit tail (2 uA), input pair of 4 x 3/2 um a side, diode loads of 5 units and cross-coupled loads of 7 units of 0.8/2 um PMOS |
| Output | `cells/sophy_output.spice` | PMOS mirrors 1/2 um (k = 0.25), NMOS mirror 0.5/1 um, clamps, NAND2 and an inverter of 2/4 um into 2 pF |

The beta ratio of the load is 7/5 rather than the weak-inversion value of about 1.2, because the drain voltage of the input pair moves its current by 25 to 30 mV/V at L = 2 um and takes about 4 mV off each trip. The divider carries a third MIM capacitor into the middle of the upper arm, because the rppd units' own capacitance (about 7 fF each) spoils the compensation of a single capacitor across the arm. Both are described in `doc/failures.rst`.

Device sizes come from the gm/ID and delay tables in `sizing/tables`, which `sizing/gmid.py` and `sizing/delay.py` build from ngspice sweeps of the kit's devices at the three corners. `python3 -m sizing.lookup` interpolates them, and `python3 -m sizing.run benches/blocks/NAME.sp --corner CORNER` runs a block's own testbench outside signoff.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, and the top cell `sophy` |
| `benches/` | the signoff testbenches, their shared harness, the measurement step `measure.py`, and block testbenches in `blocks/` |
| `sizing/` | table builders, look-up, block runner, and the generated tables |
| `signoff/` | configuration, the locked limits copy and the pending list |
| `tests/` | pytest for the table and measurement code, test cases, and the planted faults |
| `doc/` | design review table and failure notes |
