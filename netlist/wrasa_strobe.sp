.subckt wrasa_strobe a6 b6 op on rst_n clr dclk vdd vss

* timeout once both stage-6 inputs have been high for about 100 ps
Xboth bothb a6 b6 vdd vss sg13g2_nand2_1
Xtwait twait bothb vdd vss sg13g2_buf_1
Xtmo timeout twait vdd vss sg13g2_inv_2

* fire = not(enable and (op or on or timeout) or hold and not late), enable = armed and a stage-6 input high
* the pulse holds itself until the delay line (late) has passed it, whatever the triggers do, and its loop
* closes at hold, ahead of the clr driver's heavy load
Xno fire op nt vss sg13_lv_nmos w=3.0u l=0.13u $ decision edge
Xnn fire on nt vss sg13_lv_nmos w=3.0u l=0.13u $ same as op so both pd outputs see one load
Xnt fire timeout nt vss sg13_lv_nmos w=2.0u l=0.13u
Xna nt enable vss vss sg13_lv_nmos w=6.0u l=0.13u $ one clr a conversion
Xnh fire hold nh vss sg13_lv_nmos w=1.5u l=0.13u
Xnl nh lateb vss vss sg13_lv_nmos w=1.5u l=0.13u
Xpo po op vdd vdd sg13_lv_pmos w=1.5u l=0.13u
Xpn pt on po vdd sg13_lv_pmos w=1.5u l=0.13u
Xpt pe timeout pt vdd sg13_lv_pmos w=1.5u l=0.13u
Xpa pe enable vdd vdd sg13_lv_pmos w=8.0u l=0.13u $ ends the pulse, with the two below; in series with xpl into the driver's first stage
Xph fire hold pe vdd sg13_lv_pmos w=3.0u l=0.13u
Xpl fire lateb pe vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ with its inv_1 driver this sets the end of the pulse

* clr driver, three stages at a fanout of about 3 into every stage's clear drivers and select clears
* the kit's pmos gives no more current above about 16 um a finger (saturation at 1.08 v, tt, 125 c: 3.1 mA at 64 um,
* 9.5 mA in eight fingers), so each wide device is split into fingers of 8 um or less
Xp1 hold fire vdd vdd sg13_lv_pmos w=8u l=0.13u
Xn1 hold fire vss vss sg13_lv_nmos w=4u l=0.13u
Xp2 clrn hold vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
Xn2 clrn hold vss vss sg13_lv_nmos w=12u l=0.13u ng=2

* last stage, held high while rst_n is low
Xp3 clr clrn vdd vdd sg13_lv_pmos w=64u l=0.13u ng=8
Xpr clr rst_n vdd vdd sg13_lv_pmos w=4u l=0.13u
Xn3 clr clrn nr vss sg13_lv_nmos w=40u l=0.13u ng=8
Xnr nr rst_n vss vss sg13_lv_nmos w=120u l=0.13u ng=24 $ static gate, three times xn3 so the series pair ends the pulse fast

* pulse width, a kit delay gate in the loop, which tracks the units' clear and the detectors' reset
Xw1 late hold vdd vss sg13g2_dlygate4sd1_1
Xlateb lateb late vdd vss sg13g2_inv_1

* rearm once the pulse has ended and both stage-6 inputs are low
* a trigger counts only while a stage-6 input is high, so the detector's outputs may still be resetting when
* the strobe re-arms; an input rises again only in the next conversion, long after the detector has reset.
* one input is enough, so a conversion with a silent input still ends in a clear
Xpi1 i1 a6 vdd vdd sg13_lv_pmos w=2u l=0.13u
Xpi2 idle b6 i1 vdd sg13_lv_pmos w=2u l=0.13u
Xni1 idle a6 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xni2 idle b6 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xpe1 enb armed vdd vdd sg13_lv_pmos w=3u l=0.13u $ enable falls soon after the pulse disarms the strobe
Xpe2 ie a6 vdd vdd sg13_lv_pmos w=3u l=0.13u
Xpe3 enb b6 ie vdd sg13_lv_pmos w=3u l=0.13u
Xne1 enb a6 ne1 vss sg13_lv_nmos w=3u l=0.13u
Xne2 enb b6 ne1 vss sg13_lv_nmos w=3u l=0.13u
Xne3 ne1 armed vss vss sg13_lv_nmos w=3u l=0.13u
Xpen enable enb vdd vdd sg13_lv_pmos w=6u l=0.13u
Xnen enable enb vss vss sg13_lv_nmos w=3u l=0.13u

* arming latch, reset by the pulse, set once idle
Xpb1 ab1 armed vdd vdd sg13_lv_pmos w=2u l=0.13u
Xpb2 armedb idle ab1 vdd sg13_lv_pmos w=2u l=0.13u
Xnb1 armedb armed vss vss sg13_lv_nmos w=0.5u l=0.13u
Xnb2 armedb idle vss vss sg13_lv_nmos w=1u l=0.13u
Xpm1 am armedb vdd vdd sg13_lv_pmos w=4u l=0.13u
Xpm2 armed hold am vdd sg13_lv_pmos w=4u l=0.13u $ hold nearest the output, the last input to fall
Xnm1 armed armedb vss vss sg13_lv_nmos w=1u l=0.13u
Xnm2 armed hold vss vss sg13_lv_nmos w=2u l=0.13u $ disarms within a unit of the pulse

* flip-flop clock once the stage-6 latch has settled by the setup time
Xsetup dwait clr vdd vss sg13g2_dlygate4sd2_1
Xdclk dclk dwait vdd vss sg13g2_buf_4
.ends wrasa_strobe
