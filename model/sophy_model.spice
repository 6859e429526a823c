* SOPHY with the behavioural comparator
* The model card sophy_cmp (sophy_comparator_va with fitted trips and delay) and the
* block subcircuits come from the deck that includes this file.

.subckt sophy_model vddio vdd vss vref ibias en bor_n
xdiv vddio tap top_off enb vss sophy_divider
xls en enb top_off vddio vss sophy_level_shifter
xbias en ibias nbias enb vdd vss sophy_bias
* comparator with its output stage
Ncmp tap vref en bor_n vdd vss sophy_cmp

* estimated wiring between blocks
* The transistor top cell takes its routes from its layout. These estimates stand for them.
Cwire_tap tap vss 4f
Cwire_top_off top_off vss 3f
Cwire_en en vss 15f
Cwire_enb enb vss 15f
Cwire_nbias nbias vss 3f
Cwire_vref vref vss 5f
.ends sophy_model
