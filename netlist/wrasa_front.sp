.subckt wrasa_front in cal_edge cal clr sel peer out vdd vss

* mode
Xcalb calb cal vdd vss sg13g2_inv_1

* selected input for the peer front
Xselb selb in calb cal_edge cal vdd vss sg13g2_a22oi_1
Xsel sel selb vdd vss sg13g2_inv_2

* arming latch, cleared by clr or a change of mode, set once both selected inputs are low
* a change of cal with an input high would otherwise arm the other branch onto a high input
Xcald cald cal vdd vss sg13g2_dlygate4sd1_1
Xchg chg cal cald vdd vss sg13g2_xor2_1
Xarm arm sel peer vdd vss sg13g2_nor2_1
Xhin hin chg enb cal vdd vss sg13g2_or3_1
Xhcal hcal chg enb calb vdd vss sg13g2_or3_1
Xenin enin hin clr vdd vss sg13g2_nor2_2 $ clr nearest the output, to re-arm one gate after it ends
Xencal encal hcal clr vdd vss sg13g2_nor2_2
Xenb enb enin encal arm vdd vss sg13g2_nor3_1

* capture gate x = not(in and enin or cal_edge and encal)
Xna x in na vss sg13_lv_nmos w=3.0u l=0.13u $ timed edge, nearest x
Xne na enin vss vss sg13_lv_nmos w=4.0u l=0.13u $ arming device of the in branch
Xnb x cal_edge nb vss sg13_lv_nmos w=3.0u l=0.13u $ same stack as the in branch so both modes match
Xnf nb encal vss vss sg13_lv_nmos w=4.0u l=0.13u $ arming device of the cal_edge branch
Xpa x in pm vdd sg13_lv_pmos w=0.4u l=0.13u $ keeps x high while idle
Xpe x enin pm vdd sg13_lv_pmos w=1.2u l=0.13u $ raises x once the front is disarmed
Xpb pm cal_edge vdd vdd sg13_lv_pmos w=0.4u l=0.13u
Xpf pm encal vdd vdd sg13_lv_pmos w=1.2u l=0.13u
Xpx x clrb vdd vdd sg13_lv_pmos w=2.0u l=0.13u $ fast clear of x, fights the stack only until enin falls

* held output
Xclrb clrb clr vdd vss sg13g2_inv_2
Xhold hold out clrb vdd vss sg13g2_nand2_1
Xpo out x vdd vdd sg13_lv_pmos w=3.5u l=0.13u $ timed rising out into about 10 ff
Xph out hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ holds out high once the input falls
Xno out x nh vss sg13_lv_nmos w=0.8u l=0.13u $ clear path only
Xnh nh hold vss vss sg13_lv_nmos w=0.8u l=0.13u $ clear path only
Xnc out clr vss vss sg13_lv_nmos w=1.2u l=0.13u $ starts the clear of out before x is fully up
.ends wrasa_front
