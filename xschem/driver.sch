v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver.sch  tick output buffer} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p1 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p2 lab=vbp}
C {ipin.sym} 0 120 0 0 {name=p3 lab=token}
C {opin.sym} 0 160 0 0 {name=p4 lab=tick}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=MSFIRST l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 90 0 1 {name=l3 sig_type=std_logic lab=supply_first}
C {lab_pin.sym} 320 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {starving source, about 3 nA} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 60 0 0 {name=MPFIRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 60 0 0 {name=l5 sig_type=std_logic lab=token}
C {lab_pin.sym} 740 30 0 1 {name=l6 sig_type=std_logic lab=supply_first}
C {lab_pin.sym} 740 90 0 1 {name=l7 sig_type=std_logic lab=middle}
C {lab_pin.sym} 740 60 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum gate area} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 60 0 0 {name=MNFIRST l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 60 0 0 {name=l9 sig_type=std_logic lab=token}
C {lab_pin.sym} 1160 30 0 1 {name=l10 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1160 90 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {thick oxide against ff_hot leakage} 1080 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MSLAST l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 260 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 230 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 290 0 1 {name=l19 sig_type=std_logic lab=supply_last}
C {lab_pin.sym} 320 260 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {starving source, about 12 nA for the load} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MPLAST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 260 0 0 {name=l21 sig_type=std_logic lab=middle}
C {lab_pin.sym} 740 230 0 1 {name=l22 sig_type=std_logic lab=supply_last}
C {lab_pin.sym} 740 290 0 1 {name=l23 sig_type=std_logic lab=tick}
C {lab_pin.sym} 740 260 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pull-up for 50 fF and wire} 660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 260 0 0 {name=MNLAST l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 260 0 0 {name=l25 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1160 230 0 1 {name=l26 sig_type=std_logic lab=tick}
C {lab_pin.sym} 1160 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {pull-down, leakage under a twentieth of the pull-up} 1080 310 0 0 0.2 0.2 {}
