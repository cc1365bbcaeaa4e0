* vgl_shunt: the shunt NMOS that draws the limiting current from VRECT, the guard's section of
* it, and the source switch through which the guard cuts the main shunt in a field gap.
* Ports: VRECT (drain, the limited node), GSH (gate, from the amplifier's second stage), GG (the
* guard section's gate, from vgl_guard), SW (the switch's gate: high = on), VSS (body, the
* switch's and the guard section's sources; in the layout its own wide strap to the VSS pin).
*
* Sizing (tt 27 C, VDS 3.0 V, from bench/shunt_blk.sp and hand sweeps):
*   W 120 um total, L 0.5 um, in strong inversion at 5 mA: VGS about 1.15 V, gm about 17 mS.
*   A wide weak-inversion shunt is ruled out (review R2): its Cgd is multiplied by
*   1 + gm |Znode| (|Znode| = 0.94 kOhm at 150 kHz). Here Cgs + Cgd (1 + gm |Znode|) is
*   well under the 2.5 pF budget, and VGS at 5 mA stays far below the amplifier's
*   1.9 V swing at ss 0 C. Off leakage at VGS = 0, VDS 3.3 V, ff 70 C is well under 0.3 uA.
*   W = 100 um would give about 1.2 V and 15 mS; 150 um about 1.09 V and 19.5 mS: 120 um keeps
*   the crossover near the architecture's 20 kHz at 5 mA while keeping the gate load small.
* Layout: the four main devices and the two guard-section devices (6 fingers of 5 um) in one row,
* the four switches in a second row under the main devices, one ptap guard ring; drain, SS and
* VSS on stacked wide metal (TopMetal1 over Metal5/4).
.subckt vgl_shunt VRECT GSH GG SW VSS
* four 30 um / 0.5 um devices, 6 fingers of 5 um each: 120 um in all (see above)
XM1 VRECT GSH SS VSS sg13_hv_nmos w=30u l=0.5u ng=6
XM2 VRECT GSH SS VSS sg13_hv_nmos w=30u l=0.5u ng=6
XM3 VRECT GSH SS VSS sg13_hv_nmos w=30u l=0.5u ng=6
XM4 VRECT GSH SS VSS sg13_hv_nmos w=30u l=0.5u ng=6
* source switch, gate at VRECT when on: about 10 Ohm, 50 mV at 5 mA, inside the loop; off, the
* main shunt's source rises and its current stops within ns while GSH keeps its level
XS1 SS SW VSS VSS sg13_hv_nmos w=30u l=0.45u ng=6
XS2 SS SW VSS VSS sg13_hv_nmos w=30u l=0.45u ng=6
XS3 SS SW VSS VSS sg13_hv_nmos w=30u l=0.45u ng=6
XS4 SS SW VSS VSS sg13_hv_nmos w=30u l=0.45u ng=6
* guard section, source on VSS (not switched, so it guards while the main shunt is cut): 60 um
* carries 5 mA below GG = VRECT - 0.8 V at ss 0 C; 30 um ran out of headroom there
XG1 VRECT GG VSS VSS sg13_hv_nmos w=30u l=0.5u ng=6
XG2 VRECT GG VSS VSS sg13_hv_nmos w=30u l=0.5u ng=6
.ends vgl_shunt
