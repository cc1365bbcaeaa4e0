ask: one 100% ASK pulse on the storage front at the 1 mA level, transistors and model alike
* The storage front: VOC behind 2 kOhm that conducts forward only (a smooth knee of about
* 20 mV), into 1 nF, with the tag's own load of 1.5 MOhm. VOC rises to the 1 mA level,
* VLIM + 2 kOhm x (1 mA + the load's 2 uA), in 0.5 ms (10 V/ms, under the benches' 13 V/ms),
* the limiter settles for 1 ms, then one pulse: VOC to zero in 0.5 us, 12 us at zero, back
* in 0.5 us (12.5 us between the edges' midpoints). vset_v and ishunt_ma: the level and the
* limiter's current over the 100 us before the pulse; vmin_v: the lowest VRECT from the pulse
* on; vmax_v: the highest VRECT from VOC's return to 200 us after the pulse.
.param range=1
.param vnom={2.5+0.5*range}
.param rload=1.5meg
.param voc={vnom+2k*(1m+vnom/rload)}
.param tp=1.5m

Voc voc 0 dc 0 pwl(0 0 0.5m {voc} {tp} {voc} {tp+0.5u} 0 {tp+12.5u} 0 {tp+13u} {voc})
* forward only: I = 0.5 (x + sqrt(x^2 + 4e-4)) / 2 kOhm, x = VOC - VRECT
Bfr voc vr I=0.5*((v(voc)-v(vr))+sqrt((v(voc)-v(vr))*(v(voc)-v(vr))+4e-4))/2k
Cst vr 0 1n
Rld vr 0 {rload}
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
* largest step 0.5 us: at 1 us the power-up stopped the solver (ff, RANGE 1)
tran 0.1u 1.7m 0 0.5u
meas tran vset_v avg v(vrect) from=1.4m to=1.5m
meas tran vpp pp v(vrect) from=1.4m to=1.5m
meas tran ilim avg i(vsense) from=1.4m to=1.5m
meas tran vmin_v min v(vrect) from=1.5m to=1.7m
meas tran vmax_v max v(vrect) from=1.513m to=1.7m
let ishunt_ma = ilim*1000
let ripple_mv = vpp*1000
echo "ishunt_ma = $&ishunt_ma"
echo "ripple_mv = $&ripple_mv"
.endc
.end
