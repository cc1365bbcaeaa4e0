* vgl_shunt: stub
.subckt vgl_shunt VRECT GSH VSS
XM1 VRECT GSH VSS VSS sg13_hv_nmos w=100u l=0.5u ng=20
.ends vgl_shunt
