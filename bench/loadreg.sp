loadreg: change of VRECT from 100 uA to 5 mA of shunt current, on the top cell
* From power-up the source is ramped (at most 6.5 mA/ms) to the level that holds VRECT at 0.9
* times the nominal limit (the shunt off: the limiter's current there is its quiescent current
* IQ), then to the 100 uA level and the 5 mA level, each held and read as a window mean. The
* shunt current is the limiter's current less IQ from the same run. A first run takes the
* levels from the nominal limit; the second sets them from the VRECT and IQ that the first
* measured. dv_mv = |V(5 mA) - V(100 uA)|; 1e6 unless both shunt currents are within 10% and
* VRECT is still in both windows.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param range=1
.param vnom={2.5+0.5*range}
.param iq0={0.9*vnom/2000}
.param ilo={vnom/2000+100e-6}
.param ihi={vnom/2000+5e-3}

Isrc 0 vr dc 0 pwl(0 0 0.5m {iq0} 2m {iq0} 2.5m {ilo} 4.5m {ilo} 5.5m {ihi} 7.5m {ihi})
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
tran 0.2u 7.5m 0 1u
meas tran iq avg i(vsense) from=1.6m to=2m
meas tran vlo avg v(vrect) from=4m to=4.5m
meas tran vhi avg v(vrect) from=7m to=7.5m
let ilo_new = vlo/2000 + iq + 100e-6
let ihi_new = vhi/2000 + iq + 5e-3
alterparam ilo = $&ilo_new
alterparam ihi = $&ihi_new
reset
save v(vrect) i(vsense)
tran 0.2u 7.5m 0 1u
meas tran iq2 avg i(vsense) from=1.6m to=2m
meas tran v1 avg v(vrect) from=4m to=4.5m
meas tran pp1 pp v(vrect) from=4m to=4.5m
meas tran il1 avg i(vsense) from=4m to=4.5m
meas tran v2 avg v(vrect) from=7m to=7.5m
meas tran pp2 pp v(vrect) from=7m to=7.5m
meas tran il2 avg i(vsense) from=7m to=7.5m
let i1 = il1 - iq2
let i2 = il2 - iq2
let dv = abs(v2 - v1)*1000
let iq_na = iq2*1e9
let i1_ua = i1*1e6
let i2_ma = i2*1e3
echo "iq_na = $&iq_na"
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
