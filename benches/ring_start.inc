* ---------------------------------------------------------------------------
* ring_start.inc  operating point of the whole circuit with one token
* ---------------------------------------------------------------------------

* Every node carries 1 fF to ground, the truncation tolerance is cut to
* trtol=1 and the charge tolerance to 0.1 aC. The kit's PSP model has no
* voltage limiting, so a Newton step that meets a switching node with little
* charge can run away, and ngspice then retries every shorter step from the
* diverged values. Without the 1 fF a third of the runs stopped at a
* hand-off whatever the step limit. The model bench shows what the 1 fF
* moves the period by (shunt_effect_pct).
.option cshunt=1f trtol=1 chgtol=1e-16 gmin=1e-15 abstol=1e-14

* ---------------------------------------------------------------------------
* Running state of the bias core
* ---------------------------------------------------------------------------
* At ss, and at tt below room temperature, the operating point of the bias
* core fails from any seed, and ngspice falls back to a ramp of the supplies
* that ends in the power-on state and drops every .ic. The gate lines then
* slew for 12 ms or more before the ring starts. The running state is
* therefore found first by a DC sweep that releases a hold, as in the DC
* benches of the reference, and the transient then starts with the core
* pinned to that state.
*
* The core is its extraction, whose nets below the bias level are named
* as x1_n, and signoff renames probes only below a cell instantiated in the
* deck itself, not below xtop. So the nets inside ref_core and ctat_gen are
* named here as extracted (xref_c for xref.c).
.nodeset v(xtop.xbias.gn)=0.17 v(xtop.xbias.gnc)=0.3 v(xtop.xbias.gp)={vdd - 0.28} v(xtop.xbias.gpc)={vdd - 0.57}
.nodeset v(xtop.xbias.vglp)={vdd - 0.4} v(xtop.xbias.vglc)={vdd - 0.4}
.nodeset v(xtop.xbias.xref_c)={vdd} v(xtop.xbias.xctat_n2)=0.26 v(xtop.xbias.xctat_n1)=0.12

vbias_hold bias_hold 0 20
bbias_hold1 xtop.xbias.gn       0 i = (v(xtop.xbias.gn) - 0.17) * pow(10, -v(bias_hold))
bbias_hold2 xtop.xbias.gnc      0 i = (v(xtop.xbias.gnc) - 0.3) * pow(10, -v(bias_hold))
bbias_hold3 xtop.xbias.gp       0 i = (v(xtop.xbias.gp) - v(vdd) + 0.28) * pow(10, -v(bias_hold))
bbias_hold4 xtop.xbias.gpc      0 i = (v(xtop.xbias.gpc) - v(vdd) + 0.57) * pow(10, -v(bias_hold))
bbias_hold5 xtop.xbias.vglp     0 i = (v(xtop.xbias.vglp) - v(vdd) + 0.4) * pow(10, -v(bias_hold))
bbias_hold6 xtop.xbias.vglc     0 i = (v(xtop.xbias.vglc) - v(vdd) + 0.4) * pow(10, -v(bias_hold))
bbias_hold7 xtop.xbias.xref_c   0 i = (v(xtop.xbias.xref_c) - v(vdd)) * pow(10, -v(bias_hold))
bbias_hold8 xtop.xbias.xctat_n2 0 i = (v(xtop.xbias.xctat_n2) - 0.26) * pow(10, -v(bias_hold))
bbias_hold9 xtop.xbias.xctat_n1 0 i = (v(xtop.xbias.xctat_n1) - 0.12) * pow(10, -v(bias_hold))

* ---------------------------------------------------------------------------
* Pins of the start state
* ---------------------------------------------------------------------------
* Pins of 1 S, released over the first 100 ns, take the place of .ic lines,
* because the supply ramp of ngspice's fallback ignores .ic but keeps them.
* The bias pins act only once the sweep has set their values. The token in
* stage 1 (or the tokens of start_one and start_five) and every empty load
* are pinned, and the detector is held at "occupied". The por is pinned in
* its released state and load is pinned high, so the latches hold the pin
* code from the start and no code change follows.
.param start_pinned=0 start_one=1 start_five=0 start_reset=0
.param start_gn=0 start_gnc=0 start_gp=0 start_gpc=0 start_vglp=0 start_vglc=0
.param start_c=0 start_n2=0 start_n1=0
vstart_pin start_pin 0 pwl(0 0 100n 20)

