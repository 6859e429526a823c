* SOPHY brown-out monitor
.include sophy_divider.spice
.include sophy_level_shifter.spice
.include sophy_bias.spice
.include sophy_comparator.spice
.include sophy_output.spice

.subckt sophy vddio vdd vss vref ibias en bor_n
xdiv vddio tap top_off enb vss sophy_divider
xls en enb top_off vddio vss sophy_level_shifter
xbias en ibias nbias enb vdd vss sophy_bias
xcmp tap vref nbias en outa outb vdd vss sophy_comparator
xout outa outb en enb bor_n vdd vss sophy_output

* wiring between blocks
Cwire_tap tap vss 4f ; about 40 um of Metal2 from the string to the core
Cwire_top_off top_off vss 3f ; about 30 um across the hv row
Cwire_en en vss 15f ; about 150 um to the shifter, bias, core and output
Cwire_enb enb vss 15f ; about 150 um, same route as en
Cwire_nbias nbias vss 3f ; about 30 um from bias to the tail
Cwire_outa outa vss 3f ; about 30 um to the output mirrors, equal to outb
Cwire_outb outb vss 3f ; about 30 um to the output mirrors, equal to outa
Cwire_vref vref vss 5f ; about 50 um from the pin to the core
.ends sophy
