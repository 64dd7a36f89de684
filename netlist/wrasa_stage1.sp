.subckt wrasa_stage1 a_in b_in a_out b_out q qb trim_0 trim_1 trim_2 cal clr vdd vss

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
xa_l4 a_l3 a_l4 clrl clrb vdd vss wrasa_unit
xa_l5 a_l4 a_l5 clrl clrb vdd vss wrasa_unit
xa_l6 a_l5 a_l6 clrl clrb vdd vss wrasa_unit
xa_l7 a_l6 a_l7 clrl clrb vdd vss wrasa_unit
xa_l8 a_l7 a_l8 clrl clrb vdd vss wrasa_unit
xa_l9 a_l8 a_l9 clrl clrb vdd vss wrasa_unit
xa_l10 a_l9 a_l10 clrl clrb vdd vss wrasa_unit
xa_l11 a_l10 a_l11 clrl clrb vdd vss wrasa_unit
xa_l12 a_l11 a_l12 clrl clrb vdd vss wrasa_unit
xa_l13 a_l12 a_l13 clrl clrb vdd vss wrasa_unit
xa_l14 a_l13 a_l14 clrl clrb vdd vss wrasa_unit
xa_l15 a_l14 a_l15 clrl clrb vdd vss wrasa_unit
xa_l16 a_l15 a_long clrl clrb vdd vss wrasa_unit

* path b: reference delay, then long leg
xb_r1 b_in b_r1 clrl clrb vdd vss wrasa_unit
xb_r2 b_r1 b_r2 clrl clrb vdd vss wrasa_unit
xb_r3 b_r2 b_ref clrl clrb vdd vss wrasa_unit
xb_l1 b_ref b_l1 clrl clrb vdd vss wrasa_unit
xb_l2 b_l1 b_l2 clrl clrb vdd vss wrasa_unit
xb_l3 b_l2 b_l3 clrl clrb vdd vss wrasa_unit
xb_l4 b_l3 b_l4 clrl clrb vdd vss wrasa_unit
xb_l5 b_l4 b_l5 clrl clrb vdd vss wrasa_unit
xb_l6 b_l5 b_l6 clrl clrb vdd vss wrasa_unit
xb_l7 b_l6 b_l7 clrl clrb vdd vss wrasa_unit
xb_l8 b_l7 b_l8 clrl clrb vdd vss wrasa_unit
xb_l9 b_l8 b_l9 clrl clrb vdd vss wrasa_unit
xb_l10 b_l9 b_l10 clrl clrb vdd vss wrasa_unit
xb_l11 b_l10 b_l11 clrl clrb vdd vss wrasa_unit
xb_l12 b_l11 b_l12 clrl clrb vdd vss wrasa_unit
xb_l13 b_l12 b_l13 clrl clrb vdd vss wrasa_unit
xb_l14 b_l13 b_l14 clrl clrb vdd vss wrasa_unit
xb_l15 b_l14 b_l15 clrl clrb vdd vss wrasa_unit
xb_l16 b_l15 b_long clrl clrb vdd vss wrasa_unit

* selection
xmux_a a_ref a_long op on cal clrl clrb a_out vdd vss wrasa_mux
xmux_b b_ref b_long on op cal clrl clrb b_out vdd vss wrasa_mux

* local clear
xclrn clrn clr vdd vss sg13g2_inv_2 $ small load on the converter-wide clear
xclrl clrl clrn vdd vss sg13g2_inv_8 $ clr to the unit and mux output devices and the clrb driver
xclrb clrb clrl vdd vss sg13g2_inv_16 $ unit footers and mux cuts, about 100 um of gate in stage 1

* estimated wire loads
cw_clrb clrb vss 5f $ spine along 38 units
cw_clrl clrl vss 5f $ spine along 38 units
cw_op op vss 3f $ across the axis to both muxes and the latch
cw_on on vss 3f $ across the axis to both muxes and the latch
cw_a_ref a_ref vss 1f $ tap to the mux
cw_b_ref b_ref vss 1f $ tap to the mux
cw_a_long a_long vss 4f $ long leg folds back to the mux
cw_b_long b_long vss 4f $ long leg folds back to the mux
cw_a_out a_out vss 5f $ to the next stage
cw_b_out b_out vss 5f $ to the next stage
.ends wrasa_stage1
