.subckt wrasa_mux short long sel_long sel_short cal clr clrb out vdd vss

* mode line
xpcb calb cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static mode line
xncb calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u $ static mode line

* long select: sel_long and not cal
xpsl1 nl sel_long vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ same input load as the short gate, quick select release
xpsl2 nl calb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ mode line, static
xnsl1 nlk sel_long vss vss sg13_lv_nmos w=1.2u l=0.13u $ fast falling nl, select timing edge
xnsl2 nl calb nlk vss sg13_lv_nmos w=1.2u l=0.13u $ fast falling nl, select timing edge
xpgl gl nl vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ fast rising select
xngl gl nl vss vss sg13_lv_nmos w=0.8u l=0.13u $ quick select release after a reset of the detector

* short select: sel_short or cal
xpss1 nsk sel_short vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ same input load as the long gate, quick select release
xpss2 ns cal nsk vdd sg13_lv_pmos w=0.5u l=0.13u $ mode line, static
xnss1 ns sel_short vss vss sg13_lv_nmos w=1.2u l=0.13u $ same input load as the long gate
xnss2 ns cal vss vss sg13_lv_nmos w=1.5u l=0.13u $ forces the short leg in calibration, holds ns against the select edge
xpgs gs ns vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ fast rising select
xngs gs ns vss vss sg13_lv_nmos w=0.8u l=0.13u $ quick select release after a reset of the detector

* evaluation branches, input device under the select device
xnsell x gl pl vss sg13_lv_nmos w=1.5u l=0.13u $ unit plus mux delay flat from 1.5u to 3u, smallest load
xninl pl long foot vss sg13_lv_nmos w=1.5u l=0.13u $ unit plus mux delay flat from 1.5u to 3u, smallest load
xnsels x gs ps vss sg13_lv_nmos w=1.5u l=0.13u $ unit plus mux delay flat from 1.5u to 3u, smallest load
xnins ps short foot vss sg13_lv_nmos w=1.5u l=0.13u $ unit plus mux delay flat from 1.5u to 3u, smallest load

xnf foot clrb vss vss sg13_lv_nmos w=4.0u l=0.13u $ cuts both branches during clear so x recharges while a leg is still high

* precharge pairs gated by both legs
xppx1 kx long vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ recharges x once both legs are low
xppx2 x short kx vdd sg13_lv_pmos w=0.3u l=0.13u $ recharges x once both legs are low
xppl1 kl long vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ recharges the long input drain
xppl2 pl short kl vdd sg13_lv_pmos w=0.3u l=0.13u $ recharges the long input drain
xpps1 ks long vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ recharges the short input drain
xpps2 ps short ks vdd sg13_lv_pmos w=0.3u l=0.13u $ recharges the short input drain
xpcx x clrb vdd vdd sg13_lv_pmos w=2.0u l=0.13u $ restores x within the clear while a leg is still high

* output, forced low by clear
xpo out x vdd vdd sg13_lv_pmos w=3.0u l=0.13u $ fast rising out into the next stage
xno out x vss vss sg13_lv_nmos w=0.4u l=0.13u $ falling out only at clear
xnc out clr vss vss sg13_lv_nmos w=1.0u l=0.13u $ clear device on the output
.ends wrasa_mux
