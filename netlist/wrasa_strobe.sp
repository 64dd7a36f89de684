.subckt wrasa_strobe a6 b6 op on rst_n clr dclk vdd vss

* timeout once both stage-6 inputs have been high for about 100 ps
Xboth bothb a6 b6 vdd vss sg13g2_nand2_1
Xtwait twait bothb vdd vss sg13g2_buf_1
Xtmo timeout twait vdd vss sg13g2_inv_2

* fire = not(armed and (op or on or timeout) or clr and not late or not rst_n)
* clr is a pulse of fixed width: it holds itself until the delay line (late) has passed it, whatever the triggers do
Xno fire op nt vss sg13_lv_nmos w=2.0u l=0.13u $ decision edge, small load on the pd output
Xnn fire on nt vss sg13_lv_nmos w=2.0u l=0.13u $ same as op so both pd outputs see one load
Xnt fire timeout nt vss sg13_lv_nmos w=2.0u l=0.13u
Xna nt armed vss vss sg13_lv_nmos w=4.0u l=0.13u $ one clr a conversion
Xnh fire clr nh vss sg13_lv_nmos w=1.0u l=0.13u
Xnl nh lateb vss vss sg13_lv_nmos w=1.0u l=0.13u
Xnr fire rstb vss vss sg13_lv_nmos w=1.0u l=0.13u $ clr held while rst_n is low
Xpo po op vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Xpn pt on po vdd sg13_lv_pmos w=1.0u l=0.13u
Xpt pe timeout pt vdd sg13_lv_pmos w=1.0u l=0.13u
Xpa pe armed vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Xph pr clr pe vdd sg13_lv_pmos w=2.0u l=0.13u
Xpl pr lateb pe vdd sg13_lv_pmos w=2.0u l=0.13u
Xpr fire rstb pr vdd sg13_lv_pmos w=2.0u l=0.13u
Xrstb rstb rst_n vdd vss sg13g2_inv_1

* clr driver
Xpc clr fire vdd vdd sg13_lv_pmos w=12.0u l=0.13u $ one stage from fire keeps the decision-to-clr delay short
Xnc clr fire vss vss sg13_lv_nmos w=6.0u l=0.13u

* pulse width, kit gates that track the units' clear
Xw1 w1 clr vdd vss sg13g2_dlygate4sd1_1
Xw2 late w1 vdd vss sg13g2_buf_1
Xlateb lateb late vdd vss sg13g2_inv_1

* rearm once the clr has ended and no trigger is left
Xclrb clrb clr vdd vss sg13g2_inv_1
Xtrig trigb op on timeout vdd vss sg13g2_nor3_1
Xidle idle trigb clrb vdd vss sg13g2_and2_1
Xarmed armed clr armedb vdd vss sg13g2_nor2_2
Xarmedb armedb armed idle vdd vss sg13g2_nor2_1

* flip-flop clock once the stage-6 latch has settled by the setup time
Xsetup dwait clr vdd vss sg13g2_dlygate4sd1_1
Xdclk dclk dwait vdd vss sg13g2_buf_4
.ends wrasa_strobe
