* ----------------------------------------------------------------------------
* ring.sp  nine-stage charging ring with token control
* ----------------------------------------------------------------------------

.subckt ring vdd vss cn vbp por_b token1

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
* Stage k is set by the trip of stage k-1 and reset by the token of stage k+1.
* The start pulse sets stage 1 and clears stages 2 to 8. Stages 3 to 9 are
* held clear while stage 2 charges, so a second token dies at the next end of
* stage 1. A clear pulse from the trip of stage 1 alone was not enough,
* because two tokens four stages apart trip together and the set pulse of
* the other token outlasted it.

xstage1 vdd vss vbp cn startb  tokenb2 vdd    por_b token1 tokenb1 tripb1 stage
xstage2 vdd vss vbp cn tripb1  tokenb3 startb vdd   token2 tokenb2 tripb2 stage
xstage3 vdd vss vbp cn tripb2  tokenb4 farb   vdd   token3 tokenb3 tripb3 stage
xstage4 vdd vss vbp cn tripb3  tokenb5 farb   vdd   token4 tokenb4 tripb4 stage
xstage5 vdd vss vbp cn tripb4  tokenb6 farb   vdd   token5 tokenb5 tripb5 stage
xstage6 vdd vss vbp cn tripb5  tokenb7 farb   vdd   token6 tokenb6 tripb6 stage
xstage7 vdd vss vbp cn tripb6  tokenb8 farb   vdd   token7 tokenb7 tripb7 stage
xstage8 vdd vss vbp cn tripb7  tokenb9 farb   vdd   token8 tokenb8 tripb8 stage
xstage9 vdd vss vbp cn tripb8  tokenb1 charge2b vdd  token9 tokenb9 tripb9 stage

* ----------------------------------------------------------------------------
* No-token detector
* ----------------------------------------------------------------------------
* occupied = NAND of the nine tokenb outputs. A CMOS gate is used in place of
* a ratioed NOR because a ratioed pull-up would draw its current for as long
* as a token exists.

xdetect_supply  detect_supply vbp vdd vdd sg13_lv_pmos w=2u l=1u    $ starving source, about 3 nA
xdetect_p1 occupied tokenb1 detect_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xdetect_p2 occupied tokenb2 detect_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xdetect_p3 occupied tokenb3 detect_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xdetect_p4 occupied tokenb4 detect_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xdetect_p5 occupied tokenb5 detect_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xdetect_p6 occupied tokenb6 detect_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xdetect_p7 occupied tokenb7 detect_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xdetect_p8 occupied tokenb8 detect_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xdetect_p9 occupied tokenb9 detect_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xdetect_n1 occupied     tokenb1 detect_stack1 vss sg13_lv_nmos w=0.15u l=0.13u $ series stack
xdetect_n2 detect_stack1 tokenb2 detect_stack2 vss sg13_lv_nmos w=0.15u l=0.13u $ series stack
xdetect_n3 detect_stack2 tokenb3 detect_stack3 vss sg13_lv_nmos w=0.15u l=0.13u $ series stack
xdetect_n4 detect_stack3 tokenb4 detect_stack4 vss sg13_lv_nmos w=0.15u l=0.13u $ series stack
xdetect_n5 detect_stack4 tokenb5 detect_stack5 vss sg13_lv_nmos w=0.15u l=0.13u $ series stack
xdetect_n6 detect_stack5 tokenb6 detect_stack6 vss sg13_lv_nmos w=0.15u l=0.13u $ series stack
xdetect_n7 detect_stack6 tokenb7 detect_stack7 vss sg13_lv_nmos w=0.15u l=0.13u $ series stack
xdetect_n8 detect_stack7 tokenb8 detect_stack8 vss sg13_lv_nmos w=0.15u l=0.13u $ series stack
xdetect_n9 detect_stack8 tokenb9 vss           vss sg13_lv_nmos w=0.15u l=0.13u $ series stack

* ----------------------------------------------------------------------------
* Start of stage 1
* ----------------------------------------------------------------------------
* start = trip of stage 9, or no token, or power-on reset

xstart_supply start_supply vbp vdd vdd sg13_lv_pmos w=8u l=1u          $ about 12 nA, start high within the trip pulse
xstart_p1 start tripb9   start_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xstart_p2 start occupied start_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xstart_p3 start por_b    start_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xstart_n1 start        tripb9   start_stack1 vss sg13_lv_nmos w=0.15u l=0.13u $ series stack
xstart_n2 start_stack1 occupied start_stack2 vss sg13_lv_nmos w=0.15u l=0.13u $ series stack
xstart_n3 start_stack2 por_b    vss          vss sg13_lv_nmos w=0.15u l=0.13u $ series stack

xstartb_supply startb_supply vbp vdd vdd sg13_lv_pmos w=2u l=1u           $ starving source, about 3 nA
xstartb_p      startb start startb_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xstartb_n      startb start vss           vss sg13_hv_nmos w=0.3u l=0.45u  $ thick oxide against ff_hot leakage

* ----------------------------------------------------------------------------
* Clear of stages 3 to 9
* ----------------------------------------------------------------------------
* charge2b = not (token2 and tripb2), low while stage 2 charges
* farb = startb and charge2b

xcharge2b_supply charge2b_supply vbp vdd vdd sg13_lv_pmos w=8u l=1u          $ about 12 nA, releases the clear within the trip pulse
xcharge2b_p1     charge2b token2 charge2b_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xcharge2b_p2     charge2b tripb2 charge2b_supply vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area
xcharge2b_n1     charge2b token2 charge2b_stack  vss sg13_lv_nmos w=0.15u l=0.13u $ series stack
xcharge2b_n2     charge2b_stack tripb2 vss       vss sg13_lv_nmos w=0.15u l=0.13u $ series stack

xfar_supply far_supply vbp vdd vdd sg13_lv_pmos w=8u l=1u              $ about 12 nA
xfar_p1     far startb   far_supply vdd sg13_lv_pmos w=0.15u l=0.13u   $ minimum gate area
xfar_p2     far charge2b far_supply vdd sg13_lv_pmos w=0.15u l=0.13u   $ minimum gate area
xfar_n1     far startb   far_stack  vss sg13_lv_nmos w=0.15u l=0.13u   $ series stack
xfar_n2     far_stack charge2b vss  vss sg13_lv_nmos w=0.15u l=0.13u   $ series stack

xfarb_supply farb_supply vbp vdd vdd sg13_lv_pmos w=8u l=1u          $ about 12 nA, stage 3 released within its set pulse
xfarb_p      farb far farb_supply vdd sg13_lv_pmos w=0.15u l=0.13u   $ minimum gate area
xfarb_n      farb far vss         vss sg13_hv_nmos w=0.3u l=0.45u    $ thick oxide against ff_hot leakage

.ends ring
