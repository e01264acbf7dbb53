v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {por.sch  power-on reset} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p1 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p2 lab=vbp}
C {opin.sym} 0 120 0 0 {name=p3 lab=por_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=MCHARGE l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 90 0 1 {name=l3 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 320 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {copy of the vbp diode, about 0.2 nA} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 60 0 0 {name=CRAMP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 720 90 0 0 {name=l6 sig_type=std_logic lab=vss}
T {about 0.6 pF, release about 1 ms after vbp settles} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 60 0 0 {name=MSFIRST l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 60 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 90 0 1 {name=l9 sig_type=std_logic lab=supply_first}
C {lab_pin.sym} 1160 60 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {starving source, about 3 nA} 1080 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 60 0 0 {name=MPFIRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 60 0 0 {name=l11 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1580 30 0 1 {name=l12 sig_type=std_logic lab=supply_first}
C {lab_pin.sym} 1580 90 0 1 {name=l13 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1580 60 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {minimum gate area} 1500 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MNFIRSTA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 260 0 0 {name=l15 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 320 230 0 1 {name=l16 sig_type=std_logic lab=middle}
C {lab_pin.sym} 320 290 0 1 {name=l17 sig_type=std_logic lab=stack_first}
C {lab_pin.sym} 320 260 0 1 {name=l18 sig_type=std_logic lab=vss}
T {stacked against ff_hot leakage} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MNFIRSTB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 260 0 0 {name=l19 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 740 230 0 1 {name=l20 sig_type=std_logic lab=stack_first}
C {lab_pin.sym} 740 290 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l22 sig_type=std_logic lab=vss}
T {stacked against ff_hot leakage} 660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 260 0 0 {name=MSLAST l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 260 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 230 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 290 0 1 {name=l25 sig_type=std_logic lab=supply_last}
C {lab_pin.sym} 1160 260 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {starving source, about 3 nA} 1080 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MPLAST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 260 0 0 {name=l27 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1580 230 0 1 {name=l28 sig_type=std_logic lab=supply_last}
C {lab_pin.sym} 1580 290 0 1 {name=l29 sig_type=std_logic lab=por_b}
C {lab_pin.sym} 1580 260 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {minimum gate area} 1500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 460 0 0 {name=MNLAST l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 460 0 0 {name=l31 sig_type=std_logic lab=middle}
C {lab_pin.sym} 320 430 0 1 {name=l32 sig_type=std_logic lab=por_b}
C {lab_pin.sym} 320 490 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 460 0 1 {name=l34 sig_type=std_logic lab=vss}
T {thick oxide, one device with no floating stack node, leaks as little as a stack} 240 510 0 0 0.2 0.2 {}
