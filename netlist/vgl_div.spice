* vgl_div: VRECT divider for the limiter's feedback, VFB = VRECT x n/25.
* Ports: VRECT (top of the string, supply of the RANGE inverters), VSS, RANGE (static,
* VRECT-referred CMOS level: 0 selects n = 12, VLIM 2.50 V; 1 selects n = 10, VLIM 3.00 V),
* VFB (to the amplifier's input gate only: no DC current is drawn from it).
*
* String: 25 identical rhigh units, w 0.7 um, l 273.5 um (441 squares on the 0.62 um
* effective width), about 600 kOhm each, 15.0 MOhm in all: 180 nA at 2.70 V. The width is
* set by matching, not by resistance: the kit's rhigh mismatch is about 0.52% (1 sigma) for a
* 0.5 um x 185 um unit, which gave a ratio sigma of 0.166% at n = 10 in the 30 fixed-seed
* samples, over the 0.12% budget; 0.7 um x 273.5 um (twice the area, same squares) gives
* 0.112% at n = 10 and 0.090% at n = 12 on the same seeds (0.102% over 100 strings in an ngspice run outside the registered benches).
* Wider still (1.0 um) reaches 0.076% but its own capacitance spoils the AC flatness.
* Each unit is its own instance (mismatch), same size and orientation (terminal 1 up, towards VRECT), body bn
* to VSS. Unit k runs from node t<k> down to t<k-1>; t0 = VSS, t25 = VRECT.
* Taps: t12 (RANGE 0) and t10 (RANGE 1) reach VFB through transmission gates.
* Dummies: two shorted units at each end of the row (all terminals to VSS), same size, so the
* layout can interdigitate and match the 25 units.
.subckt vgl_div VRECT VSS RANGE VFB
XR1 t1 VSS VSS rhigh w=0.7u l=273.5u b=0 ; unit 1 (bottom): 441 sq, see header
XR2 t2 t1 VSS rhigh w=0.7u l=273.5u b=0 ; unit 2: 441 sq, see header
XR3 t3 t2 VSS rhigh w=0.7u l=273.5u b=0 ; unit 3: 441 sq, see header
XR4 t4 t3 VSS rhigh w=0.7u l=273.5u b=0 ; unit 4: 441 sq, see header
XR5 t5 t4 VSS rhigh w=0.7u l=273.5u b=0 ; unit 5: 441 sq, see header
XR6 t6 t5 VSS rhigh w=0.7u l=273.5u b=0 ; unit 6: 441 sq, see header
XR7 t7 t6 VSS rhigh w=0.7u l=273.5u b=0 ; unit 7: 441 sq, see header
XR8 t8 t7 VSS rhigh w=0.7u l=273.5u b=0 ; unit 8: 441 sq, see header
XR9 t9 t8 VSS rhigh w=0.7u l=273.5u b=0 ; unit 9: 441 sq, see header
XR10 t10 t9 VSS rhigh w=0.7u l=273.5u b=0 ; unit 10: 441 sq, see header
XR11 t11 t10 VSS rhigh w=0.7u l=273.5u b=0 ; unit 11: 441 sq, see header
XR12 t12 t11 VSS rhigh w=0.7u l=273.5u b=0 ; unit 12: 441 sq, see header
XR13 t13 t12 VSS rhigh w=0.7u l=273.5u b=0 ; unit 13: 441 sq, see header
XR14 t14 t13 VSS rhigh w=0.7u l=273.5u b=0 ; unit 14: 441 sq, see header
XR15 t15 t14 VSS rhigh w=0.7u l=273.5u b=0 ; unit 15: 441 sq, see header
XR16 t16 t15 VSS rhigh w=0.7u l=273.5u b=0 ; unit 16: 441 sq, see header
XR17 t17 t16 VSS rhigh w=0.7u l=273.5u b=0 ; unit 17: 441 sq, see header
XR18 t18 t17 VSS rhigh w=0.7u l=273.5u b=0 ; unit 18: 441 sq, see header
XR19 t19 t18 VSS rhigh w=0.7u l=273.5u b=0 ; unit 19: 441 sq, see header
XR20 t20 t19 VSS rhigh w=0.7u l=273.5u b=0 ; unit 20: 441 sq, see header
XR21 t21 t20 VSS rhigh w=0.7u l=273.5u b=0 ; unit 21: 441 sq, see header
XR22 t22 t21 VSS rhigh w=0.7u l=273.5u b=0 ; unit 22: 441 sq, see header
XR23 t23 t22 VSS rhigh w=0.7u l=273.5u b=0 ; unit 23: 441 sq, see header
XR24 t24 t23 VSS rhigh w=0.7u l=273.5u b=0 ; unit 24: 441 sq, see header
XR25 VRECT t24 VSS rhigh w=0.7u l=273.5u b=0 ; unit 25 (top): 441 sq, see header
* shorted dummies, two each end, same size and orientation as the units
XRD1 VSS VSS VSS rhigh w=0.7u l=273.5u b=0
XRD2 VSS VSS VSS rhigh w=0.7u l=273.5u b=0
XRD3 VSS VSS VSS rhigh w=0.7u l=273.5u b=0
XRD4 VSS VSS VSS rhigh w=0.7u l=273.5u b=0
*
* RANGE decode: two inverters (RANGE is static and full-swing, so no crowbar current);
* minimum-area long devices: the inverters only drive four switch gates.
* RB = not RANGE, RBF = RANGE buffered
XMIP1 RB  RANGE VRECT VRECT sg13_hv_pmos w=0.5u l=1u ; inverter 1 pull-up
XMIN1 RB  RANGE VSS   VSS   sg13_hv_nmos w=0.5u l=1u ; inverter 1 pull-down
XMIP2 RBF RB    VRECT VRECT sg13_hv_pmos w=0.5u l=1u ; inverter 2 pull-up
XMIN2 RBF RB    VSS   VSS   sg13_hv_nmos w=0.5u l=1u ; inverter 2 pull-down
*
* Transmission gates, NMOS and PMOS in parallel so that VFB is driven at any VRECT (the NMOS
* passes the low taps while VRECT is low, the PMOS once the tap exceeds |VTP|). They carry no
* DC current, so Ron (tens of kOhm, estimated) adds no error against the 3.6 MOhm Thevenin
* resistance; w 1 um / l 1 um keeps Ron small next to the string and the off-state leakage
* (channel plus junctions on VFB) in the pA range at 70 C.
* tap 12 (RANGE = 0): on when RB high
XMN12 t12 RB  VFB VSS   sg13_hv_nmos w=1u l=1u ; tap-12 switch, NMOS half
XMP12 t12 RBF VFB VRECT sg13_hv_pmos w=1u l=1u ; tap-12 switch, PMOS half
* tap 10 (RANGE = 1): on when RBF high
XMN10 t10 RBF VFB VSS   sg13_hv_nmos w=1u l=1u ; tap-10 switch, NMOS half
XMP10 t10 RB  VFB VRECT sg13_hv_pmos w=1u l=1u ; tap-10 switch, PMOS half
*
* Speed-up capacitors (review R3): Cff from VRECT to VFB and a fixed cap from VFB to VSS,
* cap_cmim (1.5 fF/um2): Cff 40.8 x 40.8 um (2.5 pF), fixed 40 x 40 um (2.4 pF). With the
* amplifier's gate (about 0.5 pF), the switches, the string's own distributed capacitance
* (which loads the tap at tens of kHz, more at tap 12) and wiring, |VFB/VRECT| over the DC
* ratio stays within the 0.87 to 1.16 budget in both ranges: 0.89 at RANGE 0 and 1.13 at
* RANGE 1 at tt, 0.88 to 1.14 over the corners. 2.0 pF against 2.0 pF was not enough once the
* string was widened for matching (0.845 at RANGE 0, ff); the larger pair dilutes the
* parasitics. The amplifier's gate should stay within about 0.4 to 0.7 pF for this sizing.
* The divider's corner at 1/(2 pi 3.6 MOhm 5.5 pF) is about 8 kHz.
XCFF VRECT VFB cap_cmim w=40.8u l=40.8u ; Cff, 2.5 pF
XCFB VFB   VSS cap_cmim w=40u l=40u ; fixed VFB cap, 2.4 pF (centres the two ranges)
*
* estimated wire loads: the string runs along a row of 29 units; each tap
* wire is about 30 um; VFB joins two switches and both MIM plates (about 80 um)
xcw1 VFB   VSS cparasitic c=15f
xcw2 t12   VSS cparasitic c=5f
xcw3 t10   VSS cparasitic c=5f
xcw4 RB    VSS cparasitic c=5f
xcw5 RBF   VSS cparasitic c=5f
xcw6 VRECT VSS cparasitic c=10f
.ends vgl_div
