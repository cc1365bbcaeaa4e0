field_step: the reader field falls in 2 us from the 5 mA level to the 1 mA level, storage front
* VOC ramps over 1 ms from 0 to the 5 mA level (the peak row's rate), is held 0.3 ms, then falls
* to the 1 mA level in 2 us and is held 1 ms. The level still lies above the limit, so the
* limiter must let go of 4 mA and regulate again without a long cut-release cycle.
* The settled level is vpre, the mean over the 20 us before the step: the amplifier integrates
* VFB - VREF, so VRECT regulates to one level from 100 uA to 5 mA within microvolts
* (load_regulation). drift_mv, vpre against the mean over 120 to 100 us before the step, shows
* that it had settled.
*   dip_mv      VLIM minus the lowest VRECT after the step
*   settle_mv   |mean VRECT over 0.98 to 1.0 ms after the step - vpre|
*   cuts        SW falls after the step (the main shunt's source switch opening)
*   t_cut_us    from the step to the end of the last cut (0 with no cut)
* A failed measure prints 1e6.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc
.include tb_rect.inc

.param range=1
.param vlim={2.5+0.5*range}
.param itag={vlim/1.5e6}
.param voc5={vlim+2e3*(5e-3+itag)}
.param voc1={vlim+2e3*(1e-3+itag)}
.param tstep=1.3m
.param tend={tstep+1m}

Vvoc voc 0 dc 0 pwl(0 0 1m {voc5} {tstep} {voc5} {tstep+2u} {voc1} {tend} {voc1})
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
.csparam vlim = {vlim}
.csparam tstep = {tstep}
.csparam tend = {tend}

.control
save v(vrect) v(xdut.sw)
tran 20n $&tend 0 1u
let vpre_v = 1e6
let drift_mv = 1e6
let dip_mv = 1e6
let settle_mv = 1e6
let t_cut_us = 1e6
let w0 = tstep - 20u
let d0 = tstep - 120u
let d1 = tstep - 100u
let e0 = tstep + 0.98m
let e1 = tstep + 1m
let m_pre = -1
let m_old = -1
let m_lo = -1
let m_end = -1
meas tran m_pre avg v(vrect) from=$&w0 to=$&tstep
meas tran m_old avg v(vrect) from=$&d0 to=$&d1
meas tran m_lo min v(vrect) from=$&tstep to=$&tend
meas tran m_end avg v(vrect) from=$&e0 to=$&e1
if m_lo > 0
  let dip_mv = (vlim - m_lo)*1e3
end
if m_pre > 0
  let vpre_v = m_pre
  if m_old > 0
    let drift_mv = abs(m_pre - m_old)*1e3
  end
  if m_end > 0
    let settle_mv = abs(m_end - m_pre)*1e3
  end
end

* cuts: SW (a CMOS driver on VRECT) through VRECT/2, falling, after the step
let sw = v(xdut.sw) - 0.5*v(vrect)
let on = sw gt 0
let npts = length(time)
let na = npts - 2
let nb = npts - 1
let after = time[1,nb] gt tstep
let fall = on[0,na]*(1 - on[1,nb])*after
let cuts = floor(mean(fall)*length(fall) + 0.5)
if cuts < 0.5
  let t_cut_us = 0
else
  if sw[nb] > 0
    let m_last = -1
    meas tran m_last when sw=0 rise=last from=$&tstep
    if m_last > 0
      let t_cut_us = (m_last - tstep)*1e6
    end
  end
end

echo "vpre_v = $&vpre_v"
echo "drift_mv = $&drift_mv"
echo "dip_mv = $&dip_mv"
echo "settle_mv = $&settle_mv"
echo "cuts = $&cuts"
echo "t_cut_us = $&t_cut_us"
.endc
.end
