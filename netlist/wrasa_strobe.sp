.subckt wrasa_strobe a6 b6 op on clr dclk vdd vss

* timeout once both stage-6 inputs have been high for about 100 ps
Xboth bothb a6 b6 vdd vss sg13g2_nand2_1
Xtwait twait bothb vdd vss sg13g2_buf_1
Xtmo timeout twait vdd vss sg13g2_inv_2

* fire = not((armed or clr) and (op or on or timeout))
* clr is held until the triggers have fallen, because a mux whose select is still up when its foot opens fires
* again; stage 6 carries the other stages' select loads, so its detector resets with theirs
Xno fire op nt vss sg13_lv_nmos w=2.0u l=0.13u $ decision edge, small load on the pd output
Xnn fire on nt vss sg13_lv_nmos w=2.0u l=0.13u $ same as op so both pd outputs see one load
Xnt fire timeout nt vss sg13_lv_nmos w=2.0u l=0.13u
Xna nt armed vss vss sg13_lv_nmos w=4.0u l=0.13u $ one clr a conversion
Xnh nt clr vss vss sg13_lv_nmos w=1.0u l=0.13u $ holds fire low after armed has fallen
Xpa pa armed vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ static, holds fire high between conversions
Xph fire clr pa vdd sg13_lv_pmos w=1.0u l=0.13u
Xpo po op vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ three in series end the clr within about 60 ps of the last trigger
Xpn pt on po vdd sg13_lv_pmos w=2.5u l=0.13u
Xpt fire timeout pt vdd sg13_lv_pmos w=2.5u l=0.13u

* clr driver
Xpc clr fire vdd vdd sg13_lv_pmos w=10.0u l=0.13u $ one stage from fire keeps the decision-to-clr delay short
Xnc clr fire vss vss sg13_lv_nmos w=5.0u l=0.13u

* rearm once the clr has ended and no trigger is left
Xclrb clrb clr vdd vss sg13g2_inv_1
Xtrig trigb op on timeout vdd vss sg13g2_nor3_1
Xidle idle trigb clrb vdd vss sg13g2_and2_1
Xarmed armed clr armedb vdd vss sg13g2_nor2_2
Xarmedb armedb armed idle vdd vss sg13g2_nor2_1

* flip-flop clock after the stage-6 latch and the setup time
Xsetup dwait clr vdd vss sg13g2_dlygate4sd2_1 $ the stage-6 latch and the correction gates settle within the setup time before dclk, at ss_cold too
Xdclk dclk dwait vdd vss sg13g2_buf_4
.ends wrasa_strobe
