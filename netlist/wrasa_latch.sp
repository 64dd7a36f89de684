.subckt wrasa_latch s r q qb vdd vss

* set and reset
xns qb s vss vss sg13_lv_nmos w=2u l=0.13u $ overpowers xpqb quickly, equal gate load on s and r
xnr q r vss vss sg13_lv_nmos w=2u l=0.13u $ mirror of xns

* storage pair
xpq q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ rising q into the flip-flop
xnq q qb vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds q low, small to leave q free to rise
xpqb qb q vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ mirror of xpq
xnqb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u $ mirror of xnq
.ends
