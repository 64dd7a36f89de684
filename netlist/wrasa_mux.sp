.subckt wrasa_mux short long sel_long sel_short cal clr clrb out vdd vss

* mode and clear enables
xpcb calb cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static mode line
xncb calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u $ static mode line
xpen1 enk cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ stacked pair, edge only at clear release
xpen2 en clr enk vdd sg13_lv_pmos w=0.6u l=0.13u $ stacked pair, edge only at clear release
xnen1 en cal vss vss sg13_lv_nmos w=0.3u l=0.13u $ mode line, static
xnen2 en clr vss vss sg13_lv_nmos w=0.5u l=0.13u $ drops the long select early in the clear

* long select: sel_long and not cal, held off during clear
xpsl1 nl sel_long vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ same input load as the short gate
xpsl2 nl en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ releases the select at clear
xnsl1 nlk sel_long vss vss sg13_lv_nmos w=0.8u l=0.13u $ fast falling nl, select timing edge
xnsl2 nl en nlk vss sg13_lv_nmos w=0.8u l=0.13u $ fast falling nl, select timing edge
xpgl gl nl vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ fast rising select into one nmos gate
xngl gl nl vss vss sg13_lv_nmos w=0.3u l=0.13u $ falling select only at clear

* short select: sel_short or cal, held off during clear
xpss1 nsk sel_short vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ same input load as the long gate
xpss2 ns cal nsk vdd sg13_lv_pmos w=0.3u l=0.13u $ mode line, static
xpss3 ns clrb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ releases the select at clear
xnss1 nsm sel_short vss vss sg13_lv_nmos w=0.8u l=0.13u $ matches the long gate's stack
xnss2 nsm cal vss vss sg13_lv_nmos w=0.8u l=0.13u $ forces the short leg in calibration
xnss3 ns clrb nsm vss sg13_lv_nmos w=0.8u l=0.13u $ matches the long gate's stack
xpgs gs ns vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ fast rising select into one nmos gate
xngs gs ns vss vss sg13_lv_nmos w=0.3u l=0.13u $ falling select only at clear

* evaluation branches, input device under the select device
xnsell x gl pl vss sg13_lv_nmos w=1.0u l=0.13u
xninl pl long vss vss sg13_lv_nmos w=1.0u l=0.13u
xnsels x gs ps vss sg13_lv_nmos w=1.0u l=0.13u
xnins ps short vss vss sg13_lv_nmos w=1.0u l=0.13u

* precharge pairs gated by both legs
xppx1 kx long vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ recharges x once both legs are low
xppx2 x short kx vdd sg13_lv_pmos w=0.3u l=0.13u $ recharges x once both legs are low
xppl1 kl long vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ recharges the long input drain
xppl2 pl short kl vdd sg13_lv_pmos w=0.3u l=0.13u $ recharges the long input drain
xpps1 ks long vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ recharges the short input drain
xpps2 ps short ks vdd sg13_lv_pmos w=0.3u l=0.13u $ recharges the short input drain
xpcx x clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ restores x within the clear while a leg is still high

* output, forced low by clear
xpo1 ko clr vdd vdd sg13_lv_pmos w=2.0u l=0.13u $ stacked pull-up, fast rising out into the next stage
xpo2 out x ko vdd sg13_lv_pmos w=2.0u l=0.13u $ stacked pull-up, fast rising out into the next stage
xno1 out x vss vss sg13_lv_nmos w=0.4u l=0.13u $ falling out only at clear
xno2 out clr vss vss sg13_lv_nmos w=0.4u l=0.13u $ clear device on the output
.ends wrasa_mux
