* vistaglimiter: shunt limiter, VLIM = VREF x 25/n, n = 12 (RANGE 0, 2.50 V) or 10 (RANGE 1, 3.00 V)
.include vgl_bias.spice
.include vgl_amp.spice
.include vgl_div.spice
.include vgl_shunt.spice
.include vgl_guard.spice

.subckt vistaglimiter VRECT VSS VREF EN RANGE
xbias VRECT VSS EN ENB IBN vgl_bias ; 20 nA reference, start-up, EN decode
xdiv VRECT VSS RANGE VFB vgl_div ; VFB = VRECT x n/25
xamp VRECT VSS VREF VFB GSH IBN ENB FRZ vgl_amp ; OUT rises when VFB > VREF
xguard VRECT VSS VREF VFB GSH EN ENB IBN GG SW FRZ vgl_guard ; fast events: GG up, SW cut, FRZ hold
xshunt VRECT GSH GG SW VSS vgl_shunt ; its VSS strap is the VSS pin
.ends vistaglimiter
