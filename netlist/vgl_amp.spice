* vgl_amp: the limiter's error amplifier. Two stages, Miller compensated; OUT (the shunt
* gate) RISES when VFB > VREF.
* Ports: VRECT (supply), VSS, VREF (1.200 V bandgap, gate only), VFB (divided VRECT, gate
* only), OUT (to the vgl_shunt gate), IBN (vgl_bias sinks about 20 nA from this wire),
* ENB (VRECT level = disabled).
*
* Nodes: IBN  PMOS bias line (the diode XMD), CS main pair source and n-well,
*        NA   main A-side drain (load diode), N1 stage-1 output = stage-2 gate,
*        NZ   Cc / Rz junction, CSA / S adaptive sense pair source / excess node,
*        CSF / F fast pull-down sense pair source / trip node, NSB, NSA sense diodes,
*        NAD  adaptive PMOS diode.
*
* Input devices: 12 units of one PMOS (w 10 um, l 2 um, 2 fingers, 20 um2; weak inversion at
* nA, W/L 5 so that the adaptive uA still give gm for the slew) in a row with
* a dummy at each end. 4 A units (gate VREF) and 4 B units (gate VFB) are the main pair
* (ABBA / BAAB cross-quad, own n-well at CS). 2 more units (A, B) are the adaptive sense pair
* (own n-well at CSA) and 2 (A, B) the fast pull-down sense pair (own n-well at CSF); each
* sense pair compares its branch currents with an NMOS mirror of set ratio:
*   adaptive onset S: I(A) > I(B) + 1 nA (of 10 nA), VFB about 7 mV above VREF (estimate);
*                     amp_blk reads 30 nA of adaptive current at 7 to 17 mV over 30 seeds
*   pull-down trip F: I(B) > 6 I(A),    VFB about 65 mV below VREF (nUT ln 6)
* At the loop's balance both trip nodes sit within about 0.1 V of VSS (their NMOS mirrors win
* by 1 nA and by 500%), so the NMOS devices they gate carry only leakage: no adaptive current and
* no pull-down current at balance, in any mismatch sample whose sense-to-main offset stays
* under the 7 mV threshold (sigma about 2.5 mV).
.subckt vgl_amp VRECT VSS VREF VFB OUT IBN ENB

* ---- bias line: diode for the 20 nA that vgl_bias sinks from IBN (unit: 5 nA per 1 um of W)
XMD IBN IBN VRECT VRECT sg13_hv_pmos w=4u l=8u ng=1 ; diode, W/L 0.5: 20 nA at VSG ~0.65 V
XMT CS IBN VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1 ; main tail 5 nA: gm1 ~ 70 nS, GBW ~1 kHz with Cc
XMTA CSA IBN VRECT VRECT sg13_hv_pmos w=2u l=8u ng=1 ; adaptive sense tail 10 nA (sets how fast the excess follows)
XMTF CSF IBN VRECT VRECT sg13_hv_pmos w=0.5u l=8u ng=1 ; pull-down sense tail 2.5 nA
XMP2 NP2 IBN VRECT VRECT sg13_hv_pmos w=20u l=8u ng=2 ; stage-2 pull-up 100 nA (20/4 of the diode)
* headroom gate XSW: passes stage 2's pull-up only once VRECT > VREF + ~0.85 V (2.05 V), well
* after the pair's B side has headroom (VRECT ~1.1 V), so OUT cannot rise while stage 1 is still
* without headroom or the bias is starting; a cascode in regulation
XSW OUT VREF NP2 VRECT sg13_hv_pmos w=1u l=2u ng=1 ; W/L 0.5: 100 nA needs VSG ~0.75 V; at VRECT 1.7 V it passes ~0.1 nA

