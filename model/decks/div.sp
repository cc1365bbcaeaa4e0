div: the divider's ratio and resistance for the model, VRECT swept, RANGE from the tag's driver
* The ratio is read at vnom; the resistance from the current at vnom.
Vsup vrect 0 dc 0
Brg rg_in 0 V={range}*V(vrect)
xrg vrect rg_in rng 0 tb_drv
xdiv vrect 0 rng vfb vgl_div
* the amplifier's input: a gate, so no DC load

.control
set wr_singlescale
set wr_vecnames
save v(vrect) v(vfb) i(vsup)
dc vsup 1.5 3.6 0.05
let idiv = -i(vsup)
wrdata div.dat v(vfb) idiv
echo "div_done = 1"
.endc
.end
