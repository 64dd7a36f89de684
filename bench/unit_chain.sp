wrasa unit chain, one unit driven and loaded by units: rising and falling delay, clear, charge
.include ../netlist/wrasa_strobe.sp

.param edge=50p start=1.8n
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vss vss 0 0

* rst_n holds the clear at the operating point; the strobe ends it within 0.7 ns at ss_cold, before the first rise
vrst rst_n 0 pwl(0 0 20p 0 70p {vdd})

* rise, then clear with the chain input falling as a cleared mux output would, rise again, fall
vin src 0 pwl(0 0 1n 0 {1n+edge} {vdd} {start} {vdd} {start+edge} 0 3.6n 0 {3.6n+edge} {vdd} 4.6n {vdd} {4.6n+edge} 0)
rin src n0 50

* clr pulse from the strobe on a decision edge at start, clrb from a stage's local driver
vop src_op 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+0.5n} {vdd} {start+0.5n+edge} 0)
rop src_op op 50
* the strobe counts a trigger only while both its stage-6 inputs are high, so they take the decision edge too
xstrobe op op op vss rst_n clr dclk vdd vss wrasa_strobe
xclrb clrb clr vdd vss sg13g2_inv_4
cw_clr clr vss 20f
cw_dclk dclk vss 15f

* measured unit on its own supply, clear pins through current probes
vprobe_clr clr clr_dut 0
vprobe_clrb clrb clrb_dut 0

xu1 n0 n1 clr clrb vdd vss wrasa_unit
xu2 n1 n2 clr clrb vdd vss wrasa_unit
xu3 n2 n3 clr clrb vdd vss wrasa_unit
xu4 n3 n4 clr_dut clrb_dut vdd_dut vss wrasa_unit
xu5 n4 n5 clr clrb vdd vss wrasa_unit
xu6 n5 n6 clr clrb vdd vss wrasa_unit

.tran 1p 6n 0 5p
.save v(n3) v(n4) v(xu4.mid) v(clr) v(clrb) i(vdut) i(vprobe_clr) i(vprobe_clrb)

* delays
.meas tran rise trig v(n3) val={vdd/2} rise=1 targ v(n4) val={vdd/2} rise=1
.meas tran fall trig v(n3) val={vdd/2} fall=1 td=4.5n targ v(n4) val={vdd/2} fall=1 td=4.5n
.meas tran unit_rise_ps param='rise*1e12'
.meas tran unit_fall_ps param='fall*1e12'

* clear, from the clrb edge; the next unit switches at 0.43 to 0.46 vdd
.meas tran clear_width trig v(clr) val={vdd/2} rise=1 td={start} targ v(clr) val={vdd/2} fall=1 td={start}
.meas tran clear_width_u param='clear_width/rise'
.meas tran clear_edge when v(clrb)={vdd/2} fall=1 td={start}
.meas tran out_low when v(n4)={0.4*vdd} fall=1 td={start}
.meas tran mid_high when v(xu4.mid)={0.9*vdd} rise=1 td={start}
.meas tran clear_out_u param='(out_low-clear_edge)/rise'
.meas tran clear_mid_u param='(mid_high-clear_edge)/rise'
.meas tran clear_rebound_v max v(n4) from=3.1n to=3.55n

* charge of one rise and one clear, with the gate charge that the drivers put on the unit's own clear devices;
* only the charging current counts, since the discharge returns to ground
.meas tran supply_q integ i(vdut) from=0.9n to=3.5n
.meas tran clr_q integ par('max(i(vprobe_clr),0)') from=0.9n to=3.5n
.meas tran clrb_q integ par('max(i(vprobe_clrb),0)') from=0.9n to=3.5n
.meas tran unit_charge_fc param='(clr_q+clrb_q-supply_q)*1e15'
.end
