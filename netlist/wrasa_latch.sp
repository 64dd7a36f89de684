.subckt wrasa_latch s r q qb vdd vss

* set and reset
XNS qb s vss vss sg13_lv_nmos w=1.5u l=0.13u $ overpowers xpqb, equal gate load on s and r
XNR q r vss vss sg13_lv_nmos w=1.5u l=0.13u $ mirror of xns

* storage pair
XPQ q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ rising q into the flip-flop, weaker than xnr
XNQ q qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds q low
XPQB qb q vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ mirror of xpq
XNQB qb q vss vss sg13_lv_nmos w=0.5u l=0.13u $ mirror of xnq
.ends
