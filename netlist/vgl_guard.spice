* vgl_guard: fast-event guard. Up path: VRECT's own slope, through CD, drives the guard section
* of the shunt (GG) once VFB > VREF + delta. Cut: a comparison of the present level, no latch:
* SW low (main shunt's source open) while ENB is high (EN low or bias not ready) or while
* VFB < VREF - eps; the comparator is biased by a replica of the main shunt (gate on GSH).
* FRZ holds the amplifier's integrator from a cut's start for a set cut time, renewed only
* after a long enough release (planned 25 us and 1.5 us; measured 52 to 61 us and 4.2 to
* 4.7 us at tt, design note 105). Standby below the limit: under 20 nA (guard_iq). Each gate
* whose input can rest at mid-rail near the threshold (on D2, NS, FRZB) draws on one side through
* a limiter, k x the replica plus 8 to 20 nA: bounded there, fast at the shunt's working levels
* (design note 113).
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
XGL GG NL GLS VSS sg13_hv_nmos w=4u l=8u ; GG leak 8 nA: hands GG back to the loop in ~30 us
XGLS GLS ENBN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; leak only once the amplifier runs
XEBP ENBN ENB VRECT VRECT sg13_hv_pmos w=0.5u l=4u ; long L: a sharp copy of ENB's edge stopped the solver
XEBN ENBN ENB VSS VSS sg13_hv_nmos w=0.5u l=4u
XEIP ENI EN VRECT VRECT sg13_hv_pmos w=0.5u l=4u ; long L, as XEBP
XEIN ENI EN VSS VSS sg13_hv_nmos w=0.5u l=4u
XGC GG ENI VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; GG off while disabled (EN low)
XGH GG C GHS VSS sg13_hv_nmos w=0.5u l=4u ; GG emptied under the threshold; ~1 uA, under the up path's drive (note 94)
XGHE GHS ENBN GHG VSS sg13_hv_nmos w=1u l=0.45u ; only once biased: at power-up GG must guard
XGHG GHG GSH VSS VSS sg13_hv_nmos w=1u l=0.45u ; and once the loop drives the gate (GSH over ~0.5 V, note 108)
* ---- comparator: VFB against VREF - eps, tail = replica of the main shunt + a floor
XRP RP GSH VSS VSS sg13_hv_nmos w=0.5u l=2u ; replica, 1/960: ~4 uA at 5 mA (1/4800 too slow, note 93)
XRPG RP GG VSS VSS sg13_hv_nmos w=0.5u l=4u ; the guard section's, 1/960: biased while GG carries a power-up (note 108)
XPRD RP RP VRECT VRECT sg13_hv_pmos w=2u l=2u ; replica diode
XPRT CT RP VRECT VRECT sg13_hv_pmos w=2u l=2u ; tail, 1 x the replica
XPFL CT IBN VRECT VRECT sg13_hv_pmos w=0.5u l=8u ; floor 2.5 nA: decides at rest and on the way up
XCA1 CA VREF CT VRECT sg13_hv_pmos w=10u l=2u ng=2 ; VREF side, three units
XCA2 CA VREF CT VRECT sg13_hv_pmos w=10u l=2u ng=2
XCA3 CA VREF CT VRECT sg13_hv_pmos w=10u l=2u ng=2
XCB C VFB CT VRECT sg13_hv_pmos w=10u l=2u ng=2 ; VFB side, one unit: eps ~40 mV in weak inversion, 65 and 105 mV at 1 and 5 mA (note 105)
XCNA CA CA VSS VSS sg13_hv_nmos w=1u l=2u ; load diode
XCNB C CA VSS VSS sg13_hv_nmos w=1u l=2u ; C = I_B - I_A: high under the threshold
* second stage: D2 high (released) unless C is high; rail to rail, no current at rest but the floor
XCCC C VSS cap_cmim w=3u l=3u ; 14 fF on C, D2, NS: bare, a slow crossing stopped the solver (note 88)
XCL VSS VSS C VRECT sg13_hv_pmos w=1u l=0.45u ; C under ~1.1 V: a faster release; body on VRECT (note 93)
XC2 D2 C VSS VSS sg13_hv_nmos w=2u l=0.45u
XC2L D2 RP VRECT VRECT sg13_hv_pmos w=0.5u l=2u ; pull-up, 1/4 of the replica: flows to VSS while cut
XC2F D2 IBN VRECT VRECT sg13_hv_pmos w=0.5u l=8u ; and the floor
XCC2 D2 VSS cap_cmim w=3u l=3u
* ---- SW = D2 and ENBN, driving the shunt's 120 um source switch (about 0.3 pF) in ns; NS = cut
XNSR NSP RP VRECT VRECT sg13_hv_pmos w=8u l=2u ; NS's cut limiter, 4 x the replica
XNSF NSP IBN VRECT VRECT sg13_hv_pmos w=2u l=8u ; and 10 nA: D2 resting mid-rail draws no more
XNAP NS D2 NSP VRECT sg13_hv_pmos w=1u l=0.45u
XNBP NS ENBN VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XNAN NS D2 NSN VSS sg13_hv_nmos w=1u l=0.45u
XNBN NSN ENBN VSS VSS sg13_hv_nmos w=1u l=0.45u
XCNS NS VSS cap_cmim w=3u l=3u
XSWP SW NS VRECT VRECT sg13_hv_pmos w=8u l=0.45u ; switch driver; the release unlimited (a slow one charged GG)
XSWN SW NS SWN VSS sg13_hv_nmos w=4u l=0.45u
XSWR SWN GSH VSS VSS sg13_hv_nmos w=8u l=2u ; driver's cut limiter, 16 x the replica: ~80 uA at 5 mA
XSWG SWN GG VSS VSS sg13_hv_nmos w=8u l=4u ; and 16 x the guard section's replica
XSWF SWN NL VSS VSS sg13_hv_nmos w=10u l=8u ; and 20 nA: NS resting mid-rail draws no more
XCN SW GSH cap_cmim w=4.2u l=4.2u ; 26 fF: offsets the shunt's Cgs at a cut and a release (note 90)
* ---- release timer RL: charged while released, cleared by a cut; past VT it clears TF
XRC1 RLS IBN VRECT VRECT sg13_hv_pmos w=3u l=8u ; 15 nA
XRC2 RL NS RLS VRECT sg13_hv_pmos w=0.5u l=0.45u
XRR RL NS VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCRL RL VSS cap_cmim w=3u l=3u ; 14 fF
* ---- freeze timer TF: cut time since the last such release, to TFB's trip
XTC1 TFS IBN VRECT VRECT sg13_hv_pmos w=0.5u l=8u ; 2.5 nA
XTC2 TF SW TFS VRECT sg13_hv_pmos w=0.5u l=0.45u ; only while cut
XTR TF RL VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCTF TF VSS cap_cmim w=5u l=5u ; 37 fF
XTE TF ENBN VRECT VRECT sg13_hv_pmos w=0.5u l=0.45u ; TF high (no FRZ) until biased (note 92)
XTIP TFB TF VRECT VRECT sg13_hv_pmos w=0.5u l=4u ; long L: TF moves slowly
XTIN TFB TF VSS VSS sg13_hv_nmos w=0.5u l=4u
XCTB TFB VSS cap_cmim w=3u l=3u ; 14 fF on TFB, FRZB: bare, FRZ's expiry in a power-up stopped the solver
* ---- FRZ = NS and TFB
XFZR FZP RP VRECT VRECT sg13_hv_pmos w=8u l=2u ; FRZB's release limiter, 4 x the replica
XFZL FZP IBN VRECT VRECT sg13_hv_pmos w=2u l=8u ; and 10 nA; the freeze's onset unlimited (a slow one moved the held gate)
XFAP FRZB NS FZP VRECT sg13_hv_pmos w=1u l=0.45u
XFBP FRZB TFB FZP VRECT sg13_hv_pmos w=1u l=0.45u
XFAN FRZB NS FZN VSS sg13_hv_nmos w=1u l=0.45u
XFBN FZN TFB VSS VSS sg13_hv_nmos w=1u l=0.45u
XCFB FRZB VSS cap_cmim w=3u l=3u
XI7P FRZ FRZB VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XI7N FRZ FRZB F7N VSS sg13_hv_nmos w=0.5u l=0.45u
XI7R F7N GSH VSS VSS sg13_hv_nmos w=2u l=0.5u ; FRZ's release limiter, 1/60 of the shunt: ~80 uA at 5 mA
XI7F F7N NL VSS VSS sg13_hv_nmos w=4u l=8u ; and 8 nA
.ends vgl_guard
