v {xschem version=3.4.6 file_version=1.2
* ---------------------------------------------------------------------------
* trim_bit.sch  binary-weighted mirror bit, switched at its gate
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {.param units=1}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MBIT l=270u w=0.15u ng=1 m=\{units\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1 sig_type=std_logic lab=gb}
C {lab_pin.sym} 320 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=cn}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {units of 40 um2, weight 2^k from the units parameter} 370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=MPASS l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 90 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=vss}
T {NMOS pass, its gate sees only vdd - vgl when on, so it draws no tunnelling current from the line} 70 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -210 0 0 {name=MOFF1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -210 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -240 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -180 0 1 {name=l11 sig_type=std_logic lab=mo}
C {lab_pin.sym} 20 -210 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pulls the gate to vdd when off} 70 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=MOFF2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -90 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -120 0 1 {name=l14 sig_type=std_logic lab=mo}
C {lab_pin.sym} 20 -60 0 1 {name=l15 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 -90 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {stacked, its off current would reach the line} 70 -100 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=vgl}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=cn}
