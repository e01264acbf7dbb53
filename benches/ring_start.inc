* ---------------------------------------------------------------------------
* ring_start.inc  operating point of the whole circuit with one token
* ---------------------------------------------------------------------------

* Every node carries 50 fF to ground, abstol is 10 fA and steps are limited
* to 1 us. Without these, Newton diverges at a hand-off and ngspice retries
* from the diverged values of the OSDI devices until "timestep too small".
* With the default gmin the operating point fails, and the transient
* operating point that replaces it ignores every .ic below.
.option cshunt=50f gmin=1e-15 abstol=1e-14

* The transient stopped at ss_cold without 1 TOhm shunts on every node, so
* each deck sets rshunt in .control when the supply is low. The shunts draw
* about 1.3 nA and shorten the period by about 0.7 %, so they stay off
* elsewhere.
.csparam supply={vdd}

* seeds of the reference loop
.nodeset v(xtop.xbias.gn)=0.15 v(xtop.xbias.gnc)=0.28 v(xtop.xbias.gp)={vdd - 0.28} v(xtop.xbias.gpc)={vdd - 0.57}
.nodeset v(xtop.xbias.vglp)={vdd - 0.4} v(xtop.xbias.vglc)={vdd - 0.4}
.nodeset v(xtop.xbias.xref.c)=0.05

* token in stage 1, every load empty
* por_b is left free, so the latches hold the pin code in the operating point
* and no code change follows, because the array gate lines settle over tens
* of milliseconds after one.
.ic v(xtop.token1)={vdd}       v(xtop.xring.tokenb1)=0
.ic v(xtop.xring.token2)=0     v(xtop.xring.tokenb2)={vdd}
.ic v(xtop.xring.token3)=0     v(xtop.xring.tokenb3)={vdd}
.ic v(xtop.xring.token4)=0     v(xtop.xring.tokenb4)={vdd}
.ic v(xtop.xring.token5)=0     v(xtop.xring.tokenb5)={vdd}
.ic v(xtop.xring.token6)=0     v(xtop.xring.tokenb6)={vdd}
.ic v(xtop.xring.token7)=0     v(xtop.xring.tokenb7)={vdd}
.ic v(xtop.xring.token8)=0     v(xtop.xring.tokenb8)={vdd}
.ic v(xtop.xring.token9)=0     v(xtop.xring.tokenb9)={vdd}
.ic v(xtop.xring.xstage1.q)=0 v(xtop.xring.xstage2.q)=0 v(xtop.xring.xstage3.q)=0
.ic v(xtop.xring.xstage4.q)=0 v(xtop.xring.xstage5.q)=0 v(xtop.xring.xstage6.q)=0
.ic v(xtop.xring.xstage7.q)=0 v(xtop.xring.xstage8.q)=0 v(xtop.xring.xstage9.q)=0
.ic v(xtop.xring.occupied)={vdd} v(xtop.xring.start)=0 v(xtop.xring.startb)={vdd}
