wrasa calmode: stages 1 and 2 in calibration, interval moved by the first decision
.include ../netlist/wrasa_stage1.sp
.include ../netlist/wrasa_stage2.sp
.include ../netlist/wrasa_stage3.sp
.include ../netlist/wrasa_stage6.sp

* rst_n holds the clear at power-up, so no front starts a conversion of its own
.param t0=3n second={t0+4n}
* nodes between two off devices float in the cold, so every node gets a 10 gohm shunt
.option method=gear reltol=1e-4 rshunt=1e10

* the supply ramps from zero, so the operating point is trivial and every block powers up into idle
vdd vdd 0 pwl(0 0 0.2n {vdd})
vss vss 0 0
vcal cal 0 pwl(0 0 0.2n {vdd})
vrst rst_n 0 pwl(0 0 1.5n 0 1.55n {vdd})

* the corner's own unit, from a chain that has settled to idle after the supply ramp
vu src_u 0 pwl(0 0 {t0} 0 {t0+50p} {vdd})
ru src_u u0 50
xu1 u0 u1 vss vdd vdd vss wrasa_unit
xu2 u1 u2 vss vdd vdd vss wrasa_unit
xu3 u2 u3 vss vdd vdd vss wrasa_unit
xu4 u3 u4 vss vdd vdd vss wrasa_unit
xu5 u4 u5 vss vdd vdd vss wrasa_unit

* a leads by half a typical unit, both fall together, then b leads by as much
.param half=20p
va src_a 0 pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+1.6n} {vdd} {t0+1.65n} 0 {second+half} 0 {second+half+50p} {vdd} {second+1.6n} {vdd} {second+1.65n} 0)
vb src_b 0 pwl(0 0 {t0+half} 0 {t0+half+50p} {vdd} {t0+1.6n} {vdd} {t0+1.65n} 0 {second} 0 {second+50p} {vdd} {second+1.6n} {vdd} {second+1.65n} 0)
ra src_a in_a 50
rb src_b in_b 50

* fronts in conversion mode hold each edge until the clear, so PD1 sees both signs
xfront_a in_a vss vss clr sel_a sel_b a1 vdd vss wrasa_front
xfront_b in_b vss vss clr sel_b sel_a b1 vdd vss wrasa_front

xstage1 a1 b1 a2 b2 q1 qb1 f1 vss vss vdd cal clr dclk vdd vdd vdd vss wrasa_stage1
xstage2 a2 b2 a3 b3 q2 qb2 f2 vss vss vdd cal clr dclk vdd vdd vdd vss wrasa_stage2
xload a3 b3 a4 b4 q3 qb3 f3 vss vss vdd cal clr dclk vdd vdd vdd vss wrasa_stage3

* the clear comes from the strobe once a detector on stage 3's outputs has decided
xlast a4 b4 op6 on6 q6 qb6 vss vss vdd cal clr vdd vdd vss wrasa_stage6
xstrobe a4 b4 op6 on6 rst_n clr dclk vdd vss wrasa_strobe
cw_clr clr vss 20f
cw_dclk dclk vss 10f

.save v(a1) v(b1) v(a2) v(b2) v(q1) v(f1) v(f2) v(u1) v(u5)
.tran 1p {second+2.2n} 0 5p

.meas tran unit trig v(u1) val={vdd/2} rise=1 td={t0-0.1n} targ v(u5) val={vdd/2} rise=1 td={t0-0.1n}
.meas tran lsb_ps param='unit/4*1e12'
.meas tran in_first trig v(a1) val={vdd/2} rise=1 td={t0-0.1n} targ v(b1) val={vdd/2} rise=1 td={t0-0.1n}
.meas tran out_first trig v(a2) val={vdd/2} rise=1 td={t0-0.1n} targ v(b2) val={vdd/2} rise=1 td={t0-0.1n}
.meas tran in_second trig v(a1) val={vdd/2} rise=1 td={second-0.1n} targ v(b1) val={vdd/2} rise=1 td={second-0.1n}
.meas tran out_second trig v(a2) val={vdd/2} rise=1 td={second-0.1n} targ v(b2) val={vdd/2} rise=1 td={second-0.1n}
.meas tran q1_first find v(q1) at={t0+1.5n}
.meas tran q1_second find v(q1) at={second+1.5n}
.meas tran flag1_v max v(f1) from={t0} to={second+2.2n}
.meas tran flag2_v max v(f2) from={t0} to={second+2.2n}
.meas tran cal_flag_v param='max(flag1_v, flag2_v)'
.meas tran shift_first_ps param='(out_first-in_first)*1e12'
.meas tran shift_second_ps param='(out_second-in_second)*1e12'
* four units outside 20 to 800 ps are no unit delays, and the row then reads 1e6 and fails
.meas tran cal_shift_lsb param='(unit > 20e-12 && unit < 800e-12) ? abs((out_first-in_first)-(out_second-in_second))/(unit/4) : 1e6'
.end
