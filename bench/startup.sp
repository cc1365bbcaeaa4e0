startup: vgl_bias start-up after VRECT ramps of tramp, and after EN rises (the startup row)
* VRECT is a driven supply: a PWL voltage source through 10 Ohm (no divider here, so
* no loop clamps it): 0 V -> 1.5 V in tramp, hold 300 us, -> 3.0 V in 100 us, hold 100 us,
* EN low for 100 us, EN high again, hold 200 us.
* EN comes from the tag logic's driver (tb_drv: two sg13_hv inverters on VRECT, 10 kOhm to
* the pin), fed from a ground-referenced control PWL with 1 us edges.
* Load on IBN: the real next stage, vgl_amp, wired as netlist/vistaglimiter.spice wires it
* (IBN, ENB from the bias; its PMOS diode and gate line are the load), with the 0 V source Vib
* in the IBN wire (positive = sunk by the bias's IBN). VREF = 1.2 V, VFB held below VREF at
* 1.1 V by a bench source through 1 MOhm (the divider would close the loop on this stiff
* supply), OUT loaded by the real vgl_shunt (drain on VRECT).
* Injector current: a bench-side replica of the injector xmi (same 0.5u/20u) with its terminals
* forced to xmi's node voltages by B sources (not part of the IP).
*
* Figure (R7 and the second review's case): settled values of both the core (V(NRB), the top of
* RB, proportional to the core current) and IBN are taken at the end of the 300 us hold at
* 1.5 V; t1 = the later of the last entries of the two into a +/-10% band around those values
* (and staying in it), from VRECT crossing 1.5 V (taken at 1.499 V); t2 likewise from EN's rising
* edge (EN at VRECT/2) to the last entries into bands around the values at the end of the run.
* A signal that never leaves its band after the instant gives 0 for its part. The time of the
* last sample outside the band is used, so the resolution is the 0.5 us step limit.
* t_start_us = max(t1, t2); 1e6 instead if settled IBN is outside 12 to 35 nA, the injector is
* above 2 nA at the end of the hold, or any measure failed.
* Also printed, for information (not in the figure): ibn_pk1/2_na, IBN's peak during each
* start (the injector's pull); t1_line_us, the last time the amplifier's gate line is more
* than 3.5 mV from its settled value; out_max1/2_v, the highest OUT (shunt gate) during each
* start; t_amp_on1/2_us, when ENB releases the amplifier (negative: before VRECT reached 1.5 V).
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param tramp=1e-4
.param thold=300u
.param tup=100u
.param t3=100u
.param toff=100u
.param tend=200u

Vsup vs 0 dc 0 pwl(0 0 {tramp} 1.5 {tramp+thold} 1.5 {tramp+thold+tup} 3.0)
Rsup vs vr 10
xb vr 0 en enb ibn vgl_bias
* EN control: high from the start; low from tramp+500u for 100 us (1 us edges)
Ven en_in 0 dc 3.3 pwl(0 3.3 {tramp+thold+tup+t3} 3.3 {tramp+thold+tup+t3+1u} 0
+ {tramp+thold+tup+t3+toff} 0 {tramp+thold+tup+t3+toff+1u} 3.3)
xen vr en_in en 0 tb_drv
* the next stage: the amplifier, its bias line fed through the sense source Vib
Vib ibx ibn dc 0
xa vr 0 vref vfb out ibx enb 0 vgl_amp
Vref vref 0 dc 1.2
Vfb0 vfb0 0 dc 1.1
Rfb vfb0 vfb 1meg
xsh vr out 0 vr 0 vgl_shunt
* injector replica
Bsi rsi 0 V=v(xb.si)
Bx rx 0 V=v(xb.x)
Bng rng 0 V=v(xb.ng)
Vinj rng rd dc 0
xmir rd rx rsi vr sg13_hv_pmos w=0.5u l=20u
* the bench's instants, for .control
.csparam tend1 = {tramp+thold}
.csparam ten0 = {tramp+thold+tup+t3+toff}
.csparam tstop = {tramp+thold+tup+t3+toff+tend}

.control
save v(vr) v(en) i(vib) i(vinj) v(xb.nrb) v(xb.x) v(ibx) v(out) v(enb)
let tstep = 0.5u
tran 0.1u $&tstop 0 $&tstep
let ok = 1

* --- power-up: VRECT crossing 1.5 V
let t15 = -1
meas tran t15 when v(vr)=1.499 rise=1
if t15 < 0
  let ok = 0
  let t15 = 0
end
let w1 = tend1 - 10u
meas tran ibn_set avg i(vib) from=$&w1 to=$&tend1
meas tran vrb_set avg v(xb.nrb) from=$&w1 to=$&tend1
meas tran inj_set avg i(vinj) from=$&w1 to=$&tend1
meas tran ibn_pk1 max i(vib) from=0 to=$&tend1
let ibn_set_na = ibn_set*1e9
let ibn_pk1_na = ibn_pk1*1e9
let vrb_set_mv = vrb_set*1e3
let inj_na = abs(inj_set)*1e9
if ibn_set_na < 12
  let ok = 0
end
if ibn_set_na > 35
  let ok = 0
end
if inj_na > 2
  let ok = 0
end
if vrb_set < 1e-3
  let ok = 0
end
let dev1 = abs(i(vib)/ibn_set - 1)
let dev2 = abs(v(xb.nrb)/vrb_set - 1)
let win1 = (time ge t15) and (time le tend1)
let out1 = win1 and ((dev1 gt 0.1) or (dev2 gt 0.1))
let tl1 = vecmax(out1*time)
let t1 = 0
if tl1 > t15
  let t1 = tl1 - t15
end
* each part alone, for the report
let ti1 = vecmax((win1 and (dev1 gt 0.1))*time)
let tc1 = vecmax((win1 and (dev2 gt 0.1))*time)
let t1_ibn_us = 0
let t1_core_us = 0
if ti1 > t15
  let t1_ibn_us = (ti1 - t15)*1e6
end
if tc1 > t15
  let t1_core_us = (tc1 - t15)*1e6
end

* the amplifier's gate line itself (information, not in the figure): last time its VSG is
* more than 3.5 mV (about +/-10% of its PMOS currents) from its value at the end of the hold
meas tran vln_set avg v(ibx) from=$&w1 to=$&tend1
let tln = vecmax((win1 and (abs(v(ibx) - vln_set) gt 3.5m))*time)
let t1_line_us = 0
if tln > t15
  let t1_line_us = (tln - t15)*1e6
end
meas tran out_max1 max v(out) from=0 to=$&tend1
* the amplifier's enable (ENB falling through VRECT/2), from VRECT crossing 1.5 V
let tenb1 = -1
meas tran tenb1 when v(enb)=0.75 fall=1
let t_amp_on1_us = 1e6
if tenb1 > 0
  let t_amp_on1_us = (tenb1 - t15)*1e6
end

* --- EN's rising edge
let ten = -1
let wen = ten0 - 1u
meas tran ten when v(en)=1.5 rise=1 from=$&wen
if ten < 0
  let ok = 0
  let ten = ten0
end
let w2 = tstop - 10u
meas tran ibn_end avg i(vib) from=$&w2 to=$&tstop
meas tran vrb_end avg v(xb.nrb) from=$&w2 to=$&tstop
meas tran ibn_pk2 max i(vib) from=$&ten to=$&tstop
let ibn_end_na = ibn_end*1e9
let ibn_pk2_na = ibn_pk2*1e9
if vrb_end < 1e-3
  let ok = 0
end
if ibn_end_na < 1
  let ok = 0
end
meas tran out_max2 max v(out) from=$&ten to=$&tstop
let tenb2 = -1
meas tran tenb2 when v(enb)=1.5 fall=1 from=$&ten
let t_amp_on2_us = 1e6
if tenb2 > 0
  let t_amp_on2_us = (tenb2 - ten)*1e6
end
let dev3 = abs(i(vib)/ibn_end - 1)
let dev4 = abs(v(xb.nrb)/vrb_end - 1)
let win2 = (time ge ten) and (time le tstop)
let out2 = win2 and ((dev3 gt 0.1) or (dev4 gt 0.1))
let tl2 = vecmax(out2*time)
let t2 = 0
if tl2 > ten
  let t2 = tl2 - ten
end

let t1_us = t1*1e6
let t2_us = t2*1e6
let t_start_us = t1_us
if t2_us > t1_us
  let t_start_us = t2_us
end
if ok < 0.5
  let t_start_us = 1e6
end
echo "t_start_us = $&t_start_us"
echo "t1_us = $&t1_us"
echo "t2_us = $&t2_us"
echo "t1_ibn_us = $&t1_ibn_us"
echo "t1_core_us = $&t1_core_us"
echo "ibn_set_na = $&ibn_set_na"
echo "vrb_set_mv = $&vrb_set_mv"
echo "inj_na = $&inj_na"
echo "ibn_end_na = $&ibn_end_na"
echo "ibn_pk1_na = $&ibn_pk1_na"
echo "ibn_pk2_na = $&ibn_pk2_na"
echo "t1_line_us = $&t1_line_us"
echo "out_max1_v = $&out_max1"
echo "out_max2_v = $&out_max2"
echo "t_amp_on1_us = $&t_amp_on1_us"
echo "t_amp_on2_us = $&t_amp_on2_us"
* the waveforms of the datasheet's plot (tools/plots.py), in the run's folder
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vr) v(en) i(vib)
.endc
.end
