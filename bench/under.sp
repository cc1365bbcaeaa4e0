under: the source's open-circuit level dv under the limit, ramped from zero in 0.5 ms and held
* Rectifier model (current source || 2 kOhm, into 1 nF); EN is the POR driver following VRECT,
* RANGE the tag's driver, as in iq.sp. i_ua: the mean current into the limiter over the last
* 1 ms of 2 ms; pp_mv: VRECT peak to peak over that window; 1e6 when a measure fails.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param range=1
.param dv=0.05
.param vnom={2.5+0.5*range}
.param isrc={(vnom-dv)/2000}

Isrc 0 vr dc 0 pwl(0 0 0.5m {isrc} 2m {isrc})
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
tran 1u 2m 0 1u
let i_ua = 1e6
let pp_mv = 1e6
let iavg = -1
let vhi = -1
let vlo = -1
meas tran iavg avg i(vsense) from=1m to=2m
meas tran vhi max v(vrect) from=1m to=2m
meas tran vlo min v(vrect) from=1m to=2m
if vhi > 0 and vlo > 0 and iavg > -0.5
  let i_ua = 1e6*iavg
  let pp_mv = 1000*(vhi - vlo)
end
echo "i_ua = $&i_ua"
echo "pp_mv = $&pp_mv"
.endc
.end
