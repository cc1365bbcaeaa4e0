amp_offset: the amplifier's offset at balance in the limiter, 1 mA shunt, node voltages only
* From power-up the rectifier model is ramped (at most 6.5 mA/ms) to the 1 mA-shunt level with
* EN high and held. offset_mv is the window mean of VFB - VREF, referred to VRECT (x 25/n); 1e6
* unless VRECT is still (peak-to-peak under 10 mV) and the limiter carries 1 mA within 10%.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param range=1
.param gain={25/(12-2*range)}
.param isrc={(2.5+0.5*range)/2000+1e-3}

Isrc 0 vr dc 0 pwl(0 0 0.5m {isrc})
Rsrc vr 0 2k
Csrc vr 0 1n
Vsense vr vrect dc 0
xdut vrect 0 vref en rng vistaglimiter
Vref0 vref0 0 1.2
Rref vref0 vref 10k
Ben en_in 0 V=V(vr)
xen vr en_in en 0 tb_drv
Brg rg_in 0 V={range}*V(vr)
xrg vr rg_in rng 0 tb_drv
Vpar pg 0 {gain}
Rpar pg 0 1

.control
save v(vrect) i(vsense) v(xdut.vfb) v(vref) v(pg)
* largest step 0.5 us: at 1 us a power-up stopped the solver (tt, RANGE 0, 0 C)
tran 1u 2m 0 0.5u
let dvec = v(xdut.vfb) - v(vref)
meas tran dv avg dvec from=1.5m to=2m
meas tran vpp pp v(vrect) from=1.5m to=2m
meas tran ilim avg i(vsense) from=1.5m to=2m
let off = dv*v(pg)[0]*1000
if abs(ilim - 1e-3) > 1e-4
  let off = 1e6
end
if vpp > 0.01
  let off = 1e6
end
echo "offset_mv = $&off"
.endc
.end
