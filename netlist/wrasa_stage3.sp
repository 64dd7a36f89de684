.subckt wrasa_stage3 a_in b_in a_out b_out q qb trim_0 trim_1 trim_2 cal clr vdd vss

* decision
xpd a_in b_in op on tp tn vdd vss wrasa_pd
xtrim tp tn trim_0 trim_1 trim_2 vdd vss wrasa_trim
xlatch op on q qb vdd vss wrasa_latch

* path a: reference delay, then long leg
xa_r1 a_in a_r1 clrl clrb vdd vss wrasa_unit
xa_r2 a_r1 a_r2 clrl clrb vdd vss wrasa_unit
xa_r3 a_r2 a_ref clrl clrb vdd vss wrasa_unit
xa_l1 a_ref a_l1 clrl clrb vdd vss wrasa_unit
xa_l2 a_l1 a_l2 clrl clrb vdd vss wrasa_unit
xa_l3 a_l2 a_l3 clrl clrb vdd vss wrasa_unit
xa_l4 a_l3 a_long clrl clrb vdd vss wrasa_unit

* path b: reference delay, then long leg
xb_r1 b_in b_r1 clrl clrb vdd vss wrasa_unit
xb_r2 b_r1 b_r2 clrl clrb vdd vss wrasa_unit
xb_r3 b_r2 b_ref clrl clrb vdd vss wrasa_unit
xb_l1 b_ref b_l1 clrl clrb vdd vss wrasa_unit
xb_l2 b_l1 b_l2 clrl clrb vdd vss wrasa_unit
xb_l3 b_l2 b_l3 clrl clrb vdd vss wrasa_unit
xb_l4 b_l3 b_long clrl clrb vdd vss wrasa_unit

* selection
xmux_a a_ref a_long op on cal clrl clrb a_out vdd vss wrasa_mux
xmux_b b_ref b_long on op cal clrl clrb b_out vdd vss wrasa_mux

* local clear
xclrn clrn clr vdd vss sg13g2_inv_2 $ small load on the converter-wide clear
xclrl clrl clrn vdd vss sg13g2_inv_8 $ clr to the unit and mux output devices and the clrb driver
xclrb clrb clrl vdd vss sg13g2_inv_16 $ unit footers and mux cuts, about 100 um of gate in stage 1

* estimated wire loads
cw_clrb clrb vss 2f $ spine along 14 units
cw_clrl clrl vss 2f $ spine along 14 units
cw_op op vss 3f $ across the axis to both muxes and the latch
cw_on on vss 3f $ across the axis to both muxes and the latch
cw_a_ref a_ref vss 1f $ tap to the mux
cw_b_ref b_ref vss 1f $ tap to the mux
cw_a_long a_long vss 1f $ long leg folds back to the mux
cw_b_long b_long vss 1f $ long leg folds back to the mux
cw_a_out a_out vss 5f $ to the next stage
cw_b_out b_out vss 5f $ to the next stage
.ends wrasa_stage3
