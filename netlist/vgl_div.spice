* vgl_div: stub, to be replaced
.subckt vgl_div VRECT VSS RANGE VFB
R1 VRECT VFB 1e12
.ends vgl_div
