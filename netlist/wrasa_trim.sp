.subckt wrasa_trim tp tn t0 t1 t2 vdd vss

* bit inverters
xpi0 t0b t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static bit, minimum size
xni0 t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static bit, minimum size
xpi1 t1b t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static bit, minimum size
xni1 t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static bit, minimum size
xpi2 t2b t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static bit, minimum size
xni2 t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static bit, minimum size

* switches, a set bit steers its weight to tn
xsp0n tp t0b c0p vss sg13_lv_nmos w=0.4u l=0.13u $ width follows the weight, unit charges within the input edge
xsp0p tp t0 c0p vdd sg13_lv_pmos w=0.4u l=0.13u $ width follows the weight, unit charges within the input edge
xsn0n tn t0 c0n vss sg13_lv_nmos w=0.4u l=0.13u $ width follows the weight, unit charges within the input edge
xsn0p tn t0b c0n vdd sg13_lv_pmos w=0.4u l=0.13u $ width follows the weight, unit charges within the input edge
xsp1n tp t1b c1p vss sg13_lv_nmos w=0.8u l=0.13u $ width follows the weight
xsp1p tp t1 c1p vdd sg13_lv_pmos w=0.8u l=0.13u $ width follows the weight
xsn1n tn t1 c1n vss sg13_lv_nmos w=0.8u l=0.13u $ width follows the weight
xsn1p tn t1b c1n vdd sg13_lv_pmos w=0.8u l=0.13u $ width follows the weight
xsp2n tp t2b c2p vss sg13_lv_nmos w=1.6u l=0.13u $ width follows the weight
xsp2p tp t2 c2p vdd sg13_lv_pmos w=1.6u l=0.13u $ width follows the weight
xsn2n tn t2 c2n vss sg13_lv_nmos w=1.6u l=0.13u $ width follows the weight
xsn2p tn t2b c2n vdd sg13_lv_pmos w=1.6u l=0.13u $ width follows the weight

* unit mos capacitors, weights 1, 2 and 4 on each side
xc0p vss c0p vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit, about 3.7 ps of offset per code at tt, span above 20 ps at ff
xc0n vss c0n vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
xc1p0 vss c1p vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
xc1p1 vss c1p vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
xc1n0 vss c1n vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
xc1n1 vss c1n vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
xc2p0 vss c2p vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
xc2p1 vss c2p vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
xc2p2 vss c2p vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
xc2p3 vss c2p vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
xc2n0 vss c2n vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
xc2n1 vss c2n vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
xc2n2 vss c2n vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
xc2n3 vss c2n vss vss sg13_lv_nmos w=1.3u l=0.3u $ unit
.ends
