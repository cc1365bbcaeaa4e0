* vgl_bias: self-biased weak-inversion beta-multiplier current reference, its start-up injector
* and the EN decode. IHP SG13G2, sg13_hv devices and rhigh only.
*
*   IB = n UT ln(K) / RB,  K = 8 (eight unit NMOS against one), RB = 6 rhigh units in series.
*   At tt 27 C: n UT ln 8 = 69 mV across RB = 3.6 MOhm, IB = 19 nA; the core draws 2 IB.
*   IBN is a current SINK of IB (an NMOS mirror drain) into the amplifier's PMOS diode.
*
* Probe node: NRB, the top of RB. V(NRB) = IB x RB, proportional to the core current (benches
* read it as v(x<instance>.nrb)).
*
* Start-up: node X (held on cx) is 0 at power-up and is reset to 0 while EN is low. With X low,
* the injector xmi (through the EN switch xmen) pushes current into the NMOS diode NG, which
* starts the core and, through the output mirror xmn3, also pulls the IBN line (the amplifier's
* PMOS gate line). Once the core conducts, xmpd (a PMOS copy of IB) charges X to VRECT and xmi
* has VSG = 0: off, leakage only. X carries no static current.
*
* EN low: NG clamped to VSS, PG clamped to VRECT, X reset, injector switch open: core,
* injector and IBN all off. EN is a VRECT-referred CMOS level.
* ENB (output, VRECT level = amplifier disabled) = NOT(EN AND RDY). RDY is a bias-ready flag:
* a small PMOS copy of IB charges cr, so RDY rises some 10 to 25 us after the core conducts
* and the amplifier is released only once the injector's pull on its gate line is over. (With
* ENB = NOT EN alone, the 1.2 to 1.5 uA IBN pulse at EN's rising edge at VRECT = 3.0 V drove
* vgl_amp's OUT to 0.8 to 1.1 V.) Inside the block the clamps use ENBI = NOT EN.
.subckt vgl_bias VRECT VSS EN ENB IBN

* --- EN decode. L = 1 um throughout: off leakage a few pA, still sharp edges into tens of fF.
* ENBI = NOT EN, for this block's own clamps.
xmeip ENBI EN VRECT VRECT sg13_hv_pmos w=1u l=1u
xmein ENBI EN VSS VSS sg13_hv_nmos w=0.5u l=1u
* ENB = NAND(EN, RDY), to the amplifier (its OUT clamp and adaptive-off). PMOS 1u, NMOS
* stack 0.5u each: pulls the amplifier's clamp gates (about 20 fF) in well under 1 us.
xnp1 ENB EN VRECT VRECT sg13_hv_pmos w=1u l=1u
xnp2 ENB RDY VRECT VRECT sg13_hv_pmos w=1u l=1u
xnn1 ENB EN NNS VSS sg13_hv_nmos w=0.5u l=1u
xnn2 NNS RDY VSS VSS sg13_hv_nmos w=0.5u l=1u
* RDY: xmpr, a PMOS on PG of a quarter of the core's W/L (0.5u/10u, about IB/4), charges cr
* (8x8 um MIM, 96 fF): the NAND trips 8 to 26 us after VRECT crosses 1.5 V or EN rises
* (startup bench). It carries no current once RDY is at VRECT. xmrr resets RDY while EN is low.
xmpr RDY PG VRECT VRECT sg13_hv_pmos w=0.5u l=10u
xcr RDY VSS cap_cmim w=8u l=8u
xmrr RDY ENBI VSS VSS sg13_hv_nmos w=0.5u l=2u

* --- Core NMOS: unit 3u/24u. W/L = 1/8 puts 19 nA in weak inversion; L = 24 um keeps the
* drain-induced shift small, so IB at VRECT = 1.5 V is within 1.5% of its 3.0 V value.
* xmn1: the diode (one unit). xmn2a..h: K = 8 units, sources on RB. Each unit its own instance.
xmn1 NG NG VSS VSS sg13_hv_nmos w=3u l=24u
xmn2a PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2b PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2c PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2d PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2e PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2f PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2g PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2h PG NG NRB VSS sg13_hv_nmos w=3u l=24u

