* vgl_bias: stub, to be replaced
.subckt vgl_bias VRECT VSS EN ENB IBN
R1 VRECT ENB 1e12
.ends vgl_bias
