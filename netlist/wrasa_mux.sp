.subckt wrasa_mux short long sel_long sel_short clrb out vdd vss

* branches, each input device under its select device
xnsl x sel_long pl vss sg13_lv_nmos w=2u l=0.13u $ upper limit, its gate is a detector select load
xnil pl long vss vss sg13_lv_nmos w=2.5u l=0.13u $ wider than the select, the leg's rise sets most of the delay
xnss x sel_short ps vss sg13_lv_nmos w=2u l=0.13u
xnis ps short vss vss sg13_lv_nmos w=2.5u l=0.13u

* input drain precharge pairs, each leg gates the device next to its own drain
xppl1 kl short vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ restores pl once both legs are low
xppl2 pl long kl vdd sg13_lv_pmos w=0.3u l=0.13u
xpps1 ks long vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpps2 ps short ks vdd sg13_lv_pmos w=0.3u l=0.13u

* dynamic node precharge and keeper
* no foot: the clear pulls both selects low first, so no branch fights xpcx
xpcx x clrb vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xppx1 kx long vdd vdd sg13_lv_pmos w=0.2u l=0.13u $ keeps x high while idle, small to keep x light
xppx2 x short kx vdd sg13_lv_pmos w=0.2u l=0.13u

* output, cleared by its own pull-down once x is back up
xpo out x vdd vdd sg13_lv_pmos w=4u l=0.13u $ rising out into a detector input, one unit and 5 ff of wire
xno out x vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends wrasa_mux
