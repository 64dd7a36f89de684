wrasa unit chain, rising and falling delay of one unit loaded by the next

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclr clr 0 0
Vclrb clrb 0 {vdd}
Vin src 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.5n {vdd} 1.55n 0)
Rin src n0 50

Xu1 n0 n1 clr clrb vdd vss wrasa_unit
Xu2 n1 n2 clr clrb vdd vss wrasa_unit
Xu3 n2 n3 clr clrb vdd vss wrasa_unit
Xu4 n3 n4 clr clrb vdd vss wrasa_unit
Xu5 n4 n5 clr clrb vdd vss wrasa_unit
Xu6 n5 n6 clr clrb vdd vss wrasa_unit

.option method=gear reltol=1e-4
.tran 1p 3n 0 5p
.save v(n3) v(n4)
.meas tran rise trig v(n3) val={vdd/2} rise=1 targ v(n4) val={vdd/2} rise=1
.meas tran fall trig v(n3) val={vdd/2} fall=1 targ v(n4) val={vdd/2} fall=1
.meas tran unit_rise_ps param='rise*1e12'
.meas tran unit_fall_ps param='fall*1e12'
.end
