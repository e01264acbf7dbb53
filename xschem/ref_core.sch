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
T {mirror diode, long for matching} 70 -460 0 0 0.2 0.2 {}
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
T {mirror output, matches M3} 370 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -330 0 0 {name=M4C l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -330 0 0 {name=l13 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 320 -360 0 1 {name=l14 sig_type=std_logic lab=x4}
C {lab_pin.sym} 320 -300 0 1 {name=l15 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 320 -330 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {cascode, holds x4 at gp} 370 -340 0 0 0.2 0.2 {}
T {NMOS pair 1:2 and R_P} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=M1C l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l17 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 320 -180 0 1 {name=l18 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 320 -120 0 1 {name=l19 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 -150 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cascode diode} 370 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -30 0 0 {name=M1 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l21 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 -60 0 1 {name=l22 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -30 0 1 {name=l24 sig_type=std_logic lab=vss}
T {pair unit, 100 um2 for offset} 370 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2C l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l25 sig_type=std_logic lab=gkc}
C {lab_pin.sym} 20 -180 0 1 {name=l26 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 20 -120 0 1 {name=l27 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 -150 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cascode, matches M1C} 70 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=M2 l=200u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l29 sig_type=std_logic lab=gk}
C {lab_pin.sym} 20 -60 0 1 {name=l30 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 0 0 1 {name=l31 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 -30 0 1 {name=l32 sig_type=std_logic lab=vss}
T {K = 2 units of M1} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 90 0 0 {name=RP w=0.5u l=490u model=rppd body=vss spiceprefix=X b=99 m=1}
C {lab_pin.sym} 20 60 0 1 {name=l33 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 120 0 1 {name=l34 sig_type=std_logic lab=vss}
T {R_P about 25 Mohm, sets 0.93 nA at 27 C} 90 80 0 0 0.2 0.2 {}
T {Start-up} 600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=MSENSE l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -450 0 0 {name=l35 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 -480 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -420 0 1 {name=l37 sig_type=std_logic lab=c}
C {lab_pin.sym} 620 -450 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {copy of M3, carries the M2 current} 670 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -330 0 0 {name=MPULL l=133u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 0 {name=l39 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 -360 0 1 {name=l40 sig_type=std_logic lab=c}
C {lab_pin.sym} 620 -300 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -330 0 1 {name=l42 sig_type=std_logic lab=vss}
T {1.5 times M1, wins once I_M2 / I_M1 falls below 1.5} 670 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -210 0 0 {name=MIDLE l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -210 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -240 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -180 0 1 {name=l45 sig_type=std_logic lab=c}
C {lab_pin.sym} 620 -210 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {off device, its leakage holds c high at zero current} 670 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -330 0 0 {name=MINVP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -330 0 0 {name=l47 sig_type=std_logic lab=c}
C {lab_pin.sym} 920 -360 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l49 sig_type=std_logic lab=s}
C {lab_pin.sym} 920 -330 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {thick oxide, leaks little and draws no gate current} 970 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -210 0 0 {name=MINVN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -210 0 0 {name=l51 sig_type=std_logic lab=c}
C {lab_pin.sym} 920 -240 0 1 {name=l52 sig_type=std_logic lab=s}
C {lab_pin.sym} 920 -180 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -210 0 1 {name=l54 sig_type=std_logic lab=vss}
T {thick oxide, leaks little and draws no gate current} 970 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -450 0 0 {name=MSTART l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -450 0 0 {name=l55 sig_type=std_logic lab=s}
C {lab_pin.sym} 920 -480 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -420 0 1 {name=l57 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 920 -450 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {start-up device, long so its off current stays below 10 pA} 970 -460 0 0 0.2 0.2 {}
T {PTAT array gate line} 1200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -450 0 0 {name=MDPA l=20u w=1u ng=1 m=19 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -450 0 0 {name=l59 sig_type=std_logic lab=vglp}
C {lab_pin.sym} 1220 -480 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -420 0 1 {name=l61 sig_type=std_logic lab=dp_stack}
C {lab_pin.sym} 1220 -450 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {19 array units, thick oxide like the units} 1270 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -330 0 0 {name=MSPC l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=l63 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 1220 -360 0 1 {name=l64 sig_type=std_logic lab=vglp}
C {lab_pin.sym} 1220 -300 0 1 {name=l65 sig_type=std_logic lab=sp8}
C {lab_pin.sym} 1220 -330 0 1 {name=l66 sig_type=std_logic lab=vss}
T {cascode, as M2C} 1270 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -210 0 0 {name=MSP8 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -210 0 0 {name=l67 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 -240 0 1 {name=l68 sig_type=std_logic lab=sp8}
C {lab_pin.sym} 1220 -180 0 1 {name=l69 sig_type=std_logic lab=sp7}
C {lab_pin.sym} 1220 -210 0 1 {name=l70 sig_type=std_logic lab=vss}
T {eight M1 units in series, I_P / 8} 1270 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -90 0 0 {name=MSP7 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -90 0 0 {name=l71 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 -120 0 1 {name=l72 sig_type=std_logic lab=sp7}
C {lab_pin.sym} 1220 -60 0 1 {name=l73 sig_type=std_logic lab=sp6}
C {lab_pin.sym} 1220 -90 0 1 {name=l74 sig_type=std_logic lab=vss}
T {series unit} 1270 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 30 0 0 {name=MSP6 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l75 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 0 0 1 {name=l76 sig_type=std_logic lab=sp6}
C {lab_pin.sym} 1220 60 0 1 {name=l77 sig_type=std_logic lab=sp5}
C {lab_pin.sym} 1220 30 0 1 {name=l78 sig_type=std_logic lab=vss}
T {series unit} 1270 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MSP5 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l79 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 120 0 1 {name=l80 sig_type=std_logic lab=sp5}
C {lab_pin.sym} 1220 180 0 1 {name=l81 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 1220 150 0 1 {name=l82 sig_type=std_logic lab=vss}
T {series unit} 1270 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 270 0 0 {name=MSP4 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 270 0 0 {name=l83 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 240 0 1 {name=l84 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 1220 300 0 1 {name=l85 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 1220 270 0 1 {name=l86 sig_type=std_logic lab=vss}
T {series unit} 1270 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 390 0 0 {name=MSP3 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 390 0 0 {name=l87 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 360 0 1 {name=l88 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 1220 420 0 1 {name=l89 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1220 390 0 1 {name=l90 sig_type=std_logic lab=vss}
T {series unit} 1270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 510 0 0 {name=MSP2 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 510 0 0 {name=l91 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 480 0 1 {name=l92 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1220 540 0 1 {name=l93 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1220 510 0 1 {name=l94 sig_type=std_logic lab=vss}
T {series unit} 1270 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 630 0 0 {name=MSP1 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 630 0 0 {name=l95 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 600 0 1 {name=l96 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1220 660 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 630 0 1 {name=l98 sig_type=std_logic lab=vss}
T {series unit} 1270 620 0 0 0.2 0.2 {}
T {Ring bias lines} 1800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -450 0 0 {name=MBN l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -450 0 0 {name=l99 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1820 -480 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -420 0 1 {name=l101 sig_type=std_logic lab=xbn}
C {lab_pin.sym} 1820 -450 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {M3 / 6.7, about 0.14 nA} 1870 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -330 0 0 {name=MBNC l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -330 0 0 {name=l103 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1820 -360 0 1 {name=l104 sig_type=std_logic lab=xbn}
C {lab_pin.sym} 1820 -300 0 1 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 -330 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {cascode, as M3C} 1870 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -210 0 0 {name=MDN l=10u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -210 0 0 {name=l107 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 -240 0 1 {name=l108 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 -180 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -210 0 1 {name=l110 sig_type=std_logic lab=vss}
T {diode, a 1u/10u NMOS on vbn takes 0.19 nA} 1870 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -450 0 0 {name=MDBP l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -450 0 0 {name=l111 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -480 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -420 0 1 {name=l113 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -450 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {diode, a 1u/10u PMOS on vbp takes 0.19 nA} 2170 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -330 0 0 {name=MBPC l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -330 0 0 {name=l115 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 2120 -360 0 1 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -300 0 1 {name=l117 sig_type=std_logic lab=xbp}
C {lab_pin.sym} 2120 -330 0 1 {name=l118 sig_type=std_logic lab=vss}
T {cascode, as M2C} 2170 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -210 0 0 {name=MBP l=400u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -210 0 0 {name=l119 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2120 -240 0 1 {name=l120 sig_type=std_logic lab=xbp}
C {lab_pin.sym} 2120 -180 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -210 0 1 {name=l122 sig_type=std_logic lab=vss}
T {M1 / 6.7, about 0.14 nA} 2170 -220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=gn}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=gk}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=gnc}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=gkc}
C {opin.sym} -400 -480 0 0 {name=p7 lab=gp}
C {opin.sym} -400 -460 0 0 {name=p8 lab=gpc}
C {opin.sym} -400 -440 0 0 {name=p9 lab=vglp}
C {opin.sym} -400 -420 0 0 {name=p10 lab=vbp}
C {opin.sym} -400 -400 0 0 {name=p11 lab=vbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -450 0 0 {name=MDPB l=20u w=1u ng=1 m=19 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -450 0 0 {name=lMDPb1 sig_type=std_logic lab=vglp}
C {lab_pin.sym} 2420 -480 0 1 {name=lMDPb2 sig_type=std_logic lab=dp_stack}
C {lab_pin.sym} 2420 -420 0 1 {name=lMDPb3 sig_type=std_logic lab=vglp}
C {lab_pin.sym} 2420 -450 0 1 {name=lMDPb4 sig_type=std_logic lab=vdd}
