.subckt wrasa_flag ref_a ref_b short_a short_b clr clrb flag flagb vdd vss

* neither short select, nor the clear
xpg1 g1 short_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ g rises untimed, only after a clear
xpg2 g2 short_b g1 vdd sg13_lv_pmos w=0.6u l=0.13u
xpg3 g clr g2 vdd sg13_lv_pmos w=0.6u l=0.13u $ slow rise after the clear keeps the flag from re-firing on falling legs
xng1 g short_a vss vss sg13_lv_nmos w=0.6u l=0.13u $ a select must shut the stack before the lagging leg arrives
xng2 g short_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ mirror of xng1
xng3 g clr vss vss sg13_lv_nmos w=0.3u l=0.13u

* set stack, both short legs high
xnra flagb ref_a na vss sg13_lv_nmos w=1.2u l=0.13u $ small load on the timed short leg
xnrb na ref_b nb vss sg13_lv_nmos w=1.2u l=0.13u $ same as xnra
xngs nb g vss vss sg13_lv_nmos w=2u l=0.13u

* precharge and hold until the clear
xpc flagb clrb vdd vdd sg13_lv_pmos w=2u l=0.13u $ recharges flagb and about 14 fF of wire within the clear; the stack is shut by g then, no fight
xpk flagb flag vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper of the idle level
xnk flagb flag nk vss sg13_lv_nmos w=0.3u l=0.13u $ holds a set flag
xnkc nk clrb vss vss sg13_lv_nmos w=0.3u l=0.13u $ opens the hold during the clear
xpf flag flagb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnf flag flagb vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends wrasa_flag
