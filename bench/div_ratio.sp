div_ratio: the divider's ratio in the limiter, disabled, VRECT held near 2.7 V
* EN low: no shunt current, so the rectifier model (ramped to 1.35 mA into 2 kOhm) sets VRECT
* near 2.7 V. The amplifier's gate loads VFB as in use. err_pct is VFB/VRECT as window means
* against n/25 (n = 12 at RANGE 0, 10 at RANGE 1); 1e6 unless VRECT is within 0.1 V of 2.7 V.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param range=1
.param nratio={(12-2*range)/25}

Isrc 0 vr dc 0 pwl(0 0 0.3m 1.35m)
Rsrc vr 0 2k
Csrc vr 0 1n
xdut vr 0 vref en rng vistaglimiter
Vref0 vref0 0 1.2
Rref vref0 vref 10k
Ven en_in 0 0
xen vr en_in en 0 tb_drv
Brg rg_in 0 V={range}*V(vr)
xrg vr rg_in rng 0 tb_drv
Vpar pn 0 {nratio}
Rpar pn 0 1

.control
save v(vr) v(xdut.vfb) v(pn)
tran 1u 1.5m 0 2u
meas tran vr avg v(vr) from=1.2m to=1.5m
meas tran vf avg v(xdut.vfb) from=1.2m to=1.5m
let n = v(pn)[0]
let err = (vf/vr/n - 1)*100
echo "vrect_v = $&vr"
if abs(vr - 2.7) > 0.1
  let err = 1e6
end
echo "err_pct = $&err"
.endc
.end
