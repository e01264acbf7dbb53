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
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=CL model=cap_cmim w=47u l=47u m=1 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} 300 90 0 0 {name=l2 sig_type=std_logic lab=vss}
T {C_L about 3.3 pF sets the stage time} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 60 0 0 {name=MSTEERA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 60 0 0 {name=l3 sig_type=std_logic lab=trip}
C {lab_pin.sym} 740 30 0 1 {name=l4 sig_type=std_logic lab=cn}
C {lab_pin.sym} 740 90 0 1 {name=l5 sig_type=std_logic lab=steer}
C {lab_pin.sym} 740 60 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {steering switch, off at the trip} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 60 0 0 {name=MSTEERB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 60 0 0 {name=l7 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 1160 30 0 1 {name=l8 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1160 90 0 1 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 1160 60 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {steering switch, on once the hold switch is off} 1080 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 60 0 0 {name=MHOLD l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 60 0 0 {name=l11 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 1580 30 0 1 {name=l12 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 90 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 60 0 1 {name=l14 sig_type=std_logic lab=vss}
T {thick oxide, 0.14 pA off at ff_hot} 1500 110 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 260 0 0 {name=MTIE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 260 0 0 {name=l23 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 1160 230 0 1 {name=l24 sig_type=std_logic lab=trip_stack}
C {lab_pin.sym} 1160 290 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 260 0 1 {name=l26 sig_type=std_logic lab=vss}
T {holds the stack node of an idle stage} 1080 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MSENSE l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 260 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 230 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 290 0 1 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1580 260 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {I_S share held after the trip, about 1.5 nA} 1500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 460 0 0 {name=MBOOST l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 460 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 430 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 490 0 1 {name=l33 sig_type=std_logic lab=boost}
C {lab_pin.sym} 320 460 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {I_S share dropped at the trip, about 3 nA} 240 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 460 0 0 {name=MFEED l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 460 0 0 {name=l35 sig_type=std_logic lab=trip}
C {lab_pin.sym} 740 430 0 1 {name=l36 sig_type=std_logic lab=boost}
C {lab_pin.sym} 740 490 0 1 {name=l37 sig_type=std_logic lab=sense}
C {lab_pin.sym} 740 460 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {positive feedback switch} 660 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 460 0 0 {name=MSTRIP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 460 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 430 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 490 0 1 {name=l41 sig_type=std_logic lab=supply_trip}
C {lab_pin.sym} 1160 460 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {starving source, about 3 nA} 1080 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 460 0 0 {name=MPTRIP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 460 0 0 {name=l43 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1580 430 0 1 {name=l44 sig_type=std_logic lab=supply_trip}
C {lab_pin.sym} 1580 490 0 1 {name=l45 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1580 460 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {minimum gate area} 1500 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MNTRIP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 660 0 0 {name=l47 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 630 0 1 {name=l48 sig_type=std_logic lab=trip}
C {lab_pin.sym} 320 690 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 660 0 1 {name=l50 sig_type=std_logic lab=vss}
T {off only while the stage trips} 240 710 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 660 0 0 {name=MNTRIPB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 660 0 0 {name=l59 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1580 630 0 1 {name=l60 sig_type=std_logic lab=tripb}
C {lab_pin.sym} 1580 690 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 660 0 1 {name=l62 sig_type=std_logic lab=vss}
T {thick oxide, sets the next stage after the steering switch is off} 1500 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 860 0 0 {name=MPSET0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 860 0 0 {name=l63 sig_type=std_logic lab=setb}
C {lab_pin.sym} 320 830 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 890 0 1 {name=l65 sig_type=std_logic lab=token}
C {lab_pin.sym} 320 860 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {minimum gate area} 240 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 860 0 0 {name=MPSET1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 860 0 0 {name=l67 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 740 830 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 890 0 1 {name=l69 sig_type=std_logic lab=token}
C {lab_pin.sym} 740 860 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {minimum gate area} 660 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 860 0 0 {name=MNSET0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 860 0 0 {name=l71 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1160 830 0 1 {name=l72 sig_type=std_logic lab=token}
C {lab_pin.sym} 1160 890 0 1 {name=l73 sig_type=std_logic lab=stack_set}
C {lab_pin.sym} 1160 860 0 1 {name=l74 sig_type=std_logic lab=vss}
T {series stack} 1080 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 860 0 0 {name=MNSET1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 860 0 0 {name=l75 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 1580 830 0 1 {name=l76 sig_type=std_logic lab=stack_set}
C {lab_pin.sym} 1580 890 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 860 0 1 {name=l78 sig_type=std_logic lab=vss}
T {series stack} 1500 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1060 0 0 {name=MPRESET0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1060 0 0 {name=l79 sig_type=std_logic lab=token}
C {lab_pin.sym} 320 1030 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1090 0 1 {name=l81 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 320 1060 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {minimum gate area} 240 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1060 0 0 {name=MPRESET1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1060 0 0 {name=l83 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 740 1030 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1090 0 1 {name=l85 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 740 1060 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {weak, so the next stage is set first} 660 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1060 0 0 {name=MPRESET2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1060 0 0 {name=l87 sig_type=std_logic lab=clearb}
C {lab_pin.sym} 1160 1030 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1090 0 1 {name=l89 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 1160 1060 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {minimum gate area} 1080 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1060 0 0 {name=MPRESET3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1060 0 0 {name=l91 sig_type=std_logic lab=run}
C {lab_pin.sym} 1580 1030 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1090 0 1 {name=l93 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 1580 1060 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {minimum gate area} 1500 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1260 0 0 {name=MNRESET0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1260 0 0 {name=l95 sig_type=std_logic lab=token}
C {lab_pin.sym} 320 1230 0 1 {name=l96 sig_type=std_logic lab=tokenb}
C {lab_pin.sym} 320 1290 0 1 {name=l97 sig_type=std_logic lab=stack_reset0}
C {lab_pin.sym} 320 1260 0 1 {name=l98 sig_type=std_logic lab=vss}
T {series stack} 240 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1260 0 0 {name=MNRESET1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1260 0 0 {name=l99 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 740 1230 0 1 {name=l100 sig_type=std_logic lab=stack_reset0}
C {lab_pin.sym} 740 1290 0 1 {name=l101 sig_type=std_logic lab=stack_reset1}
C {lab_pin.sym} 740 1260 0 1 {name=l102 sig_type=std_logic lab=vss}
T {series stack} 660 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1260 0 0 {name=MNRESET2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1260 0 0 {name=l103 sig_type=std_logic lab=clearb}
C {lab_pin.sym} 1160 1230 0 1 {name=l104 sig_type=std_logic lab=stack_reset1}
C {lab_pin.sym} 1160 1290 0 1 {name=l105 sig_type=std_logic lab=stack_reset2}
C {lab_pin.sym} 1160 1260 0 1 {name=l106 sig_type=std_logic lab=vss}
T {series stack} 1080 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1260 0 0 {name=MNRESET3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1260 0 0 {name=l107 sig_type=std_logic lab=run}
C {lab_pin.sym} 1580 1230 0 1 {name=l108 sig_type=std_logic lab=stack_reset2}
C {lab_pin.sym} 1580 1290 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1260 0 1 {name=l110 sig_type=std_logic lab=vss}
T {series stack} 1500 1310 0 0 0.2 0.2 {}
