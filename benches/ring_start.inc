* ---------------------------------------------------------------------------
* ring_start.inc  operating point of the whole circuit with one token
* ---------------------------------------------------------------------------

* Every node carries 50 fF to ground and the truncation tolerance is cut to
* trtol=3. The kit's PSP model has no voltage limiting, so a Newton step that
* meets a switching node with little charge can run away, and ngspice then
* retries every shorter step from the diverged values. The shunt charge and
* the tighter tolerance keep the steps short from the onset of each hand-off,
* while the ramps between hand-offs run at the step limit of the decks.
* With the default gmin the operating point fails, and the transient
* operating point that replaces it ignores every .ic below.
.option cshunt=50f trtol=3 gmin=1e-15 abstol=1e-14

* seeds of the reference loop
.nodeset v(xtop.xbias.gn)=0.15 v(xtop.xbias.gnc)=0.28 v(xtop.xbias.gp)={vdd - 0.28} v(xtop.xbias.gpc)={vdd - 0.57}
.nodeset v(xtop.xbias.vglp)={vdd - 0.4} v(xtop.xbias.vglc)={vdd - 0.4}
.nodeset v(xtop.xbias.xref.c)={vdd}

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
