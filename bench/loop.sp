loop: phase margin of the limiter's loop, Tian probe between vgl_amp.OUT and vgl_shunt.GSH
* The top's wiring is repeated in loop_wrap.inc with the loop opened at the shunt gate. One
* transient from power-up settles the loop; its last window gives VRECT, the quiescent and the
* shunt current, and the shunt current's drift over the window. The AC runs (voltage and current
* injection) are made by bench/loopgain.py, the post script, from that state with the source
* set to the measured VRECT/2k and quiescent current plus ishunt. It gives no figure unless the
* shunt carries ishunt within 10% both in the transient and at the AC operating point, the
* drift is under 1% of ishunt, and the operating point is the transient's.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc
.include loop_wrap.inc

.param range=1 ishunt=1e-3
* first guess of the source: the nominal limit across 2 kOhm, the shunt current and a typical
* quiescent current (0.28 to 0.65 uA over the corners at 0 and 70 C)
.param isrc={(2.5+0.5*range)/2000+ishunt+0.45e-6}
* At 10 uA the source is lifted 20 uA above that and brought back by 1.5 ms. A bare 20 mV
* excess leaves the adaptive tail off, so the gate would climb at 0.07 V/ms (ss, 70 C) for
* over 10 ms.
.param lift={ishunt < 1e-4 ? 20e-6 : 0}
.param vac=0 iac=0
* settling: the slowest tail, 0.66 ms (10 uA, ss, 70 C, RANGE 1), drifts 0.15% over the window
.param tsettle={ishunt < 1e-4 ? 6e-3 : 3e-3}
.csparam tsettle={tsettle}
.csparam twin={ishunt < 1e-4 ? 5e-3 : 2.5e-3}
.csparam tkeep={ishunt < 1e-4 ? 4.9e-3 : 2.4e-3}

* rectifier model: current source (ramped from zero over 1 ms, at most 6.5 mA/ms) || 2 kOhm, 1 nF
Isrc 0 vr dc {isrc} pwl(0 0 1m {isrc+lift} 1.5m {isrc} 100 {isrc})
Rsrc vr 0 2k
Csrc vr 0 1n
Vsense vr vrect dc 0
Vshd vrect shd dc 0
xdut vrect 0 vref en rng x y shd vgl_loopwrap
* Tian probe: series voltage source (Y positive) and a current source into Y
Vinj y x dc 0 ac {vac}
Iinj 0 y dc 0 ac {iac}
* bandgap output through its own source impedance
Vref0 vref0 0 1.2
Rref vref0 vref 10k
* EN high from the start, RANGE static, each from the tag's CMOS driver on VRECT, whose input
* is VRECT-referred (so no operating point at a high VRECT can hold EN low)
Ben en_in 0 V=V(vr)
xen vr en_in en 0 tb_drv
* the driver's input is VRECT-referred (RANGE x VRECT), as the tag's logic would give it
Brg rg_in 0 V={range}*V(vr)
xrg vr rg_in rng 0 tb_drv
* the row's target shunt current, as a node the control block can read
Vpar ptarget 0 {ishunt}
Rpar ptarget 0 1

.control
* failing values: a measure that fails leaves them, and the post script then gives no figure
let vrw = -1
let ilw = 0
let isw = -1
let isa = 0
let isb = 1
let vra = 0
let vrb = 1

* only the window is kept
save v(vrect) i(vsense) i(vshd) v(ptarget)
tran 0.2u $&tsettle $&tkeep 1u
meas tran vrw avg v(vrect) from=$&twin to=$&tsettle
meas tran ilw avg i(vsense) from=$&twin to=$&tsettle
meas tran isw avg i(vshd) from=$&twin to=$&tsettle
meas tran isa find i(vshd) at=$&twin
meas tran isb find i(vshd) at=$&tsettle
meas tran vra find v(vrect) at=$&twin
meas tran vrb find v(vrect) at=$&tsettle

let target = v(ptarget)[0]
let iq = ilw - isw
let drift = isb - isa
let vdrift = vrb - vra
let iset = vrw/2000 + iq + target
echo "ish_target = $&target"
echo "ish_tran = $&isw"
echo "ish_drift = $&drift"
echo "vrect_tran = $&vrw"
echo "vrect_drift = $&vdrift"
echo "iq_tran = $&iq"
echo "isrc_set = $&iset"
* every node's voltage at the end of the settled transient: bench/loopgain.py makes them the
* nodesets of the AC runs, so that their operating point is this state and not another
* solution of the DC equations (the bias's start-up is dynamic, so DC alone also admits its
* zero-current state)
wrnodev nodes.ic
.endc
.end
