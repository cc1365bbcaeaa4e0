vlim: limiting voltage at 1 mA shunt, from power-up
* The rectifier model (current source || 2 kOhm into 1 nF) is ramped from zero to the level
* that gives 1 mA of shunt current at the nominal limit (at most 6.5 mA/ms, never a step), with
* EN high from the start. err_mv is the window mean of VRECT minus 2.50 V (RANGE 0) or 3.00 V
* (RANGE 1). No figure (the 1e6 sentinel, beyond either limit) unless the limiter carries 1 mA
* within 10% and VRECT is still (peak-to-peak under 10 mV) in the window.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param range=1
.param vnom={2.5+0.5*range}
.param isrc={vnom/2000+1e-3}

Isrc 0 vr dc 0 pwl(0 0 0.5m {isrc})
Rsrc vr 0 2k
Csrc vr 0 1n
Vsense vr vrect dc 0
xdut vrect 0 vref en rng vistaglimiter
Vref0 vref0 0 1.2
Rref vref0 vref 10k
Ben en_in 0 V=V(vr)
xen vr en_in en 0 tb_drv
* the driver's input is VRECT-referred (RANGE x VRECT), as the tag's logic would give it
Brg rg_in 0 V={range}*V(vr)
xrg vr rg_in rng 0 tb_drv
Vpar pvnom 0 {vnom}
Rpar pvnom 0 1

.control
save v(vrect) i(vsense) v(pvnom)
* largest step 1 us: at 2 us a mismatch sample stopped the solver (design note 104)
tran 1u 2m 0 1u
meas tran vavg avg v(vrect) from=1.5m to=2m
meas tran vpp pp v(vrect) from=1.5m to=2m
meas tran ilim avg i(vsense) from=1.5m to=2m
let vn = v(pvnom)[0]
let err = (vavg - vn)*1000
let ishunt_ma = ilim*1000
let ripple_mv = vpp*1000
echo "ishunt_ma = $&ishunt_ma"
echo "ripple_mv = $&ripple_mv"
if abs(ilim - 1e-3) > 1e-4
  let err = 1e6
end
if vpp > 0.01
  let err = 1e6
end
echo "err_mv = $&err"
.endc
.end
