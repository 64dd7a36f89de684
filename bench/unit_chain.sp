wrasa unit chain, one unit driven and loaded by units: rising and falling delay, clear, charge

.param edge=50p clrw={vdd < 1.15 ? 120p : vdd < 1.25 ? 78p : 52p}
.param start=1.2n stop={start+edge+clrw}
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vss vss 0 0

* rise, then clear with the chain input falling as a cleared mux output would, rise again, fall
vin src 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd} {start} {vdd} {start+edge} 0 2.4n 0 {2.4n+edge} {vdd} 3.4n {vdd} {3.4n+edge} 0)
rin src n0 50

* clear pulse of about 2 u
vclr src_clr 0 pwl(0 0 {start} 0 {start+edge} {vdd} {stop} {vdd} {stop+edge} 0)
vclrb src_clrb 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0 {stop} 0 {stop+edge} {vdd})
rclr src_clr clr 50
rclrb src_clrb clrb 50

* measured unit on its own supply, clear pins through current probes
vprobe_clr clr clr_dut 0
vprobe_clrb clrb clrb_dut 0

xu1 n0 n1 clr clrb vdd vss wrasa_unit
xu2 n1 n2 clr clrb vdd vss wrasa_unit
xu3 n2 n3 clr clrb vdd vss wrasa_unit
xu4 n3 n4 clr_dut clrb_dut vdd_dut vss wrasa_unit
xu5 n4 n5 clr clrb vdd vss wrasa_unit
xu6 n5 n6 clr clrb vdd vss wrasa_unit

.tran 1p 5.6n 0 5p
.save v(n3) v(n4) v(xu4.mid) v(clrb) i(vdut) i(vprobe_clr) i(vprobe_clrb)

* delays
.meas tran rise trig v(n3) val={vdd/2} rise=1 targ v(n4) val={vdd/2} rise=1
.meas tran fall trig v(n3) val={vdd/2} fall=1 td=3.3n targ v(n4) val={vdd/2} fall=1 td=3.3n
.meas tran unit_rise_ps param='rise*1e12'
.meas tran unit_fall_ps param='fall*1e12'

* clear, from the clrb edge; the next unit switches at 0.43 to 0.46 vdd
.meas tran clear_edge when v(clrb)={vdd/2} fall=1
.meas tran out_low when v(n4)={0.4*vdd} fall=1
.meas tran mid_high when v(xu4.mid)={0.9*vdd} rise=1 td=0.5n
.meas tran clear_out_u param='(out_low-clear_edge)/rise'
.meas tran clear_mid_u param='(mid_high-clear_edge)/rise'
.meas tran clear_rebound_v max v(n4) from={stop+edge+0.1n} to=2.35n

* charge of one rise and one clear, with the gate charge of the unit's own clear devices
.meas tran supply_q integ i(vdut) from=0.1n to=2.3n
.meas tran clr_q integ i(vprobe_clr) from=1n to={start+edge+clrw/2}
.meas tran clrb_q integ i(vprobe_clrb) from={start+edge+clrw/2} to=2.3n
.meas tran unit_charge_fc param='(clr_q+clrb_q-supply_q)*1e15'
.end