bstart_bias1 xtop.xbias.gn       0 i = {start_pinned} * (v(xtop.xbias.gn) - {start_gn}) * pow(10, -v(start_pin))
bstart_bias2 xtop.xbias.gnc      0 i = {start_pinned} * (v(xtop.xbias.gnc) - {start_gnc}) * pow(10, -v(start_pin))
bstart_bias3 xtop.xbias.gp       0 i = {start_pinned} * (v(xtop.xbias.gp) - {start_gp}) * pow(10, -v(start_pin))
bstart_bias4 xtop.xbias.gpc      0 i = {start_pinned} * (v(xtop.xbias.gpc) - {start_gpc}) * pow(10, -v(start_pin))
bstart_bias5 xtop.xbias.vglp     0 i = {start_pinned} * (v(xtop.xbias.vglp) - {start_vglp}) * pow(10, -v(start_pin))
bstart_bias6 xtop.xbias.vglc     0 i = {start_pinned} * (v(xtop.xbias.vglc) - {start_vglc}) * pow(10, -v(start_pin))
bstart_bias7 xtop.xbias.xref_c   0 i = {start_pinned} * (v(xtop.xbias.xref_c) - {start_c}) * pow(10, -v(start_pin))
bstart_bias8 xtop.xbias.xctat_n2 0 i = {start_pinned} * (v(xtop.xbias.xctat_n2) - {start_n2}) * pow(10, -v(start_pin))
bstart_bias9 xtop.xbias.xctat_n1 0 i = {start_pinned} * (v(xtop.xbias.xctat_n1) - {start_n1}) * pow(10, -v(start_pin))

