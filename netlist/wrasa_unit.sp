.subckt wrasa_unit in out clr clrb vdd vss
* clr is left unconnected: out is cleared by xn2 once xpc has raised mid, so no clear device fights xp2
Xp1 mid in vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, holds mid high while idle; mid rises only on the untimed falling edge
Xn1 mid in foot vss sg13_lv_nmos w=0.9u l=0.13u ng=2 $ fast falling mid; two fingers halve its drain on mid
Xnf foot clrb vss vss sg13_lv_nmos w=1.5u l=0.13u $ opens during clear so xpc never fights xn1; the stack narrows the ss-to-ff spread
Xpc mid clrb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ raises mid early enough for xn2 to pull a mux-loaded out down within the clear at ss
Xp2 out mid vdd vdd sg13_lv_pmos w=1.6u l=0.15u ng=2 $ fast rising output; 1.6 um puts the extracted unit at 26.7 ps at ff and 63.4 ps at ss, wider no longer helps
Xn2 out mid vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, clears out once mid is up; a wider one fights xp2 on the timed edge
.ends wrasa_unit
