.subckt wrasa_stage6 a_in b_in op on q qb trim_0 trim_1 trim_2 cal clr vdd vss

* decision
xpd a_in b_in op on tp tn vdd vss wrasa_pd
xtrim tp tn trim_0 trim_1 trim_2 vdd vss wrasa_trim
xlatch op on q qb vdd vss wrasa_latch

* select loads of the two muxes of a stage, legs held low
xload_a vss vss op on cal clrl clrb load_a vdd vss wrasa_mux
xload_b vss vss on op cal clrl clrb load_b vdd vss wrasa_mux

* local clear
xclrn clrn clr vdd vss sg13g2_inv_2 $ same load on the clear as the other stages
xclrl clrl clrn vdd vss sg13g2_inv_2 $ two muxes only
xclrb clrb clrl vdd vss sg13g2_inv_4 $ two muxes only

* estimated wire loads
cw_op op vss 3f $ same as the stages with legs
cw_on on vss 3f $ same as the stages with legs
.ends wrasa_stage6
