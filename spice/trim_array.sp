* ---------------------------------------------------------------------------
* trim_array.sp  eight latched binary bits of one mirror array
* ---------------------------------------------------------------------------

.subckt trim_array vdd vss vgl cn load por_b d0 d1 d2 d3 d4 d5 d6 d7

* ---------------------------------------------------------------------------
* Select latches
* ---------------------------------------------------------------------------

* Bit 7 powers up set and bits 0 to 6 cleared, so the default code is 128.
xlatch0 vdd vss d0 load vdd   por_b en0 en_b0 trim_latch
xlatch1 vdd vss d1 load vdd   por_b en1 en_b1 trim_latch
xlatch2 vdd vss d2 load vdd   por_b en2 en_b2 trim_latch
xlatch3 vdd vss d3 load vdd   por_b en3 en_b3 trim_latch
xlatch4 vdd vss d4 load vdd   por_b en4 en_b4 trim_latch
xlatch5 vdd vss d5 load vdd   por_b en5 en_b5 trim_latch
xlatch6 vdd vss d6 load vdd   por_b en6 en_b6 trim_latch
xlatch7 vdd vss d7 load por_b vdd   en7 en_b7 trim_latch

* ---------------------------------------------------------------------------
* Weighted bits
* ---------------------------------------------------------------------------

xbit0   vdd vss vgl en0 cn trim_bit units=1
xbit1   vdd vss vgl en1 cn trim_bit units=2
xbit2   vdd vss vgl en2 cn trim_bit units=4
xbit3   vdd vss vgl en3 cn trim_bit units=8
xbit4   vdd vss vgl en4 cn trim_bit units=16
xbit5   vdd vss vgl en5 cn trim_bit units=32
xbit6   vdd vss vgl en6 cn trim_bit units=64
xbit7   vdd vss vgl en7 cn trim_bit units=128

.ends trim_array
