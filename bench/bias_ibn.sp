bias_ibn: the bias current IBN into the amplifier's diode, settled, in the limiter's wiring
* The four blocks wired as the top cell, with a 0 V source in the IBN wire; RANGE 1, EN high.
* VRECT from a bench supply through 100 Ohm, ramped from 0 V over 100 us to vr (1.5 V, or
* 3.0 V where the limiter is still below its 3.0 V limit at RANGE 1 only by its offset, so it
* is held at 2.95 V) and held. ibn_na is the window mean of IBN; 1e6 if it is not settled
* (window peak-to-peak over 5%).
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param vr=3.0
.param vset={min(vr, 2.95)}

Vsup vs 0 dc 0 pwl(0 0 100u {vset})
Rsup vs vrect 100
Ven en_in 0 dc 0 pwl(0 0 1u 0 101u {vset})
xen vrect en_in en 0 tb_drv
Brg rg_in 0 V=V(vrect)
xrg vrect rg_in rng 0 tb_drv
Vref0 vref0 0 1.2
Rref vref0 vref 10k
xbias vrect 0 en enb ibn vgl_bias
Vib ibna ibn dc 0
xdiv vrect 0 rng vfb vgl_div
xamp vrect 0 vref vfb gsh ibna enb 0 vgl_amp
xshunt vrect gsh 0 vrect 0 vgl_shunt

.control
save v(vrect) i(vib)
tran 1u 500u 0 1u
meas tran ib avg i(vib) from=400u to=500u
meas tran ibpp pp i(vib) from=400u to=500u
let ibn_na = ib*1e9
if ibpp > 0.05*abs(ib)
  let ibn_na = 1e6
end
echo "ibn_na = $&ibn_na"
.endc
.end
