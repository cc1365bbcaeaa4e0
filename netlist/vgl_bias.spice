* vgl_bias: weak-inversion beta multiplier (IB = n UT ln K / RB), start-up injector, EN decode
.subckt vgl_bias VRECT VSS EN ENB IBN
* EN decode, L 1 um: off leakage of a few pA, still sharp edges into tens of fF
xmeip ENBI EN VRECT VRECT sg13_hv_pmos w=1u l=1u ; ENBI = not EN, this block's own clamps
xmein ENBI EN VSS VSS sg13_hv_nmos w=0.5u l=1u
* ENB = NAND(EN, RDY) to the amplifier: released only once the injector's pull on the
* amplifier's gate line is over (ENB = not EN drove OUT to 0.8 to 1.1 V at each EN edge)
xnp1 ENB EN VRECT VRECT sg13_hv_pmos w=1u l=1u
xnp2 ENB RDY VRECT VRECT sg13_hv_pmos w=1u l=1u
xnn1 ENB EN NNS VSS sg13_hv_nmos w=0.5u l=1u ; stack of 0.5u: about 20 fF in well under 1 us
xnn2 NNS RDY VSS VSS sg13_hv_nmos w=0.5u l=1u
* bias-ready flag: IB/4 charges 96 fF, so RDY trips 8 to 26 us after the core conducts
xmpr RDY PG VRECT VRECT sg13_hv_pmos w=0.5u l=10u ; a quarter of the core's W/L
xcr RDY VSS cap_cmim w=8u l=8u ; 96 fF
xmrr RDY ENBI VSS VSS sg13_hv_nmos w=0.5u l=2u ; resets RDY while EN is low
* core NMOS, unit 3u/24u: W/L 1/8 puts 19 nA in weak inversion; L 24 um holds IB at 1.5 V
* within 1.5% of its 3.0 V value (1u/8u gave 4%)
xmn1 NG NG VSS VSS sg13_hv_nmos w=3u l=24u ; diode, one unit
xmn2a PG NG NRB VSS sg13_hv_nmos w=3u l=24u ; K = 8 units, sources on RB
xmn2b PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2c PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2d PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2e PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2f PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2g PG NG NRB VSS sg13_hv_nmos w=3u l=24u
xmn2h PG NG NRB VSS sg13_hv_nmos w=3u l=24u
* core PMOS 1:1 mirror, 4u/20u: VSG about 0.70 V fits VRECT 1.5 V; 80 um2 each: IBN sigma
* 3.9% over 20 seeds (2u/10u: 5.1%), at 7 us more start-up at ss 0 C
xmp1 PG PG VRECT VRECT sg13_hv_pmos w=4u l=20u
xmp2 NG PG VRECT VRECT sg13_hv_pmos w=4u l=20u
* RB: 6 rhigh units of w 0.5 um, 4 segments of 46.24 um (b 3, leff 187 um), about 600 kOhm
* each, 3.6 MOhm: IB 19 nA at tt 27 C, which centres ss 0 C at 1.5 V (12.6 nA) and ff 70 C at
* 3.0 V (34.2 nA) inside 12 to 35 nA (rhigh corners are about +/-25%)
xrb1 NRB RB1 VSS rhigh w=0.5u l=46.24u b=3
xrb2 RB1 RB2 VSS rhigh w=0.5u l=46.24u b=3
xrb3 RB2 RB3 VSS rhigh w=0.5u l=46.24u b=3
xrb4 RB3 RB4 VSS rhigh w=0.5u l=46.24u b=3
xrb5 RB4 RB5 VSS rhigh w=0.5u l=46.24u b=3
xrb6 RB5 VSS VSS rhigh w=0.5u l=46.24u b=3
xmn3 IBN NG VSS VSS sg13_hv_nmos w=3u l=24u ; IBN = IB, the diode's own unit (equal L: 1:1 over corners)
* start-up: X is 0 at power-up and reset while EN is low; with X low the injector feeds NG
* (and pulls the amplifier's gate line); once the core runs xmpd charges X to VRECT and the
* injector has VSG = 0
xmpd X PG VRECT VRECT sg13_hv_pmos w=2u l=10u ; about IB once the core runs, pA before
xcx X VSS cap_cmim w=8u l=8u ; 96 fF holds X low against a 1 us ramp's coupling
xmen SI ENBI VRECT VRECT sg13_hv_pmos w=0.5u l=1u ; injector supply, open while EN is low
xmi NG X SI VRECT sg13_hv_pmos w=0.5u l=20u ; 0.1 uA at 1.5 V; L 2 um put 6 uA on IBN, L 40 um took 39 us
xmrst X ENBI VSS VSS sg13_hv_nmos w=0.5u l=2u ; reset of X, pA off
* disable clamps (EN low): NG to VSS, PG to VRECT; L 2 um, pA off against 19 nA nodes
xmcn NG ENBI VSS VSS sg13_hv_nmos w=0.5u l=2u
xmcp PG EN VRECT VRECT sg13_hv_pmos w=0.5u l=2u
.ends vgl_bias
