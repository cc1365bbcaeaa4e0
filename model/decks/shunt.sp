shunt: the shunt's drain current over its gate and drain voltages, for the model's table
Vd d 0 dc 0
Vg g 0 dc 0
xshunt d g 0 d 0 vgl_shunt

.control
set wr_singlescale
set wr_vecnames
save v(d) i(vd)
dc vg 0 3.6 0.025 vd 0 3.6 0.1
let id = -i(vd)
wrdata shunt.dat v(d) id
echo "shunt_done = 1"
.endc
.end
