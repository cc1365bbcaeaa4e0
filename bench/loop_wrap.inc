* Loop-bench wrapper: the top cell's wiring (netlist/vistaglimiter.spice) repeated, with the
* loop opened between the amplifier's output (X) and the shunt's gate (Y) for a Tian probe in
* the deck, and the shunt's drain brought out (SHD) so that the deck reads the shunt current.
* Bench only; keep it in step with netlist/vistaglimiter.spice.
.subckt vgl_loopwrap VRECT VSS VREF EN RANGE X Y SHD
xbias VRECT VSS EN ENB IBN vgl_bias
xdiv VRECT VSS RANGE VFB vgl_div
xamp VRECT VSS VREF VFB X IBN ENB vgl_amp
xshunt SHD Y VSS vgl_shunt
xcw1 VFB VSS cparasitic c=15f
xcw2a X VSS cparasitic c=10f
xcw2b Y VSS cparasitic c=10f
xcw3 IBN VSS cparasitic c=10f
xcw4 ENB VSS cparasitic c=10f
.ends vgl_loopwrap
