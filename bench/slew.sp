slew: rising slew of the shunt gate, vgl_bias feeding vgl_amp, vgl_shunt loading it
.include ../netlist/vgl_bias.spice
.include ../netlist/vgl_amp.spice
.include ../netlist/vgl_shunt.spice
.include tb_front.inc

* ph 1: servo run, finds the amplifier's balance; ph 0: step run, both from power-up
.param ph=1 vbal=0
.param vlo=1.15 te=1.2m tedge=1u
.param vhi={1.2 + vbal + 0.04}

* bench supply, 0 to 3.0 V in 100 us, through 10 Ohm
Vsup vs 0 dc 0 pwl(0 0 100u 3.0)
Rsup vs vrect 10
* EN from the tag's CMOS driver, VRECT-referred: high from the start
Ben en_in 0 V=V(vrect)
xen vrect en_in en 0 tb_drv
* bandgap through 10 kOhm
Vref0 vref0 0 1.2
Rref vref0 vref 10k
* VFB: servo to OUT = 0.9 V (gain 1, bounded to +/-50 mV) or the step, 1 us edge
Vstep fbs 0 dc {vlo} pwl(0 {vlo} {te} {vlo} {te+tedge} {vhi})
Bfb fb0 0 V={ph}*(v(vref) + 0.05*tanh((0.9 - v(out))/0.05)) + (1-{ph})*v(fbs)
* divider stand-in: Thevenin 100 kOhm, Cff and the fixed cap (4.9 pF)
Rfb fb0 vfb 100k
Cfb vfb 0 4.9p

xbias vrect 0 en enb ibn vgl_bias
xamp vrect 0 vref vfb out ibn enb 0 vgl_amp
xshunt vrect out 0 vrect 0 vgl_shunt
* the top's own wiring on these nets, from its extraction less the leaves' (as in
* bench/loop_wrap.inc)
Cw1 out 0 19f
Cw2 ibn 0 41f
Cw3 enb 0 46f

.control
* servo run: balance averaged over its last 0.2 ms, found only if OUT settled near 0.9 V
* (a failed measure keeps the value set before it)
save v(out) v(vfb) v(vref) v(vrect)
tran 0.5u 2m 0 1u
let vd = v(vfb) - v(vref)
let vbal = 0
let outbal = -1
meas tran vbal avg vd from=1.8m to=2m
meas tran outbal avg v(out) from=1.8m to=2m
let vbalok = 0
if (abs(outbal - 0.9) < 0.05)
  let vbalok = 1
end
let vbal_mv = vbal*1e3
echo "vbal_mv = $&vbal_mv"
echo "out_bal_v = $&outbal"
set vb = "$&vbal"
set vbok = "$&vbalok"
alterparam ph = 0
alterparam vbal = $vb
reset
* step run: slew of OUT from 0.2 to 0.8 V after the edge at te
save v(out) v(vfb) v(vref) v(vrect)
tran 0.2u 1.5m 0 0.5u
let outidle = 1e6
let t02 = -1
let t08 = -1
meas tran outidle max v(out) from=0.9m to=1.2m
meas tran t02 when v(out)=0.2 rise=1 from=1.2m
meas tran t08 when v(out)=0.8 rise=1 from=1.2m
if (t02 < 0 | t08 < 0 | $vbok = 0)
  let slew_vpms = -1e6
  let tdel_us = 1e6
else
  let slew_vpms = 0.6/(t08 - t02)/1000
  let tdel_us = (t08 - 1.2m)*1e6
end
echo "out_idle_v = $&outidle"
echo "tdel_us = $&tdel_us"
echo "slew_vpms = $&slew_vpms"
.endc
.end
