* vgl_shunt: the shunt NMOS that draws the limiting current from VRECT.
* Ports: VRECT (drain, the limited node), GSH (gate, from the amplifier's second stage),
* VSS (source and body; in the layout its own wide strap to the VSS pin, Kelvin).
*
* Sizing (tt 27 C, VDS 3.0 V, from bench/shunt_blk.sp and hand sweeps):
*   W 120 um total, L 0.5 um, in strong inversion at 5 mA: VGS about 1.15 V, gm about 17 mS.
*   A wide weak-inversion shunt is ruled out (review R2): its Cgd is multiplied by
*   1 + gm |Znode| (|Znode| = 0.94 kOhm at 150 kHz). Here Cgs + Cgd (1 + gm |Znode|) is
*   well under the 2.5 pF budget, and VGS at 5 mA stays far below the amplifier's
*   1.9 V swing at ss 0 C. Off leakage at VGS = 0, VDS 3.3 V, ff 70 C is well under 0.3 uA.
*   W = 100 um would give about 1.2 V and 15 mS; 150 um about 1.09 V and 19.5 mS: 120 um keeps
*   the crossover near the architecture's 20 kHz at 5 mA while keeping the gate load small.
* Layout: four identical 6-finger devices (5 um fingers) side by side in one guard ring;
* drain and source on stacked wide metal (TopMetal1 over Metal5/4).
.subckt vgl_shunt VRECT GSH VSS
* four 30 um / 0.5 um devices, 6 fingers of 5 um each: 120 um in all (see above)
XM1 VRECT GSH VSS VSS sg13_hv_nmos w=30u l=0.5u ng=6
XM2 VRECT GSH VSS VSS sg13_hv_nmos w=30u l=0.5u ng=6
XM3 VRECT GSH VSS VSS sg13_hv_nmos w=30u l=0.5u ng=6
XM4 VRECT GSH VSS VSS sg13_hv_nmos w=30u l=0.5u ng=6
.ends vgl_shunt
