* vgl_amp: error amplifier; OUT (shunt gate) rises when VFB > VREF
.subckt vgl_amp VRECT VSS VREF VFB OUT IBN ENB FRZ

* ---- bias line from vgl_bias's 20 nA sink (5 nA per um of W at l 8 um)
XMD IBN IBN VRECT VRECT sg13_hv_pmos w=4u l=8u ng=1 ; diode, W/L 0.5: 20 nA at VSG ~0.65 V
XMT CST IBN VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1 ; main tail 5 nA: gm1 ~70 nS, so GBW gm1/(2 pi Cc)
XFZ CS FRZ CST VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; tail off while the guard holds (FRZ): the integrator keeps its charge through a pulse
XMTA CSA IBN VRECT VRECT sg13_hv_pmos w=4u l=8u ng=1 ; adaptive sense tail 20 nA: 10 nA gave half the excess at 40 mV and twice S's delay (slew at tt 88 V/ms, now 237)
XMTF CSTF IBN VRECT VRECT sg13_hv_pmos w=0.5u l=8u ng=1 ; pull-down sense tail 2.5 nA
XFZF CSF FRZ CSTF VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; held while frozen (R41)
XMP2 NP2 IBN VRECT VRECT sg13_hv_pmos w=20u l=8u ng=2 ; stage-2 pull-up 100 nA
XSW OUT VREF NP2 VRECT sg13_hv_pmos w=1u l=2u ng=1 ; headroom gate: passes the pull-up only above VRECT ~2.05 V (VREF + VSG), so OUT stays low while stage 1 or the bias is starting; 0.1 nA at 1.7 V

* ---- input rows, left to right: DP1 MA1 MB1 MB2 MA2 SA SB | MB3 MA3 MA4 MB4 DP2; the
* pull-down pair FB FA sits in the pull-down's own row, beside its mirror (short trip node)
* 14 units of one PMOS, 10/2 um, 2 fingers: weak inversion at nA, W/L 5 keeps gm at uA
* main pair (ABBA / BAAB cross-quad), n-well at CS: 80 um2 a side, pair sigma VT 0.7 mV;
* amplifier offset sigma 1.4 mV over 30 seeds (amp_blk)
XMA1 NA VREF CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main A, row 1
XMB1 N1 VFB CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main B, row 1
XMB2 N1 VFB CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main B, row 1
XMA2 NA VREF CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main A, row 1
XMB3 N1 VFB CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main B, row 2
XMA3 NA VREF CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main A, row 2
XMA4 NA VREF CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main A, row 2
XMB4 N1 VFB CS CS sg13_hv_pmos w=10u l=2u ng=2 ; main B, row 2
* adaptive sense pair, n-well at CSA
XSA S VREF CSA CSA sg13_hv_pmos w=10u l=2u ng=2 ; A side: pulls S up
XSB NSB VFB CSA CSA sg13_hv_pmos w=10u l=2u ng=2 ; B side: into diode XNSB
* fast pull-down sense pair, n-well at CSF
XFB F VFB CSF CSF sg13_hv_pmos w=10u l=2u ng=2 ; B side: pulls F up
XFA NSA VREF CSF CSF sg13_hv_pmos w=10u l=2u ng=2 ; A side: into diode XNSA
XDP1 CS CS CS CS sg13_hv_pmos w=10u l=2u ng=2 ; dummy, left end
XDP2 CS CS CS CS sg13_hv_pmos w=10u l=2u ng=2 ; dummy, right end

* ---- main load: WL 80 um2 (sigma VT 0.8 mV), W/L 0.8 so it still sinks the adaptive uA
XM3 NA NA VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ; load diode, A side (l 80 um could not sink uA: slew stalled)
XM4 N1 NA VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ; load mirror: pulls N1 down when VFB > VREF

* ---- adaptive onset: S takes I(A) - I(B) - 2 nA once positive, VFB ~10 mV above balance
XNSB NSB NSB VSS VSS sg13_hv_nmos w=1u l=30u ng=1 ; sense diode, I(B); WL 30: sigma VT 1.3 mV
XNS S NSB VSS VSS sg13_hv_nmos w=1u l=30u ng=1 ; 1 x I(B) into S
XPL NL IBN VRECT VRECT sg13_hv_pmos w=2u l=40u ng=1 ; 2 nA copy (10% of the sense tail): S stays low while the pair is starved; w 1 um and up (0.4 um gave 66% more)
XNLD NL NL VSS VSS sg13_hv_nmos w=1u l=20u ng=1 ; diode of the 2 nA sink
XNL S NL VSS VSS sg13_hv_nmos w=1u l=20u ng=1 ; 2 nA sink on S
XEN2 S ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; adaptive off when disabled

