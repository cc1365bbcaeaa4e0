bias_blk: vgl_bias alone: IB at 3.0 V and 1.5 V, core, injector, EN-off and quiescent currents
* VRECT is a driven supply (PWL through 10 Ohm), ramped from 0 V at power-up, never stepped:
*   0-100 us 0 -> 3.0 V, hold (ib_na, icore_na, inj_na at 350-400 us)
*   -> 2.7 V at 450 us, hold (iq_na at 550-600 us)
*   -> 1.5 V at 700 us, hold (ib15_na at 950-1000 us)
*   -> 3.0 V at 1100 us; EN falls at 1150 us (ioff_na and the other EN-low figures at 1350-1400 us)
* The block's own supply current is read through Vsense; the IBN load and the EN driver are fed
* from vr directly, so they are not counted in it.
* Load on IBN: the real vgl_amp, through the 0 V source Vib so that IBN reads as a current
* (positive = sunk by IBN).
* EN: the tag logic's driver (tb_drv: two sg13_hv inverters on VRECT, 10 kOhm to the pin).
* Replicas (bench-side probes, not part of the IP): inj = a copy of the injector xmi (same
* 0.5u/20u) whose four terminals are forced to xmi's node voltages by B sources, so its drain
* current is the injector's current; irb = a copy of RB's six units with V(NRB) forced across
* it, so its current is the current in RB (IB of the core).
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param vtop=3.0 vmid=2.7 vlow=1.5

Vsup vs 0 dc 0 pwl(0 0 100u {vtop} 400u {vtop} 450u {vmid} 600u {vmid} 700u {vlow}
+ 1000u {vlow} 1100u {vtop})
Rsup vs vr 10
Vsense vr vrect dc 0
xb vrect 0 en enb ibn vgl_bias
* EN: high from the start (control 3.3 V), falls at 1150 us with a 1 us edge
Ven en_in 0 dc 3.3 pwl(0 3.3 1150u 3.3 1151u 0)
xen vr en_in en 0 tb_drv
* the next stage: the real amplifier on IBN (through Vib) and ENB, driving the real shunt,
* idle with VFB held at 1.1 V by a bench source through 1 MOhm (the divider would close the
* loop on this stiff supply); fed from vr, so its current is not counted in Vsense.
* ENB = NOT(EN AND RDY): enb_on_v (EN high, core running) should read about 0 V and
* enb_off_v VRECT.
Vib ibx ibn dc 0
xa vr 0 vref vfb gsh ibx enb 0 vgl_amp
xsh vr gsh 0 vr 0 vgl_shunt
Vfb0 vfb0 0 dc 1.1
Rfb vfb0 vfb 1meg
Vref0 vref0 0 1.2
Rref vref0 vref 10k

* injector replica
Bsi rsi 0 V=v(xb.si)
Bx rx 0 V=v(xb.x)
Bng rng 0 V=v(xb.ng)
Vinj rng rd dc 0
xmir rd rx rsi vrect sg13_hv_pmos w=0.5u l=20u
* RB replica (current in RB)
Brb rrb 0 V=v(xb.nrb)
Virb rrb rr0 dc 0
xrr1 rr0 rr1 0 rhigh w=0.5u l=46.24u b=3
xrr2 rr1 rr2 0 rhigh w=0.5u l=46.24u b=3
xrr3 rr2 rr3 0 rhigh w=0.5u l=46.24u b=3
xrr4 rr3 rr4 0 rhigh w=0.5u l=46.24u b=3
xrr5 rr4 rr5 0 rhigh w=0.5u l=46.24u b=3
xrr6 rr5 0 0 rhigh w=0.5u l=46.24u b=3

.control
save v(vrect) v(en) v(enb) i(vsense) i(vib) i(vinj) i(virb) v(xb.ng) v(xb.pg) v(xb.nrb) v(xb.x) v(ibn)
tran 0.2u 1400u 0 1u
* 3.0 V, EN high
meas tran ib30 avg i(vib) from=350u to=400u
meas tran isup30 avg i(vsense) from=350u to=400u
meas tran inj30 avg i(vinj) from=350u to=400u
meas tran irb30 avg i(virb) from=350u to=400u
meas tran vng30 avg v(xb.ng) from=350u to=400u
meas tran vpg30 avg v(xb.pg) from=350u to=400u
meas tran vrb30 avg v(xb.nrb) from=350u to=400u
meas tran venb30 avg v(enb) from=350u to=400u
* 2.7 V, EN high
meas tran isup27 avg i(vsense) from=550u to=600u
* 1.5 V, EN high
meas tran ib15 avg i(vib) from=950u to=1000u
meas tran vng15 avg v(xb.ng) from=950u to=1000u
meas tran vpg15 avg v(xb.pg) from=950u to=1000u
meas tran vrb15 avg v(xb.nrb) from=950u to=1000u
meas tran vibn15 avg v(ibn) from=950u to=1000u
meas tran vr15 avg v(vrect) from=950u to=1000u
* 3.0 V, EN low
meas tran iboff avg i(vib) from=1350u to=1400u
meas tran isupoff avg i(vsense) from=1350u to=1400u
meas tran injoff avg i(vinj) from=1350u to=1400u
meas tran irboff avg i(virb) from=1350u to=1400u
meas tran venoff avg v(en) from=1350u to=1400u
meas tran venboff avg v(enb) from=1350u to=1400u

let ib_na = ib30*1e9
let ib15_na = ib15*1e9
let ratio15 = ib15/ib30
* the core: the block's supply current less the injector's (both branches, 2 IB)
let icore_na = (isup30 - abs(inj30))*1e9
let irb_na = irb30*1e9
let inj_na = abs(inj30)*1e9
let ioff_na = abs(iboff)*1e9
let icore_off_na = isupoff*1e9
let inj_off_na = abs(injoff)*1e9
let irb_off_na = abs(irboff)*1e9
let iq_na = isup27*1e9
let vsg_p15 = vr15 - vpg15
let vrb30_mv = vrb30*1e3
echo "ib_na = $&ib_na"
echo "ib15_na = $&ib15_na"
echo "ratio15 = $&ratio15"
echo "icore_na = $&icore_na"
echo "irb_na = $&irb_na"
echo "inj_na = $&inj_na"
echo "ioff_na = $&ioff_na"
echo "icore_off_na = $&icore_off_na"
echo "inj_off_na = $&inj_off_na"
echo "irb_off_na = $&irb_off_na"
echo "iq_na = $&iq_na"
echo "vgs_n30_v = $&vng30"
echo "vrb30_mv = $&vrb30_mv"
echo "vgs_n15_v = $&vng15"
echo "vsg_p15_v = $&vsg_p15"
echo "vibn15_v = $&vibn15"
echo "enb_on_v = $&venb30"
echo "en_off_v = $&venoff"
echo "enb_off_v = $&venboff"
.endc
.end
