.subckt wrasa_tdc in_a in_b cal_edge cal trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 trim3_0 trim3_1 trim3_2
+ trim4_0 trim4_1 trim4_2 trim5_0 trim5_1 trim5_2 trim6_0 trim6_1 trim6_2 rst_n d0 d1 d2 d3 d4 d5 dclk vdd vddl vddc vddp vss

* supplies: vdd for the decisions, vddl for the delay lines, vddc for the strobe and the local clear drivers,
* vddp for fronts, correction and flip-flops; they are joined outside the converter

* fronts
xfront_a in_a cal_edge cal clr sel_a sel_b a0 vddp vss wrasa_front
xfront_b in_b cal_edge cal clr sel_b sel_a b0 vddp vss wrasa_front

* successive-approximation stages
xstage1 a0 b0 a1 b1 q1 qb1 f1 trim1_0 trim1_1 trim1_2 cal clr vdd vddl vddc vss wrasa_stage1
xstage2 a1 b1 a2 b2 q2 qb2 f2 trim2_0 trim2_1 trim2_2 cal clr vdd vddl vddc vss wrasa_stage2
xstage3 a2 b2 a3 b3 q3 qb3 f3 trim3_0 trim3_1 trim3_2 cal clr vdd vddl vddc vss wrasa_stage3
xstage4 a3 b3 a4 b4 q4 qb4 f4 trim4_0 trim4_1 trim4_2 cal clr vdd vddl vddc vss wrasa_stage4
xstage5 a4 b4 a5 b5 q5 qb5 f5 trim5_0 trim5_1 trim5_2 cal clr vdd vddl vddc vss wrasa_stage5
xstage6 a5 b5 op6 on6 q6 qb6 trim6_0 trim6_1 trim6_2 cal clr vdd vddc vss wrasa_stage6

* clear and sample clock
xstrobe a5 b5 op6 on6 clr dclk vddc vss wrasa_strobe

* late-decision correction
* below the highest flagged stage every bit is forced to the complement of that stage's bit (v),
* and m marks that some stage above is flagged; only q6 to c0 is on the path to dclk
xc4 c4 q2 qb1 f1 vddp vss sg13g2_mux2_1
xm3 m3 f1 f2 vddp vss sg13g2_or2_1
xv3 v3 qb2 qb1 f1 vddp vss sg13g2_mux2_1
xc3 c3 q3 v3 m3 vddp vss sg13g2_mux2_1
xm4 m4 m3 f3 vddp vss sg13g2_or2_1
xv4 v4 qb3 v3 m3 vddp vss sg13g2_mux2_1
xc2 c2 q4 v4 m4 vddp vss sg13g2_mux2_1
xm5 m5 m4 f4 vddp vss sg13g2_or2_1
xv5 v5 qb4 v4 m4 vddp vss sg13g2_mux2_1
xc1 c1 q5 v5 m5 vddp vss sg13g2_mux2_1
xm6 m6 m5 f5 vddp vss sg13g2_or2_1
xv6 v6 qb5 v5 m5 vddp vss sg13g2_mux2_1
xc0 c0 q6 v6 m6 vddp vss sg13g2_mux2_1

* output flip-flops, d5 from the first stage
xflop5 d5 dclk q1 rst_n vddp vss sg13g2_dfrbpq_1
xflop4 d4 dclk c4 rst_n vddp vss sg13g2_dfrbpq_1
xflop3 d3 dclk c3 rst_n vddp vss sg13g2_dfrbpq_1
xflop2 d2 dclk c2 rst_n vddp vss sg13g2_dfrbpq_1
xflop1 d1 dclk c1 rst_n vddp vss sg13g2_dfrbpq_1
xflop0 d0 dclk c0 rst_n vddp vss sg13g2_dfrbpq_1

* estimated wire loads
cw_clr clr vss 20f $ clear spine along six stages, about 200 um
cw_dclk dclk vss 10f $ clock to six flip-flops
cw_sel_a sel_a vss 2f
cw_sel_b sel_b vss 2f
cw_a0 a0 vss 3f
cw_b0 b0 vss 3f
cw_q1 q1 vss 2f
cw_q2 q2 vss 2f
cw_q3 q3 vss 2f
cw_q4 q4 vss 2f
cw_q5 q5 vss 2f
cw_q6 q6 vss 2f
.ends
