.subckt wrasa_pd ip in cal relb op on long_a short_a long_b short_b tp tn clr clrb vdd vss

* input devices, their drains carry the trim array and are the core's sources
xnip tp ip vss vss sg13_lv_nmos w=4u l=0.13u $ discharges tp and its trim load within the input edge
xpip1 kp in vdd vdd sg13_lv_pmos w=1u l=0.13u $ tp recharges only with both inputs low
xpip2 tp ip kp vdd sg13_lv_pmos w=1u l=0.13u $ tp recharges only with both inputs low
xnin tn in vss vss sg13_lv_nmos w=4u l=0.13u $ mirror of xnip
xpin1 kn ip vdd vdd sg13_lv_pmos w=1u l=0.13u $ mirror of xpip1
xpin2 tn in kn vdd sg13_lv_pmos w=1u l=0.13u $ mirror of xpip2

* arbiter core
xncp xp xn tp vss sg13_lv_nmos w=2.5u l=0.13u $ pulls xp down while xn is high, gm against the filter load; wider adds its own gate load
xpcp xp xn vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ holds the losing node, sets the metastable level near 0.55 v
xncn xn xp tn vss sg13_lv_nmos w=2.5u l=0.13u $ mirror of xncp
xpcn xn xp vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ mirror of xpcp

* core reset, both inputs low
xpsp1 sp in vdd vdd sg13_lv_pmos w=1u l=0.13u $ recharges xp once both inputs are low
xpsp2 xp ip sp vdd sg13_lv_pmos w=1u l=0.13u $ own input next to the node
xpsn1 sn ip vdd vdd sg13_lv_pmos w=1u l=0.13u $ mirror of xpsp1
xpsn2 xn in sn vdd sg13_lv_pmos w=1u l=0.13u $ mirror of xpsp2

* metastability filter, fp falls only once xn exceeds xp by a threshold
xnfp fp xn xp vss sg13_lv_nmos w=2u l=0.13u $ discharges the three gates on fp, wider drags xp and slows the decision
xpfp fp xn vdd vdd sg13_lv_pmos w=0.2u l=0.13u $ holds fp while xn sits near the metastable level
xpgp1 gp in vdd vdd sg13_lv_pmos w=1u l=0.13u $ recharges fp with both inputs low
xpgp2 fp ip gp vdd sg13_lv_pmos w=1u l=0.13u $ recharges fp with both inputs low
xnfn fn xp xn vss sg13_lv_nmos w=2u l=0.13u $ mirror of xnfp
xpfn fn xp vdd vdd sg13_lv_pmos w=0.2u l=0.13u $ mirror of xpfp
xpgn1 gn ip vdd vdd sg13_lv_pmos w=1u l=0.13u $ mirror of xpgp1
xpgn2 fn in gn vdd sg13_lv_pmos w=1u l=0.13u $ mirror of xpgp2

* direct clear, so the detector never waits for its inputs to reset it
xprp xp clrb vdd vdd sg13_lv_pmos w=1u l=0.13u $ fights the core only until the clear has pulled the inputs low
xprn xn clrb vdd vdd sg13_lv_pmos w=1u l=0.13u
xptrp tp clrb vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ the trim nodes recharge directly, not through the core
xptrn tn clrb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xpfrp fp clrb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpfrn fn clrb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* outputs to the latch
xpop op fp vdd vdd sg13_lv_pmos w=1u l=0.13u $ latch set device and wire, kept small to leave fp to the short select
xnop op fp vss vss sg13_lv_nmos w=0.8u l=0.13u $ falls only at the clear, within its pulse
xpon on fn vdd vdd sg13_lv_pmos w=1u l=0.13u $ mirror of xpop
xnon on fn vss vss sg13_lv_nmos w=0.8u l=0.13u $ mirror of xnop

* mode line
xpcal calb cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static
xncal calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u $ static

* long selects, decision and not cal, pull-up cut by clr
xhla hla clr vdd vdd sg13_lv_pmos w=3u l=0.13u
xpla1 kla cal hla vdd sg13_lv_pmos w=3u l=0.13u
xpla2 long_a fp kla vdd sg13_lv_pmos w=3u l=0.13u $ one mux select device and wire, after two series devices
xnla1 long_a fp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnla2 long_a cal vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the long select low in calibration
xnlac long_a clr vss vss sg13_lv_nmos w=1u l=0.13u
xhlb hlb clr vdd vdd sg13_lv_pmos w=3u l=0.13u
xplb1 klb cal hlb vdd sg13_lv_pmos w=3u l=0.13u
xplb2 long_b fn klb vdd sg13_lv_pmos w=3u l=0.13u
xnlb1 long_b fn vss vss sg13_lv_nmos w=0.3u l=0.13u
xnlb2 long_b cal vss vss sg13_lv_nmos w=0.3u l=0.13u
xnlbc long_b clr vss vss sg13_lv_nmos w=1u l=0.13u

* short selects, decision or cal or flag, pull-up cut by clr
xhsb hsb clr vdd vdd sg13_lv_pmos w=6u l=0.13u $ wide, so the timed edge barely feels it
xpsb1 short_b fp hsb vdd sg13_lv_pmos w=2u l=0.13u $ the timed edge, one mux select device, a flag input and wire
* the calibration pull-up is not cut: in calibration the select stays high through the clear, whose legs are cleared directly
xpsb2 short_b calb vdd vdd sg13_lv_pmos w=6u l=0.13u $ holds the short select against the mux coupling in calibration
xpsb3 short_b relb hsb vdd sg13_lv_pmos w=1.5u l=0.13u $ flag releases the waiting mux within half a unit
xnsb3 short_b relb nsb1 vss sg13_lv_nmos w=0.8u l=0.13u $ next to the output, so a set flag leaves the stack nodes off short_b
xnsb1 nsb1 fp nsb2 vss sg13_lv_nmos w=0.8u l=0.13u
xnsb2 nsb2 calb vss vss sg13_lv_nmos w=0.8u l=0.13u
xnsbc short_b clr vss vss sg13_lv_nmos w=1u l=0.13u
xhsa hsa clr vdd vdd sg13_lv_pmos w=6u l=0.13u
xpsa1 short_a fn hsa vdd sg13_lv_pmos w=2u l=0.13u
xpsa2 short_a calb vdd vdd sg13_lv_pmos w=6u l=0.13u
xpsa3 short_a relb hsa vdd sg13_lv_pmos w=1.5u l=0.13u
xnsa3 short_a relb nsa1 vss sg13_lv_nmos w=0.8u l=0.13u
xnsa1 nsa1 fn nsa2 vss sg13_lv_nmos w=0.8u l=0.13u
xnsa2 nsa2 calb vss vss sg13_lv_nmos w=0.8u l=0.13u
xnsac short_a clr vss vss sg13_lv_nmos w=1u l=0.13u
.ends wrasa_pd
