wrasa lsb: stage 3 between a stage-2 mux and stage 4
.include ../netlist/wrasa_stage2.sp
.include ../netlist/wrasa_stage3.sp
.include ../netlist/wrasa_stage4.sp
.include ../netlist/wrasa_stage6.sp
.include ../netlist/wrasa_pd.sp
.include ../netlist/wrasa_trim.sp
.include ../netlist/wrasa_latch.sp
.include ../netlist/wrasa_mux.sp
.include ../netlist/wrasa_flag.sp
.include ../netlist/wrasa_front.sp
.include ../netlist/wrasa_strobe.sp

* rst_n holds the clear at power-up, so no front starts a conversion of its own
* the lead is over 4 LSB at every corner, so stage 3's detector has decided before its short leg ends and the
* step is four whole units, as in a conversion; at about 1 LSB the lagging path waits for its select and reads short
.param lead=300p t0=3n second={t0+4n}
* nodes between two off devices float in the cold, so every node gets a 10 gohm shunt
.option method=gear reltol=1e-4 rshunt=1e10

* the supply ramps from zero, so every latch powers up to a rail
vdd vdd 0 pwl(0 0 0.2n {vdd})
vss vss 0 0
vrst rst_n 0 pwl(0 0 1.5n 0 1.55n {vdd})

* edges: a leads, both fall together, then b leads
va src_a 0 pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+1.6n} {vdd} {t0+1.65n} 0 {second+lead} 0 {second+lead+50p} {vdd} {second+1.6n} {vdd} {second+1.65n} 0)
vb src_b 0 pwl(0 0 {t0+lead} 0 {t0+lead+50p} {vdd} {t0+1.6n} {vdd} {t0+1.65n} 0 {second} 0 {second+50p} {vdd} {second+1.6n} {vdd} {second+1.65n} 0)
ra src_a in_a 50
rb src_b in_b 50

* fronts hold each edge until the clear
xfront_a in_a vss vss clr sel_a sel_b a1 vdd vss wrasa_front
xfront_b in_b vss vss clr sel_b sel_a b1 vdd vss wrasa_front

* stage-2 muxes on the short leg, with their local clear
xclrb clrb clr vdd vss sg13g2_inv_2
xdrv_a a1 vss vss vdd clrb a2 vdd vss wrasa_mux
xdrv_b b1 vss vss vdd clrb b2 vdd vss wrasa_mux
cw_a2 a2 vss 5f
cw_b2 b2 vss 5f

xdut a2 b2 a3 b3 q3 qb3 f3 vss vss vdd vss clr dclk vdd vdd vdd vss wrasa_stage3
xload a3 b3 a4 b4 q4 qb4 f4 vss vss vdd vss clr dclk vdd vdd vdd vss wrasa_stage4

* the clear comes from the strobe once a detector on stage 4's outputs has decided
xlast a4 b4 op6 on6 q6 qb6 vss vss vdd vss clr vdd vdd vss wrasa_stage6
xstrobe a4 b4 op6 on6 rst_n clr dclk vdd vss wrasa_strobe
cw_clr clr vss 20f
cw_dclk dclk vss 10f

* unit chain, no clear
vu src_u 0 pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+1n} {vdd} {t0+1.05n} 0)
ru src_u u0 50
xu1 u0 u1 vss vdd vdd vss wrasa_unit
xu2 u1 u2 vss vdd vdd vss wrasa_unit
xu3 u2 u3 vss vdd vdd vss wrasa_unit
xu4 u3 u4 vss vdd vdd vss wrasa_unit

.save v(a2) v(b2) v(a3) v(b3) v(u1) v(u2) v(clr) v(f3)
.tran 1p {second+2.2n} 0 5p

.meas tran long_a trig v(a2) val={vdd/2} rise=1 td={t0-0.1n} targ v(a3) val={vdd/2} rise=1 td={t0-0.1n}
.meas tran short_b trig v(b2) val={vdd/2} rise=1 td={t0-0.1n} targ v(b3) val={vdd/2} rise=1 td={t0-0.1n}
.meas tran short_a trig v(a2) val={vdd/2} rise=1 td={second-0.1n} targ v(a3) val={vdd/2} rise=1 td={second-0.1n}
.meas tran long_b trig v(b2) val={vdd/2} rise=1 td={second-0.1n} targ v(b3) val={vdd/2} rise=1 td={second-0.1n}
.meas tran lsb_ps param='((long_a-short_a)+(long_b-short_b))/8*1e12'
.meas tran stage3_short_ps param='short_a*1e12'
.meas tran clear_width trig v(clr) val={vdd/2} rise=1 td={t0} targ v(clr) val={vdd/2} fall=1 td={t0}
.meas tran clear_width_ps param='clear_width*1e12'
.meas tran flag3_v max v(f3) from={t0} to={second+2.2n}
.meas tran unit_rise trig v(u1) val={vdd/2} rise=1 td={t0-0.1n} targ v(u2) val={vdd/2} rise=1 td={t0-0.1n}
.meas tran unit_fall trig v(u1) val={vdd/2} fall=1 td={t0-0.1n} targ v(u2) val={vdd/2} fall=1 td={t0-0.1n}
.meas tran unit_rise_ps param='unit_rise*1e12'
.meas tran unit_fall_ps param='unit_fall*1e12'
.end
