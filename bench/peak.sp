peak: highest VRECT, RANGE 1, source ramped over 1 ms from zero to the 5 mA-shunt level
* EN is high from the start (it follows VRECT through the tag's CMOS driver), so the bias and
* the loop must start during the ramp: VRECT crosses 1.5 V near 115 us and the limit near 230 us.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param range=1
.param vnom={2.5+0.5*range}
.param ipk={vnom/2000+5e-3}

Isrc 0 vr dc 0 pwl(0 0 1m {ipk})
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

.control
save v(vrect) i(vsense)
tran 0.5u 1.5m 0 1u
meas tran vmax_v max v(vrect) from=0 to=1.5m
meas tran tmax when v(vrect)=vmax_v
meas tran vend avg v(vrect) from=1.4m to=1.5m
echo "vend_v = $&vend"
* the waveforms of the datasheet's plot (tools/plots.py), in the run's folder
set wr_singlescale
set wr_vecnames
wrdata peak_wave.txt v(vrect) i(vsense)
.endc
.end
