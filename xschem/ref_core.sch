v {xschem version=3.4.6 file_version=1.2
* ---------------------------------------------------------------------------
* ref_core.sch  subthreshold beta-multiplier reference
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {PMOS mirror with stacked-diode cascodes} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=M3 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -480 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -420 0 1 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -450 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirror diode} 70 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -330 0 0 {name=M3C l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -330 0 0 {name=l5 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 20 -360 0 1 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -300 0 1 {name=l7 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 20 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {cascode diode, narrow to cut overlap tunnelling} 70 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=M4 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -450 0 0 {name=l9 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 -480 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -420 0 1 {name=l11 sig_type=std_logic lab=x4}
C {lab_pin.sym} 320 -450 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -330 0 0 {name=M4C l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -330 0 0 {name=l13 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 320 -360 0 1 {name=l14 sig_type=std_logic lab=x4}
C {lab_pin.sym} 320 -300 0 1 {name=l15 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 320 -330 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {cascode, holds x4 at gp} 370 -340 0 0 0.2 0.2 {}
T {NMOS pair 1:2 and R_P} 0 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=M1C l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l17 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 320 -180 0 1 {name=l18 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 320 -120 0 1 {name=l19 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 -150 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cascode diode} 370 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -30 0 0 {name=M1_1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l21 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 -60 0 1 {name=l22 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 0 0 1 {name=l23 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 320 -30 0 1 {name=l24 sig_type=std_logic lab=vss}
T {pair unit, 100 um2 for offset, ten 20 um segments} 370 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 90 0 0 {name=M1_2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 0 {name=l25 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 60 0 1 {name=l26 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 320 120 0 1 {name=l27 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 320 90 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 210 0 0 {name=M1_3 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l29 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 180 0 1 {name=l30 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 320 240 0 1 {name=l31 sig_type=std_logic lab=m1_3}
C {lab_pin.sym} 320 210 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 330 0 0 {name=M1_4 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l33 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 300 0 1 {name=l34 sig_type=std_logic lab=m1_3}
C {lab_pin.sym} 320 360 0 1 {name=l35 sig_type=std_logic lab=m1_4}
C {lab_pin.sym} 320 330 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=M1_5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l37 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 420 0 1 {name=l38 sig_type=std_logic lab=m1_4}
C {lab_pin.sym} 320 480 0 1 {name=l39 sig_type=std_logic lab=m1_5}
C {lab_pin.sym} 320 450 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 570 0 0 {name=M1_6 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l41 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 540 0 1 {name=l42 sig_type=std_logic lab=m1_5}
C {lab_pin.sym} 320 600 0 1 {name=l43 sig_type=std_logic lab=m1_6}
C {lab_pin.sym} 320 570 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 690 0 0 {name=M1_7 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l45 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 660 0 1 {name=l46 sig_type=std_logic lab=m1_6}
C {lab_pin.sym} 320 720 0 1 {name=l47 sig_type=std_logic lab=m1_7}
C {lab_pin.sym} 320 690 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 810 0 0 {name=M1_8 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 810 0 0 {name=l49 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 780 0 1 {name=l50 sig_type=std_logic lab=m1_7}
C {lab_pin.sym} 320 840 0 1 {name=l51 sig_type=std_logic lab=m1_8}
C {lab_pin.sym} 320 810 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 930 0 0 {name=M1_9 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l53 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 900 0 1 {name=l54 sig_type=std_logic lab=m1_8}
C {lab_pin.sym} 320 960 0 1 {name=l55 sig_type=std_logic lab=m1_9}
C {lab_pin.sym} 320 930 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=M1_10 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1050 0 0 {name=l57 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 1020 0 1 {name=l58 sig_type=std_logic lab=m1_9}
C {lab_pin.sym} 320 1080 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1050 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2C l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l61 sig_type=std_logic lab=gkc}
C {lab_pin.sym} 20 -180 0 1 {name=l62 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 20 -120 0 1 {name=l63 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 -150 0 1 {name=l64 sig_type=std_logic lab=vss}
T {matches M1C} 70 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=M2_1 l=20u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l65 sig_type=std_logic lab=gk}
C {lab_pin.sym} 20 -60 0 1 {name=l66 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 0 0 1 {name=l67 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 20 -30 0 1 {name=l68 sig_type=std_logic lab=vss}
T {K = 2 units of M1} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M2_2 l=20u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 90 0 0 {name=l69 sig_type=std_logic lab=gk}
C {lab_pin.sym} 20 60 0 1 {name=l70 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 20 120 0 1 {name=l71 sig_type=std_logic lab=m2_2}
C {lab_pin.sym} 20 90 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=M2_3 l=20u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 210 0 0 {name=l73 sig_type=std_logic lab=gk}
C {lab_pin.sym} 20 180 0 1 {name=l74 sig_type=std_logic lab=m2_2}
C {lab_pin.sym} 20 240 0 1 {name=l75 sig_type=std_logic lab=m2_3}
C {lab_pin.sym} 20 210 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=M2_4 l=20u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 330 0 0 {name=l77 sig_type=std_logic lab=gk}
C {lab_pin.sym} 20 300 0 1 {name=l78 sig_type=std_logic lab=m2_3}
C {lab_pin.sym} 20 360 0 1 {name=l79 sig_type=std_logic lab=m2_4}
C {lab_pin.sym} 20 330 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M2_5 l=20u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l81 sig_type=std_logic lab=gk}
C {lab_pin.sym} 20 420 0 1 {name=l82 sig_type=std_logic lab=m2_4}
C {lab_pin.sym} 20 480 0 1 {name=l83 sig_type=std_logic lab=m2_5}
C {lab_pin.sym} 20 450 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 570 0 0 {name=M2_6 l=20u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 570 0 0 {name=l85 sig_type=std_logic lab=gk}
C {lab_pin.sym} 20 540 0 1 {name=l86 sig_type=std_logic lab=m2_5}
C {lab_pin.sym} 20 600 0 1 {name=l87 sig_type=std_logic lab=m2_6}
C {lab_pin.sym} 20 570 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 690 0 0 {name=M2_7 l=20u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 690 0 0 {name=l89 sig_type=std_logic lab=gk}
C {lab_pin.sym} 20 660 0 1 {name=l90 sig_type=std_logic lab=m2_6}
C {lab_pin.sym} 20 720 0 1 {name=l91 sig_type=std_logic lab=m2_7}
C {lab_pin.sym} 20 690 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 810 0 0 {name=M2_8 l=20u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 810 0 0 {name=l93 sig_type=std_logic lab=gk}
C {lab_pin.sym} 20 780 0 1 {name=l94 sig_type=std_logic lab=m2_7}
C {lab_pin.sym} 20 840 0 1 {name=l95 sig_type=std_logic lab=m2_8}
C {lab_pin.sym} 20 810 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 930 0 0 {name=M2_9 l=20u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 930 0 0 {name=l97 sig_type=std_logic lab=gk}
C {lab_pin.sym} 20 900 0 1 {name=l98 sig_type=std_logic lab=m2_8}
C {lab_pin.sym} 20 960 0 1 {name=l99 sig_type=std_logic lab=m2_9}
C {lab_pin.sym} 20 930 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=M2_10 l=20u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1050 0 0 {name=l101 sig_type=std_logic lab=gk}
C {lab_pin.sym} 20 1020 0 1 {name=l102 sig_type=std_logic lab=m2_9}
C {lab_pin.sym} 20 1080 0 1 {name=l103 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 1050 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 1230 0 0 {name=RP w=0.5u l=490u model=rppd body=vss spiceprefix=X b=99 m=1}
C {lab_pin.sym} 20 1200 0 1 {name=l105 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 1260 0 1 {name=l106 sig_type=std_logic lab=vss}
T {R_P, about 25 Mohm} 90 1220 0 0 0.2 0.2 {}
T {Start-up} 700 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -450 0 0 {name=MSENSE l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -450 0 0 {name=l107 sig_type=std_logic lab=gp}
C {lab_pin.sym} 720 -480 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -420 0 1 {name=l109 sig_type=std_logic lab=xs}
C {lab_pin.sym} 720 -450 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {copy of M3} 770 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -330 0 0 {name=MSENSEC l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -330 0 0 {name=l111 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 720 -360 0 1 {name=l112 sig_type=std_logic lab=xs}
C {lab_pin.sym} 720 -300 0 1 {name=l113 sig_type=std_logic lab=c}
C {lab_pin.sym} 720 -330 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {cascode, as M4C} 770 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -210 0 0 {name=MLEAK l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -210 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -240 0 1 {name=l116 sig_type=std_logic lab=c}
C {lab_pin.sym} 720 -180 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -210 0 1 {name=l118 sig_type=std_logic lab=vss}
T {gate at vss, leaks far more than the sense copy of a dead mirror} 770 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 330 0 0 {name=MSTART l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 330 0 0 {name=l119 sig_type=std_logic lab=c}
C {lab_pin.sym} 720 300 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 360 0 1 {name=l121 sig_type=std_logic lab=sd}
C {lab_pin.sym} 720 330 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {thick oxide, so its gate draws nothing from c and it leaks femtoamperes} 770 320 0 0 0.2 0.2 {}
T {PTAT array gate line} 1200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -450 0 0 {name=MDPA l=20u w=1u ng=1 m=38 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -450 0 0 {name=l123 sig_type=std_logic lab=vglp}
C {lab_pin.sym} 1220 -480 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -420 0 1 {name=l125 sig_type=std_logic lab=dp_stack}
C {lab_pin.sym} 1220 -450 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {38 array units in the thick-oxide unit shape of trim_bit, so code 128 runs near 10 ms at tt} 1270 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -330 0 0 {name=MSPC l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=l127 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 1220 -360 0 1 {name=l128 sig_type=std_logic lab=vglp}
C {lab_pin.sym} 1220 -300 0 1 {name=l129 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1220 -330 0 1 {name=l130 sig_type=std_logic lab=vss}
T {cascode, as M2C} 1270 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -210 0 0 {name=MSP_1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -210 0 0 {name=l131 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 -240 0 1 {name=l132 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1220 -180 0 1 {name=l133 sig_type=std_logic lab=msp_1}
C {lab_pin.sym} 1220 -210 0 1 {name=l134 sig_type=std_logic lab=vss}
T {640 um of M1 width 0.15 um, about I_P / 8} 1270 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -90 0 0 {name=MSP_2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -90 0 0 {name=l135 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 -120 0 1 {name=l136 sig_type=std_logic lab=msp_1}
C {lab_pin.sym} 1220 -60 0 1 {name=l137 sig_type=std_logic lab=msp_2}
C {lab_pin.sym} 1220 -90 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 30 0 0 {name=MSP_3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l139 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 0 0 1 {name=l140 sig_type=std_logic lab=msp_2}
C {lab_pin.sym} 1220 60 0 1 {name=l141 sig_type=std_logic lab=msp_3}
C {lab_pin.sym} 1220 30 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MSP_4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l143 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 120 0 1 {name=l144 sig_type=std_logic lab=msp_3}
C {lab_pin.sym} 1220 180 0 1 {name=l145 sig_type=std_logic lab=msp_4}
C {lab_pin.sym} 1220 150 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 270 0 0 {name=MSP_5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 270 0 0 {name=l147 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 240 0 1 {name=l148 sig_type=std_logic lab=msp_4}
C {lab_pin.sym} 1220 300 0 1 {name=l149 sig_type=std_logic lab=msp_5}
C {lab_pin.sym} 1220 270 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 390 0 0 {name=MSP_6 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 390 0 0 {name=l151 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 360 0 1 {name=l152 sig_type=std_logic lab=msp_5}
C {lab_pin.sym} 1220 420 0 1 {name=l153 sig_type=std_logic lab=msp_6}
C {lab_pin.sym} 1220 390 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 510 0 0 {name=MSP_7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 510 0 0 {name=l155 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 480 0 1 {name=l156 sig_type=std_logic lab=msp_6}
C {lab_pin.sym} 1220 540 0 1 {name=l157 sig_type=std_logic lab=msp_7}
C {lab_pin.sym} 1220 510 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 630 0 0 {name=MSP_8 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 630 0 0 {name=l159 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 600 0 1 {name=l160 sig_type=std_logic lab=msp_7}
C {lab_pin.sym} 1220 660 0 1 {name=l161 sig_type=std_logic lab=msp_8}
C {lab_pin.sym} 1220 630 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MSP_9 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l163 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 720 0 1 {name=l164 sig_type=std_logic lab=msp_8}
C {lab_pin.sym} 1220 780 0 1 {name=l165 sig_type=std_logic lab=msp_9}
C {lab_pin.sym} 1220 750 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 870 0 0 {name=MSP_10 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 870 0 0 {name=l167 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 840 0 1 {name=l168 sig_type=std_logic lab=msp_9}
C {lab_pin.sym} 1220 900 0 1 {name=l169 sig_type=std_logic lab=msp_10}
C {lab_pin.sym} 1220 870 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 990 0 0 {name=MSP_11 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 990 0 0 {name=l171 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 960 0 1 {name=l172 sig_type=std_logic lab=msp_10}
C {lab_pin.sym} 1220 1020 0 1 {name=l173 sig_type=std_logic lab=msp_11}
C {lab_pin.sym} 1220 990 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1110 0 0 {name=MSP_12 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1110 0 0 {name=l175 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 1080 0 1 {name=l176 sig_type=std_logic lab=msp_11}
C {lab_pin.sym} 1220 1140 0 1 {name=l177 sig_type=std_logic lab=msp_12}
C {lab_pin.sym} 1220 1110 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1230 0 0 {name=MSP_13 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1230 0 0 {name=l179 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 1200 0 1 {name=l180 sig_type=std_logic lab=msp_12}
C {lab_pin.sym} 1220 1260 0 1 {name=l181 sig_type=std_logic lab=msp_13}
C {lab_pin.sym} 1220 1230 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 0 {name=MSP_14 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1350 0 0 {name=l183 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 1320 0 1 {name=l184 sig_type=std_logic lab=msp_13}
C {lab_pin.sym} 1220 1380 0 1 {name=l185 sig_type=std_logic lab=msp_14}
C {lab_pin.sym} 1220 1350 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1470 0 0 {name=MSP_15 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1470 0 0 {name=l187 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 1440 0 1 {name=l188 sig_type=std_logic lab=msp_14}
C {lab_pin.sym} 1220 1500 0 1 {name=l189 sig_type=std_logic lab=msp_15}
C {lab_pin.sym} 1220 1470 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1590 0 0 {name=MSP_16 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1590 0 0 {name=l191 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 1560 0 1 {name=l192 sig_type=std_logic lab=msp_15}
C {lab_pin.sym} 1220 1620 0 1 {name=l193 sig_type=std_logic lab=msp_16}
C {lab_pin.sym} 1220 1590 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1710 0 0 {name=MSP_17 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1710 0 0 {name=l195 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 1680 0 1 {name=l196 sig_type=std_logic lab=msp_16}
C {lab_pin.sym} 1220 1740 0 1 {name=l197 sig_type=std_logic lab=msp_17}
C {lab_pin.sym} 1220 1710 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1830 0 0 {name=MSP_18 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1830 0 0 {name=l199 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 1800 0 1 {name=l200 sig_type=std_logic lab=msp_17}
C {lab_pin.sym} 1220 1860 0 1 {name=l201 sig_type=std_logic lab=msp_18}
C {lab_pin.sym} 1220 1830 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1950 0 0 {name=MSP_19 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1950 0 0 {name=l203 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 1920 0 1 {name=l204 sig_type=std_logic lab=msp_18}
C {lab_pin.sym} 1220 1980 0 1 {name=l205 sig_type=std_logic lab=msp_19}
C {lab_pin.sym} 1220 1950 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2070 0 0 {name=MSP_20 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2070 0 0 {name=l207 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 2040 0 1 {name=l208 sig_type=std_logic lab=msp_19}
C {lab_pin.sym} 1220 2100 0 1 {name=l209 sig_type=std_logic lab=msp_20}
C {lab_pin.sym} 1220 2070 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2190 0 0 {name=MSP_21 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2190 0 0 {name=l211 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 2160 0 1 {name=l212 sig_type=std_logic lab=msp_20}
C {lab_pin.sym} 1220 2220 0 1 {name=l213 sig_type=std_logic lab=msp_21}
C {lab_pin.sym} 1220 2190 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2310 0 0 {name=MSP_22 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2310 0 0 {name=l215 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 2280 0 1 {name=l216 sig_type=std_logic lab=msp_21}
C {lab_pin.sym} 1220 2340 0 1 {name=l217 sig_type=std_logic lab=msp_22}
C {lab_pin.sym} 1220 2310 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2430 0 0 {name=MSP_23 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2430 0 0 {name=l219 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 2400 0 1 {name=l220 sig_type=std_logic lab=msp_22}
C {lab_pin.sym} 1220 2460 0 1 {name=l221 sig_type=std_logic lab=msp_23}
C {lab_pin.sym} 1220 2430 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2550 0 0 {name=MSP_24 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2550 0 0 {name=l223 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 2520 0 1 {name=l224 sig_type=std_logic lab=msp_23}
C {lab_pin.sym} 1220 2580 0 1 {name=l225 sig_type=std_logic lab=msp_24}
C {lab_pin.sym} 1220 2550 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2670 0 0 {name=MSP_25 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2670 0 0 {name=l227 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 2640 0 1 {name=l228 sig_type=std_logic lab=msp_24}
C {lab_pin.sym} 1220 2700 0 1 {name=l229 sig_type=std_logic lab=msp_25}
C {lab_pin.sym} 1220 2670 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2790 0 0 {name=MSP_26 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2790 0 0 {name=l231 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 2760 0 1 {name=l232 sig_type=std_logic lab=msp_25}
C {lab_pin.sym} 1220 2820 0 1 {name=l233 sig_type=std_logic lab=msp_26}
C {lab_pin.sym} 1220 2790 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2910 0 0 {name=MSP_27 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2910 0 0 {name=l235 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 2880 0 1 {name=l236 sig_type=std_logic lab=msp_26}
C {lab_pin.sym} 1220 2940 0 1 {name=l237 sig_type=std_logic lab=msp_27}
C {lab_pin.sym} 1220 2910 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3030 0 0 {name=MSP_28 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3030 0 0 {name=l239 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 3000 0 1 {name=l240 sig_type=std_logic lab=msp_27}
C {lab_pin.sym} 1220 3060 0 1 {name=l241 sig_type=std_logic lab=msp_28}
C {lab_pin.sym} 1220 3030 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3150 0 0 {name=MSP_29 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3150 0 0 {name=l243 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 3120 0 1 {name=l244 sig_type=std_logic lab=msp_28}
C {lab_pin.sym} 1220 3180 0 1 {name=l245 sig_type=std_logic lab=msp_29}
C {lab_pin.sym} 1220 3150 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3270 0 0 {name=MSP_30 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3270 0 0 {name=l247 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 3240 0 1 {name=l248 sig_type=std_logic lab=msp_29}
C {lab_pin.sym} 1220 3300 0 1 {name=l249 sig_type=std_logic lab=msp_30}
C {lab_pin.sym} 1220 3270 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3390 0 0 {name=MSP_31 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3390 0 0 {name=l251 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 3360 0 1 {name=l252 sig_type=std_logic lab=msp_30}
C {lab_pin.sym} 1220 3420 0 1 {name=l253 sig_type=std_logic lab=msp_31}
C {lab_pin.sym} 1220 3390 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3510 0 0 {name=MSP_32 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3510 0 0 {name=l255 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 3480 0 1 {name=l256 sig_type=std_logic lab=msp_31}
C {lab_pin.sym} 1220 3540 0 1 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3510 0 1 {name=l258 sig_type=std_logic lab=vss}
T {Ring bias line} 1700 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -450 0 0 {name=MDBP l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -450 0 0 {name=l259 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 -480 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -420 0 1 {name=l261 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 -450 0 1 {name=l262 sig_type=std_logic lab=vdd}
T {diode, a 1u/10u PMOS on vbp takes 0.19 nA} 1770 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -330 0 0 {name=MBPC l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -330 0 0 {name=l263 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 1720 -360 0 1 {name=l264 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 -300 0 1 {name=l265 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1720 -330 0 1 {name=l266 sig_type=std_logic lab=vss}
T {cascode, as M2C} 1770 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -210 0 0 {name=MBP_1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -210 0 0 {name=l267 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 -240 0 1 {name=l268 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1720 -180 0 1 {name=l269 sig_type=std_logic lab=mbp_1}
C {lab_pin.sym} 1720 -210 0 1 {name=l270 sig_type=std_logic lab=vss}
T {about 0.14 nA} 1770 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -90 0 0 {name=MBP_2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -90 0 0 {name=l271 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 -120 0 1 {name=l272 sig_type=std_logic lab=mbp_1}
C {lab_pin.sym} 1720 -60 0 1 {name=l273 sig_type=std_logic lab=mbp_2}
C {lab_pin.sym} 1720 -90 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 30 0 0 {name=MBP_3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 30 0 0 {name=l275 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 0 0 1 {name=l276 sig_type=std_logic lab=mbp_2}
C {lab_pin.sym} 1720 60 0 1 {name=l277 sig_type=std_logic lab=mbp_3}
C {lab_pin.sym} 1720 30 0 1 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MBP_4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 150 0 0 {name=l279 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 120 0 1 {name=l280 sig_type=std_logic lab=mbp_3}
C {lab_pin.sym} 1720 180 0 1 {name=l281 sig_type=std_logic lab=mbp_4}
C {lab_pin.sym} 1720 150 0 1 {name=l282 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 270 0 0 {name=MBP_5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 270 0 0 {name=l283 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 240 0 1 {name=l284 sig_type=std_logic lab=mbp_4}
C {lab_pin.sym} 1720 300 0 1 {name=l285 sig_type=std_logic lab=mbp_5}
C {lab_pin.sym} 1720 270 0 1 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 390 0 0 {name=MBP_6 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 390 0 0 {name=l287 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 360 0 1 {name=l288 sig_type=std_logic lab=mbp_5}
C {lab_pin.sym} 1720 420 0 1 {name=l289 sig_type=std_logic lab=mbp_6}
C {lab_pin.sym} 1720 390 0 1 {name=l290 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 510 0 0 {name=MBP_7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 510 0 0 {name=l291 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 480 0 1 {name=l292 sig_type=std_logic lab=mbp_6}
C {lab_pin.sym} 1720 540 0 1 {name=l293 sig_type=std_logic lab=mbp_7}
C {lab_pin.sym} 1720 510 0 1 {name=l294 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 630 0 0 {name=MBP_8 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 630 0 0 {name=l295 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 600 0 1 {name=l296 sig_type=std_logic lab=mbp_7}
C {lab_pin.sym} 1720 660 0 1 {name=l297 sig_type=std_logic lab=mbp_8}
C {lab_pin.sym} 1720 630 0 1 {name=l298 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 750 0 0 {name=MBP_9 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 750 0 0 {name=l299 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 720 0 1 {name=l300 sig_type=std_logic lab=mbp_8}
C {lab_pin.sym} 1720 780 0 1 {name=l301 sig_type=std_logic lab=mbp_9}
C {lab_pin.sym} 1720 750 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 870 0 0 {name=MBP_10 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 870 0 0 {name=l303 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 840 0 1 {name=l304 sig_type=std_logic lab=mbp_9}
C {lab_pin.sym} 1720 900 0 1 {name=l305 sig_type=std_logic lab=mbp_10}
C {lab_pin.sym} 1720 870 0 1 {name=l306 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 990 0 0 {name=MBP_11 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 990 0 0 {name=l307 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 960 0 1 {name=l308 sig_type=std_logic lab=mbp_10}
C {lab_pin.sym} 1720 1020 0 1 {name=l309 sig_type=std_logic lab=mbp_11}
C {lab_pin.sym} 1720 990 0 1 {name=l310 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1110 0 0 {name=MBP_12 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1110 0 0 {name=l311 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 1080 0 1 {name=l312 sig_type=std_logic lab=mbp_11}
C {lab_pin.sym} 1720 1140 0 1 {name=l313 sig_type=std_logic lab=mbp_12}
C {lab_pin.sym} 1720 1110 0 1 {name=l314 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1230 0 0 {name=MBP_13 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1230 0 0 {name=l315 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 1200 0 1 {name=l316 sig_type=std_logic lab=mbp_12}
C {lab_pin.sym} 1720 1260 0 1 {name=l317 sig_type=std_logic lab=mbp_13}
C {lab_pin.sym} 1720 1230 0 1 {name=l318 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1350 0 0 {name=MBP_14 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1350 0 0 {name=l319 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 1320 0 1 {name=l320 sig_type=std_logic lab=mbp_13}
C {lab_pin.sym} 1720 1380 0 1 {name=l321 sig_type=std_logic lab=mbp_14}
C {lab_pin.sym} 1720 1350 0 1 {name=l322 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1470 0 0 {name=MBP_15 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1470 0 0 {name=l323 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 1440 0 1 {name=l324 sig_type=std_logic lab=mbp_14}
C {lab_pin.sym} 1720 1500 0 1 {name=l325 sig_type=std_logic lab=mbp_15}
C {lab_pin.sym} 1720 1470 0 1 {name=l326 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1590 0 0 {name=MBP_16 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1590 0 0 {name=l327 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 1560 0 1 {name=l328 sig_type=std_logic lab=mbp_15}
C {lab_pin.sym} 1720 1620 0 1 {name=l329 sig_type=std_logic lab=mbp_16}
C {lab_pin.sym} 1720 1590 0 1 {name=l330 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1710 0 0 {name=MBP_17 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1710 0 0 {name=l331 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 1680 0 1 {name=l332 sig_type=std_logic lab=mbp_16}
C {lab_pin.sym} 1720 1740 0 1 {name=l333 sig_type=std_logic lab=mbp_17}
C {lab_pin.sym} 1720 1710 0 1 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1830 0 0 {name=MBP_18 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1830 0 0 {name=l335 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 1800 0 1 {name=l336 sig_type=std_logic lab=mbp_17}
C {lab_pin.sym} 1720 1860 0 1 {name=l337 sig_type=std_logic lab=mbp_18}
C {lab_pin.sym} 1720 1830 0 1 {name=l338 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1950 0 0 {name=MBP_19 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1950 0 0 {name=l339 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 1920 0 1 {name=l340 sig_type=std_logic lab=mbp_18}
C {lab_pin.sym} 1720 1980 0 1 {name=l341 sig_type=std_logic lab=mbp_19}
C {lab_pin.sym} 1720 1950 0 1 {name=l342 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2070 0 0 {name=MBP_20 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2070 0 0 {name=l343 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 2040 0 1 {name=l344 sig_type=std_logic lab=mbp_19}
C {lab_pin.sym} 1720 2100 0 1 {name=l345 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 2070 0 1 {name=l346 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=gn}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=gk}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=gnc}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=gkc}
C {opin.sym} -400 -480 0 0 {name=p7 lab=gp}
C {opin.sym} -400 -460 0 0 {name=p8 lab=gpc}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=sd}
C {opin.sym} -400 -420 0 0 {name=p10 lab=vglp}
C {opin.sym} -400 -400 0 0 {name=p11 lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -450 0 0 {name=MDPB l=20u w=1u ng=1 m=38 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -450 0 0 {name=lMDPb1 sig_type=std_logic lab=vglp}
C {lab_pin.sym} 2420 -480 0 1 {name=lMDPb2 sig_type=std_logic lab=dp_stack}
C {lab_pin.sym} 2420 -420 0 1 {name=lMDPb3 sig_type=std_logic lab=vglp}
C {lab_pin.sym} 2420 -450 0 1 {name=lMDPb4 sig_type=std_logic lab=vdd}
