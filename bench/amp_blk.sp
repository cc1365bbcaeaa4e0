amp_blk: vgl_amp alone: open-loop gain and bandwidth, adaptive current, slew, supply, OUT low
* Copies of the amplifier, each its own test (with --samples each copy draws its own mismatch;
* every figure comes from one copy alone):
*  xa: AC. VREF pin at 1.2 V; VFB = VREF + AC + servo, where the servo is -0.01 x (OUT - 0.9 V)
*      through a 1e9 s low-pass, so the DC point is held at OUT = 0.9 V (the amplifier's own
*      balance, whatever its offset) and the loop is open above 1e-8 Hz. Gain is read as
*      V(OUT)/V(VFB pin), so the source network does not enter it. Then the servo is cut and
*      VFB is swept (DC, continuation) from 5 mV below to 15 mV beyond xa's own balance; the
*      adaptive current at the last point is read (a continuation, not a lone .op). In the
*      transient, xa's VFB (servo still cut) ramps from 5 mV below its balance to 35 mV above
*      and back at 40 mV/ms: the onset on the way up and the release on the way down, both
*      from xa's balance,
*      are printed; the release must stay above 0 mV in every sample, or the adaptive current
*      could stay on at the balance point (review R5).
*  xb: balance in a transient: VRECT ramped from 0 to 2.7 V in 100 us, VFB = VREF + (0.9 V - OUT)
*      bounded to +/-50 mV by tanh (a servo of loop gain 1 at the amplifier's GBW; unbounded, it
*      drove the adaptive path into a relaxation oscillation once the sense tail was 20 nA);
*      supply current and adaptive current averaged over the last 0.5 ms.
*  xc: slew: VRECT ramped to 2.7 V; VFB 50 mV below VREF, then at 1.0 ms an edge of 1 us to
*      40 mV above VREF. Slew is OUT's slope from 1.6 to 2.1 V (past the step of
*      Cc's current across Rz, about 1 V), and the delay
*      from the edge to OUT = 0.8 V (the shunt's threshold) is printed too.
*  xd: power-up: VRECT ramped 0 to 2.3 V over 1 ms, VFB = 0.4 x VRECT, the bias starting as it
*      does from VRECT; the highest OUT over the run.
*  xe: fast pull-down: held by the servo at OUT = 1.2 V (the gate of a 5 mA shunt), then at
*      1.5 ms VFB falls by an edge of 2 us to 120 mV below VREF (VRECT 3.0 -> 2.7 V at RANGE 1);
*      time from the edge to OUT below 0.35 V.
*  xf: disabled: EN low, so vgl_bias is off and drives ENB to VRECT; VFB 50 mV above VREF: OUT
*      and supply current.
* Each copy is fed as in the limiter: a real vgl_bias on the same supply drives its IBN and ENB
* (EN from the tag's CMOS driver, tb_drv), and a real vgl_shunt (drain on the supply) loads
* its OUT. Each VFB reaches its pin through 100 kOhm and 5.2 pF (stand-in for the divider's
* output: Cff 2.5 pF and 2.7 pF to VSS; the servos and steps need a bench source there), VREF
* through 10 kOhm. The amplifier's own supply current is read through a 0 V source in its
* VRECT pin. Device probes (@n...) need the schematic: run with --schematic.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param vr=2.7 vlo=2.3 vtg=0.9 vtge=1.2

* ---------------- xa: AC and 15 mV DC
vra vra 0 {vr}
vrfa vrefa0 0 1.2
rrfa vrefa0 vrefa 10k
xbia vra 0 enpa ena iba vgl_bias
bena enia 0 V=V(vra)
xdra vra enia enpa 0 tb_drv
eerr ea1 0 outa 0 1
vtga ea1 ea2 {vtg}
rlpa ea2 lpa 1e9
clpa lpa 0 1
vofa xa1 vrefa dc 0 pwl(0 0 1 0)
vaca xa2 xa1 dc 0 ac 1
efba fba0 xa2 lpa 0 -0.01
rfba fba0 vfba 100k
cfba vfba 0 5.2p
xsha vra outa 0 vra 0 vgl_shunt
vsa vra vaa 0
xa vaa 0 vrefa vfba outa iba ena 0 vgl_amp

* ---------------- xb: balance in a transient
vrb vrb 0 pwl(0 0 100u {vr})
vrfb vrefb0 0 1.2
rrfb vrefb0 vrefb 10k
xbib vrb 0 enpb enb ibb vgl_bias
benb enib 0 V=V(vrb)
xdrb vrb enib enpb 0 tb_drv
bfbb fbb0 0 v = 1.2 + 0.05*tanh(({vtg} - v(outb))/0.05)
rfbb fbb0 vfbb 100k
cfbb vfbb 0 5.2p
xshb vrb outb 0 vrb 0 vgl_shunt
vsb vrb vab 0
xb vab 0 vrefb vfbb outb ibb enb 0 vgl_amp

* ---------------- xc: slew
vrc vrc 0 pwl(0 0 100u {vr})
vrfc vrefc0 0 1.2
rrfc vrefc0 vrefc 10k
xbic vrc 0 enpc enc ibc vgl_bias
benc enic 0 V=V(vrc)
xdrc vrc enic enpc 0 tb_drv
vfbc fbc0 0 pwl(0 1.15 1000u 1.15 1001u 1.24)
rfbc fbc0 vfbc 100k
cfbc vfbc 0 5.2p
xshc vrc outc 0 vrc 0 vgl_shunt
vsc vrc vac 0
xc vac 0 vrefc vfbc outc ibc enc 0 vgl_amp

* ---------------- xd: power-up, VFB = 0.4 VRECT
vrd vrd 0 pwl(0 0 1000u {vlo})
vrfd vrefd0 0 1.2
rrfd vrefd0 vrefd 10k
xbid vrd 0 enpd end ibd vgl_bias
bend enid 0 V=V(vrd)
xdrd vrd enid enpd 0 tb_drv
bfbd fbd0 0 v = 0.4*v(vrd)
rfbd fbd0 vfbd 100k
cfbd vfbd 0 5.2p
xshd vrd outd 0 vrd 0 vgl_shunt
vsd vrd vad 0
xd vad 0 vrefd vfbd outd ibd end 0 vgl_amp

* ---------------- xe: fast pull-down from the 5 mA gate level
vre vre 0 pwl(0 0 100u {vr})
vrfe vrefe0 0 1.2
rrfe vrefe0 vrefe 10k
xbie vre 0 enpe ene ibe vgl_bias
bene enie 0 V=V(vre)
xdre vre enie enpe 0 tb_drv
vswe swe 0 pwl(0 0 1500u 0 1502u 1)
bfbe fbe0 0 v = (1 - v(swe))*(1.2 + 0.05*tanh(({vtge} - v(oute))/0.05)) + v(swe)*1.08
rfbe fbe0 vfbe 100k
cfbe vfbe 0 5.2p
xshe vre oute 0 vre 0 vgl_shunt
vse vre vae 0
xe vae 0 vrefe vfbe oute ibe ene 0 vgl_amp

* ---------------- xf: disabled
vrf vrf 0 pwl(0 0 100u {vr})
vrff vreff0 0 1.2
rrff vreff0 vreff 10k
vfbf fbf0 0 1.25
rfbf fbf0 vfbf 100k
cfbf vfbf 0 5.2p
xbif vrf 0 enpf enf ibf vgl_bias
benf enif 0 V=0
xdrf vrf enif enpf 0 tb_drv
xshf vrf outf 0 vrf 0 vgl_shunt
vsf vrf vaf 0
xf vaf 0 vreff vfbf outf ibf enf 0 vgl_amp

.control
* ---- xa: DC point and AC
op
* the bias's state at this operating point: the top of RB, about 70 mV with the core running
* (0 if DC found its off state)
let bias_nrb_v = v(xbia.nrb)
echo "bias_nrb_v = $&bias_nrb_v"
let vbal = v(vfba) - v(vrefa)
let outa_op = v(outa)
let vset15 = vbal + 0.015
let vset0 = vbal - 0.005
set vs0 = "$&vset0"
let vbal_mv = vbal*1e3
set vs15 = "$&vset15"
let vset35 = vbal + 0.035
set vs35 = "$&vset35"
set vbalmv = "$&vbal_mv"
ac dec 40 1m 10meg
let g = db(v(outa)/v(vfba))
let ph = 180/pi*cph(v(outa)/v(vfba))
meas ac gain_db find g at=1m
* a failed measure keeps the value set before it (-1: not found)
let gbw_hz = -1
meas ac gbw_hz when g=0
meas ac phgbw find ph when g=0
meas ac p2_hz when ph=-135
meas ac ph40k find ph at=40k
if (gbw_hz < 0)
  let gbw_hz = 1e6
end
let pm_deg = 180 + phgbw
let exph40k_deg = -90 - ph40k
echo "gain_db = $&gain_db"
echo "gbw_hz = $&gbw_hz"
echo "pm_deg = $&pm_deg"
echo "p2_hz = $&p2_hz"
echo "exph40k_deg = $&exph40k_deg"
echo "vbal_mv = $vbalmv"

* ---- xa: servo cut, VFB 15 mV beyond its own balance (DC)
alter @efba[gain] = 0
save v(vfba) v(vrefa) @n.xa.xpad.nsg13_hv_pmos[ids]
dc vofa $vs0 $vs15 0.25m
let iadv = @n.xa.xpad.nsg13_hv_pmos[ids]*1e6
let vfbv = (v(vfba) - v(vrefa))*1e3
let nlast = length(iadv) - 1
let iadapt15_ua = iadv[nlast]
let vfb15_mv = vfbv[nlast]
echo "iadapt15_ua = $&iadapt15_ua"
echo "vfb15_mv = $&vfb15_mv"
* onset and release in the transient below: xa's VFB (servo still cut) ramps from 5 mV below
* its balance to 35 mV above (0.5 to 1.5 ms) and back (to 2.5 ms), 40 mV/ms (to 15 mV, the
* onset was out of reach in 1 of 30 samples)
alter @vofa[pwl] = [ 0 $vs0 0.5m $vs0 1.5m $vs35 2.5m $vs0 ]

* ---- transient for xb .. xf
save v(outb) v(outc) v(outd) v(oute) v(outf) v(vfbb) v(vrefb) i(vsb) i(vsf)
save @n.xb.xpad.nsg13_hv_pmos[ids] @n.xb.xnad.nsg13_hv_nmos[ids] @n.xc.xpad.nsg13_hv_pmos[ids]
save @n.xd.xpad.nsg13_hv_pmos[ids] @n.xd.xfd.nsg13_hv_nmos[ids] @n.xa.xpad.nsg13_hv_pmos[ids]
tran 0.2u 2.5m 0 0.5u
* xa: onset (adaptive above 30 nA, rising) and release (below 5 nA, falling), mV from
* balance; the adaptive current is proportional to the excess, so onset is a level, not a trip
let tatrip = -1
let tarel = -1
meas tran tatrip when @n.xa.xpad.nsg13_hv_pmos[ids]=30n rise=1 from=0.5m
meas tran tarel when @n.xa.xpad.nsg13_hv_pmos[ids]=5n fall=1 from=1.5m
if (tatrip < 0)
  let trip_mv = 1e6
else
  let trip_mv = -5 + (tatrip - 0.5m)*4e4
end
if (tarel < 0)
  let release_mv = -1e6
else
  let release_mv = 35 - (tarel - 1.5m)*4e4
end
echo "trip_mv = $&trip_mv"
echo "release_mv = $&release_mv"
* xb: balance
meas tran iqb avg i(vsb) from=2.0m to=2.5m
meas tran iadb avg @n.xb.xpad.nsg13_hv_pmos[ids] from=2.0m to=2.5m
meas tran iadbmax max @n.xb.xpad.nsg13_hv_pmos[ids] from=2.0m to=2.5m
meas tran outbmin min v(outb) from=2.0m to=2.5m
meas tran outbmax max v(outb) from=2.0m to=2.5m
let iq_na = iqb*1e9
let iadapt_bal_na = iadbmax*1e9
let outb_ripple_mv = (outbmax - outbmin)*1e3
echo "iq_na = $&iq_na"
echo "iadapt_bal_na = $&iadapt_bal_na"
echo "outb_ripple_mv = $&outb_ripple_mv"
* xc: slew
let tc1 = -1
let tc2 = -1
let tc08 = -1
meas tran tc1 when v(outc)=1.6 rise=1 from=1000u
meas tran tc2 when v(outc)=2.1 rise=1 from=1000u
meas tran tc08 when v(outc)=0.8 rise=1 from=1000u
meas tran iadc max @n.xc.xpad.nsg13_hv_pmos[ids] from=1000u to=1100u
meas tran outcpre max v(outc) from=200u to=1000u
if (tc1 < 0 | tc2 < 0 | tc08 < 0)
  let slew_vpms = -1e6
  let tdel_us = 1e6
else
  let slew_vpms = 0.5/(tc2 - tc1)/1000
  let tdel_us = (tc08 - 1000u)*1e6
end
let iadapt_slew_ua = iadc*1e6
echo "slew_vpms = $&slew_vpms"
echo "tdel_us = $&tdel_us"
echo "iadapt_slew_ua = $&iadapt_slew_ua"
echo "outc_idle_v = $&outcpre"
* xd: power-up
meas tran out_low_v max v(outd) from=0 to=1200u
meas tran iadd max @n.xd.xpad.nsg13_hv_pmos[ids] from=0 to=1200u
let iadapt_pu_na = iadd*1e9
echo "out_low_v = $&out_low_v"
echo "iadapt_pu_na = $&iadapt_pu_na"
* xe: fast pull-down
meas tran oute_pre find v(oute) at=1499u
let tpd = -1
meas tran tpd when v(oute)=0.35 fall=1 from=1500u
if (tpd < 0)
  let tpd_us = 1e6
else
  let tpd_us = (tpd - 1500u)*1e6
end
echo "oute_pre_v = $&oute_pre"
echo "tpd_us = $&tpd_us"
* xf: disabled
meas tran outf_max max v(outf) from=200u to=2.5m
meas tran iqf avg i(vsf) from=2.0m to=2.5m
let iq_dis_na = iqf*1e9
echo "out_dis_v = $&outf_max"
echo "iq_dis_na = $&iq_dis_na"
.endc
.end
