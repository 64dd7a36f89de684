.subckt wrasa_flag ref_a ref_b short_a short_b clr dclk flag relb vdd vss

* neither short select, nor the clear
* clr is the same net that clears the selects, so the falling selects during the clear never set the flag
xpg1 g1 short_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpg2 g2 short_b g1 vdd sg13_lv_pmos w=0.6u l=0.13u
xpg3 g clr g2 vdd sg13_lv_pmos w=0.6u l=0.13u
xng1 g short_a vss vss sg13_lv_nmos w=0.6u l=0.13u $ a select must shut the stack before the lagging leg arrives
xng2 g short_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xng3 g clr vss vss sg13_lv_nmos w=0.6u l=0.13u

* set stack, both short legs high
xnra flagb ref_a na vss sg13_lv_nmos w=1.2u l=0.13u $ small load on the timed short leg
xnrb na ref_b nb vss sg13_lv_nmos w=1.2u l=0.13u
xngs nb g vss vss sg13_lv_nmos w=2u l=0.13u

* held through the dclk that samples it, cleared while dclk is high
xpd dclkb dclk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnd dclkb dclk vss vss sg13_lv_nmos w=0.3u l=0.13u
xpc flagb dclkb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xpk flagb flag vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper of the idle level
xnk flagb flag nk vss sg13_lv_nmos w=0.3u l=0.13u $ holds a set flag
xnkc nk dclkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xpf flag flagb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnf flag flagb vss vss sg13_lv_nmos w=0.4u l=0.13u

* release of the short selects, never during the clear or the sampling
xpr1 r1 flagb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpr2 r2 clr r1 vdd sg13_lv_pmos w=1u l=0.13u
xpr3 rel dclk r2 vdd sg13_lv_pmos w=1u l=0.13u
xnr1 rel flagb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnr2 rel clr vss vss sg13_lv_nmos w=0.3u l=0.13u
xnr3 rel dclk vss vss sg13_lv_nmos w=0.3u l=0.13u
xpb relb rel vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnb relb rel vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives both short-select stacks
.ends wrasa_flag
