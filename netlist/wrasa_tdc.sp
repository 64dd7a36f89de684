.subckt wrasa_tdc in_a in_b cal_edge cal trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 trim3_0 trim3_1 trim3_2
+ trim4_0 trim4_1 trim4_2 trim5_0 trim5_1 trim5_2 trim6_0 trim6_1 trim6_2 rst_n d0 d1 d2 d3 d4 d5 dclk vdd vddl vddc vddp vss

* supplies: vdd for the decisions, vddl for the delay lines, vddc for the strobe and the local clear drivers,
* vddp for fronts, correction and flip-flops; they are joined outside the converter

* fronts
xfront_a in_a cal_edge cal clr sel_a sel_b a0 vddp vss wrasa_front
xfront_b in_b cal_edge cal clr sel_b sel_a b0 vddp vss wrasa_front

* successive-approximation stages
xstage1 a0 b0 a1 b1 q1 qb1 f1 trim1_0 trim1_1 trim1_2 cal clr dclk vdd vddl vddc vss wrasa_stage1
xstage2 a1 b1 a2 b2 q2 qb2 f2 trim2_0 trim2_1 trim2_2 cal clr dclk vdd vddl vddc vss wrasa_stage2
xstage3 a2 b2 a3 b3 q3 qb3 f3 trim3_0 trim3_1 trim3_2 cal clr dclk vdd vddl vddc vss wrasa_stage3
xstage4 a3 b3 a4 b4 q4 qb4 f4 trim4_0 trim4_1 trim4_2 cal clr dclk vdd vddl vddc vss wrasa_stage4
xstage5 a4 b4 a5 b5 q5 qb5 f5 trim5_0 trim5_1 trim5_2 cal clr dclk vdd vddl vddc vss wrasa_stage5
xstage6 a5 b5 op6 on6 q6 qb6 trim6_0 trim6_1 trim6_2 cal clr vdd vddc vss wrasa_stage6

* clear and sample clock
xstrobe a5 b5 op6 on6 rst_n clr dclk vddc vss wrasa_strobe

* raw bits and flags, d5 from the first stage
xflop_q1 r1 dclk q1 rst_n vddp vss sg13g2_dfrbpq_1
xflop_q2 r2 dclk q2 rst_n vddp vss sg13g2_dfrbpq_1
xflop_q3 r3 dclk q3 rst_n vddp vss sg13g2_dfrbpq_1
xflop_q4 r4 dclk q4 rst_n vddp vss sg13g2_dfrbpq_1
xflop_q5 r5 dclk q5 rst_n vddp vss sg13g2_dfrbpq_1
xflop_q6 r6 dclk q6 rst_n vddp vss sg13g2_dfrbpq_1
xflop_f1 g1 dclk f1 rst_n vddp vss sg13g2_dfrbpq_1
xflop_f2 g2 dclk f2 rst_n vddp vss sg13g2_dfrbpq_1
xflop_f3 g3 dclk f3 rst_n vddp vss sg13g2_dfrbpq_1
xflop_f4 g4 dclk f4 rst_n vddp vss sg13g2_dfrbpq_1
xflop_f5 g5 dclk f5 rst_n vddp vss sg13g2_dfrbpq_1

* late-decision correction after the flip-flops
* every bit below the highest flagged stage takes the complement of that stage's bit, so a detector that
* resolves late reaches one flip-flop only; w_k is that complement for stage k, m_k marks a flag above it
xrb1 rb1 r1 vddp vss sg13g2_inv_1
xrb2 rb2 r2 vddp vss sg13g2_inv_1
xrb3 rb3 r3 vddp vss sg13g2_inv_1
xrb4 rb4 r4 vddp vss sg13g2_inv_1
xrb5 rb5 r5 vddp vss sg13g2_inv_1
xm3 m3 g1 g2 vddp vss sg13g2_or2_1
xm4 m4 g1 g2 g3 vddp vss sg13g2_or3_1
xm5 m5 g1 g2 g3 g4 vddp vss sg13g2_or4_1
xm6 m6 m5 g5 vddp vss sg13g2_or2_1
xw3 w3 rb2 rb1 g1 vddp vss sg13g2_mux2_1
xw4 w4 rb3 w3 m3 vddp vss sg13g2_mux2_1
xx4 x4 rb4 rb3 g3 vddp vss sg13g2_mux2_1
xw5 w5 x4 w3 m3 vddp vss sg13g2_mux2_1
xx5 x5 rb5 rb4 g4 vddp vss sg13g2_mux2_1
xy5 y5 x5 rb3 g3 vddp vss sg13g2_mux2_1
xw6 w6 y5 w3 m3 vddp vss sg13g2_mux2_1
xd5 d5 r1 vddp vss sg13g2_buf_1
xd4 d4 r2 rb1 g1 vddp vss sg13g2_mux2_1
xd3 d3 r3 w3 m3 vddp vss sg13g2_mux2_1
xd2 d2 r4 w4 m4 vddp vss sg13g2_mux2_1
xd1 d1 r5 w5 m5 vddp vss sg13g2_mux2_1
xd0 d0 r6 w6 m6 vddp vss sg13g2_mux2_1

* estimated wire loads
cw_clr clr vss 20f $ clear spine along six stages, about 200 um
cw_dclk dclk vss 15f $ clock to eleven flip-flops and five flags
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
