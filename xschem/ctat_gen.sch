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
T {copy of M3, about 0.28 nA} 70 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -330 0 0 {name=MBC l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -330 0 0 {name=l5 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 20 -360 0 1 {name=l6 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 -300 0 1 {name=l7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {cascode, as in ref_core} 70 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -210 0 0 {name=MD2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -210 0 0 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 -240 0 1 {name=l10 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 -180 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -210 0 1 {name=l12 sig_type=std_logic lab=vss}
T {upper diode, sets the channel gate} 70 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -90 0 0 {name=MD1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -90 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -120 0 1 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -90 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lower diode, sets the channel drain} 70 -100 0 0 0.2 0.2 {}
T {Channel and follower} 400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -90 0 0 {name=MR l=600u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -90 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 -120 0 1 {name=l18 sig_type=std_logic lab=nr}
C {lab_pin.sym} 420 -60 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -90 0 1 {name=l20 sig_type=std_logic lab=vss}
T {triode channel, mobility gives the CTAT slope} 470 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -210 0 0 {name=MF l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -210 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 -240 0 1 {name=l22 sig_type=std_logic lab=nf}
C {lab_pin.sym} 420 -180 0 1 {name=l23 sig_type=std_logic lab=nr}
C {lab_pin.sym} 420 -210 0 1 {name=l24 sig_type=std_logic lab=vss}
T {wide follower, holds nr near n1} 470 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -330 0 0 {name=MC l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 0 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 -360 0 1 {name=l26 sig_type=std_logic lab=vglc}
C {lab_pin.sym} 420 -300 0 1 {name=l27 sig_type=std_logic lab=nf}
C {lab_pin.sym} 420 -330 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cascode against the supply} 470 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -450 0 0 {name=MDCA l=20u w=1u ng=1 m=82 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -450 0 0 {name=l29 sig_type=std_logic lab=vglc}
C {lab_pin.sym} 420 -480 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -420 0 1 {name=l31 sig_type=std_logic lab=dc_stack}
C {lab_pin.sym} 420 -450 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {82 array units, thick oxide like the units} 470 -460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=gp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=gpc}
C {opin.sym} -400 -520 0 0 {name=p5 lab=vglc}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -450 0 0 {name=MDCB l=20u w=1u ng=1 m=82 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -450 0 0 {name=lMDCb1 sig_type=std_logic lab=vglc}
C {lab_pin.sym} 720 -480 0 1 {name=lMDCb2 sig_type=std_logic lab=dc_stack}
C {lab_pin.sym} 720 -420 0 1 {name=lMDCb3 sig_type=std_logic lab=vglc}
C {lab_pin.sym} 720 -450 0 1 {name=lMDCb4 sig_type=std_logic lab=vdd}
