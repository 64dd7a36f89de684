.subckt wrasa_trim tp tn t0 t1 t2 vdd vss

* bit inverters
XPI0 t0b t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static bit, minimum size
XNI0 t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static bit, minimum size
XPI1 t1b t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static bit, minimum size
XNI1 t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static bit, minimum size
XPI2 t2b t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static bit, minimum size
XNI2 t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static bit, minimum size

* switches, a set bit steers its weight to tn
XSP0N tp t0b c0p vss sg13_lv_nmos w=0.3u l=0.13u $ width follows the weight
XSP0P tp t0 c0p vdd sg13_lv_pmos w=0.3u l=0.13u $ width follows the weight
XSN0N tn t0 c0n vss sg13_lv_nmos w=0.3u l=0.13u $ width follows the weight
XSN0P tn t0b c0n vdd sg13_lv_pmos w=0.3u l=0.13u $ width follows the weight
XSP1N tp t1b c1p vss sg13_lv_nmos w=0.6u l=0.13u $ width follows the weight
XSP1P tp t1 c1p vdd sg13_lv_pmos w=0.6u l=0.13u $ width follows the weight
XSN1N tn t1 c1n vss sg13_lv_nmos w=0.6u l=0.13u $ width follows the weight
XSN1P tn t1b c1n vdd sg13_lv_pmos w=0.6u l=0.13u $ width follows the weight
XSP2N tp t2b c2p vss sg13_lv_nmos w=1.2u l=0.13u $ width follows the weight
XSP2P tp t2 c2p vdd sg13_lv_pmos w=1.2u l=0.13u $ width follows the weight
XSN2N tn t2 c2n vss sg13_lv_nmos w=1.2u l=0.13u $ width follows the weight
XSN2P tn t2b c2n vdd sg13_lv_pmos w=1.2u l=0.13u $ width follows the weight

* unit mos capacitors, weights 1, 2 and 4 on each side
XC0P vss c0p vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit, about 3.8 ps of offset per code at tt
XC0N vss c0n vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
XC1p0 vss c1p vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
XC1p1 vss c1p vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
XC1n0 vss c1n vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
XC1n1 vss c1n vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
XC2p0 vss c2p vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
XC2p1 vss c2p vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
XC2p2 vss c2p vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
XC2p3 vss c2p vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
XC2n0 vss c2n vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
XC2n1 vss c2n vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
XC2n2 vss c2n vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
XC2n3 vss c2n vss vss sg13_lv_nmos w=0.8u l=0.34u $ unit
.ends
