ref_loop: return ratio of the self-biased loops of the reference
* ---------------------------------------------------------------------------
* ref_loop.sp  return ratio of the self-biased loops of the reference
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Two copies, each broken at one gate
* ---------------------------------------------------------------------------

* A 1 TH inductor closes each loop at DC and opens it for the AC run, and the
* 1 F capacitor injects the test signal at the broken gate.
vdd vdd 0 {vdd}
vac ac 0 dc 0 ac 1

* main loop, broken at the gate of the K device
xmain vdd 0 gnm gkm gncm gncm gpm gpcm gncm vglpm vbpm ref_core
lmain gnm gkm 1T
cmain ac  gkm 1

* cascode loop, broken at the gate of M2C
xcas vdd 0 gnk gnk gnck gkck gpk gpck gnck vglpk vbpk ref_core
lcas gnck gkck 1T
ccas ac   gkck 1

* ---------------------------------------------------------------------------
* Return ratios
* ---------------------------------------------------------------------------

.control
save v(gnm) v(gkm) v(gnck) v(gkck)
ac dec 10 0.01 100k
let tmain = mag(v(gnm) / v(gkm))
let tcas = mag(v(gnck) / v(gkck))
meas ac gain_main max tmain
meas ac gain_cascode max tcas
let gmax = max(gain_main, gain_cascode)
echo "gain_max = $&gmax"
.endc

.end
