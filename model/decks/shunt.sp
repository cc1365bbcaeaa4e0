shunt: the shunt's drain current over its gate and drain voltages, for the model's table
* The main shunt (GSH, source switch on) and, in a second copy, the guard's section alone (GG,
* GSH at 0 V): the model takes the guard section's current as a share of the main table's.
Vd d 0 dc 0
Vg g 0 dc 0
xshunt d g 0 d 0 vgl_shunt
Vdg d dg dc 0
xsection dg 0 g dg 0 vgl_shunt

.control
set wr_singlescale
set wr_vecnames
save v(d) i(vd) i(vdg)
dc vg 0 3.6 0.025 vd 0 3.6 0.1
let id = -i(vd) - i(vdg)
let idg = i(vdg)
wrdata shunt.dat v(d) id idg
echo "shunt_done = 1"
.endc
.end
