* vgl_amp: stub, to be replaced
.subckt vgl_amp VRECT VSS VREF VFB OUT IBN ENB
R1 VRECT OUT 1e12
.ends vgl_amp
