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

.ends bias
