* vgl_div: VFB = VRECT x n/25, n = 12 (RANGE 0, 2.50 V) or 10 (RANGE 1, 3.00 V)
.subckt vgl_div VRECT VSS RANGE VFB
* string: 25 identical rhigh units, t0 = VSS .. t25 = VRECT, bodies to VSS, all one orientation
* unit: w 0.7 um, 4 segments of 67.705 um (b 3), leff 273.5 um = 441 squares, about 600 kOhm;
* 15 MOhm in all: 180 nA at 2.70 V. Width set by matching: 0.5 um gave a ratio sigma of 0.166%
* at n = 10 (30 seeds), 0.7 um gives 0.112% (budget 0.12%); 1.0 um spoils the AC flatness
XR1 t1 VSS VSS rhigh w=0.7u l=67.705u b=3 ; unit 1, bottom
XR2 t2 t1 VSS rhigh w=0.7u l=67.705u b=3
XR3 t3 t2 VSS rhigh w=0.7u l=67.705u b=3
XR4 t4 t3 VSS rhigh w=0.7u l=67.705u b=3
XR5 t5 t4 VSS rhigh w=0.7u l=67.705u b=3
XR6 t6 t5 VSS rhigh w=0.7u l=67.705u b=3
XR7 t7 t6 VSS rhigh w=0.7u l=67.705u b=3
XR8 t8 t7 VSS rhigh w=0.7u l=67.705u b=3
XR9 t9 t8 VSS rhigh w=0.7u l=67.705u b=3
XR10 t10 t9 VSS rhigh w=0.7u l=67.705u b=3 ; unit 10: tap of RANGE 1
XR11 t11 t10 VSS rhigh w=0.7u l=67.705u b=3
XR12 t12 t11 VSS rhigh w=0.7u l=67.705u b=3 ; unit 12: tap of RANGE 0
XR13 t13 t12 VSS rhigh w=0.7u l=67.705u b=3
XR14 t14 t13 VSS rhigh w=0.7u l=67.705u b=3
XR15 t15 t14 VSS rhigh w=0.7u l=67.705u b=3
XR16 t16 t15 VSS rhigh w=0.7u l=67.705u b=3
XR17 t17 t16 VSS rhigh w=0.7u l=67.705u b=3
XR18 t18 t17 VSS rhigh w=0.7u l=67.705u b=3
XR19 t19 t18 VSS rhigh w=0.7u l=67.705u b=3
XR20 t20 t19 VSS rhigh w=0.7u l=67.705u b=3
XR21 t21 t20 VSS rhigh w=0.7u l=67.705u b=3
XR22 t22 t21 VSS rhigh w=0.7u l=67.705u b=3
XR23 t23 t22 VSS rhigh w=0.7u l=67.705u b=3
XR24 t24 t23 VSS rhigh w=0.7u l=67.705u b=3
XR25 VRECT t24 VSS rhigh w=0.7u l=67.705u b=3 ; unit 25, top
* dummies, two at each end of the row, shorted to VSS, same size and orientation
XRD1 VSS VSS VSS rhigh w=0.7u l=67.705u b=3
XRD2 VSS VSS VSS rhigh w=0.7u l=67.705u b=3
XRD3 VSS VSS VSS rhigh w=0.7u l=67.705u b=3
XRD4 VSS VSS VSS rhigh w=0.7u l=67.705u b=3
* RANGE decode (static, full swing, so no crossover current): RB = not RANGE, RBF = RANGE
XMIP1 RB RANGE VRECT VRECT sg13_hv_pmos w=0.5u l=1u ; minimum area: drives four switch gates
XMIN1 RB RANGE VSS VSS sg13_hv_nmos w=0.5u l=1u
XMIP2 RBF RB VRECT VRECT sg13_hv_pmos w=0.5u l=1u
XMIN2 RBF RB VSS VSS sg13_hv_nmos w=0.5u l=1u
* transmission gates: the NMOS passes the tap while VRECT is low, the PMOS once it exceeds |VTP|;
* no DC current, so Ron (tens of kOhm) adds no error; 1u/1u: off leakage in pA at 70 C
XMN12 t12 RB VFB VSS sg13_hv_nmos w=1u l=1u ; tap 12, on at RANGE 0
XMP12 t12 RBF VFB VRECT sg13_hv_pmos w=1u l=1u
XMN10 t10 RBF VFB VSS sg13_hv_nmos w=1u l=1u ; tap 10, on at RANGE 1
XMP10 t10 RB VFB VRECT sg13_hv_pmos w=1u l=1u
* speed-up (review R3): Cff and a fixed cap keep |VFB/VRECT| within 0.87 to 1.16 of the DC
* ratio in both ranges with the amplifier's gate (about 0.3 pF drawn) and the string's own
* capacitance; 2.0 pF against 2.0 pF fell to 0.845 at RANGE 0, ff, once the string was widened
XCFF VRECT VFB cap_cmim w=40.8u l=40.8u ; Cff 2.5 pF
XCFB VFB VSS cap_cmim w=42.6u l=42.6u ; fixed 2.7 pF, centres the two ranges with the real amplifier on VFB
.ends vgl_div
