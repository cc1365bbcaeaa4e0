regain: the reader field back slowly after a fast fall, RANGE 1
* As drop: settled at the 5 mA level, the source falls within 2 us to the 2.70 V level, where
* a cut of the guard may still hold the main shunt's sources open. From 2.5 ms the source climbs back over
* 10 ms to the 5 mA level (0.52 mA/ms, 1 mV/us open-circuit: below the rise that resets the
* cut), as when a tag moves back toward the reader. vmax_v is the highest VRECT from 2.5 ms on;
* vend_v the mean over the last 0.1 ms.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param range=1
.param vnom={2.5+0.5*range}
.param ihi={vnom/2000+5e-3}
.param ilo={0.9*vnom/2000}

Isrc 0 vr dc 0 pwl(0 0 1m {ihi} 2m {ihi} 2.002m {ilo} 2.5m {ilo} 12.5m {ihi} 13m {ihi})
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
save v(vrect) i(vsense)
tran 0.2u 13m 0 1u
meas tran vmax_v max v(vrect) from=2.5m to=13m
meas tran vend_v avg v(vrect) from=12.9m to=13m
meas tran vmin_v min v(vrect) from=2.5m to=13m
.endc
.end
