.subckt wrasa_flag ref_a ref_b short_a short_b clr clrb flag flagb vdd vss

* both short legs high and neither short select
xboth bothb ref_a ref_b clrb vdd vss sg13g2_nand3_1
xset set bothb short_a short_b vdd vss sg13g2_nor3_1

* set-only latch, cleared with the stage
xhold flagb flag clrb set vdd vss sg13g2_a21oi_1
xflag flag flagb vdd vss sg13g2_inv_1
.ends wrasa_flag
