v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage.sch  charging stage of the ring} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p1 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p2 lab=vbp}
C {iopin.sym} 0 120 0 0 {name=p3 lab=cn}
C {ipin.sym} 0 160 0 0 {name=p4 lab=setb}
C {ipin.sym} 0 200 0 0 {name=p5 lab=resetb}
C {ipin.sym} 0 240 0 0 {name=p6 lab=clearb}
C {ipin.sym} 0 280 0 0 {name=p7 lab=run}
C {opin.sym} 0 320 0 0 {name=p8 lab=token}
C {opin.sym} 0 360 0 0 {name=p9 lab=tokenb}
C {opin.sym} 0 400 0 0 {name=p10 lab=tripb}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=CL model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} 300 90 0 0 {name=l2 sig_type=std_logic lab=vss}
T {C_L about 3 pF sets the stage time} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 60 0 0 {name=MSTEER l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 60 0 0 {name=l3 sig_type=std_logic lab=steerb}
C {lab_pin.sym} 740 30 0 1 {name=l4 sig_type=std_logic lab=cn}
C {lab_pin.sym} 740 90 0 1 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} 740 60 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {steering switch, off gate at vdd} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 60 0 0 {name=MHOLDA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 60 0 0 {name=l7 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1160 30 0 1 {name=l8 sig_type=std_logic lab=q}
C {lab_pin.sym} 1160 90 0 1 {name=l9 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 1160 60 0 1 {name=l10 sig_type=std_logic lab=vss}
T {hold switch, stacked, its leakage subtracts from I_CH} 1080 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=MHOLDB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 60 0 0 {name=l11 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 30 0 1 {name=l12 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 1580 90 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 60 0 1 {name=l14 sig_type=std_logic lab=vss}
T {hold switch, stacked} 1500 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MTRIPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 260 0 0 {name=l15 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 230 0 1 {name=l16 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 290 0 1 {name=l17 sig_type=std_logic lab=trip_stack}
C {lab_pin.sym} 320 260 0 1 {name=l18 sig_type=std_logic lab=vss}
T {trip NMOS, stacked to raise V_TRIP} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MTRIPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 260 0 0 {name=l19 sig_type=std_logic lab=q}
C {lab_pin.sym} 740 230 0 1 {name=l20 sig_type=std_logic lab=trip_stack}
C {lab_pin.sym} 740 290 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l22 sig_type=std_logic lab=vss}
T {trip NMOS, stacked to raise V_TRIP} 660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 260 0 0 {name=MSENSE l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 260 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 230 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 290 0 1 {name=l25 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1160 260 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {I_S share held after the trip, about 1.5 nA} 1080 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MBOOST l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 260 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 230 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 290 0 1 {name=l29 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1580 260 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {I_S share dropped at the trip, about 3 nA} 1500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 460 0 0 {name=MFEED l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 460 0 0 {name=l31 sig_type=std_logic lab=trip}
C {lab_pin.sym} 320 430 0 1 {name=l32 sig_type=std_logic lab=boost}
C {lab_pin.sym} 320 490 0 1 {name=l33 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 460 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {positive feedback switch} 240 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 460 0 0 {name=MSTRIP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 460 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 430 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 490 0 1 {name=l37 sig_type=std_logic lab=supply_trip}
C {lab_pin.sym} 740 460 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {starving source, about 3 nA} 660 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 460 0 0 {name=MPTRIP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 460 0 0 {name=l39 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1160 430 0 1 {name=l40 sig_type=std_logic lab=supply_trip}
C {lab_pin.sym} 1160 490 0 1 {name=l41 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1160 460 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {minimum gate area} 1080 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 460 0 0 {name=MNTRIPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 460 0 0 {name=l43 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1580 430 0 1 {name=l44 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1580 490 0 1 {name=l45 sig_type=std_logic lab=stack_trip}
C {lab_pin.sym} 1580 460 0 1 {name=l46 sig_type=std_logic lab=vss}
T {stacked against ff_hot leakage} 1500 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MNTRIPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 660 0 0 {name=l47 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 630 0 1 {name=l48 sig_type=std_logic lab=stack_trip}
C {lab_pin.sym} 320 690 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 660 0 1 {name=l50 sig_type=std_logic lab=vss}
T {stacked against ff_hot leakage} 240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 660 0 0 {name=MSTRIPB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 660 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 630 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 690 0 1 {name=l53 sig_type=std_logic lab=supply_tripb}
C {lab_pin.sym} 740 660 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {starving source, about 3 nA} 660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 660 0 0 {name=MPTRIPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 660 0 0 {name=l55 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1160 630 0 1 {name=l56 sig_type=std_logic lab=supply_tripb}
C {lab_pin.sym} 1160 690 0 1 {name=l57 sig_type=std_logic lab=tripb}
C {lab_pin.sym} 1160 660 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {minimum gate area} 1080 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=MNTRIPBA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 660 0 0 {name=l59 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1580 630 0 1 {name=l60 sig_type=std_logic lab=tripb}
C {lab_pin.sym} 1580 690 0 1 {name=l61 sig_type=std_logic lab=stack_tripb}
C {lab_pin.sym} 1580 660 0 1 {name=l62 sig_type=std_logic lab=vss}
T {stacked against ff_hot leakage} 1500 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=MNTRIPBB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 860 0 0 {name=l63 sig_type=std_logic lab=trip}
C {lab_pin.sym} 320 830 0 1 {name=l64 sig_type=std_logic lab=stack_tripb}
C {lab_pin.sym} 320 890 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 860 0 1 {name=l66 sig_type=std_logic lab=vss}
T {stacked against ff_hot leakage} 240 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 860 0 0 {name=MSSET l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 860 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 830 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 890 0 1 {name=l69 sig_type=std_logic lab=supply_set}
C {lab_pin.sym} 740 860 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {starving source, about 3 nA} 660 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 860 0 0 {name=MPSET0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 860 0 0 {name=l71 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1160 830 0 1 {name=l72 sig_type=std_logic lab=supply_set}
C {lab_pin.sym} 1160 890 0 1 {name=l73 sig_type=std_logic lab=token}
C {lab_pin.sym} 1160 860 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {minimum gate area} 1080 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 860 0 0 {name=MPSET1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 860 0 0 {name=l75 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 1580 830 0 1 {name=l76 sig_type=std_logic lab=supply_set}
C {lab_pin.sym} 1580 890 0 1 {name=l77 sig_type=std_logic lab=token}
C {lab_pin.sym} 1580 860 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {minimum gate area} 1500 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1060 0 0 {name=MNSET0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1060 0 0 {name=l79 sig_type=std_logic lab=setb}
C {lab_pin.sym} 320 1030 0 1 {name=l80 sig_type=std_logic lab=token}
C {lab_pin.sym} 320 1090 0 1 {name=l81 sig_type=std_logic lab=stack_set0}
C {lab_pin.sym} 320 1060 0 1 {name=l82 sig_type=std_logic lab=vss}
T {series stack, low leakage} 240 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1060 0 0 {name=MNSET1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1060 0 0 {name=l83 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 740 1030 0 1 {name=l84 sig_type=std_logic lab=stack_set0}
C {lab_pin.sym} 740 1090 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1060 0 1 {name=l86 sig_type=std_logic lab=vss}
T {series stack, low leakage} 660 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1060 0 0 {name=MSRESET l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1060 0 0 {name=l87 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 1030 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1090 0 1 {name=l89 sig_type=std_logic lab=supply_reset}
C {lab_pin.sym} 1160 1060 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {starving source, about 3 nA} 1080 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1060 0 0 {name=MPRESET0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1060 0 0 {name=l91 sig_type=std_logic lab=token}
C {lab_pin.sym} 1580 1030 0 1 {name=l92 sig_type=std_logic lab=supply_reset}
C {lab_pin.sym} 1580 1090 0 1 {name=l93 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 1580 1060 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {minimum gate area} 1500 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1260 0 0 {name=MPRESET1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1260 0 0 {name=l95 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 320 1230 0 1 {name=l96 sig_type=std_logic lab=supply_reset}
C {lab_pin.sym} 320 1290 0 1 {name=l97 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 320 1260 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {minimum gate area} 240 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1260 0 0 {name=MPRESET2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1260 0 0 {name=l99 sig_type=std_logic lab=clearb}
C {lab_pin.sym} 740 1230 0 1 {name=l100 sig_type=std_logic lab=supply_reset}
C {lab_pin.sym} 740 1290 0 1 {name=l101 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 740 1260 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {minimum gate area} 660 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1260 0 0 {name=MNRESET0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1260 0 0 {name=l103 sig_type=std_logic lab=token}
C {lab_pin.sym} 1160 1230 0 1 {name=l104 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 1160 1290 0 1 {name=l105 sig_type=std_logic lab=stack_reset0}
C {lab_pin.sym} 1160 1260 0 1 {name=l106 sig_type=std_logic lab=vss}
T {series stack, low leakage} 1080 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1260 0 0 {name=MNRESET1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1260 0 0 {name=l107 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1580 1230 0 1 {name=l108 sig_type=std_logic lab=stack_reset0}
C {lab_pin.sym} 1580 1290 0 1 {name=l109 sig_type=std_logic lab=stack_reset1}
C {lab_pin.sym} 1580 1260 0 1 {name=l110 sig_type=std_logic lab=vss}
T {series stack, low leakage} 1500 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1460 0 0 {name=MNRESET2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1460 0 0 {name=l111 sig_type=std_logic lab=clearb}
C {lab_pin.sym} 320 1430 0 1 {name=l112 sig_type=std_logic lab=stack_reset1}
C {lab_pin.sym} 320 1490 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1460 0 1 {name=l114 sig_type=std_logic lab=vss}
T {series stack, low leakage} 240 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1460 0 0 {name=MSHOLD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1460 0 0 {name=l115 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 1430 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1490 0 1 {name=l117 sig_type=std_logic lab=supply_hold}
C {lab_pin.sym} 740 1460 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {starving source, about 3 nA} 660 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1460 0 0 {name=MPHOLD0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1460 0 0 {name=l119 sig_type=std_logic lab=token}
C {lab_pin.sym} 1160 1430 0 1 {name=l120 sig_type=std_logic lab=supply_hold}
C {lab_pin.sym} 1160 1490 0 1 {name=l121 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1160 1460 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {minimum gate area} 1080 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1460 0 0 {name=MPHOLD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1460 0 0 {name=l123 sig_type=std_logic lab=run}
C {lab_pin.sym} 1580 1430 0 1 {name=l124 sig_type=std_logic lab=supply_hold}
C {lab_pin.sym} 1580 1490 0 1 {name=l125 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 1460 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {minimum gate area} 1500 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1660 0 0 {name=MNHOLD0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1660 0 0 {name=l127 sig_type=std_logic lab=token}
C {lab_pin.sym} 320 1630 0 1 {name=l128 sig_type=std_logic lab=hold}
C {lab_pin.sym} 320 1690 0 1 {name=l129 sig_type=std_logic lab=stack_hold0}
C {lab_pin.sym} 320 1660 0 1 {name=l130 sig_type=std_logic lab=vss}
T {series stack, low leakage} 240 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1660 0 0 {name=MNHOLD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1660 0 0 {name=l131 sig_type=std_logic lab=run}
C {lab_pin.sym} 740 1630 0 1 {name=l132 sig_type=std_logic lab=stack_hold0}
C {lab_pin.sym} 740 1690 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1660 0 1 {name=l134 sig_type=std_logic lab=vss}
T {series stack, low leakage} 660 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1660 0 0 {name=MSARM l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1660 0 0 {name=l135 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 1630 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1690 0 1 {name=l137 sig_type=std_logic lab=supply_arm}
C {lab_pin.sym} 1160 1660 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {starving source, about 3 nA} 1080 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1660 0 0 {name=MPARM l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1660 0 0 {name=l139 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 1630 0 1 {name=l140 sig_type=std_logic lab=supply_arm}
C {lab_pin.sym} 1580 1690 0 1 {name=l141 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1580 1660 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {minimum gate area} 1500 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1860 0 0 {name=MNARMA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1860 0 0 {name=l143 sig_type=std_logic lab=hold}
C {lab_pin.sym} 320 1830 0 1 {name=l144 sig_type=std_logic lab=armed}
C {lab_pin.sym} 320 1890 0 1 {name=l145 sig_type=std_logic lab=stack_arm}
C {lab_pin.sym} 320 1860 0 1 {name=l146 sig_type=std_logic lab=vss}
T {stacked against ff_hot leakage} 240 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1860 0 0 {name=MNARMB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1860 0 0 {name=l147 sig_type=std_logic lab=hold}
C {lab_pin.sym} 740 1830 0 1 {name=l148 sig_type=std_logic lab=stack_arm}
C {lab_pin.sym} 740 1890 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1860 0 1 {name=l150 sig_type=std_logic lab=vss}
T {stacked against ff_hot leakage} 660 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1860 0 0 {name=MSSTEER l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1860 0 0 {name=l151 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 1830 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1890 0 1 {name=l153 sig_type=std_logic lab=supply_steer}
C {lab_pin.sym} 1160 1860 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {starving source, about 3 nA} 1080 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1860 0 0 {name=MPSTEER0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1860 0 0 {name=l155 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1580 1830 0 1 {name=l156 sig_type=std_logic lab=supply_steer}
C {lab_pin.sym} 1580 1890 0 1 {name=l157 sig_type=std_logic lab=steerb}
C {lab_pin.sym} 1580 1860 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {minimum gate area} 1500 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2060 0 0 {name=MPSTEER1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2060 0 0 {name=l159 sig_type=std_logic lab=tripb}
C {lab_pin.sym} 320 2030 0 1 {name=l160 sig_type=std_logic lab=supply_steer}
C {lab_pin.sym} 320 2090 0 1 {name=l161 sig_type=std_logic lab=steerb}
C {lab_pin.sym} 320 2060 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {minimum gate area} 240 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2060 0 0 {name=MNSTEER0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2060 0 0 {name=l163 sig_type=std_logic lab=armed}
C {lab_pin.sym} 740 2030 0 1 {name=l164 sig_type=std_logic lab=steerb}
C {lab_pin.sym} 740 2090 0 1 {name=l165 sig_type=std_logic lab=stack_steer0}
C {lab_pin.sym} 740 2060 0 1 {name=l166 sig_type=std_logic lab=vss}
T {series stack, low leakage} 660 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2060 0 0 {name=MNSTEER1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2060 0 0 {name=l167 sig_type=std_logic lab=tripb}
C {lab_pin.sym} 1160 2030 0 1 {name=l168 sig_type=std_logic lab=stack_steer0}
C {lab_pin.sym} 1160 2090 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2060 0 1 {name=l170 sig_type=std_logic lab=vss}
T {series stack, low leakage} 1080 2110 0 0 0.2 0.2 {}
