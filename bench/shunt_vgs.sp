shunt_vgs: the shunt's gate voltage at 5 mA, driven by the limiter's own amplifier
* From power-up the rectifier model is ramped (6.5 mA/ms at most) to the 5 mA level at RANGE 0
* and held; vgs_v is the window mean of the shunt's gate (node voltages only). 1e6 unless
* the limiter carries 5 mA within 10% and VRECT is still in the window.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param range=0
.param isrc={(2.5+0.5*range)/2000+5e-3}

Isrc 0 vr dc 0 pwl(0 0 1.2m {isrc})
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

.control
save v(vrect) i(vsense) v(xdut.gsh)
tran 1u 2m 0 1u
meas tran vgs avg v(xdut.gsh) from=1.6m to=2m
meas tran ilim avg i(vsense) from=1.6m to=2m
meas tran vpp pp v(vrect) from=1.6m to=2m
let ilim_ma = ilim*1e3
echo "ilim_ma = $&ilim_ma"
let vgs_v = vgs
if abs(ilim - 5e-3) > 0.5e-3
  let vgs_v = 1e6
end
if vpp > 0.01
  let vgs_v = 1e6
end
echo "vgs_v = $&vgs_v"
.endc
.end
