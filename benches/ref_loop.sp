ref_loop: return ratio of the self-biased loops of the reference
* ---------------------------------------------------------------------------
* ref_loop.sp  return ratio of the self-biased loops of the reference
* ---------------------------------------------------------------------------

* The loops are broken at gate pins that the drawn core joins, so ref_core
* is simulated from its schematic.
.include build/netlist/ref_core.spice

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
* Running point
* ---------------------------------------------------------------------------

* A plain operating point of the self-biased copies fell back to ngspice's
* transient one, which at ss_cold left the loops away from their running
* state and read 0.917. The copies are therefore brought to their running
* state by releasing a hold (bhold) in a DC sweep, as in ref_dc. Each held
* node then gets a clamp to its running voltage through 1e15 Ohm and 1 TH, so
* that the operating point of the AC run is that state, while the clamps
* pass less than 1e-10 S from 0.01 Hz up.
.option gmin=1e-15
vhold hold 0 0
vt1  t1  0 0.17
vt2  t2  0 0.3
vt3  t3  0 {vdd - 0.28}
vt4  t4  0 {vdd - 0.57}
vt5  t5  0 {vdd}
vt6  t6  0 0.17
vt7  t7  0 0.3
vt8  t8  0 {vdd - 0.28}
vt9  t9  0 {vdd - 0.57}
vt10 t10 0 {vdd}
bhold1  gnm     0 i = (v(gnm) - v(t1)) * pow(10, -v(hold))
bhold2  gncm    0 i = (v(gncm) - v(t2)) * pow(10, -v(hold))
bhold3  gpm     0 i = (v(gpm) - v(t3)) * pow(10, -v(hold))
bhold4  gpcm    0 i = (v(gpcm) - v(t4)) * pow(10, -v(hold))
bhold5  xmain.c 0 i = (v(xmain.c) - v(t5)) * pow(10, -v(hold))
bhold6  gnk     0 i = (v(gnk) - v(t6)) * pow(10, -v(hold))
bhold7  gnck    0 i = (v(gnck) - v(t7)) * pow(10, -v(hold))
bhold8  gpk     0 i = (v(gpk) - v(t8)) * pow(10, -v(hold))
bhold9  gpck    0 i = (v(gpck) - v(t9)) * pow(10, -v(hold))
bhold10 xcas.c  0 i = (v(xcas.c) - v(t10)) * pow(10, -v(hold))
rclamp1  gnm     k1  1e15
rclamp2  gncm    k2  1e15
rclamp3  gpm     k3  1e15
rclamp4  gpcm    k4  1e15
rclamp5  xmain.c k5  1e15
rclamp6  gnk     k6  1e15
rclamp7  gnck    k7  1e15
rclamp8  gpk     k8  1e15
rclamp9  gpck    k9  1e15
rclamp10 xcas.c  k10 1e15
lclamp1  k1  t1  1T
lclamp2  k2  t2  1T
lclamp3  k3  t3  1T
lclamp4  k4  t4  1T
lclamp5  k5  t5  1T
lclamp6  k6  t6  1T
lclamp7  k7  t7  1T
lclamp8  k8  t8  1T
lclamp9  k9  t9  1T
lclamp10 k10 t10 1T

* ---------------------------------------------------------------------------
* Return ratios
* ---------------------------------------------------------------------------

.control
save all
dc vhold 0 20 0.5
let last = length(v(hold)) - 1
let vr_mv = v(xmain.vr)[last] * 1e3
echo "vr_running_mv = $&vr_mv"
set vrun = "$&vr_mv"
let tmp = v(gnm)[last]
alter vt1 dc = $&tmp
let tmp = v(gncm)[last]
alter vt2 dc = $&tmp
let tmp = v(gpm)[last]
alter vt3 dc = $&tmp
let tmp = v(gpcm)[last]
alter vt4 dc = $&tmp
let tmp = v(xmain.c)[last]
alter vt5 dc = $&tmp
let tmp = v(gnk)[last]
alter vt6 dc = $&tmp
let tmp = v(gnck)[last]
alter vt7 dc = $&tmp
let tmp = v(gpk)[last]
alter vt8 dc = $&tmp
let tmp = v(gpck)[last]
alter vt9 dc = $&tmp
let tmp = v(xcas.c)[last]
alter vt10 dc = $&tmp
alter rclamp1 = 1
alter rclamp2 = 1
alter rclamp3 = 1
alter rclamp4 = 1
alter rclamp5 = 1
alter rclamp6 = 1
alter rclamp7 = 1
alter rclamp8 = 1
alter rclamp9 = 1
alter rclamp10 = 1
alter vhold dc = 40
destroy all

save v(gnm) v(gkm) v(gnck) v(gkck)
ac dec 10 0.01 100k
let tmain = mag(v(gnm) / v(gkm))
let tcas = mag(v(gnck) / v(gkck))
meas ac gain_main max tmain
meas ac gain_cascode max tcas
let gmax = max(gain_main, gain_cascode)
if ($vrun < 10) | ($vrun > 40)
  echo "running point off its typical value: R_P holds $vrun mV"
  let gmax = 1e3
end
echo "gain_max = $&gmax"
.endc

.end
