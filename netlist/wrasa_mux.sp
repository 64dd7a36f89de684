.subckt wrasa_mux short long sel_long sel_short clr clrb out vdd vss

* branches, each input device under its select device
xnsl x sel_long pl vss sg13_lv_nmos w=2u l=0.13u $ select next to x, its gate is set before the input arrives
xnil pl long vss vss sg13_lv_nmos w=2u l=0.13u $ input under the select device
xnss x sel_short ps vss sg13_lv_nmos w=2u l=0.13u $ mirror of xnsl
xnis ps short vss vss sg13_lv_nmos w=2u l=0.13u $ mirror of xnil

* input drain precharge pairs
xppl1 kl long vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ restores pl once both legs are low
xppl2 pl short kl vdd sg13_lv_pmos w=0.3u l=0.13u $ restores pl once both legs are low
xpps1 ks long vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ restores ps once both legs are low
xpps2 ps short ks vdd sg13_lv_pmos w=0.3u l=0.13u $ restores ps once both legs are low

* dynamic node clear
xpcx x clrb vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores x within the clear
xppx1 kx long vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeps x high while idle
xppx2 x short kx vdd sg13_lv_pmos w=0.3u l=0.13u $ keeps x high while idle

* output
xpo out x vdd vdd sg13_lv_pmos w=3u l=0.13u $ rising out into one detector input, one unit and wire
xno out x vss vss sg13_lv_nmos w=0.4u l=0.13u $ holds out low while x is high
xncl out clr vss vss sg13_lv_nmos w=0.8u l=0.13u $ pulls out low while x recovers
.ends wrasa_mux