* ---- input row (left to right): DP1 MA1 MB1 MB2 MA2 SA SB | MB3 MA3 MA4 MB4 FB FA DP2
* main pair, one n-well at CS (bulk = source): side 80 um2, pair sigma VT 0.7 mV
* (input offset of the whole amplifier, pair and load, 1.4 mV sigma over 30 fixed seeds)
XMA1 NA VREF CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main A unit 1 (row 1)
XMB1 N1 VFB CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main B unit 1 (row 1)
XMB2 N1 VFB CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main B unit 2 (row 1)
XMA2 NA VREF CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main A unit 2 (row 1)
XMB3 N1 VFB CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main B unit 3 (row 2)
XMA3 NA VREF CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main A unit 3 (row 2)
XMA4 NA VREF CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main A unit 4 (row 2)
XMB4 N1 VFB CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main B unit 4 (row 2)
* adaptive sense pair, n-well at CSA
XSA S VREF CSA CSA sg13_hv_pmos w=10u l=2u ng=2 ; A side: pulls S up
XSB NSB VFB CSA CSA sg13_hv_pmos w=10u l=2u ng=2 ; B side: into diode XNSB
* fast pull-down sense pair, n-well at CSF
XFB F VFB CSF CSF sg13_hv_pmos w=10u l=2u ng=2 ; B side: pulls F up
XFA NSA VREF CSF CSF sg13_hv_pmos w=10u l=2u ng=2 ; A side: into diode XNSA
* dummies at the row ends (off)
XDP1 CS CS CS CS sg13_hv_pmos w=10u l=2u ng=2 ; dummy, left end
XDP2 CS CS CS CS sg13_hv_pmos w=10u l=2u ng=2 ; dummy, right end

* ---- main load: NMOS mirror, WL 80 um2 (sigma VT 0.8 mV each, weak inversion at 2.5 nA),
* W/L 0.8 so that it still sinks the adaptive uA at VGS ~0.85 V
XM3 NA NA VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ; load diode, A side
XM4 N1 NA VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ; load mirror, B side (pulls N1 down when VFB > VREF)

