.subckt wrasa_unit in out clr clrb vdd vss
Xp1 mid in vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ weak, mid rises only on the untimed falling edge
Xn1 mid in foot vss sg13_lv_nmos w=1.5u l=0.13u $ fast falling mid; width set with xp2 by the 2 % mismatch limit
Xnf foot clrb vss vss sg13_lv_nmos w=2.6u l=0.13u $ opens during clear so xpc never fights xn1; the stack narrows the ff-to-ss spread
Xpc mid clrb vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ raises mid within the clear pulse at ss
Xp2 out mid vdd vdd sg13_lv_pmos w=2.25u l=0.13u $ fast rising output into the next unit
Xn2 out mid vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak, falling edge is budgeted only
Xnc out clr vss vss sg13_lv_nmos w=0.45u l=0.13u $ pulls out below the next unit's threshold before mid is up
.ends wrasa_unit
