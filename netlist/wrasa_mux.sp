.subckt wrasa_mux short long sel_long sel_short clr clrb out vdd vss

* branches, each input device under its select device
xnsl x sel_long pl vss sg13_lv_nmos w=2u l=0.13u $ upper limit, its gate is a detector select load
xnil pl long foot vss sg13_lv_nmos w=2.5u l=0.13u $ wider than the select, the leg's rise sets most of the delay
xnss x sel_short ps vss sg13_lv_nmos w=2u l=0.13u $ mirror of xnsl
xnis ps short foot vss sg13_lv_nmos w=2.5u l=0.13u $ mirror of xnil

* foot, open during clear
* the legs fall 2.5 to 3 units after clrb, so without a foot x cannot rise and out stays high for 4 units
xnf foot clrb vss vss sg13_lv_nmos w=3u l=0.13u $ shared by both branches, costs about 0.1 unit of delay

* input drain precharge pairs, each leg gates the device next to its own drain
xppl1 kl short vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ restores pl once both legs are low
xppl2 pl long kl vdd sg13_lv_pmos w=0.3u l=0.13u $ restores pl once both legs are low
xpps1 ks long vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ restores ps once both legs are low
xpps2 ps short ks vdd sg13_lv_pmos w=0.3u l=0.13u $ restores ps once both legs are low

* dynamic node clear and keeper
xpcx x clrb vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ raises x and the open branch within a unit of clrb
xppx1 kx long vdd vdd sg13_lv_pmos w=0.2u l=0.13u $ keeps x high while idle, small to keep x light
xppx2 x short kx vdd sg13_lv_pmos w=0.2u l=0.13u $ keeps x high while idle, small to keep x light

* output
xpo out x vdd vdd sg13_lv_pmos w=4u l=0.13u $ rising out into a detector input, one unit and 5 ff of wire
xno out x vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak, out is cleared by xncl
xncl out clr vss vss sg13_lv_nmos w=1.5u l=0.13u $ fights xpo only until x is up, which the foot makes quick
.ends wrasa_mux
