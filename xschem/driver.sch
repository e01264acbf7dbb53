v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver.sch  tick output buffer} 0 -120 0 0 0.5 0.5 {}
T {token comes from the unstarved stage latch, so its edges are fast and neither stage is starved} 0 -80 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p1 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p2 lab=token}
C {opin.sym} 0 120 0 0 {name=p3 lab=tick}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=MPFIRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l1 sig_type=std_logic lab=token}
C {lab_pin.sym} 320 30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 90 0 1 {name=l3 sig_type=std_logic lab=middle}
C {lab_pin.sym} 320 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum gate area} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 60 0 0 {name=MNFIRST l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 60 0 0 {name=l5 sig_type=std_logic lab=token}
C {lab_pin.sym} 740 30 0 1 {name=l6 sig_type=std_logic lab=middle}
C {lab_pin.sym} 740 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {thick oxide against ff_hot leakage} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MPLAST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 260 0 0 {name=l9 sig_type=std_logic lab=middle}
C {lab_pin.sym} 320 230 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 290 0 1 {name=l11 sig_type=std_logic lab=tick}
C {lab_pin.sym} 320 260 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pull-up for the pin, 60 fF, and trim_seq} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=MNLAST l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 260 0 0 {name=l13 sig_type=std_logic lab=middle}
C {lab_pin.sym} 740 230 0 1 {name=l14 sig_type=std_logic lab=tick}
C {lab_pin.sym} 740 290 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {thick oxide, holds tick low for eight stages of nine} 660 310 0 0 0.2 0.2 {}
