guard: the guard's parameters for the model, vgl_guard on vgl_bias's IBN, loading vgl_shunt
* model/fit.py sets vnom and vg1 and fills @...@: VRECT's and VFB's PWL lists and the run's
* end. VRECT is a stiff source (0.1 Ohm): ramps of 1 and 5 V/us and slow ones of 10 to
* 20 mV/us around vnom, the field's edges; the guard's VFB its own source, so that each event
* sees a fixed VFB - VREF. The amplifier holds the bias line (IBN's diode) and takes FRZ; its
* own VFB servoes its output to vg1, the main shunt's gate at 1 mA (as the amp deck does,
* slowly), so that the switch's events move the gate as in the limiter.
Vsup vs 0 dc 0 pwl(@vr@)
Rsup vs vrect 0.1
Vfb fb0 0 dc 1.05 pwl(@fb@)
Rfb fb0 vfb 1k
Bfa fa0 0 V=v(vref)+0.05*tanh(({vg1}-v(gsh))/0.05)
Rfa fa0 vfa 100k
Cfa vfa 0 4.9p
Ben en_in 0 V=V(vrect)
xen vrect en_in en 0 tb_drv
Vref0 vref0 0 1.2
Rref vref0 vref 10k
Vib ibx ibn dc 0
xbias vrect 0 en enb ibn vgl_bias
xamp vrect 0 vref vfa gsh ibx enb frz vgl_amp
* the guard's own supply through Vsg: its current while it holds (the long-L inverters'
* crowbar current as H and TM pass their thresholds)
Vsg vrect vgd dc 0
xguard vgd 0 vref vfb en enb ibx gg sw frz vgl_guard
xshunt vrect gsh gg sw 0 vgl_shunt

.control
set wr_singlescale
set wr_vecnames
save v(vrect) v(vfb) v(gg) v(sw) v(frz) i(vib) v(gsh) i(vsg)
tran 5n @tstop@ 0 0.5u
wrdata guard.dat v(vrect) v(vfb) v(gg) v(sw) v(frz) i(vib) v(gsh) i(vsg)
echo "guard_done = 1"
.endc
.end
