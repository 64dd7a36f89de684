.subckt wrasa_mux short long sel_long sel_short clrb out vdd vss

* branches, each input device under its select device
xnsl x sel_long pl vss sg13_lv_nmos w=2u l=0.13u $ upper limit, its gate is a detector select load
xnil pl long vss vss sg13_lv_nmos w=2.5u l=0.13u $ wider than the select, the leg's rise sets most of the delay
xnss x sel_short ps vss sg13_lv_nmos w=2u l=0.13u
xnis ps short vss vss sg13_lv_nmos w=2.5u l=0.13u

* input drain restores, each gated by its own leg only
* a restore that the other leg also gated was cut off early by the short leg, which then pumped the long branch's
* drain above the supply and made the long branch the slower one
xppl pl long vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpps ps short vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* dynamic node precharge and keeper
* no foot: the clear pulls both selects low first, so no branch fights xpcx
xpcx x clrb vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xppx1 kx long vdd vdd sg13_lv_pmos w=0.2u l=0.13u $ keeps x high while idle, small to keep x light
xppx2 x short kx vdd sg13_lv_pmos w=0.2u l=0.13u

* output, cleared by its own pull-down once x is back up
xpo out x vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ rising out into the next detector, its first unit and 18 ff of wire; twice 4 um takes 18 ps off a stage at tt 1.08 v
xno out x vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends wrasa_mux
