* Loop-bench wrapper: the top cell's wiring repeated, the loop opened between the amplifier's
* output (X) and the shunt's gate (Y) for a Tian probe, the shunt's drain brought out (SHD).
* The leaves are their extractions; the top's own wiring is these four wire loads: each net's
* capacitance in the top's extraction less the leaves' (signoff run of vistaglimiter_top and
* signoff extract of the leaves, 2026-12-22). Bench only; keep it in step with the top.
.subckt vgl_loopwrap VRECT VSS VREF EN RANGE X Y SHD
xbias VRECT VSS EN ENB IBN vgl_bias
xdiv VRECT VSS RANGE VFB vgl_div
xamp VRECT VSS VREF VFB X IBN ENB FRZ vgl_amp
xguard VRECT VSS VREF VFB EN ENB IBN GG SW FRZ vgl_guard
xshunt SHD Y GG SW VSS vgl_shunt
xcw1 VFB VSS cparasitic c=18f
xcw2a X VSS cparasitic c=10f
xcw2b Y VSS cparasitic c=10f
xcw3 IBN VSS cparasitic c=41f
xcw4 ENB VSS cparasitic c=46f
.ends vgl_loopwrap
