guard: the guard's parameters for the model, vgl_guard on vgl_bias's IBN, with vgl_amp and vgl_shunt
* model/fit.py sets vnom and fills @...@: the PWL lists of VRECT, the guard's VFB, the
* amplifier's mode ph and gate target tgt, and the run's end. VRECT is a stiff source (0.1 Ohm);
* the guard's VFB is its own source, so that each event sees a set VFB - VREF. With ph = 1 the
* amplifier's own VFB servoes GSH to tgt (bounded to +/-50 mV, slowly), or with tgt below 0 V
* sits 0.3 V under VREF, where the fast pull-down holds GSH at 0 V; with ph = 0 it sits at VREF,
* so that in a long cut the gate moves by the guard's pull-down alone once FRZ ends.
Vsup vs 0 dc 0 pwl(@vr@)
Rsup vs vrect 0.1
Vfb fb0 0 dc 1.2 pwl(@fb@)
Rfb fb0 vfb 1k
Vph ph 0 dc 1 pwl(@ph@)
Vtgt tgt 0 dc 0 pwl(@tgt@)
Bfa fa0 0 V=v(vref)+v(ph)*(v(tgt) < 0 ? -0.3 : 0.05*tanh((v(tgt)-v(gsh))/0.05))
Rfa fa0 vfa 100k
Cfa vfa 0 4.9p
Ben en_in 0 V=V(vrect)
xen vrect en_in en 0 tb_drv
Vref0 vref0 0 1.2
Rref vref0 vref 10k
Vib ibx ibn dc 0
xbias vrect 0 en enb ibn vgl_bias
xamp vrect 0 vref vfa gsh ibx enb frz vgl_amp
* the guard's own supply through Vsg: its standby and the replica's share of the shunt current
Vsg vrect vgd dc 0
xguard vgd 0 vref vfb gsh en enb ibx gg sw frz vgl_guard
xshunt vrect gsh gg sw 0 vgl_shunt

.control
set wr_singlescale
set wr_vecnames
save v(vrect) v(vfb) v(gg) v(sw) v(frz) i(vib) v(gsh) i(vsg) v(xguard.q)
tran 5n @tstop@ 0 0.5u
wrdata guard.dat v(vrect) v(vfb) v(gg) v(sw) v(frz) i(vib) v(gsh) i(vsg) v(xguard.q)
echo "guard_done = 1"
.endc
.end
