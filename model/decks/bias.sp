bias: the bias's start-up, working VRECT and the quiescent currents for the model
* VRECT, a driven supply through 10 Ohm: 0 to 1.5 V in 1 us, held 300 us (start-up: ENB's
* release after VRECT crosses 1.5 V); down to 0.5 V in 1 ms (the bias's working VRECT: IBN
* leaves 90% of its value at 1.5 V); up to 0.98 of the limit that the divider's ratio gives,
* VREF / ratio, in 1 ms (each block's supply current against VRECT). VFB = ratio x VRECT,
* below VREF throughout, as the divider gives it below the limit. model/fit.py sets ratio.
.param vtop={0.98*1.2/ratio}
Vsup vs 0 dc 0 pwl(0 0 1u 1.5 301u 1.5 1.301m 0.5 2.301m {vtop})
Rsup vs vrect 10
Ben en_in 0 V=V(vrect)
xen vrect en_in en 0 tb_drv
Vref0 vref0 0 1.2
Rref vref0 vref 10k
Bfb fb0 0 V={ratio}*V(vrect)
Rfb fb0 vfb 100k
Cfb vfb 0 4.9p
* each block's supply through its own sense source; IBN through Vib
Vsb vrect vb dc 0
Vsa vrect va dc 0
Vss vrect vd dc 0
Vsg vrect vgd dc 0
Vib ibx ibn dc 0
xbias vb 0 en enb ibn vgl_bias
xamp va 0 vref vfb out ibx enb frz vgl_amp
xguard vgd 0 vref vfb out en enb ibx gg sw frz vgl_guard
xshunt vd out gg sw 0 vgl_shunt

.control
set wr_singlescale
set wr_vecnames
save v(vrect) v(enb) i(vib) i(vsb) i(vsa) i(vss) i(vsg) v(out)
tran 0.2u 2.301m 0 1u
wrdata bias.dat v(vrect) v(enb) i(vib) i(vsb) i(vsa) i(vss) i(vsg) v(out)
echo "bias_done = 1"
.endc
.end
