div_blk: vgl_div with its real load: DC ratio, supply current, AC flatness, off-switch leakage
* xd: the divider under test. VRECT from a bench source ramped from 0 V (power-up) to vtop over
*     100 us through 1 kOhm, then held; RANGE = rng x VRECT from a bench source through 10 kOhm.
*     VFB is loaded by its real next stage, vgl_amp, biased by a real vgl_bias and driving a
*     real vgl_shunt; below the limit (VFB under VREF) it idles, as it does at 2.7 V in use.
*     ratio_err_pct = VFB x 25/n / VRECT - 1 (in %), as window means over the last 50 us;
*     isup_na: the current that the divider, bias and amplifier draw from VRECT.
*     flat_min / flat_max: |VFB/VRECT| from 1 kHz to 1 MHz over its value at 1 Hz (review R3).
* xl: a second copy at VRECT = vleak (3.3 V) for the leakage: VFB is forced by a bench
*     follower to the selected tap's own voltage, so the on switch has 0 V across it and
*     carries no channel current; the follower's current is then what the switches leak into
*     VFB (the off switch's channel plus the junctions of both switches on VFB), the current
*     that would flow through the divider and shift the tap. Run with --at temp=70.
.include ../netlist/vistaglimiter.spice

.param vtop=2.7 rng=1 vleak=3.3
.param nsel={12 - 2*rng}
* n (12 or 10) as a node voltage, so that .control can read it
vnsel pn 0 {nsel}
rnsel pn 0 1meg

* --- xd: ratio, current and AC
vs vs 0 dc {vtop} ac 1 pwl(0 0 100u {vtop})
rs vs vr 1k
erng rsr 0 vr 0 {rng}
rrng rsr rg 10k
xd vr 0 rg vfb vgl_div
* the next stage: the amplifier with its bias, loaded by the shunt; EN high
xb vr 0 vr enb ibn vgl_bias
xa vr 0 vref vfb gsh ibn enb 0 vgl_amp
xsh vr gsh 0 vr 0 vgl_shunt
vref0 vref0 0 1.2
rref vref0 vref 10k

* --- xl: leakage into VFB with the on switch at 0 V
vsl vrl 0 {vleak}
erngl rsl 0 vrl 0 {rng}
rrngl rsl rgl 10k
xl vrl 0 rgl vfbl vgl_div
bfol vfo 0 v = {rng}*v(xl.t10) + (1 - {rng})*v(xl.t12)
vml vfo vfbl 0

.control
tran 0.2u 400u
let ivs = -i(vs)
let mvfb = 1e6
let mvr = 1
let miv = 1e6
let mil = 1e6
meas tran mvfb avg v(vfb) from=350u to=400u
meas tran mvr avg v(vr) from=350u to=400u
meas tran miv avg ivs from=350u to=400u
meas tran mil avg i(vml) from=350u to=400u
let mn = 1e6
meas tran mn avg v(pn) from=350u to=400u
let ratio_err_pct = (mvfb*25/mn/mvr - 1)*100
let vfb_v = mvfb
let isup_na = miv*1e9
let ileak_pa = abs(mil)*1e12
echo "ratio_err_pct = $&ratio_err_pct"
echo "vfb_v = $&vfb_v"
echo "vrect_v = $&mvr"
echo "isup_na = $&isup_na"
echo "ileak_pa = $&ileak_pa"

* AC: the operating point uses the sources' DC values (VRECT = vtop); bias_op_v is the top
* of RB there (about 70 mV with the bias running, 0 if DC found the bias's off state)
op
let bias_op_v = v(xb.nrb)
echo "bias_op_v = $&bias_op_v"
ac lin 1 1 1
let r0 = mag(v(vfb)/v(vr))
set r0v = $&r0
ac dec 50 1k 1meg
let rr = mag(v(vfb)/v(vr))/$r0v
let flat_min = vecmin(rr)
let flat_max = vecmax(rr)
echo "flat_min = $&flat_min"
echo "flat_max = $&flat_max"
.endc
.end
