* ----------------------------------------------------------------------------
* spantick.sp  top level of the wake-up timer
* ----------------------------------------------------------------------------

.subckt spantick vdd vss ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 tick ready

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias vdd vss ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 load por_b cn vbp bias
xring   vdd vss cn vbp por_b token1 ring
xpor    vdd vss vbp por_b por
xdriver vdd vss token1 tick driver
xlogic  vdd vss por_b tick ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 load ready trim_seq

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

ccn     cn     vss 40f  $ about 400 um to nine stages
cvbp    vbp    vss 40f  $ about 400 um to nine stages and the por
cpor_b  por_b  vss 20f  $ about 200 um to the bias latches and stage 1
ctoken1 token1 vss 5f   $ about 50 um from stage 1 to the driver
ctick   tick   vss 10f  $ about 100 um to the macro pin and trim_seq
cload   load   vss 20f  $ about 200 um to the sixteen latches
cready  ready  vss 10f  $ about 100 um to the macro pin

.ends spantick
