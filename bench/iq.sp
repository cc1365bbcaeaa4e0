iq: quiescent current into VRECT at 0.9 times the limit (2.70 V), RANGE 1
* VRECT is held at 2.70 V by a source ramped from zero over 0.5 ms (power-up), through a 0 V
* sense source; EN high from the start. The figure is the mean current over the last 0.5 ms of
* a 3 ms transient (not an operating point, which can find a self-biased reference off).
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param range=1
.param vhold=2.7

Vsup vs 0 dc 0 pwl(0 0 0.5m {vhold})
Rsup vs vr 10
Vsense vr vrect dc 0
xdut vrect 0 vref en rng vistaglimiter
Vref0 vref0 0 1.2
Rref vref0 vref 10k
Ben en_in 0 V=V(vr)
xen vr en_in en 0 tb_drv
* the driver's input is VRECT-referred (RANGE x VRECT), as the tag's logic would give it
Brg rg_in 0 V={range}*V(vr)
xrg vr rg_in rng 0 tb_drv

.control
save v(vrect) i(vsense)
tran 1u 3m 0 5u
meas tran iavg avg i(vsense) from=2.5m to=3m
meas tran vavg avg v(vrect) from=2.5m to=3m
let i_na = iavg*1e9
echo "vrect_v = $&vavg"
echo "i_na = $&i_na"
.endc
.end
