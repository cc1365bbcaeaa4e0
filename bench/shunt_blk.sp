shunt_blk: vgl_shunt alone: VGS and gm at 5 mA, gate load in the loop, off leakage
* Three copies of the shunt, each its own test:
*  xa: in the rectifier model (DC source 5 mA + 3.0 V/2k, parallel with 2 kOhm, into 1 nF);
*      its gate is set by a slow bench servo through 100 kOhm so that VRECT sits at 3.0 V and
*      the shunt carries 5 mA; an AC source in series with the gate gives the gate's
*      admittance at 150 kHz with the node's own impedance on the drain (review R2).
*  xb: drain held at 3.0 V, gate swept: VGS at 10 uA, 1 mA and 5 mA, and gm at 5 mA.
*  xc: VGS = 0, VDS = 3.3 V: off leakage (run with --corner ff --at temp=70 for the budget).
* The corner's temperature applies to all three.
.include ../netlist/vgl_shunt.spice

.param vset=3.0 ish=5m vleak=3.3
* --- xa: rectifier model and servo
isrc 0 vr dc {ish + vset/2k}
rsrc vr 0 2k
csrc vr 0 1n
* 0 V ammeter into the shunt's drain
vma vr da 0
xa da ga 0 da 0 vgl_shunt
* servo: gate rises while VRECT is above vset; 100 kOhm source impedance, filtered
* by 1 uF so that it is AC-quiet (pole 1.6 Hz) and does not load the gate at 150 kHz
* (bounded to 0 .. 2.5 V so that the operating point cannot run away)
bs sv 0 v = 1.25*(1 + tanh(50*(v(vr) - {vset})))
rs sv sf 100k
cs sf 0 1u
* AC probe in series with the gate: i(vac) is the gate's current
vac sf ga dc 0 ac 1

* --- xb: DC sweep of VGS at VDS = 3.0 V
vdb db 0 {vset}
vgb gb 0 0
xb db gb 0 db 0 vgl_shunt

* --- xc: off leakage, VGS = 0, VDS = 3.3 V
vdc dc 0 {vleak}
xc dc 0 0 dc 0 vgl_shunt

.control
op
let ish_ma = i(vma)*1e3
let vr_v = v(vr)
let vgsa_v = v(ga)
let ileak_na = -i(vdc)*1e9
echo "ish_ma = $&ish_ma"
echo "vrect_v = $&vr_v"
echo "vgs_servo_v = $&vgsa_v"
echo "ileak_na = $&ileak_na"
set ishop = $&ish_ma

ac lin 1 150k 150k
let yg = i(vac)/v(ga)
let cg = imag(yg)/(2*pi*150e3)
let cgate_pf = cg*1e12
* no gate-load figure unless the servo really set the shunt to 5 mA (within 5%)
if abs($ishop - 5) > 0.25
  let cgate_pf = 1e6
end
echo "cgate_pf = $&cgate_pf"
* the drain's swing per volt at the gate, -gm |Znode| in magnitude: the Miller factor on Cgd
let avd = mag(v(da)/v(ga))
let miller_gain = avd
echo "miller_gain = $&miller_gain"

dc vgb 0 2.5 2m
let id = -i(vdb)
let gm = deriv(id)
let m5 = 1e6
let m1 = 1e6
let m10u = 1e6
let g5 = -1e6
let g1 = -1e6
meas dc m5 when id=5e-3
meas dc m1 when id=1e-3
meas dc m10u when id=10e-6
meas dc g5 find gm when id=5e-3
meas dc g1 find gm when id=1e-3
let vgs5m_v = m5
let vgs1m_v = m1
let vgs10u_v = m10u
let gm5m_ms = g5*1e3
let gm1m_ms = g1*1e3
echo "vgs5m_v = $&vgs5m_v"
echo "vgs1m_v = $&vgs1m_v"
echo "vgs10u_v = $&vgs10u_v"
echo "gm5m_ms = $&gm5m_ms"
echo "gm1m_ms = $&gm1m_ms"
.endc
.end