* --- Core PMOS 1:1 mirror on top. 4u/20u: weak inversion at 19 nA, VSG about 0.70 V, so
* VSG + VDS(xmn2) + V(NRB) fits VRECT = 1.5 V with xmn2 at VDS = 0.73 V. Area 80 um2 each for
* matching: with 2u/10u the IBN sigma over 20 mismatch seeds was 5.1%, with 4u/20u 3.9% (the
* rest is the NMOS pairs); the larger PG node costs 7 us of start-up at ss 0 C (33 us).
* Length does not set the supply dependence (the NMOS drains do).
xmp1 PG PG VRECT VRECT sg13_hv_pmos w=4u l=20u
xmp2 NG PG VRECT VRECT sg13_hv_pmos w=4u l=20u

* --- RB: 6 identical rhigh units, w = 0.5 um, l = 187 um (about 600 kOhm each, 3.6 MOhm in
* all), bodies to VSS. Length set for IB = 19 nA at tt 27 C, which centres the spread of the
* corners (ss 0 C at 1.5 V to ff 70 C at 3.0 V, 2.77:1, rhigh +/-25% at wcs/bcs) inside
* 12 to 35 nA.
xrb1 NRB RB1 VSS rhigh w=0.5u l=187u b=0
xrb2 RB1 RB2 VSS rhigh w=0.5u l=187u b=0
xrb3 RB2 RB3 VSS rhigh w=0.5u l=187u b=0
xrb4 RB3 RB4 VSS rhigh w=0.5u l=187u b=0
xrb5 RB4 RB5 VSS rhigh w=0.5u l=187u b=0
xrb6 RB5 VSS VSS rhigh w=0.5u l=187u b=0

* --- Output: IBN = IB, one NMOS unit identical to the diode xmn1 (same 3u/24u: equal L keeps
* the 1:1 ratio across corners; its drain sits at VRECT - VSG of the amplifier's diode,
* 0.75 to 2.3 V, where L = 24 um holds the current).
xmn3 IBN NG VSS VSS sg13_hv_nmos w=3u l=24u

* --- Start-up injector.
* xmpd: PMOS on PG (2u/10u, the core's W/L on a quarter of the area, so it carries about IB
* once the core runs) that charges X to VRECT; with the core off it carries only leakage
* (pA), far too little to charge cx.
xmpd X PG VRECT VRECT sg13_hv_pmos w=2u l=10u
* cx: 8x8 um MIM, 96 fF, holds X low at power-up against the coupling of xmi's gate and
* xmpd's drain junction to VRECT (a few fF) even for a 1 us ramp.
xcx X VSS cap_cmim w=8u l=8u
* xmen: EN switch in the injector's supply (ENBI low = on); open while EN is low, when X is reset.
xmen SI ENBI VRECT VRECT sg13_hv_pmos w=0.5u l=1u
* xmi: the injector. 0.5u/20u: with X low it pushes about 0.1 uA into NG at VRECT = 1.5 V
* (about 1 uA at 3.0 V, for the EN edge), which starts the core and pulls the IBN line within
* a few us; IBN peaks near 5 IB at 1.5 V. L = 2 um put 6 uA peaks on the amplifier's gate line;
* L = 40 um took 39 us to settle at ss 0 C. With X at VRECT its VSG is 0 (pA).
xmi NG X SI VRECT sg13_hv_pmos w=0.5u l=20u
* xmrst: resets X to 0 while EN is low, so the injector acts again when EN rises. L = 2 um:
* its off leakage (pA) is far below the IB that xmpd holds X up with.
xmrst X ENBI VSS VSS sg13_hv_nmos w=0.5u l=2u

* --- Disable clamps (EN low): NG to VSS (core NMOS and IBN off), PG to VRECT (PMOS off).
* Minimum-ish width, L = 2 um: off leakage in pA against the 19 nA nodes while enabled.
xmcn NG ENBI VSS VSS sg13_hv_nmos w=0.5u l=2u
xmcp PG EN VRECT VRECT sg13_hv_pmos w=0.5u l=2u

* --- Estimated wire loads (block-internal routing).
xcw1 NG VSS cparasitic c=15f
xcw2 PG VSS cparasitic c=10f
xcw3 NRB VSS cparasitic c=20f
xcw4 X VSS cparasitic c=5f
xcw5 IBN VSS cparasitic c=5f
xcw6 ENB VSS cparasitic c=5f
xcw7 SI VSS cparasitic c=2f
xcw8 ENBI VSS cparasitic c=5f
xcw9 RDY VSS cparasitic c=3f
.ends vgl_bias
