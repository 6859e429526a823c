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

.ends sophy