* ---- sense mirrors: ratios set the trip points
XNSB NSB NSB VSS VSS sg13_hv_nmos w=1u l=30u ng=1 ; adaptive sense diode, I(B); WL 30: sigma VT 1.3 mV, lag ~2 us
XNS S NSB VSS VSS sg13_hv_nmos w=1u l=30u ng=1 ; 1 x I(B) into S
* fixed 1 nA sink on S (10% of the sense tail, from the bias line): S takes current only when
* I(A) - I(B) > 1 nA, VFB about 7 mV above VREF, and stays low while the sense pair is starved
* (VRECT too low, bias starting) or its mirror lags
XPL NL IBN VRECT VRECT sg13_hv_pmos w=1u l=40u ng=1 ; 1 nA copy of the bias (W/L 1/40, 1/20 of the diode's 1/2); W 1 um: a 0.4 um device gave 66% more
XNLD NL NL VSS VSS sg13_hv_nmos w=1u l=20u ng=1 ; diode of the 1 nA sink
XNL S NL VSS VSS sg13_hv_nmos w=1u l=20u ng=1 ; 1 nA sink on S
XNSA NSA NSA VSS VSS sg13_hv_nmos w=1u l=4u ng=1 ; pull-down sense diode, I(A); small gate: the mirror follows I(A) within a few us
XNF F NSA VSS VSS sg13_hv_nmos w=6u l=4u ng=1 ; 6 x I(A) into F (the 65 mV threshold leaves room for its mismatch)

* ---- one-sided adaptive current, proportional to the sense pair's excess: the diode XNSD
* takes I(A) - I(B) - 1 nA from node S once that is positive (VFB about 7 mV above VREF at
* tt), and XNAD mirrors it about 640 x into the PMOS diode XPAD (amp_blk at tt: 0.23 uA at
* 15 mV beyond balance; OUT slews 40 V/ms for a 40 mV step); copies: main tail x1, stage-2
* pull-up x1.5. At balance the excess is negative, S sits near 0.05 V and XNAD carries
* leakage only (at most 0.004 nA over 30 seeds). A proportional (not tripped) current gives
* a smooth hand-over to the small-signal loop: the tripped, regenerative first cut drove the
* whole loop into a relaxation oscillation (doc/design-notes.md).
XNSD S S VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1 ; excess-current diode at S, W/L 1/16
XNAD NAD S VSS VSS sg13_hv_nmos w=40u l=1u ng=4 ; mirror of XNSD, W/L 40: about 640 x (160 x gave only 12 V/ms for a 40 mV step)
XPAD NAD NAD VRECT VRECT sg13_hv_pmos w=10u l=1u ng=2 ; adaptive diode; short L: the copies need little headroom
XPAT CS NAD VRECT VRECT sg13_hv_pmos w=10u l=1u ng=2 ; adaptive main tail, 1 x: less than the pull-up (1.5 x), so N1 stays up and M2 takes the difference (4 x crashed N1 and pulled NZ below VSS)
XPAO OUT NAD VRECT VRECT sg13_hv_pmos w=15u l=1u ng=3 ; adaptive pull-up, 1.5 x: Miller current plus gate charge

* ---- stage 2: NMOS common source, Miller Cc with nulling Rz
XM2 OUT N1 VSS VSS sg13_hv_nmos w=40u l=1u ng=4 ; 100 nA in weak inversion: gm2 ~3 uS, VGS 0.47 V
XRZ OUT NZ VSS rhigh w=0.5u l=165u b=0 ; nulling resistor ~500 kOhm, about 1.5 / gm2: its LHP zero (~90 kHz) cancels the load-mirror doublet (~15/30 kHz) and stage 2 pole; amp phase within 6 deg of -90 up to 80 kHz; rhigh, so Rz gm2 tracks RB
XCC NZ N1 cap_cmim w=88u l=88u ; Cc 11.6 pF: GBW = gm1 / (2 pi Cc) about 0.95 kHz at tt (geometric centre of 0.6 to 1.5 kHz)

* ---- stage-1 clamp: diode from N1 to OUT. With OUT low, N1 is held at VGS2 + ~0.15 V
* (5 nA in a device ~1/1400 of XM2's W/L). Off whenever OUT is above N1 (in regulation), so it
* does not load N1 at balance (a diode to VSS 0.2 V above VGS2 cut the DC gain to 81 dB).
XMCL N1 N1 OUT VSS sg13_hv_nmos w=0.5u l=18u ng=1 ; clamp diode: 6.7 nA at 0.62 V vs VGS2 0.47 V

* ---- fast pull-down, only with VFB well below VREF (F high): pulls OUT to VSS and holds N1
* up (so Cc does not drag N1 below its working level). F keeps its charge when VRECT
* collapses, so XFD keeps pulling while the supply is gone.
XFD OUT F VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; 0.1 mA class pull-down at VGS > 1.2 V
XFN VRECT F N1 VSS sg13_hv_nmos w=0.5u l=1u ng=1 ; follower: N1 >= F - VT while F high (M2 helps pull down)

* ---- disable: ENB high clamps OUT to VSS and holds the adaptive current off
XEN1 OUT ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; OUT clamp when disabled
XEN2 S ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; adaptive off when disabled

* ---- estimated wire loads
xcw1 N1 VSS cparasitic c=10f
xcw2 OUT VSS cparasitic c=15f
xcw3 CS VSS cparasitic c=10f
xcw4 S VSS cparasitic c=2f
xcw5 F VSS cparasitic c=2f
xcw6 IBN VSS cparasitic c=10f
xcw7 NAD VSS cparasitic c=5f
xcw8 NA VSS cparasitic c=3f
xcw9 CSA VSS cparasitic c=3f
xcw10 CSF VSS cparasitic c=3f
xcw11 NP2 VSS cparasitic c=5f
.ends vgl_amp
