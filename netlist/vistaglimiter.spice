* vistaglimiter: reference-referred shunt voltage limiter for the rectified supply of a
* passive UHF RFID tag (IHP SG13G2, sg13_hv devices).
* VLIM = VREF x 25/n: n = 12 (RANGE 0, 2.50 V) or n = 10 (RANGE 1, 3.00 V).
* Ports: VRECT (the limited node and supply), VSS, VREF (1.200 V bandgap, gate load only),
* EN (from the POR, VRECT-referred: 0 = all off), RANGE (static, VRECT-referred).
.include vgl_bias.spice
.include vgl_amp.spice
.include vgl_div.spice
.include vgl_shunt.spice

.subckt vistaglimiter VRECT VSS VREF EN RANGE
* bias: 20 nA reference current, start-up, and the EN decode (ENB to the amplifier)
xbias VRECT VSS EN ENB IBN vgl_bias
* divider: VFB = VRECT x n/25, n chosen by RANGE; flat to high frequency by Cff
xdiv VRECT VSS RANGE VFB vgl_div
* error amplifier: OUT rises when VFB > VREF
xamp VRECT VSS VREF VFB GSH IBN ENB vgl_amp
* shunt NMOS; its source has its own strap to the VSS pin
xshunt VRECT GSH VSS vgl_shunt
* estimated wire loads of the top-level nets (routing between the blocks, about 100 um each)
xcw1 VFB VSS cparasitic c=15f
xcw2 GSH VSS cparasitic c=20f
xcw3 IBN VSS cparasitic c=10f
xcw4 ENB VSS cparasitic c=10f
.ends vistaglimiter
