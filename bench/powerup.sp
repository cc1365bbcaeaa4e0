powerup: the reader's field switched on, VOC from 0 to the 5 mA level in tramp, then held 300 us, RANGE 1
* Storage front (tb_rect.inc): VOC behind 2 kOhm, forward only, into 1 nF and the tag's 1.5 MOhm.
* EN is the POR driver following VRECT (no delay), RANGE the tag's driver, as in peak.sp.
* vmax_v: highest VRECT; ripple_mv: VRECT peak to peak over the last 100 us; ring_mv: VRECT
* peak to peak from 30 to 60 us after it first reaches VLIM - 50 mV; t15_us: VRECT crossing
* 1.5 V; ten_us: EN crossing VRECT/2, rising; tguard_us and tgg_us: below. A failed measure
* prints 1e6.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc
.include tb_rect.inc

.param range=1
.param tramp=10u
.param vlim={2.5+0.5*range}
.param voc5={vlim+2e3*(5e-3+vlim/1.5e6)}
.param tend={tramp+300u}

Vvoc voc 0 dc 0 pwl(0 0 {tramp} {voc5} {tend} {voc5})
xrect voc vr 0 tb_rect
Vsense vr vrect dc 0
xdut vrect 0 vref en rng vistaglimiter
Vref0 vref0 0 1.2
Rref vref0 vref 10k
Ben en_in 0 V=V(vr)
xen vr en_in en 0 tb_drv
* the driver's input is VRECT-referred (RANGE x VRECT), as the tag's logic would give it
Brg rg_in 0 V={range}*V(vr)
xrg vr rg_in rng 0 tb_drv
.csparam tend = {tend}
.csparam vlim = {vlim}

.control
save v(vrect) v(en) v(xdut.gg)
* largest step 0.5 us: half the time of 50 ns, peaks within 5 mV (design note 112)
tran 10n $&tend 0 0.5u
let vmax_v = 1e6
let ripple_mv = 1e6
let ring_mv = 1e6
let t15_us = 1e6
let ten_us = 1e6
let tw0 = tend - 100u
let m_vmax = -1
meas tran m_vmax max v(vrect) from=0 to=$&tend
if m_vmax > 0
  let vmax_v = m_vmax
end
let m_pp = -1
meas tran m_pp pp v(vrect) from=$&tw0 to=$&tend
if m_pp >= 0
  let ripple_mv = m_pp*1e3
end
* the up path's handover
let vring = vlim - 0.05
let m_tl = -1
meas tran m_tl when v(vrect)=$&vring rise=1
if m_tl > 0
  let r0 = m_tl + 30u
  let r1 = m_tl + 60u
  let m_ring = -1
  meas tran m_ring pp v(vrect) from=$&r0 to=$&r1
  if m_ring >= 0
    let ring_mv = m_ring*1e3
  end
end
let m_t15 = -1
meas tran m_t15 when v(vrect)=1.5 rise=1
if m_t15 > 0
  let t15_us = m_t15*1e6
end
* EN's edge: EN's last rise through VRECT/2, between the two samples around it (0 if EN never
* sits below VRECT/2)
let en_ex = v(en) - 0.5*v(vrect)
let npts = length(time)
let ib = vecmax((en_ex le 0)*vector(npts))
let ib1 = ib + 1
if en_ex[ib] > 0
  let ten_us = 0
else
  if ib1 < npts
    let ten_us = (time[ib] + (time[ib1] - time[ib])*en_ex[ib]/(en_ex[ib] - en_ex[ib1]))*1e6
  end
end
* the guard (R25): tguard_us, VRECT's slope first at 1 V/us, where the guard's 1 pF sense
* capacitor carries the 1 uA that biases it (its only bias at power-up); tgg_us, GG first at
* 0.5 V, where the guard section draws about 1 uA (0.3 to 10 uA over the corners at 27 C)
let tguard_us = 1e6
let tgg_us = 1e6
let slope = deriv(v(vrect))
let m_tg = -1
meas tran m_tg when slope=1e6 rise=1
if m_tg > 0
  let tguard_us = m_tg*1e6
end
let m_tgg = -1
meas tran m_tgg when v(xdut.gg)=0.5 rise=1
if m_tgg > 0
  let tgg_us = m_tgg*1e6
end
echo "vmax_v = $&vmax_v"
echo "ripple_mv = $&ripple_mv"
echo "ring_mv = $&ring_mv"
echo "t15_us = $&t15_us"
echo "ten_us = $&ten_us"
echo "tguard_us = $&tguard_us"
echo "tgg_us = $&tgg_us"
* the waveforms of the datasheet's plot (tools/plots.py), in the run's folder
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.txt v(vrect) v(en) v(xdut.gg)
.endc
.end
