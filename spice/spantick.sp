* ----------------------------------------------------------------------------
* spantick.sp  top level of the wake-up timer
* ----------------------------------------------------------------------------

.subckt spantick vdd vss ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 tick

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* load is held asserted until the sequencer exists, so the pins act directly.

xbias vdd vss ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 vdd por_b cn vbp bias
xring   vdd vss cn vbp por_b token1 ring
xpor    vdd vss vbp por_b por
xdriver vdd vss vbp token1 tick driver

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

ccn     cn     vss 40f  $ about 400 um to nine stages
cvbp    vbp    vss 40f  $ about 400 um to nine stages, por and driver
cpor_b  por_b  vss 20f  $ about 200 um to the bias latches and stage 1
ctoken1 token1 vss 5f   $ about 50 um from stage 1 to the driver
ctick   tick   vss 10f  $ about 100 um to the macro pin

.ends spantick
