* ---------------------------------------------------------------------------
* bias.sp  reference, CTAT generator and both trim arrays
* ---------------------------------------------------------------------------

.subckt bias vdd vss ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 load por_b cn vbp

* ---------------------------------------------------------------------------
* Reference and CTAT generator
* ---------------------------------------------------------------------------

* The pair and cascode gate pins and the start-up drain of ref_core are
* break points for the loop and start-up benches, so they are joined here.
xref  vdd vss gn gn gnc gnc gp gpc gnc vglp vbp ref_core
xctat vdd vss gp gpc vglc ctat_gen

* ---------------------------------------------------------------------------
* Trim arrays
* ---------------------------------------------------------------------------

xptat vdd vss vglp cn load por_b ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7 trim_array
xctata vdd vss vglc cn load por_b ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 trim_array

* ---------------------------------------------------------------------------
* Wire loads, estimated
* ---------------------------------------------------------------------------

* mirror and cascode gates, 150 um from ref_core to ctat_gen
cgp   gp   vss 15f
cgpc  gpc  vss 15f
* gate lines, 300 um along each array
cvglp vglp vss 30f
cvglc vglc vss 30f
* charging node, 400 um across both arrays
ccn   cn   vss 40f
* ring bias line, 200 um to the ring
cvbp  vbp  vss 20f

.ends bias
