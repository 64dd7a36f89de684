wrasa calmode: stages 1 and 2 in calibration, interval moved by the first decision
.include ../netlist/wrasa_stage1.sp
.include ../netlist/wrasa_stage2.sp
.include ../netlist/wrasa_stage3.sp

* the step is the typical 39 ps at every corner, so the slow corners read high
.param lsb=39p half={lsb/2} second=3.0n clrw={vdd < 1.15 ? 254p : 160p}
* nodes between two off devices float in the cold, so every node gets a 10 gohm shunt
.option method=gear reltol=1e-4 rshunt=1e10

* the supply ramps from zero, so the operating point is trivial and every block powers up into idle
vdd vdd 0 pwl(0 0 20p {vdd})
vss vss 0 0
vcal cal 0 {vdd}

* a leads by half an lsb, clear, then b leads by half an lsb
va src_a 0 pwl(0 0 0.8n 0 0.85n {vdd} 2.2n {vdd} 2.25n 0 {second} 0 {second+half} 0 {second+half+50p} {vdd} 5.0n {vdd} 5.05n 0)
vb src_b 0 pwl(0 0 {0.8n+half} 0 {0.8n+half+50p} {vdd} 2.2n {vdd} 2.25n 0 {second} 0 {second+50p} {vdd} 5.0n {vdd} 5.05n 0)
ra src_a a1 50
rb src_b b1 50

* clear after each conversion, as narrow as the strobe makes it (160 ps, 254 ps at 1.08 v)
vclr src_clr 0 pwl(0 0 0.05n 0 0.08n {vdd} {0.08n+clrw-30p} {vdd} {0.08n+clrw} 0 2.25n 0 2.28n {vdd} {2.28n+clrw-30p} {vdd} {2.28n+clrw} 0)
rclr src_clr clr 50

xstage1 a1 b1 a2 b2 q1 qb1 vss vss vdd cal clr vdd vss wrasa_stage1
xstage2 a2 b2 a3 b3 q2 qb2 vss vss vdd cal clr vdd vss wrasa_stage2
xload a3 b3 a4 b4 q3 qb3 vss vss vdd cal clr vdd vss wrasa_stage3

* latches start reset, so the operating point has no metastable solution to find
.ic v(q1)=0 v(q2)=0 v(q3)=0
.save v(a1) v(b1) v(a2) v(b2) v(q1)
.tran 1p 5.0n 0 5p

.meas tran in_first trig v(a1) val={vdd/2} rise=1 td=0.5n targ v(b1) val={vdd/2} rise=1 td=0.5n
.meas tran out_first trig v(a2) val={vdd/2} rise=1 td=0.5n targ v(b2) val={vdd/2} rise=1 td=0.5n
.meas tran in_second trig v(a1) val={vdd/2} rise=2 td=0.5n targ v(b1) val={vdd/2} rise=2 td=0.5n
.meas tran out_second trig v(a2) val={vdd/2} rise=2 td=0.5n targ v(b2) val={vdd/2} rise=2 td=0.5n
.meas tran q1_first find v(q1) at=2.1n
.meas tran q1_second find v(q1) at=4.9n
.meas tran shift_first_ps param='(out_first-in_first)*1e12'
.meas tran shift_second_ps param='(out_second-in_second)*1e12'
.meas tran cal_shift_lsb param='abs((out_first-in_first)-(out_second-in_second))/lsb'
.end
