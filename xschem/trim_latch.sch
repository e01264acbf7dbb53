v {xschem version=3.4.6 file_version=1.2
* ---------------------------------------------------------------------------
* trim_latch.sch  low-leakage D latch with asynchronous set and reset
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Load inverter} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 sig_type=std_logic lab=load}
C {lab_pin.sym} 20 -480 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -420 0 1 {name=l3 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 20 -450 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {L = 0.5u cuts leakage} 70 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -330 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -330 0 0 {name=l5 sig_type=std_logic lab=load}
C {lab_pin.sym} 20 -360 0 1 {name=l6 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 20 -300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -330 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum area, short L leaks least} 70 -340 0 0 0.2 0.2 {}
T {Input stage, transparent while load is high} 300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=MP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -450 0 0 {name=l9 sig_type=std_logic lab=d}
C {lab_pin.sym} 320 -480 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -420 0 1 {name=l11 sig_type=std_logic lab=p2}
C {lab_pin.sym} 320 -450 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {L = 0.5u cuts leakage} 370 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -330 0 0 {name=MP3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -330 0 0 {name=l13 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 320 -360 0 1 {name=l14 sig_type=std_logic lab=p2}
C {lab_pin.sym} 320 -300 0 1 {name=l15 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 -330 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {L = 0.5u cuts leakage} 370 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -210 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -210 0 0 {name=l17 sig_type=std_logic lab=load}
C {lab_pin.sym} 320 -240 0 1 {name=l18 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 -180 0 1 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 -210 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum area, short L leaks least} 370 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -90 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -90 0 0 {name=l21 sig_type=std_logic lab=d}
C {lab_pin.sym} 320 -120 0 1 {name=l22 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 -60 0 1 {name=l23 sig_type=std_logic lab=n3}
C {lab_pin.sym} 320 -90 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum area, short L leaks least} 370 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 30 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l25 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 320 0 0 1 {name=l26 sig_type=std_logic lab=n3}
C {lab_pin.sym} 320 60 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l28 sig_type=std_logic lab=vss}
T {blocks the input while reset_b is low} 370 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=MP4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -450 0 0 {name=l29 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 620 -480 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -420 0 1 {name=l31 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 -450 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {forces m high on reset} 670 -460 0 0 0.2 0.2 {}
T {Hold loop} 900 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -450 0 0 {name=MP7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -450 0 0 {name=l33 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 -480 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -420 0 1 {name=l35 sig_type=std_logic lab=p7}
C {lab_pin.sym} 920 -450 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {L = 0.5u cuts leakage} 970 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -330 0 0 {name=MP8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -330 0 0 {name=l37 sig_type=std_logic lab=load}
C {lab_pin.sym} 920 -360 0 1 {name=l38 sig_type=std_logic lab=p7}
C {lab_pin.sym} 920 -300 0 1 {name=l39 sig_type=std_logic lab=m}
C {lab_pin.sym} 920 -330 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {L = 0.5u cuts leakage} 970 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -210 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -210 0 0 {name=l41 sig_type=std_logic lab=loadb}
C {lab_pin.sym} 920 -240 0 1 {name=l42 sig_type=std_logic lab=m}
C {lab_pin.sym} 920 -180 0 1 {name=l43 sig_type=std_logic lab=n7}
C {lab_pin.sym} 920 -210 0 1 {name=l44 sig_type=std_logic lab=vss}
T {minimum area, short L leaks least} 970 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -90 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -90 0 0 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 -120 0 1 {name=l46 sig_type=std_logic lab=n7}
C {lab_pin.sym} 920 -60 0 1 {name=l47 sig_type=std_logic lab=n8}
C {lab_pin.sym} 920 -90 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum area, short L leaks least} 970 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 30 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 30 0 0 {name=l49 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 920 0 0 1 {name=l50 sig_type=std_logic lab=n8}
C {lab_pin.sym} 920 60 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum area, short L leaks least} 970 20 0 0 0.2 0.2 {}
T {Output gate q = NAND(m, set_b)} 1200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -450 0 0 {name=MP5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -450 0 0 {name=l53 sig_type=std_logic lab=m}
C {lab_pin.sym} 1220 -480 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -420 0 1 {name=l55 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 -450 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {L = 0.5u cuts leakage} 1270 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -450 0 0 {name=MP6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -450 0 0 {name=l57 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1520 -480 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -420 0 1 {name=l59 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 -450 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {forces q high on set} 1570 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -330 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=l61 sig_type=std_logic lab=m}
C {lab_pin.sym} 1220 -360 0 1 {name=l62 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 -300 0 1 {name=l63 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1220 -330 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum area, short L leaks least} 1270 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -210 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -210 0 0 {name=l65 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1220 -240 0 1 {name=l66 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1220 -180 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -210 0 1 {name=l68 sig_type=std_logic lab=vss}
T {minimum area, short L leaks least} 1270 -220 0 0 0.2 0.2 {}
T {Complement} 1800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -450 0 0 {name=MP9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -450 0 0 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 -480 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -420 0 1 {name=l71 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 -450 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {L = 0.5u cuts leakage} 1870 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -330 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -330 0 0 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 -360 0 1 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 -300 0 1 {name=l75 sig_type=std_logic lab=n10}
C {lab_pin.sym} 1820 -330 0 1 {name=l76 sig_type=std_logic lab=vss}
T {stacked pair, cuts off current} 1870 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -210 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -210 0 0 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 -240 0 1 {name=l78 sig_type=std_logic lab=n10}
C {lab_pin.sym} 1820 -180 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -210 0 1 {name=l80 sig_type=std_logic lab=vss}
T {stacked pair, cuts off current} 1870 -220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=d}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=load}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=set_b}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=reset_b}
C {opin.sym} -400 -480 0 0 {name=p7 lab=q}
C {opin.sym} -400 -460 0 0 {name=p8 lab=qb}
