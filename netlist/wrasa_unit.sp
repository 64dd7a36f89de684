.subckt wrasa_unit in out clr clrb vdd vss
Xp1 mid in vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ weak, slow node rises only on the falling edge
Xn1 mid in foot vss sg13_lv_nmos w=1.0u l=0.13u $ fast falling mid sets the rising delay
Xnf foot clrb vss vss sg13_lv_nmos w=2.0u l=0.13u $ opens during clear so xpc never fights xn1
Xpc mid clrb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ clear pulls mid high
Xp2 out mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ fast rising output into the next unit
Xn2 out mid vss vss sg13_lv_nmos w=0.2u l=0.13u $ weak, falling edge is not timed
Xnc out clr vss vss sg13_lv_nmos w=0.3u l=0.13u $ speeds the clear of out
.ends wrasa_unit