bstart_token1  xtop.token1        0 i = (v(xtop.token1) - {vdd * start_one}) * pow(10, -v(start_pin))
bstart_tokenb1 xtop.xring.tokenb1 0 i = (v(xtop.xring.tokenb1) - {vdd * (1 - start_one)}) * pow(10, -v(start_pin))
bstart_token5  xtop.xring.token5  0 i = (v(xtop.xring.token5) - {vdd * start_five}) * pow(10, -v(start_pin))
bstart_tokenb5 xtop.xring.tokenb5 0 i = (v(xtop.xring.tokenb5) - {vdd * (1 - start_five)}) * pow(10, -v(start_pin))
bstart_token2  xtop.xring.token2  0 i = v(xtop.xring.token2) * pow(10, -v(start_pin))
bstart_token3  xtop.xring.token3  0 i = v(xtop.xring.token3) * pow(10, -v(start_pin))
bstart_token4  xtop.xring.token4  0 i = v(xtop.xring.token4) * pow(10, -v(start_pin))
bstart_token6  xtop.xring.token6  0 i = v(xtop.xring.token6) * pow(10, -v(start_pin))
bstart_token7  xtop.xring.token7  0 i = v(xtop.xring.token7) * pow(10, -v(start_pin))
bstart_token8  xtop.xring.token8  0 i = v(xtop.xring.token8) * pow(10, -v(start_pin))
bstart_token9  xtop.xring.token9  0 i = v(xtop.xring.token9) * pow(10, -v(start_pin))
bstart_tokenb2 xtop.xring.tokenb2 0 i = (v(xtop.xring.tokenb2) - v(vdd)) * pow(10, -v(start_pin))
bstart_tokenb3 xtop.xring.tokenb3 0 i = (v(xtop.xring.tokenb3) - v(vdd)) * pow(10, -v(start_pin))
bstart_tokenb4 xtop.xring.tokenb4 0 i = (v(xtop.xring.tokenb4) - v(vdd)) * pow(10, -v(start_pin))
bstart_tokenb6 xtop.xring.tokenb6 0 i = (v(xtop.xring.tokenb6) - v(vdd)) * pow(10, -v(start_pin))
bstart_tokenb7 xtop.xring.tokenb7 0 i = (v(xtop.xring.tokenb7) - v(vdd)) * pow(10, -v(start_pin))
bstart_tokenb8 xtop.xring.tokenb8 0 i = (v(xtop.xring.tokenb8) - v(vdd)) * pow(10, -v(start_pin))
bstart_tokenb9 xtop.xring.tokenb9 0 i = (v(xtop.xring.tokenb9) - v(vdd)) * pow(10, -v(start_pin))
bstart_q1 xtop.xring.xstage1.q 0 i = v(xtop.xring.xstage1.q) * pow(10, -v(start_pin))
bstart_q2 xtop.xring.xstage2.q 0 i = v(xtop.xring.xstage2.q) * pow(10, -v(start_pin))
bstart_q3 xtop.xring.xstage3.q 0 i = v(xtop.xring.xstage3.q) * pow(10, -v(start_pin))
bstart_q4 xtop.xring.xstage4.q 0 i = v(xtop.xring.xstage4.q) * pow(10, -v(start_pin))
bstart_q5 xtop.xring.xstage5.q 0 i = v(xtop.xring.xstage5.q) * pow(10, -v(start_pin))
bstart_q6 xtop.xring.xstage6.q 0 i = v(xtop.xring.xstage6.q) * pow(10, -v(start_pin))
bstart_q7 xtop.xring.xstage7.q 0 i = v(xtop.xring.xstage7.q) * pow(10, -v(start_pin))
bstart_q8 xtop.xring.xstage8.q 0 i = v(xtop.xring.xstage8.q) * pow(10, -v(start_pin))
bstart_q9 xtop.xring.xstage9.q 0 i = v(xtop.xring.xstage9.q) * pow(10, -v(start_pin))
bstart_occupied xtop.xring.occupied 0 i = (v(xtop.xring.occupied) - v(vdd)) * pow(10, -v(start_pin))
bstart_start    xtop.xring.start    0 i = v(xtop.xring.start) * pow(10, -v(start_pin))
bstart_startb   xtop.xring.startb   0 i = (v(xtop.xring.startb) - v(vdd)) * pow(10, -v(start_pin))
bstart_ramp     xtop.xpor.ramp      0 i = (v(xtop.xpor.ramp) - v(vdd)) * pow(10, -v(start_pin))
bstart_por_b    xtop.por_b          0 i = (v(xtop.por_b) - {vdd * (1 - start_reset)}) * pow(10, -v(start_pin))

* load is pinned high, so the latches hold the pin code from the start
* whatever state trim_seq's flip-flop takes in the operating point. With
* start_reset, por_b is pinned low instead and released with the other
* pins, so the latches start at the power-on default and trim_seq in reset.
bstart_load     xtop.load           0 i = (1 - {start_reset}) * (v(xtop.load) - v(vdd)) * pow(10, -v(start_pin))

.control
* release of the bias hold with the ring pinned, then its last point as the
* start state of every later run
dc vbias_hold 0 20 0.5
let start_last = length(v(bias_hold)) - 1
let start_value = v(xtop.xbias.gn)[start_last]
alterparam start_gn = $&start_value
let start_value = v(xtop.xbias.gnc)[start_last]
alterparam start_gnc = $&start_value
let start_value = v(xtop.xbias.gp)[start_last]
alterparam start_gp = $&start_value
let start_value = v(xtop.xbias.gpc)[start_last]
alterparam start_gpc = $&start_value
let start_value = v(xtop.xbias.vglp)[start_last]
alterparam start_vglp = $&start_value
let start_value = v(xtop.xbias.vglc)[start_last]
alterparam start_vglc = $&start_value
let start_value = v(xtop.xbias.xref_c)[start_last]
alterparam start_c = $&start_value
let start_value = v(xtop.xbias.xctat_n2)[start_last]
alterparam start_n2 = $&start_value
let start_value = v(xtop.xbias.xctat_n1)[start_last]
alterparam start_n1 = $&start_value
alterparam start_pinned = 1
reset
.endc
