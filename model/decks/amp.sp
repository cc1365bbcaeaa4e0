amp: the amplifier's parameters for the model, vgl_bias feeding vgl_amp, vgl_shunt loading it
* model/fit.py sets vnom (VRECT) and fills @...@: the schedule's PWL lists and its end.
* ph = 1: VFB servoes OUT to tgt (gain 1, bounded to +/-50 mV); ph = 0: VFB = VREF + vst.
* Balance (VOS) at OUT = 0.9 V, then a 4 mV step of tgt (the integrator's time constant
* 1/wu), then steps of vst from OUT at 1.2 V (falling rates), one from OUT at the 1 mA gate
* (the falling boost's cap) and steps from OUT low (rising rates).
* OUT leads Cc's node NZ by Rz Cc times d(NZ - N1)/dt: both are written for the zero's tz.

* bench supply, 0 to vnom in 100 us, through 10 Ohm
Vsup vs 0 dc 0 pwl(0 0 100u {vnom})
Rsup vs vrect 10
Ben en_in 0 V=V(vrect)
xen vrect en_in en 0 tb_drv
Vref0 vref0 0 1.2
Rref vref0 vref 10k
Vph ph 0 dc 1 pwl(@ph@)
Vtgt tgt 0 dc 0.9 pwl(@tgt@)
Vvst vst 0 dc 0 pwl(@vst@)
Bfb fb0 0 V=v(ph)*(v(vref) + 0.05*tanh((v(tgt) - v(out))/0.05)) + (1 - v(ph))*(v(vref) + v(vst))
* divider stand-in: its Thevenin resistance in the order of 100 kOhm, Cff with the fixed cap
Rfb fb0 vfb 100k
Cfb vfb 0 4.9p

xbias vrect 0 en enb ibn vgl_bias
xamp vrect 0 vref vfb out ibn enb 0 vgl_amp
xshunt vrect out 0 vrect 0 vgl_shunt

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vfb) v(vref) v(ph) v(xamp.nz) v(xamp.n1)
tran 0.1u @tstop@ 0 0.5u
let err = v(vfb) - v(vref)
wrdata amp.dat v(out) err v(ph) v(xamp.nz) v(xamp.n1)
echo "amp_done = 1"
.endc
.end
