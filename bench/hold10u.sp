hold10u: the source ramped from zero in 0.5 ms straight to the 10 uA level and held 1 ms
* Rectifier model (current source || 2 kOhm, into 1 nF); EN is the POR driver following VRECT,
* RANGE the tag's driver, as in iq.sp. dev_mv: the larger distance of VRECT's highest and lowest
* over the last 0.2 ms from the nominal limit; 1e6 when a measure fails.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param range=1
.param vnom={2.5+0.5*range}
* the 10 uA level: the nominal limit across 2 kOhm, 10 uA and a typical quiescent current
.param isrc={vnom/2000+10e-6+0.45e-6}

Isrc 0 vr dc 0 pwl(0 0 0.5m {isrc} 1.5m {isrc})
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
Vpar pvnom 0 {vnom}
Rpar pvnom 0 1

.control
save v(vrect) i(vsense) v(pvnom)
tran 1u 1.5m 0 1u
let vn = v(pvnom)[0]
let dev_mv = 1e6
let vhi = -1
let vlo = -1
let iavg = -1
meas tran vhi max v(vrect) from=1.3m to=1.5m
meas tran vlo min v(vrect) from=1.3m to=1.5m
meas tran iavg avg i(vsense) from=1.3m to=1.5m
if vhi > 0 and vlo > 0 and iavg > -0.5
  let dev_mv = 1000*max(abs(vhi - vn), abs(vlo - vn))
end
let pp_mv = 1000*(vhi - vlo)
let i_ua = 1e6*iavg
echo "dev_mv = $&dev_mv"
echo "pp_mv = $&pp_mv"
echo "i_ua = $&i_ua"
.endc
.end
