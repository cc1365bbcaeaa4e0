* vgl_guard: fast-event guard. Up path: VRECT's own slope, through CD, drives the guard section
* of the shunt (GG) once VFB > VREF + delta. Cut: a comparison of the present level, no latch:
* SW low (main shunt's source open) while ENB is high (EN low or bias not ready) or while
* VFB < VREF - eps; the comparator is biased by a replica of the main shunt (gate on GSH).
* FRZ holds the amplifier's integrator from a cut's start for a set cut time (tfrz), renewed
* only by a release of at least tfree; shorter releases run the timer out in proportion, so a
* cut-release cycle ends its FRZ within a few cycles (tfrz 29 to 34 us and tfree 0.84 to 1.08 us
* of SW release at tt, model bench fit, notes 108, 110); TF is cleared only over VRECT ~1.8 V, so
* a power-up's cut carries no freeze. Standby below the limit: under 20 nA (guard_iq).
.subckt vgl_guard VRECT VSS VREF VFB GSH EN ENB IBN GG SW FRZ
* ---- slope sense: CD turns a rise of VRECT into a current through XMQ
XCD VRECT Q cap_cmim w=26u l=26u ; 1 pF: 5 uA at 5 V/us
XMQ Q Q VSS VSS sg13_hv_nmos w=2u l=0.5u ; rise diode; short L: a few ns at uA
XQF DF VSS Q VSS sg13_hv_nmos w=2u l=0.5u ; fall path: past ~0.7 V of fall, Q at -VT, the fall current
XPF DF DF VRECT VRECT sg13_hv_pmos w=2u l=0.5u ; fall diode
XPFC GFD DF VRECT VRECT sg13_hv_pmos w=2u l=0.5u ; 1 x the fall
XNFD GFD GFD VSS VSS sg13_hv_nmos w=2u l=0.5u
XGD GG GFD VSS VSS sg13_hv_nmos w=2u l=0.5u ; a fall empties GG (note 91)
* ---- up path: the rise current steered by VFB against VREF; GG integrates 2 (I_B - I_A):
* gain 2 CD / C_GG, about 7 V per V, so GG reaches its 5 mA level within ~0.3 V of the rise
XMQT T Q VSS VSS sg13_hv_nmos w=2u l=0.5u ; tail = rise current
XP1A DA VREF T VSS sg13_hv_nmos w=8u l=1u ; VREF side
XP1B DB VFB T VSS sg13_hv_nmos w=4u l=1u ; VFB side, half the width: delta ~25 mV at VFB
XMPA DA DA VRECT VRECT sg13_hv_pmos w=2u l=0.5u
XMPD DB DB VRECT VRECT sg13_hv_pmos w=2u l=0.5u
XMPG GGP DB VRECT VRECT sg13_hv_pmos w=4u l=0.5u ; 2 I_B into GG
XGPH GG VREF GGP VRECT sg13_hv_pmos w=4u l=0.5u ; only above VRECT ~2 V, where the pair has headroom (note 91)
XMPS DS DA VRECT VRECT sg13_hv_pmos w=2u l=0.5u ; I_A into a sink of its own
XDS DS DS VSS VSS sg13_hv_nmos w=2u l=0.5u
XGS GG DS VSS VSS sg13_hv_nmos w=4u l=0.5u ; 2 I_A out of GG: GG rises only where I_B > I_A
XPL NL IBN VRECT VRECT sg13_hv_pmos w=0.5u l=20u ; 1 nA
XNL NL NL VSS VSS sg13_hv_nmos w=0.5u l=8u ; diode of the leak, 1 nA
XHP H VREF VRECT VRECT sg13_hv_pmos w=0.5u l=4u ; H: VRECT over VREF + VSG (~1.8 V), where the comparator decides
XHN H NL VSS VSS sg13_hv_nmos w=0.5u l=8u ; 1 nA
XGL GG NL GLS VSS sg13_hv_nmos w=4u l=8u ; GG leak 8 nA: hands GG back to the loop in ~30 us
XGLS GLS ENBN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; leak only once the amplifier runs
XEBP ENBN ENB VRECT VRECT sg13_hv_pmos w=0.5u l=4u ; long L: a sharp copy of ENB's edge stopped the solver
XEBN ENBN ENB VSS VSS sg13_hv_nmos w=0.5u l=4u
XEIP ENI EN VRECT VRECT sg13_hv_pmos w=0.5u l=4u ; long L, as XEBP
XEIN ENI EN VSS VSS sg13_hv_nmos w=0.5u l=4u
XGC GG ENI VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; GG off while disabled (EN low)
XGH GG C GHS VSS sg13_hv_nmos w=0.5u l=4u ; GG emptied under the threshold; ~1 uA, under the up path's drive (note 94)
XGHE GHS ENBN GHG VSS sg13_hv_nmos w=1u l=0.45u ; only once biased: at power-up GG must guard
XGHG GHG GSH VSS VSS sg13_hv_nmos w=1u l=0.45u ; and once the loop drives the main gate (GSH over ~0.5 V): before it, clearing GG against the up path oscillated (note 108)
* ---- comparator: VFB against VREF - eps, tail = replica of the main shunt + a floor
XRP RP GSH VSS VSS sg13_hv_nmos w=0.5u l=2u ; replica, 1/960: ~4 uA at 5 mA (1/4800 too slow, note 93)
XRPG RP GG VSS VSS sg13_hv_nmos w=0.5u l=2u ; and of the guard section: biased while GG carries a power-up (note 108)
XPRD RP RP VRECT VRECT sg13_hv_pmos w=2u l=2u ; replica diode
XPRT CT RP VRECT VRECT sg13_hv_pmos w=2u l=2u ; tail, 1 x the replica
XPFL CT IBN VRECT VRECT sg13_hv_pmos w=0.5u l=8u ; floor 2.5 nA: decides at rest and on the way up
XCA1 CA VREF CT VRECT sg13_hv_pmos w=40u l=0.5u ng=8 ; VREF side, three units; W/L 80, the gate area of 10u/2u (VFB's load unchanged): weak inversion to ~1 uA a unit (note 108)
XCA2 CA VREF CT VRECT sg13_hv_pmos w=40u l=0.5u ng=8
XCA3 CA VREF CT VRECT sg13_hv_pmos w=40u l=0.5u ng=8
XCB C VFB CT VRECT sg13_hv_pmos w=40u l=0.5u ng=8 ; VFB side, one unit: eps ~40 mV in weak inversion, ~58 mV on the 4 uA tail (note 108)
XCNA CA CA VSS VSS sg13_hv_nmos w=1u l=2u ; load diode
XCNB C CA VSS VSS sg13_hv_nmos w=1u l=2u ; C = I_B - I_A: high under the threshold
* second stage: D2 high (released) unless C is high; rail to rail, no current at rest but the floor
XCCC C VSS cap_cmim w=3u l=3u ; 14 fF on C, D2, NS: bare, a slow crossing stopped the solver (note 88); at 55 fF on all three a 10 us power-up at ss 0 C peaked 3.79 V (note 110)
XCL VSS VSS C VRECT sg13_hv_pmos w=1u l=0.45u ; C under ~1.1 V: a faster release; body on VRECT (note 93)
XC2 D2 C VSS VSS sg13_hv_nmos w=2u l=0.45u
XC2L D2 RP VRECT VRECT sg13_hv_pmos w=2u l=2u ; pull-up, 1 x the replica: a fast release where a power-up starves the tail (1/4: 3.70 V at tt, note 108); to VSS while cut
XC2F D2 IBN VRECT VRECT sg13_hv_pmos w=0.5u l=8u ; and the floor
XCC2 D2 VSS cap_cmim w=3u l=3u
* ---- SW = D2 and ENBN, driving the shunt's 120 um source switch (about 0.3 pF) in ns; NS = cut
XNAP NS D2 VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XNBP NS ENBN VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XNAN NS D2 NSN VSS sg13_hv_nmos w=1u l=0.45u
XNBN NSN ENBN VSS VSS sg13_hv_nmos w=1u l=0.45u
XCNS NS VSS cap_cmim w=3u l=3u
XSWP SW NS VRECT VRECT sg13_hv_pmos w=8u l=0.45u ; switch driver
XSWN SW NS VSS VSS sg13_hv_nmos w=4u l=0.45u
XCN SW GSH cap_cmim w=4.2u l=4.2u ; 26 fF: offsets the shunt's Cgs at a cut and a release (note 90)
* ---- release timer RL: charged while released, cleared by a cut; past ~0.8 V it clears TF
XRC1 RLS IBN VRECT VRECT sg13_hv_pmos w=16u l=8u ; 80 nA into RL's 55 fF: tfree ~1 us of SW release at tt (notes 108, 110)
XRC2 RL NS RLS VRECT sg13_hv_pmos w=0.5u l=0.45u
XRR RL NS VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCRL RL VSS cap_cmim w=6u l=6u ; 55 fF
XRIP RLB RL VRECT VRECT sg13_hv_pmos w=0.5u l=2u ; trips low, ~0.8 V: RL's ramp read sharply
XRIN RLB RL VSS VSS sg13_hv_nmos w=1u l=0.45u
XRDP RLD RLB VRECT VRECT sg13_hv_pmos w=0.5u l=0.45u ; RLD: the release has lasted tfree
XRDN RLD RLB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* ---- freeze timer TF: cut time since the last long release, to TFB's trip; set by a short one
XTC1 TFS IBN VRECT VRECT sg13_hv_pmos w=0.6u l=8u ; 3 nA: tfrz over the longest low, 13 us, at ff (note 108)
XTC2 TF SW TFS VRECT sg13_hv_pmos w=0.5u l=0.45u ; only while cut
XTR TF RLD TRS VSS sg13_hv_nmos w=0.5u l=0.45u ; a long release clears TF: the next cut freezes
XTRH TRS H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; only over VRECT ~1.8 V: the starved comparator's release at bias-ready must not arm FRZ for the power-up's cut (note 110)
XTS1 TSS RLD VRECT VRECT sg13_hv_pmos w=0.5u l=0.45u ; a release shorter than tfree charges TF
XTS2 TSA NS TSS VRECT sg13_hv_pmos w=0.5u l=0.45u ; by 50 nA x its length: a few cut-release cycles
XTS0 TF IBN TSA VRECT sg13_hv_pmos w=10u l=8u ; end FRZ, one short release in an ASK edge does not (note 108)
XCTF TF VSS cap_cmim w=5u l=5u ; 37 fF
XTE TF ENBN VRECT VRECT sg13_hv_pmos w=0.5u l=0.45u ; TF high (no FRZ) until biased (note 92)
XTIP TFB TF VRECT VRECT sg13_hv_pmos w=0.5u l=4u ; long L: TF moves slowly
XTIN TFB TF VSS VSS sg13_hv_nmos w=0.5u l=4u
XCTB TFB VSS cap_cmim w=6u l=6u ; 55 fF on TFB, FRZB: bare, FRZ's expiry in a power-up stopped the solver
* ---- FRZ = NS and TFB
XFAP FRZB NS VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XFBP FRZB TFB VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XFAN FRZB NS FZN VSS sg13_hv_nmos w=1u l=0.45u
XFBN FZN TFB VSS VSS sg13_hv_nmos w=1u l=0.45u
XCFB FRZB VSS cap_cmim w=6u l=6u
XI7P FRZ FRZB VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XI7N FRZ FRZB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends vgl_guard
