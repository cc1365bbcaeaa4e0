loop: phase margin of the limiter's loop, Tian probe between vgl_amp.OUT and vgl_shunt.GSH
* The top's wiring is repeated in loop_wrap.inc with the loop opened at the shunt gate. The
* operating point is found by transients from power-up: a first guess of the source, then the
* source set from the measured VRECT and quiescent current plus ishunt, and run again. The AC
* runs follow only at that point; bench/loopgain.py gives no figure unless the shunt carries
* ishunt within 10% both in the transient and at the AC operating point.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc
.include loop_wrap.inc

.param range=1 ishunt=1e-3
* first guess of the rectifier source: the nominal limit across 2 kOhm, plus the shunt current
.param isrc={(2.5+0.5*range)/2000+ishunt}
.param vac=0 iac=0

* rectifier model: current source (ramped from zero over 1 ms, at most 6.5 mA/ms) || 2 kOhm, 1 nF
Isrc 0 vr dc {isrc} pwl(0 0 1m {isrc})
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
* EN high from the start, RANGE static, each from the tag's CMOS driver on VRECT
Ven en_in 0 3.3
xen vr en_in en 0 tb_drv
Vrg rg_in 0 {3.3*range}
xrg vr rg_in rng 0 tb_drv
* the row's target shunt current, as a node the control block can read
Vpar ptarget 0 {ishunt}
Rpar ptarget 0 1

.control
set wr_singlescale
set wr_vecnames
save v(vrect) i(vsense) i(vshd) v(ptarget)
tran 1u 4m 0 5u
meas tran vr1 avg v(vrect) from=3.5m to=4m
meas tran il1 avg i(vsense) from=3.5m to=4m
meas tran is1 avg i(vshd) from=3.5m to=4m
let target = v(ptarget)[0]
let inew = vr1/2000 + (il1 - is1) + target
alterparam isrc = $&inew
reset
save v(vrect) i(vsense) i(vshd)
tran 1u 4m 0 5u
meas tran vr2 avg v(vrect) from=3.5m to=4m
meas tran is2 avg i(vshd) from=3.5m to=4m
echo "ish_target = $&target"
echo "ish_tran = $&is2"
echo "vrect_tran = $&vr2"
op
let vop = v(vrect)
let iop = i(vshd)
echo "ish_op = $&iop"
echo "vrect_op = $&vop"
alterparam vac = 1
alterparam iac = 0
reset
ac dec 20 1 10meg
wrdata loop_v.txt v(x) v(y)
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 1 10meg
wrdata loop_i.txt i(vinj)
.endc
.end
