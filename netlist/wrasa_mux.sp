.subckt wrasa_mux short long sel_long sel_short cal clr clrb out vdd vss

* mode lines
xpcb calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static, restores calb after the head coupling
xncb calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
xpch calh calb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ local copy of cal, keeps the coupling off the converter-wide line
xnch calh calb vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
xdcb vss calb vss vss sg13_lv_nmos w=2u l=1u $ about 20 ff, holds the head gate while x falls through the head
xdch vss calh vss vss sg13_lv_nmos w=2u l=1u $ about 20 ff, holds the head gate while x falls through the head

* conversion branches under one head device next to x
* the head is off in calibration, so no select node reaches x whatever the detector decides
xnh x calb y vss sg13_lv_nmos w=6u l=0.13u ng=3 $ static, twice the select width so that it adds little resistance
xnsl y sel_long pl vss sg13_lv_nmos w=3u l=0.13u $ on the detector output directly, four of these load it
xnil pl long foot vss sg13_lv_nmos w=3u l=0.13u $ input under the select device, same width as the select device
xnss y sel_short ps vss sg13_lv_nmos w=3u l=0.13u $ mirror of xnsl
xnis ps short foot vss sg13_lv_nmos w=3u l=0.13u $ mirror of xnil

* calibration branch with its own input device
xnhc x calh pc vss sg13_lv_nmos w=4u l=0.13u ng=2 $ static, wide so that it adds little resistance
xnic pc short foot vss sg13_lv_nmos w=2u l=0.13u $ short leg in calibration, smaller to spare the reference tap
xnid vss long vss vss sg13_lv_nmos w=2u l=0.13u $ dummy gate, puts the calibration input's load on the long leg too

* clear foot
* legs and selects can still be high when the clear begins, and each detector resets only after
* the stage before it has cleared, so x recharges with the branches cut
xnf foot clrb vss vss sg13_lv_nmos w=8u l=0.13u ng=3 $ shared by the three input devices, wide to keep it out of the delay

* input drain recharge, off in calibration
xppl1 kl long kc vdd sg13_lv_pmos w=0.3u l=0.13u $ restores pl once both legs are low
xppl2 pl short kl vdd sg13_lv_pmos w=0.3u l=0.13u $ restores pl once both legs are low
xpps1 ks long kc vdd sg13_lv_pmos w=0.3u l=0.13u $ restores ps once both legs are low
xpps2 ps short ks vdd sg13_lv_pmos w=0.3u l=0.13u $ restores ps once both legs are low
xppc kc calh vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static, feeds both pairs

* input drains held low in calibration
* the conversion input devices then switch with both ends near ground whatever the detector
* decided, so the short leg sees the same load in both decisions
xnkl pl calh vss vss sg13_lv_nmos w=0.3u l=0.13u $ static clamp, minimum
xnks ps calh vss vss sg13_lv_nmos w=0.3u l=0.13u $ static clamp, minimum

* x recharge
xppx1 kx long vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ restores x once both legs are low
xppx2 x short kx vdd sg13_lv_pmos w=0.3u l=0.13u $ restores x once both legs are low
xpcx x clrb vdd vdd sg13_lv_pmos w=3u l=0.13u $ restores x, y and the input drains within the clear while a leg is still high

* output
xpo out x vdd vdd sg13_lv_pmos w=4u l=0.13u $ rising out into one detector input, one unit and 5 ff of wire
xno out x vss vss sg13_lv_nmos w=0.4u l=0.13u $ holds out low while x is high
xncl out clr vss vss sg13_lv_nmos w=1.5u l=0.13u $ pulls out low while x recovers
.ends wrasa_mux
