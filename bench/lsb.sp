wrasa lsb: stage 3 between a stage-2 mux and stage 4
.include ../netlist/wrasa_stage2.sp
.include ../netlist/wrasa_stage3.sp
.include ../netlist/wrasa_stage4.sp

.param lead=40p second=3.0n clrw={vdd < 1.15 ? 254p : 160p}
* nodes between two off devices float in the cold, so every node gets a 10 gohm shunt
.option method=gear reltol=1e-4 rshunt=1e10

vdd vdd 0 {vdd}
vss vss 0 0

* edges: a leads, clear, then b leads
va src_a 0 pwl(0 0 0.6n 0 0.65n {vdd} 2.2n {vdd} 2.25n 0 {second+lead} 0 {second+lead+50p} {vdd} 4.6n {vdd} 4.65n 0)
vb src_b 0 pwl(0 0 {0.6n+lead} 0 {0.6n+lead+50p} {vdd} 2.2n {vdd} 2.25n 0 {second} 0 {second+50p} {vdd} 4.6n {vdd} 4.65n 0)
ra src_a in_a 50
rb src_b in_b 50

* clear after each conversion, as narrow as the strobe makes it (160 ps, 254 ps at 1.08 v)
vclr src_clr 0 pwl(0 0 0.05n 0 0.08n {vdd} {0.08n+clrw-30p} {vdd} {0.08n+clrw} 0 2.25n 0 2.28n {vdd} {2.28n+clrw-30p} {vdd} {2.28n+clrw} 0)
rclr src_clr clr 50
xclrb clrb clr vdd vss sg13g2_inv_2

* stage-2 muxes on the short leg
xdrv_a in_a vss vss vdd clr clrb a2 vdd vss wrasa_mux
xdrv_b in_b vss vss vdd clr clrb b2 vdd vss wrasa_mux
cw_a2 a2 vss 5f
cw_b2 b2 vss 5f

xdut a2 b2 a3 b3 q3 qb3 f3 vss vss vdd vss clr vdd vss wrasa_stage3
xload a3 b3 a4 b4 q4 qb4 f4 vss vss vdd vss clr vdd vss wrasa_stage4

* unit chain, no clear
vu src_u 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0)
ru src_u u0 50
xu1 u0 u1 vss vdd vdd vss wrasa_unit
xu2 u1 u2 vss vdd vdd vss wrasa_unit
xu3 u2 u3 vss vdd vdd vss wrasa_unit
xu4 u3 u4 vss vdd vdd vss wrasa_unit

* latches start reset, so the operating point has no metastable solution to find
.ic v(q3)=0 v(q4)=0
.save v(a2) v(b2) v(a3) v(b3) v(u1) v(u2)
.tran 1p 4.8n 0 5p

.meas tran long_a trig v(a2) val={vdd/2} rise=1 targ v(a3) val={vdd/2} rise=1
.meas tran short_b trig v(b2) val={vdd/2} rise=1 targ v(b3) val={vdd/2} rise=1
.meas tran short_a trig v(a2) val={vdd/2} rise=2 targ v(a3) val={vdd/2} rise=2
.meas tran long_b trig v(b2) val={vdd/2} rise=2 targ v(b3) val={vdd/2} rise=2
.meas tran lsb_ps param='((long_a-short_a)+(long_b-short_b))/8*1e12'
.meas tran stage3_short_ps param='short_a*1e12'
.meas tran unit_rise trig v(u1) val={vdd/2} rise=1 targ v(u2) val={vdd/2} rise=1
.meas tran unit_fall trig v(u1) val={vdd/2} fall=1 targ v(u2) val={vdd/2} fall=1
.meas tran unit_rise_ps param='unit_rise*1e12'
.meas tran unit_fall_ps param='unit_fall*1e12'
.end
