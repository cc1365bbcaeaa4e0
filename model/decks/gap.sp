gap: one field gap, transistors and model alike (RANGE 1, the 5 mA level)
* Settled at the 5 mA level (source ramped over 1 ms at most 6.5 mA/ms, then held), the source
* falls to zero within 2 us and stays there 2 us (Gen-2's shortest pulse, Tari 6.25 us), then
* comes back at 6.5 mA/ms, the benches' ramp rule. vmin_v is the lowest VRECT from the gap on;
* vback_v the highest VRECT after it.
.param range=1
.param vnom={2.5+0.5*range}
.param ihi={vnom/2000+5e-3}

Isrc 0 vr dc 0 pwl(0 0 1m {ihi} 1.2m {ihi} 1.202m 0 1.204m 0 2.204m {ihi} 2.4m {ihi})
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
tran 0.2u 2.4m 0 1u
meas tran vmin_v min v(vrect) from=1.2m to=2.4m
meas tran vback_v max v(vrect) from=1.204m to=2.4m
meas tran vset_v avg v(vrect) from=1.1m to=1.2m
.endc
.end
