v {xschem version=3.4.6 file_version=1.2
* ---------------------------------------------------------------------------
* ctat_gen.sch  CTAT current from a triode channel
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ground-referenced gate stack} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MB l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -480 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -420 0 1 {name=l3 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 -450 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {copy of M3} 70 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -330 0 0 {name=MBC l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -330 0 0 {name=l5 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 20 -360 0 1 {name=l6 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 -300 0 1 {name=l7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {cascode, as in ref_core} 70 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -210 0 0 {name=MD2_1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -210 0 0 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 -240 0 1 {name=l10 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 -180 0 1 {name=l11 sig_type=std_logic lab=md2_1}
C {lab_pin.sym} 20 -210 0 1 {name=l12 sig_type=std_logic lab=vss}
T {upper diode, sets the channel gate} 70 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -90 0 0 {name=MD2_2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -90 0 0 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 -120 0 1 {name=l14 sig_type=std_logic lab=md2_1}
C {lab_pin.sym} 20 -60 0 1 {name=l15 sig_type=std_logic lab=md2_2}
C {lab_pin.sym} 20 -90 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MD2_3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 30 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 0 0 1 {name=l18 sig_type=std_logic lab=md2_2}
C {lab_pin.sym} 20 60 0 1 {name=l19 sig_type=std_logic lab=md2_3}
C {lab_pin.sym} 20 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MD2_4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 120 0 1 {name=l22 sig_type=std_logic lab=md2_3}
C {lab_pin.sym} 20 180 0 1 {name=l23 sig_type=std_logic lab=md2_4}
C {lab_pin.sym} 20 150 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 270 0 0 {name=MD2_5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 270 0 0 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 240 0 1 {name=l26 sig_type=std_logic lab=md2_4}
C {lab_pin.sym} 20 300 0 1 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 270 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 390 0 0 {name=MD1_1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 390 0 0 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 360 0 1 {name=l30 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 420 0 1 {name=l31 sig_type=std_logic lab=md1_1}
C {lab_pin.sym} 20 390 0 1 {name=l32 sig_type=std_logic lab=vss}
T {lower diode, sets the channel drain} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=MD1_2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 510 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 480 0 1 {name=l34 sig_type=std_logic lab=md1_1}
C {lab_pin.sym} 20 540 0 1 {name=l35 sig_type=std_logic lab=md1_2}
C {lab_pin.sym} 20 510 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 630 0 0 {name=MD1_3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 630 0 0 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 600 0 1 {name=l38 sig_type=std_logic lab=md1_2}
C {lab_pin.sym} 20 660 0 1 {name=l39 sig_type=std_logic lab=md1_3}
C {lab_pin.sym} 20 630 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MD1_4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l41 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 720 0 1 {name=l42 sig_type=std_logic lab=md1_3}
C {lab_pin.sym} 20 780 0 1 {name=l43 sig_type=std_logic lab=md1_4}
C {lab_pin.sym} 20 750 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 870 0 0 {name=MD1_5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 870 0 0 {name=l45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 840 0 1 {name=l46 sig_type=std_logic lab=md1_4}
C {lab_pin.sym} 20 900 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 870 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Channel and drain hold} 500 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -450 0 0 {name=MDCA l=20u w=1u ng=1 m=100 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -450 0 0 {name=l49 sig_type=std_logic lab=vglc}
C {lab_pin.sym} 520 -480 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -420 0 1 {name=l51 sig_type=std_logic lab=dc_stack}
C {lab_pin.sym} 520 -450 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {100 array units in the thick-oxide unit shape of trim_bit, so code 128 runs near 10 ms at tt} 570 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -330 0 0 {name=MC l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l53 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 -360 0 1 {name=l54 sig_type=std_logic lab=vglc}
C {lab_pin.sym} 520 -300 0 1 {name=l55 sig_type=std_logic lab=nf}
C {lab_pin.sym} 520 -330 0 1 {name=l56 sig_type=std_logic lab=vss}
T {cascode against the supply} 570 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -210 0 0 {name=MF l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -210 0 0 {name=l57 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 -240 0 1 {name=l58 sig_type=std_logic lab=nf}
C {lab_pin.sym} 520 -180 0 1 {name=l59 sig_type=std_logic lab=nr}
C {lab_pin.sym} 520 -210 0 1 {name=l60 sig_type=std_logic lab=vss}
T {wide follower, holds nr near n1} 570 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -90 0 0 {name=MR_1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -90 0 0 {name=l61 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 -120 0 1 {name=l62 sig_type=std_logic lab=nr}
C {lab_pin.sym} 520 -60 0 1 {name=l63 sig_type=std_logic lab=mr_1}
C {lab_pin.sym} 520 -90 0 1 {name=l64 sig_type=std_logic lab=vss}
T {triode channel, mobility gives the CTAT slope} 570 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 30 0 0 {name=MR_2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 30 0 0 {name=l65 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 0 0 1 {name=l66 sig_type=std_logic lab=mr_1}
C {lab_pin.sym} 520 60 0 1 {name=l67 sig_type=std_logic lab=mr_2}
C {lab_pin.sym} 520 30 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=MR_3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l69 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 120 0 1 {name=l70 sig_type=std_logic lab=mr_2}
C {lab_pin.sym} 520 180 0 1 {name=l71 sig_type=std_logic lab=mr_3}
C {lab_pin.sym} 520 150 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 270 0 0 {name=MR_4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l73 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 240 0 1 {name=l74 sig_type=std_logic lab=mr_3}
C {lab_pin.sym} 520 300 0 1 {name=l75 sig_type=std_logic lab=mr_4}
C {lab_pin.sym} 520 270 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 390 0 0 {name=MR_5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 390 0 0 {name=l77 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 360 0 1 {name=l78 sig_type=std_logic lab=mr_4}
C {lab_pin.sym} 520 420 0 1 {name=l79 sig_type=std_logic lab=mr_5}
C {lab_pin.sym} 520 390 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 510 0 0 {name=MR_6 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 0 {name=l81 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 480 0 1 {name=l82 sig_type=std_logic lab=mr_5}
C {lab_pin.sym} 520 540 0 1 {name=l83 sig_type=std_logic lab=mr_6}
C {lab_pin.sym} 520 510 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 630 0 0 {name=MR_7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l85 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 600 0 1 {name=l86 sig_type=std_logic lab=mr_6}
C {lab_pin.sym} 520 660 0 1 {name=l87 sig_type=std_logic lab=mr_7}
C {lab_pin.sym} 520 630 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=MR_8 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l89 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 720 0 1 {name=l90 sig_type=std_logic lab=mr_7}
C {lab_pin.sym} 520 780 0 1 {name=l91 sig_type=std_logic lab=mr_8}
C {lab_pin.sym} 520 750 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 870 0 0 {name=MR_9 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 870 0 0 {name=l93 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 840 0 1 {name=l94 sig_type=std_logic lab=mr_8}
C {lab_pin.sym} 520 900 0 1 {name=l95 sig_type=std_logic lab=mr_9}
C {lab_pin.sym} 520 870 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 990 0 0 {name=MR_10 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 990 0 0 {name=l97 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 960 0 1 {name=l98 sig_type=std_logic lab=mr_9}
C {lab_pin.sym} 520 1020 0 1 {name=l99 sig_type=std_logic lab=mr_10}
C {lab_pin.sym} 520 990 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1110 0 0 {name=MR_11 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1110 0 0 {name=l101 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 1080 0 1 {name=l102 sig_type=std_logic lab=mr_10}
C {lab_pin.sym} 520 1140 0 1 {name=l103 sig_type=std_logic lab=mr_11}
C {lab_pin.sym} 520 1110 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1230 0 0 {name=MR_12 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1230 0 0 {name=l105 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 1200 0 1 {name=l106 sig_type=std_logic lab=mr_11}
C {lab_pin.sym} 520 1260 0 1 {name=l107 sig_type=std_logic lab=mr_12}
C {lab_pin.sym} 520 1230 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1350 0 0 {name=MR_13 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1350 0 0 {name=l109 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 1320 0 1 {name=l110 sig_type=std_logic lab=mr_12}
C {lab_pin.sym} 520 1380 0 1 {name=l111 sig_type=std_logic lab=mr_13}
C {lab_pin.sym} 520 1350 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1470 0 0 {name=MR_14 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1470 0 0 {name=l113 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 1440 0 1 {name=l114 sig_type=std_logic lab=mr_13}
C {lab_pin.sym} 520 1500 0 1 {name=l115 sig_type=std_logic lab=mr_14}
C {lab_pin.sym} 520 1470 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1590 0 0 {name=MR_15 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1590 0 0 {name=l117 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 1560 0 1 {name=l118 sig_type=std_logic lab=mr_14}
C {lab_pin.sym} 520 1620 0 1 {name=l119 sig_type=std_logic lab=mr_15}
C {lab_pin.sym} 520 1590 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1710 0 0 {name=MR_16 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1710 0 0 {name=l121 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 1680 0 1 {name=l122 sig_type=std_logic lab=mr_15}
C {lab_pin.sym} 520 1740 0 1 {name=l123 sig_type=std_logic lab=mr_16}
C {lab_pin.sym} 520 1710 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1830 0 0 {name=MR_17 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1830 0 0 {name=l125 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 1800 0 1 {name=l126 sig_type=std_logic lab=mr_16}
C {lab_pin.sym} 520 1860 0 1 {name=l127 sig_type=std_logic lab=mr_17}
C {lab_pin.sym} 520 1830 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1950 0 0 {name=MR_18 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1950 0 0 {name=l129 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 1920 0 1 {name=l130 sig_type=std_logic lab=mr_17}
C {lab_pin.sym} 520 1980 0 1 {name=l131 sig_type=std_logic lab=mr_18}
C {lab_pin.sym} 520 1950 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2070 0 0 {name=MR_19 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2070 0 0 {name=l133 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 2040 0 1 {name=l134 sig_type=std_logic lab=mr_18}
C {lab_pin.sym} 520 2100 0 1 {name=l135 sig_type=std_logic lab=mr_19}
C {lab_pin.sym} 520 2070 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2190 0 0 {name=MR_20 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2190 0 0 {name=l137 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 2160 0 1 {name=l138 sig_type=std_logic lab=mr_19}
C {lab_pin.sym} 520 2220 0 1 {name=l139 sig_type=std_logic lab=mr_20}
C {lab_pin.sym} 520 2190 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2310 0 0 {name=MR_21 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2310 0 0 {name=l141 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 2280 0 1 {name=l142 sig_type=std_logic lab=mr_20}
C {lab_pin.sym} 520 2340 0 1 {name=l143 sig_type=std_logic lab=mr_21}
C {lab_pin.sym} 520 2310 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2430 0 0 {name=MR_22 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2430 0 0 {name=l145 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 2400 0 1 {name=l146 sig_type=std_logic lab=mr_21}
C {lab_pin.sym} 520 2460 0 1 {name=l147 sig_type=std_logic lab=mr_22}
C {lab_pin.sym} 520 2430 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2550 0 0 {name=MR_23 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2550 0 0 {name=l149 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 2520 0 1 {name=l150 sig_type=std_logic lab=mr_22}
C {lab_pin.sym} 520 2580 0 1 {name=l151 sig_type=std_logic lab=mr_23}
C {lab_pin.sym} 520 2550 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2670 0 0 {name=MR_24 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2670 0 0 {name=l153 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 2640 0 1 {name=l154 sig_type=std_logic lab=mr_23}
C {lab_pin.sym} 520 2700 0 1 {name=l155 sig_type=std_logic lab=mr_24}
C {lab_pin.sym} 520 2670 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2790 0 0 {name=MR_25 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2790 0 0 {name=l157 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 2760 0 1 {name=l158 sig_type=std_logic lab=mr_24}
C {lab_pin.sym} 520 2820 0 1 {name=l159 sig_type=std_logic lab=mr_25}
C {lab_pin.sym} 520 2790 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2910 0 0 {name=MR_26 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2910 0 0 {name=l161 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 2880 0 1 {name=l162 sig_type=std_logic lab=mr_25}
C {lab_pin.sym} 520 2940 0 1 {name=l163 sig_type=std_logic lab=mr_26}
C {lab_pin.sym} 520 2910 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3030 0 0 {name=MR_27 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3030 0 0 {name=l165 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 3000 0 1 {name=l166 sig_type=std_logic lab=mr_26}
C {lab_pin.sym} 520 3060 0 1 {name=l167 sig_type=std_logic lab=mr_27}
C {lab_pin.sym} 520 3030 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3150 0 0 {name=MR_28 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3150 0 0 {name=l169 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 3120 0 1 {name=l170 sig_type=std_logic lab=mr_27}
C {lab_pin.sym} 520 3180 0 1 {name=l171 sig_type=std_logic lab=mr_28}
C {lab_pin.sym} 520 3150 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3270 0 0 {name=MR_29 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3270 0 0 {name=l173 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 3240 0 1 {name=l174 sig_type=std_logic lab=mr_28}
C {lab_pin.sym} 520 3300 0 1 {name=l175 sig_type=std_logic lab=mr_29}
C {lab_pin.sym} 520 3270 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3390 0 0 {name=MR_30 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3390 0 0 {name=l177 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 3360 0 1 {name=l178 sig_type=std_logic lab=mr_29}
C {lab_pin.sym} 520 3420 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 3390 0 1 {name=l180 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=gp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=gpc}
C {opin.sym} -400 -520 0 0 {name=p5 lab=vglc}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -450 0 0 {name=MDCB l=20u w=1u ng=1 m=100 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -450 0 0 {name=lMDCb1 sig_type=std_logic lab=vglc}
C {lab_pin.sym} 920 -480 0 1 {name=lMDCb2 sig_type=std_logic lab=dc_stack}
C {lab_pin.sym} 920 -420 0 1 {name=lMDCb3 sig_type=std_logic lab=vglc}
C {lab_pin.sym} 920 -450 0 1 {name=lMDCb4 sig_type=std_logic lab=vdd}
