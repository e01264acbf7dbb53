v {xschem version=3.4.6 file_version=1.2
* ---------------------------------------------------------------------------
* trim_bit.sch  binary-weighted mirror bit with a drain switch
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {.param units=1}
E {}
T {Mirror units} 0 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -690 0 0 {name=MUNIT1 l=20u w=1u ng=1 m=\{units\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -690 0 0 {name=l1 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 20 -720 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -660 0 1 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -690 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -570 0 0 {name=MUNIT2 l=20u w=1u ng=1 m=\{units\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -570 0 0 {name=l21 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 20 -600 0 1 {name=l22 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -540 0 1 {name=l23 sig_type=std_logic lab=drain}
C {lab_pin.sym} 20 -570 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {40 um2 a unit as two 1u by 20u in series, one stack with m = 2^k a bit. Thick oxide, because the line must see no gate current and a thin-oxide unit this short sits near 0 V of V_SG at ff_hot. The 1u width keeps the drain charge of a newly selected bit under 50 fC} 70 -640 0 0 0.2 0.2 {}
T {Drain switch} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -210 0 0 {name=MSW l=0.45u w=\{max(1e-6,units*31.25e-9)\} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -210 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -240 0 1 {name=l6 sig_type=std_logic lab=drain}
C {lab_pin.sym} 20 -180 0 1 {name=l7 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 -210 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Thick oxide, so a selected bit puts no gate current on cn (a minimum sg13_lv switch adds 2 pA at ff_hot). Width follows the bit, 4u at 128 units for 30 mV at 1.6 nA at ss_cold, and never below 1u, because a narrower switch starves a small bit there} 70 -220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=vgl}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=cn}
