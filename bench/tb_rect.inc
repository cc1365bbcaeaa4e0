* tb_rect: a tag's storage front (bench-side, not part of the IP). The open-circuit source VOC
* conducts forward only, so the reservoir rides through an ASK pulse. The level of a shunt
* current I is VOC = VLIM + 2 kOhm x (I + VLIM/1.5 MOhm).
.subckt tb_rect VOC VRECT VSS
* forward only: 0.5 (x + sqrt(x^2 + a^2)) / 2 kOhm, x = VOC - VRECT, knee a = 20 mV;
* 5 uA at x = 0, 17 nA back at x = -3 V
brect VOC VRECT I=0.5*(V(VOC,VRECT)+sqrt(V(VOC,VRECT)*V(VOC,VRECT)+4e-4))/2e3
cst VRECT VSS 1n ; the reservoir, as the specification's node
rtag VRECT VSS 1.5meg ; the tag's load: 2 uA at 3 V
.ends tb_rect
