loop: phase margin of the limiter's loop, Tian probe between vgl_amp.OUT and vgl_shunt.GSH
* The top's wiring is repeated in loop_wrap.inc with the loop opened at the shunt gate. The
* operating point is found by transients from power-up: a first guess of the source, then the
* source set from the measured VRECT and quiescent current plus ishunt, and run again. The AC
* runs (voltage and current injection) are made by bench/loopgain.py, the post script, at that
* state; it gives no figure unless the shunt carries ishunt within 10% both in the transient
* and at the AC operating point, and the operating point is the transient's.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc
.include loop_wrap.inc

.param range=1 ishunt=1e-3
* first guess of the rectifier source: the nominal limit across 2 kOhm, plus the shunt current
.param isrc={(2.5+0.5*range)/2000+ishunt}
.param vac=0 iac=0
* settling time of each transient: at 10 uA the loop's crossover is only hundreds of Hz
.param tsettle={ishunt < 1e-4 ? 25e-3 : 4e-3}
.csparam tsettle={tsettle}
.csparam twin={tsettle - 0.5e-3}

* rectifier model: current source (ramped from zero over 1 ms, at most 6.5 mA/ms) || 2 kOhm, 1 nF
Isrc 0 vr dc {isrc} pwl(0 0 1m {isrc} 100 {isrc})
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
save v(vrect) i(vsense) i(vshd) v(ptarget)
tran 0.2u $&tsettle 0 1u
meas tran vr1 avg v(vrect) from=$&twin to=$&tsettle
meas tran il1 avg i(vsense) from=$&twin to=$&tsettle
meas tran is1 avg i(vshd) from=$&twin to=$&tsettle
let target = v(ptarget)[0]
* vectors live in their analysis's plot: carry values across the next run as variables
set tgt = "$&target"
let inew = vr1/2000 + (il1 - is1) + target
set isrcset = "$&inew"
* two corrections: at 10 uA the first transient may end before VRECT has settled
repeat 2
  set isrcused = "$isrcset"
  alterparam isrc = $isrcused
  reset
  save v(vrect) i(vsense) i(vshd)
  tran 0.2u $&tsettle 0 1u
  meas tran vr2 avg v(vrect) from=$&twin to=$&tsettle
  meas tran il2 avg i(vsense) from=$&twin to=$&tsettle
  meas tran is2 avg i(vshd) from=$&twin to=$&tsettle
  set vr2set = "$&vr2"
  set is2set = "$&is2"
  let inew = vr2/2000 + (il2 - is2) + $tgt
  set isrcnext = "$&inew"
  if abs(is2 - $tgt) > 0.02*$tgt
    set isrcset = "$isrcnext"
  end
end
echo "ish_target = $tgt"
echo "ish_tran = $is2set"
echo "vrect_tran = $vr2set"
echo "isrc_set = $isrcused"
* every node's voltage at the end of the settled transient: bench/loopgain.py makes them the
* nodesets of the AC runs, so that their operating point is this state and not another
* solution of the DC equations (the bias's start-up is dynamic, so DC alone also admits its
* zero-current state)
wrnodev nodes.ic
.endc
.end
