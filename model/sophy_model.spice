* SOPHY with the behavioural comparators
* The model cards sophy_cmp and sophy_ov_cmp (sophy_comparator_va with fitted trips and delay,
* the overvoltage card held released) and the block subcircuits come from the deck that
* includes this file.

.subckt sophy_model vddio vdd vss vref ibias en ov_en bor_n ov_n
xdiv vddio tap ov_tap top_off enb vss sophy_divider
xls en enb top_off vddio vss sophy_level_shifter
xbias en ov_en ibias nbias enb ov_on ov_off vdd vss sophy_bias

* brown-out comparator with its output stage
Ncmp tap vref en bor_n vdd vss sophy_cmp

* overvoltage comparator with its output stage, inputs exchanged as in the transistors
Nov_cmp vref ov_tap ov_on ov_n vdd vss sophy_ov_cmp

* estimated wiring between blocks
* The transistor top cell takes its routes from its layout. These estimates stand for them.
Cwire_tap tap vss 4f
Cwire_ov_tap ov_tap vss 4f
Cwire_top_off top_off vss 3f
Cwire_en en vss 15f
Cwire_enb enb vss 15f
Cwire_ov_on ov_on vss 10f
Cwire_ov_off ov_off vss 5f
Cwire_nbias nbias vss 3f
Cwire_vref vref vss 5f
.ends sophy_model
