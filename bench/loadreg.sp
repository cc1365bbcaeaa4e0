loadreg: change of VRECT from 100 uA to 5 mA of shunt current
* From power-up the source is ramped (at most 6.5 mA/ms) to the 100 uA level, held, then ramped
* to the 5 mA level and held; each level is read as a window mean. A first run takes the source
* levels from the nominal limit; the second sets them from the VRECT and quiescent current that
* the first measured, so that the shunt carries 100 uA and 5 mA. dv_mv = |V(5 mA) - V(100 uA)|;
* 1e6 unless both shunt currents are within 10% and VRECT is still in both windows.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc
.include loop_wrap.inc

.param range=1
.param vnom={2.5+0.5*range}
.param ilo={vnom/2000+100e-6}
.param ihi={vnom/2000+5e-3}

Isrc 0 vr dc 0 pwl(0 0 0.5m {ilo} 3m {ilo} 4m {ihi} 6m {ihi})
Rsrc vr 0 2k
Csrc vr 0 1n
Vsense vr vrect dc 0
Vshd vrect shd dc 0
* the top's wiring with the shunt's drain brought out; no probe (X and Y joined)
xdut vrect 0 vref en rng x x shd vgl_loopwrap
Vref0 vref0 0 1.2
Rref vref0 vref 10k
Ben en_in 0 V=V(vr)
xen vr en_in en 0 tb_drv
* the driver's input is VRECT-referred (RANGE x VRECT), as the tag's logic would give it
Brg rg_in 0 V={range}*V(vr)
xrg vr rg_in rng 0 tb_drv

.control
save v(vrect) i(vsense) i(vshd)
tran 0.2u 6m 0 1u
meas tran vlo avg v(vrect) from=2.5m to=3m
meas tran iqlo avg i(vsense) from=2.5m to=3m
meas tran islo avg i(vshd) from=2.5m to=3m
meas tran vhi avg v(vrect) from=5.5m to=6m
meas tran iqhi avg i(vsense) from=5.5m to=6m
meas tran ishi avg i(vshd) from=5.5m to=6m
let ilo_new = vlo/2000 + (iqlo - islo) + 100e-6
let ihi_new = vhi/2000 + (iqhi - ishi) + 5e-3
alterparam ilo = $&ilo_new
alterparam ihi = $&ihi_new
reset
save v(vrect) i(vshd)
tran 0.2u 6m 0 1u
meas tran v1 avg v(vrect) from=2.5m to=3m
meas tran pp1 pp v(vrect) from=2.5m to=3m
meas tran i1 avg i(vshd) from=2.5m to=3m
meas tran v2 avg v(vrect) from=5.5m to=6m
meas tran pp2 pp v(vrect) from=5.5m to=6m
meas tran i2 avg i(vshd) from=5.5m to=6m
let dv = abs(v2 - v1)*1000
let i1_ua = i1*1e6
let i2_ma = i2*1e3
echo "v100u_v = $&v1"
echo "v5m_v = $&v2"
echo "i100u_ua = $&i1_ua"
echo "i5m_ma = $&i2_ma"
if abs(i1 - 100e-6) > 10e-6
  let dv = 1e6
end
if abs(i2 - 5e-3) > 0.5e-3
  let dv = 1e6
end
if pp1 > 0.01
  let dv = 1e6
end
if pp2 > 0.01
  let dv = 1e6
end
echo "dv_mv = $&dv"
.endc
.end
