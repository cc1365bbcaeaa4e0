* Loop-bench wrapper: the top cell's wiring repeated, the loop opened between the amplifier's
* output (X) and the shunt's gate (Y) for a Tian probe, the shunt's drain brought out (SHD).
* The leaves are their extractions; the top's own wiring is these wire loads on its inner nets:
* each net's capacitance in the top's extraction less the leaves', couplings counted as ground
* (signoff run of vistaglimiter_top and signoff extract of the five leaves, 2026-12-22, layout
* of commit bc2a578). Bench only; keep it in step with the top.
.subckt vgl_loopwrap VRECT VSS VREF EN RANGE X Y SHD
xbias VRECT VSS EN ENB IBN vgl_bias
xdiv VRECT VSS RANGE VFB vgl_div
xamp VRECT VSS VREF VFB X IBN ENB FRZ vgl_amp
xguard VRECT VSS VREF VFB Y EN ENB IBN GG SW FRZ vgl_guard
xshunt SHD Y GG SW VSS vgl_shunt
xcw1 VFB VSS cparasitic c=45f
xcw2a X VSS cparasitic c=18.5f
xcw2b Y VSS cparasitic c=18.5f
xcw3 IBN VSS cparasitic c=67f
xcw4 ENB VSS cparasitic c=86f
xcw5 GG VSS cparasitic c=33f
xcw6 SW VSS cparasitic c=29f
xcw7 FRZ VSS cparasitic c=24f
.ends vgl_loopwrap
