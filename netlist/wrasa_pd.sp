.subckt wrasa_pd ip in cal flagb op on long_a short_a long_b short_b tp tn vdd vss

* input stages, their outputs carry the trim array and are the core's sources
xnip tp ip vss vss sg13_lv_nmos w=3u l=0.13u $ sinks tp, its trim load and xp within one edge, low trip for an early start
xpip1 kp in vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ tp recharges only with both inputs low
xpip2 tp ip kp vdd sg13_lv_pmos w=1.2u l=0.13u $ tp recharges only with both inputs low
xnin tn in vss vss sg13_lv_nmos w=3u l=0.13u $ mirror of xnip
xpin1 kn ip vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ mirror of xpip1
xpin2 tn in kn vdd sg13_lv_pmos w=1.2u l=0.13u $ mirror of xpip2

* arbiter core
xncp xp xn tp vss sg13_lv_nmos w=1u l=0.13u $ xp follows tp while xn is high, wider adds more node capacitance than gm
xpcp xp xn vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ restores the losing node, sets the metastable level near 0.55 v
xncn xn xp tn vss sg13_lv_nmos w=1u l=0.13u $ mirror of xncp
xpcn xn xp vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ mirror of xpcp

* core reset, both inputs low
xpsp1 sp in vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ recharges xp, and the late input kicks the losing node up through this pair
xpsp2 xp ip sp vdd sg13_lv_pmos w=1.2u l=0.13u $ own input next to the node
xpsn1 sn ip vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ mirror of xpsp1
xpsn2 xn in sn vdd sg13_lv_pmos w=1.2u l=0.13u $ mirror of xpsp2

* metastability filter
xnfp fp xn xp vss sg13_lv_nmos w=0.5u l=0.13u $ conducts once xn exceeds xp by a threshold, wider drags xp and slows the decision
xpfp fp xn vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ holds fp while xn sits near the metastable level
xpgp1 gp in vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ recharges fp with both inputs low
xpgp2 fp ip gp vdd sg13_lv_pmos w=0.4u l=0.13u $ recharges fp with both inputs low
xnfn fn xp xn vss sg13_lv_nmos w=0.5u l=0.13u $ mirror of xnfp
xpfn fn xp vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ mirror of xpfp
xpgn1 gn ip vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ mirror of xpgp1
xpgn2 fn in gn vdd sg13_lv_pmos w=0.4u l=0.13u $ mirror of xpgp2

* output drivers
xpop op fp vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ rising op into the latch, select gates and wire, wider loads fp more than it gains
xnop op fp vss vss sg13_lv_nmos w=0.4u l=0.13u $ falling op only at reset
xnxp op xp vss vss sg13_lv_nmos w=0.4u l=0.13u $ holds op low near metastability, clears it as xp recovers
xpon on fn vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ mirror of xpop
xnon on fn vss vss sg13_lv_nmos w=0.4u l=0.13u $ mirror of xnop
xnxn on xn vss vss sg13_lv_nmos w=0.4u l=0.13u $ mirror of xnxp

* idle detector
xpzr1 kz ip vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ high trip, so the outputs clear early on the slow falling inputs
xpzr2 zr in kz vdd sg13_lv_pmos w=1.6u l=0.13u $ high trip, so the outputs clear early on the slow falling inputs
xnzr1 zr ip vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, keeps the trip high
xnzr2 zr in vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, keeps the trip high
xnzp op zr vss vss sg13_lv_nmos w=1.5u l=0.13u $ overrides xpop until fp recovers
xnzn on zr vss vss sg13_lv_nmos w=1.5u l=0.13u $ mirror of xnzp

* select gates, long = decision and not cal, short = decision or cal or flag
xpcal calb cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static mode line
xncal calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u $ static mode line
xpla1 kla cal vdd vdd sg13_lv_pmos w=2u l=0.13u $ static, off in calibration
xpla2 long_a fp kla vdd sg13_lv_pmos w=2u l=0.13u $ rising long select of path a, one mux select device
xnla1 long_a fp vss vss sg13_lv_nmos w=0.4u l=0.13u $ falls only at reset
xnla2 long_a cal vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the long select low in calibration
xplb1 klb cal vdd vdd sg13_lv_pmos w=2u l=0.13u $ mirror of xpla1
xplb2 long_b fn klb vdd sg13_lv_pmos w=2u l=0.13u $ mirror of xpla2
xnlb1 long_b fn vss vss sg13_lv_nmos w=0.4u l=0.13u $ mirror of xnla1
xnlb2 long_b cal vss vss sg13_lv_nmos w=0.3u l=0.13u $ mirror of xnla2
xpsb1 short_b fp vdd vdd sg13_lv_pmos w=1u l=0.13u $ rising short select of path b when a leads
xpsb2 short_b calb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static, calibration
xpsb3 short_b flagb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ late decision, flag releases the mux
xnsb1 short_b fp nsb1 vss sg13_lv_nmos w=0.6u l=0.13u $ falls only at reset
xnsb2 nsb1 calb nsb2 vss sg13_lv_nmos w=0.6u l=0.13u $ falls only at reset
xnsb3 nsb2 flagb vss vss sg13_lv_nmos w=0.6u l=0.13u $ falls only at reset
xpsa1 short_a fn vdd vdd sg13_lv_pmos w=1u l=0.13u $ mirror of xpsb1
xpsa2 short_a calb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ mirror of xpsb2
xpsa3 short_a flagb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ mirror of xpsb3
xnsa1 short_a fn nsa1 vss sg13_lv_nmos w=0.6u l=0.13u $ mirror of xnsb1
xnsa2 nsa1 calb nsa2 vss sg13_lv_nmos w=0.6u l=0.13u $ mirror of xnsb2
xnsa3 nsa2 flagb vss vss sg13_lv_nmos w=0.6u l=0.13u $ mirror of xnsb3
.ends wrasa_pd