* ---- one-sided adaptive current, proportional to the excess (a tripped, regenerative one drove
* the whole loop into a relaxation oscillation); zero at balance: S near VSS, XNAD leaks only,
* at most 0.005 nA over 30 seeds at tt (amp_blk); onset 5.5 to 15 mV beyond balance
XNSD S S VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1 ; excess diode at S, W/L 1/16
XNAD NAD S VSS VSS sg13_hv_nmos w=40u l=1u ng=4 ; W/L 40, ~640 x XNSD; w 80 l 2 and w 20 l 0.5 leaked more at ff 70 C (0.31, 0.26 nA vs 0.15)
XPAD NAD NAD VRECT VRECT sg13_hv_pmos w=10u l=1u ng=2 ; adaptive diode; short L: the copies need little headroom
XPAT CS NAD VRECT VRECT sg13_hv_pmos w=10u l=1u ng=2 ; main tail copy 1 x: under the pull-up's 1.5 x, or N1 crashes (4 x pulled NZ below VSS)
XPAO OUT NAD VRECT VRECT sg13_hv_pmos w=15u l=1u ng=3 ; pull-up copy 1.5 x: Miller current plus the shunt's gate charge

* ---- stage 2 and compensation
XM2 OUT N1 VSS VSS sg13_hv_nmos w=40u l=1u ng=4 ; 100 nA, weak inversion: gm2 ~3 uS, VGS 0.47 V
XRZ1 OUT NZ1 VSS rhigh w=0.5u l=27.16u b=1 ; Rz 3 x 178 kOhm = 535 kOhm, ~1.6/gm2: LHP zero ~130 kHz; rhigh, so Rz gm2 tracks RB; each unit folded once (leff 55 um)
XRZ2 NZ1 NZ2 VSS rhigh w=0.5u l=27.16u b=1 ; Rz unit 2
XRZ3 NZ2 NZ VSS rhigh w=0.5u l=27.16u b=1 ; Rz unit 3
XCC NZ N1 cap_cmim w=63u l=63u ; Cc 5.96 pF: GBW 1.85 kHz at tt, 1.30 to 2.92 over ss 0 C to ff 70 C (11.6 pF gave 0.95); slew ~ stage-1 imbalance / Cc

* ---- idle clamp: with OUT low, N1 sits at VGS2 + ~0.15 V, not 1.2 V away; off in regulation
XMCL N1 N1 OUT VSS sg13_hv_nmos w=0.5u l=18u ng=1 ; 6.7 nA at 0.62 V; to OUT, not VSS (to VSS it cut the gain from 109 to 81 dB)

* ---- fast pull-down when VFB < VREF - ~65 mV (F high, I(B) > 6 I(A)), in proportion: its gate F
* has no pump, so it resets between events (review R22)
XNSA NSA NSA VSS VSS sg13_hv_nmos w=1u l=4u ng=1 ; sense diode, I(A); small gate, so F follows in a few us
XNF F NSA VSS VSS sg13_hv_nmos w=6u l=4u ng=1 ; 6 x I(A) into F: 65 mV (n UT ln 6) leaves room for mismatch
XFD OUT F VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; 0.1 mA class pull-down
XFCL F FRZ VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; F low while frozen

* ---- downward adaptive current, the mirror of the upward one: the excess I(B) - 1.25 I(A) of
* a sense pair whose tail is a replica of the shunt (gate on OUT), into N1, so OUT follows a
* falling source (VFB 11 to 18 mV low from 5 to 0.4 mA, note 87); nothing at rest, held while frozen
XRO RO OUT VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; replica, the shunt's L, 1/240: 21 uA at 5 mA (note 87)
XFZD RS FRZ VRECT VRECT sg13_hv_pmos w=4u l=0.5u ng=1 ; replica off while frozen (note 89)
XPRO RO RO RS VRECT sg13_hv_pmos w=10u l=1u ng=1 ; its diode
XPDT CSD RO RS VRECT sg13_hv_pmos w=1u l=1u ng=1 ; sense tail, 1/10 of the replica: 2 uA at 5 mA, 40 nA at 0.1 mA
XDA NDA VREF CSD CSD sg13_hv_pmos w=10u l=2u ng=2 ; A side, the main pair's unit
XDB D VFB CSD CSD sg13_hv_pmos w=10u l=2u ng=2 ; B side
XNDA NDA NDA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; diode, I(A)
XND D NDA VSS VSS sg13_hv_nmos w=2.5u l=4u ng=1 ; 1.25 I(A): onset ~8 mV under balance (note 87)
XNDD D D VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; excess diode
XNDM ND2 D VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; 1 x the excess
XPD2 ND2 ND2 VRECT VRECT sg13_hv_pmos w=2u l=1u ng=1
XPDL NDL IBN VRECT VRECT sg13_hv_pmos w=8u l=8u ng=1 ; at most 40 nA: a slow fall's need (note 90)
XPDN N1 ND2 NDL VRECT sg13_hv_pmos w=2u l=1u ng=1 ; into N1: OUT falls at I / Cc

* ---- disable
XEN1 OUT ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; OUT clamp

.ends vgl_amp
