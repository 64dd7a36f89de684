.subckt wrasa_pd ip in op on tp tn vdd vss

* arbiter core
XNIP tp ip mp vss sg13_lv_nmos w=2u l=0.13u $ input device on top, its drain is the decision node
XNCP mp tn vss vss sg13_lv_nmos w=2u l=0.13u $ cross-coupled pull-down, grounded source for full gate drive
XPCP tp tn vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores the losing node, weak to keep the trip point low
XNIN tn in mn vss sg13_lv_nmos w=2u l=0.13u $ mirror of xnip
XNCN mn tp vss vss sg13_lv_nmos w=2u l=0.13u $ mirror of xncp
XPCN tn tp vdd vdd sg13_lv_pmos w=1u l=0.13u $ mirror of xpcp

* reset paths, conducting only with both inputs low
XPRP1 rp in vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ recharges tp within the clear
XPRP2 tp ip rp vdd sg13_lv_pmos w=1.5u l=0.13u $ own input next to tp, cuts the path as soon as ip rises
XPRN1 rn ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ mirror of xprp1
XPRN2 tn in rn vdd sg13_lv_pmos w=1.5u l=0.13u $ mirror of xprp2

* metastability filter
XNFP fp tn tp vss sg13_lv_nmos w=1u l=0.13u $ conducts only once tn exceeds tp by a threshold
XPKP fp op vdd vdd sg13_lv_pmos w=0.15u l=0.3u $ long keeper, holds fp through metastability
XPFP1 ffp in vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ recharges fp within the clear
XPFP2 fp ip ffp vdd sg13_lv_pmos w=0.6u l=0.13u $ recharges fp within the clear
XNFN fn tp tn vss sg13_lv_nmos w=1u l=0.13u $ mirror of xnfp
XPKN fn on vdd vdd sg13_lv_pmos w=0.15u l=0.3u $ mirror of xpkp
XPFN1 ffn ip vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ mirror of xpfp1
XPFN2 fn in ffn vdd sg13_lv_pmos w=0.6u l=0.13u $ mirror of xpfp2

* output drivers
XNOP op fp vss vss sg13_lv_nmos w=0.7u l=0.13u $ falling op only at reset
XPOP op fp vdd vdd sg13_lv_pmos w=3u l=0.13u $ rising op into the latch, four select gates and wire
XNON on fn vss vss sg13_lv_nmos w=0.7u l=0.13u $ mirror of xnop
XNRP op tp vss vss sg13_lv_nmos w=1u l=0.13u $ clears op as soon as tp recovers
XNRN on tn vss vss sg13_lv_nmos w=1u l=0.13u $ mirror of xnrp
XPON on fn vdd vdd sg13_lv_pmos w=3u l=0.13u $ mirror of xpop
.ends
