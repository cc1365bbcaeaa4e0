guard_blk: vgl_guard alone, standby current from VRECT at 2.70 V (0.9 x 3.00 V)
* VRECT from a bench supply through 2 kOhm into 1 nF (the rectifier model's node), ramped from
* 0 V over 100 us (power-up) and held at 2.70 V; the guard's VRECT pin through a 0 V sense
* source, every bench part on the supply side of it. IBN from a PMOS diode as vgl_amp's XMD
* (4u/8u) fed by an ideal 20 nA sink that rises from 60 to 80 us, as the main bias starts after
* VRECT crosses 1.5 V. VREF 1.2 V through 10 kOhm; VFB = 0.4 x VRECT (RANGE 1's ratio, so 120 mV
* under VREF at 2.70 V). EN from the tag's driver following VRECT; ENB high from power-up, low
* from 100 us (vgl_bias's ready flag). GG and SW load the real shunt's guard section and source
* switches (about 0.3 pF), its main gate (and so the guard's replica on GSH) at 0 V. iq_na is
* the window mean of the pin current over the last 0.5 ms of 2 ms; 1e6 if a measure fails, if
* the two halves of the window differ by more than 1 nA (not settled), or if VRECT is not at
* 2.70 V within 10 mV.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

Vsup vs 0 dc 0 pwl(0 0 100u 2.7)
Rsrc vs vr 2k
Csrc vr 0 1n
Vsense vr vg dc 0
xdut vg 0 vref vfb 0 en enb ibn gg sw frz vgl_guard
* IBN line as the amplifier's diode, fed by the bias's 20 nA
Xmd ibn ibn vr vr sg13_hv_pmos w=4u l=8u ng=1
Iibn ibn 0 dc 0 pwl(0 0 60u 0 80u 20n)
Vref0 vref0 0 1.2
Rref vref0 vref 10k
Bfb vfb 0 V=0.4*V(vr)
Ben en_in 0 V=V(vr)
xen vr en_in en 0 tb_drv
Venb enbc 0 dc 0 pwl(0 1 100u 1 101u 0)
Benb enb_in 0 V=V(enbc)*V(vr)
xenb vr enb_in enb 0 tb_drv
xsh vr 0 gg sw 0 vgl_shunt

.control
save v(vr) i(vsense) v(gg) v(sw) v(frz)
tran 1u 2m 0 2u
* values that fail the checks below, kept where a measure fails
let i_na = 1e6
let ia = 1
let ib = 0
let vavg = 0
let gg_v = -1
let sw_v = -1
let frz_v = -1
meas tran ia avg i(vsense) from=1.5m to=1.75m
meas tran ib avg i(vsense) from=1.75m to=2m
meas tran vavg avg v(vr) from=1.5m to=2m
meas tran gg_v avg v(gg) from=1.5m to=2m
meas tran sw_v avg v(sw) from=1.5m to=2m
meas tran frz_v avg v(frz) from=1.5m to=2m
if (abs(ia - ib) < 1e-9) & (abs(vavg - 2.7) < 0.01)
  let i_na = (ia + ib)/2*1e9
end
echo "vrect_v = $&vavg"
echo "gg_v = $&gg_v"
echo "sw_v = $&sw_v"
echo "frz_v = $&frz_v"
echo "iq_na = $&i_na"
.endc
.end
