* vgl_guard: fast-event guard. VRECT's own slope, through CD, is its bias: the up path drives
* the guard section of the shunt (GG) once VFB > VREF + delta; below VREF - eps a fall of more
* than ~15 mV/us cuts the main shunt's source (SW) until VRECT rises again or ~70 us pass,
* and the amplifier's integrator holds (FRZ) for the cut's first ~45 us. Standby:
* about 15 nA, all of it copies of IBN.
.subckt vgl_guard VRECT VSS VREF VFB EN ENB IBN GG SW FRZ
* ---- slope sense: CD turns dVRECT/dt into a current, a rise into XMQ, a fall out of XMF
XCD VRECT Q cap_cmim w=26u l=26u ; 1 pF: 5 uA at 5 V/us, 12 nA at the 10 uA level's 12 mV/us
XMQ Q Q VSS VSS sg13_hv_nmos w=2u l=0.5u ; rise diode; short L: a few ns at uA
XMF DF VB Q VSS sg13_hv_nmos w=1u l=0.5u ; fall follower, class AB with XMQ: half the replica, ~0.7 nA standby at tt
XMPF DF DF VRECT VRECT sg13_hv_pmos w=2u l=0.5u ; fall diode
* ---- follower bias VB: a replica of XMF over XMQ, fed by IBN and, until the bias is ready, by
* the rise itself, so that the fall path works after a power-up as fast as 1 us
XPB VB IBN VRECT VRECT sg13_hv_pmos w=0.5u l=20u ; 1 nA (IBN is 5 nA per um at l 8 um): every copy of the standby scales with it
XRB1 VB VB VB1 VSS sg13_hv_nmos w=2u l=0.5u ; replica of XMF
XRB2 VB1 VB1 VSS VSS sg13_hv_nmos w=2u l=0.5u ; replica of XMQ
XCVB VB VSS cap_cmim w=8u l=8u ; 96 fF holds VB between rises
XMPV PV DA VRECT VRECT sg13_hv_pmos w=2u l=0.5u ; I_A into VB at power-up
XNPV VB ENB PV VSS sg13_hv_nmos w=0.5u l=0.45u ; only while ENB is high: no loop through VB once biased
XPL NL IBN VRECT VRECT sg13_hv_pmos w=0.5u l=20u ; 1 nA
XNL NL NL VSS VSS sg13_hv_nmos w=0.5u l=8u ; diode of the leaks, 1 nA
* ---- up path: the rise current steered by VFB against VREF; GG integrates 2 (I_B - I_A):
* gain 2 CD / C_GG, about 7 V per V, so GG reaches its 5 mA level within ~0.3 V of the rise;
* 3 x (21 per V) rang at 5 MHz with the 1 nF reservoir
XMQT T Q VSS VSS sg13_hv_nmos w=2u l=0.5u ; tail = rise current
XP1A DA VREF T VSS sg13_hv_nmos w=8u l=1u ; VREF side
XP1B DB VFB T VSS sg13_hv_nmos w=4u l=1u ; VFB side, half the width: delta ~25 mV at VFB
XMPA DA DA VRECT VRECT sg13_hv_pmos w=2u l=0.5u
XMPD DB DB VRECT VRECT sg13_hv_pmos w=2u l=0.5u
XMPG GG DB VRECT VRECT sg13_hv_pmos w=4u l=0.5u ; 2 I_B into GG
XMPS DS DA VRECT VRECT sg13_hv_pmos w=2u l=0.5u ; I_A into a sink of its own
XDS DS DS VSS VSS sg13_hv_nmos w=2u l=0.5u
XGS GG DS VSS VSS sg13_hv_nmos w=4u l=0.5u ; 2 I_A out of GG: GG rises only where I_B > I_A, VFB > VREF + delta (through the fall path's XDG, 4 I_A of standby were spent on it)
XGL GG NL GLS VSS sg13_hv_nmos w=4u l=8u ; GG leak 8 nA: hands GG back to the loop in ~30 us; no standby cost (GG sits at 0)
XGLS GLS ENBN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; leak only once the amplifier runs (ENB low): alone, GG must hold
XEBP ENBN ENB VRECT VRECT sg13_hv_pmos w=0.5u l=4u ; long L: a sharp copy of the ENB edge stopped the solver as the amplifier was released (amp_offset, tt, RANGE 0, 70 C)
XEBN ENBN ENB VSS VSS sg13_hv_nmos w=0.5u l=4u
XEIP ENI EN VRECT VRECT sg13_hv_pmos w=0.5u l=4u ; long L, as XEBP
XEIN ENI EN VSS VSS sg13_hv_nmos w=0.5u l=4u
XGC GG ENI VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; GG off while disabled (EN low)
XGH GG HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ; and while the cut holds: GG left from a return drained VRECT through the next gap (dips of 2 V in a burst)
* ---- fall path: the fall current steered to H once VFB < VREF - eps, else it empties GG
XMPT TF DF VRECT VRECT sg13_hv_pmos w=4u l=0.5u ; tail = 2 x the fall current: H sets within ~0.1 us at 1 V/us
XP2B H VFB TF VRECT sg13_hv_pmos w=4u l=1u ; VFB side, half the width: eps ~25 mV at VFB
XP2A DG VREF TF VRECT sg13_hv_pmos w=8u l=1u
XDG DG DG VSS VSS sg13_hv_nmos w=4u l=0.5u
XGD GG DG VSS VSS sg13_hv_nmos w=2u l=0.5u ; the fall current out of GG (twice it, with H fast, rang at 1 MHz at ss 0 C)
XMQH H Q VSS VSS sg13_hv_nmos w=2u l=0.5u ; a rise empties H
XHL H NL VSS VSS sg13_hv_nmos w=15u l=8u ; 30 nA (only while H is up): the cut waits for falls over ~15 mV/us, so a slow gap (the 10 uA level, 12 mV/us) is not cut and needs no slow return to end it
XCH H VSS cap_cmim w=3u l=3u ; 14 fF: without it the loop bench stopped on a timestep at VRECT 0.5 V
* ---- reset sense R: a rise of more than ~4 mV/us, or the timer's end (TR), pulls R low
* against its keeper; before the bias exists R is low, so the cut cannot latch at power-up.
* R comes back through the keeper alone, over tens of us: a copy of the fall current that
* re-armed it within 0.1 us kept a field drop above 2.4 V, but cut and release then cycled
* at 2 MHz, 2.3 to 3.5 V, in the power-up at ss 0 C (a quarter of it re-armed neither)
XPR R IBN VRECT VRECT sg13_hv_pmos w=2u l=20u ; keeper 4 nA at tt, about 5 x the class-AB standby that XMQR copies (both track IBN); 16 nA released the 5 mA return 0.1 us late (0.24 V more overshoot)
XCR R VSS cap_cmim w=3u l=3u ; 14 fF, as XCH
XMQR R Q VSS VSS sg13_hv_nmos w=2u l=0.5u ; 1 x the rise: with the 4 nA keeper, resets above ~4 mV/us (rise / 4 missed a 10 uA-level return)
* ---- set S = H high, reset RS = R low, reset wins; long L where the input moves slowly
* (1 um stages drew tens of uA from VRECT while H sat at their threshold)
XI1P HB H VRECT VRECT sg13_hv_pmos w=0.5u l=4u
XI1N HB H VSS VSS sg13_hv_nmos w=1u l=4u ; twice the PMOS: trips near 1 V, sooner
XI2P S HB VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XI2N S HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XI3P RS R VRECT VRECT sg13_hv_pmos w=0.5u l=20u ; l 20 um: R sits midway on a slow ramp (2.3 mV/us), at l 4 um this stage drew 0.45 uA there
XI3N RS R VSS VSS sg13_hv_nmos w=0.5u l=20u
* NOR latch: HOLD = NOR(RS, QB), QB = NOR(S, HOLD)
XL1A L1 RS VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XL1B HOLD QB L1 VRECT sg13_hv_pmos w=1u l=0.45u
XL1C HOLD RS VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XL1D HOLD QB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XL2A L2 S VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XL2B QB HOLD L2 VRECT sg13_hv_pmos w=1u l=0.45u
XL2C QB S VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XL2D QB HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCHO HOLD VSS cap_cmim w=3u l=3u ; 14 fF on each side of the latch: as it resolved at VRECT ~0.5 to 1.5 V on power-up, bare, the solver stopped (amp_offset, tt, RANGE 0, 0 C)
XCQB QB VSS cap_cmim w=3u l=3u
XI4P HOLDN HOLD VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XI4N HOLDN HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* ---- SW = EN and not HOLD, driving the shunt's 120 um source switch (about 0.3 pF) in ns
XNAP NS EN VRECT VRECT sg13_hv_pmos w=1u l=0.45u ; NS = NAND(EN, HOLDN)
XNBP NS HOLDN VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XNAN NS EN NSN VSS sg13_hv_nmos w=1u l=0.45u
XNBN NSN HOLDN VSS VSS sg13_hv_nmos w=1u l=0.45u
XSWP SW NS VRECT VRECT sg13_hv_pmos w=8u l=0.45u ; switch driver
XSWN SW NS VSS VSS sg13_hv_nmos w=4u l=0.45u
* ---- timer TM: from the cut's set, ~45 us to the end of the freeze (TB), ~70 us to the end of
* the cut (TR) (48 and 68 us in the regain bench, tt, extracted). The integrator keeps its charge through a gap and then takes the gate down,
* so the cut ends with the gate low wherever the field stays low (frozen for 0.9 ms the gate
* crept to VRECT, and the release after a field drop cut VRECT to 0.9 V; a cut held until a
* rise let a field back at 1 mV/us reach 7.9 V with the main shunt cut). No other fall
* freezes it (a share of the fall current held the gate at 0.8 V while VRECT fell to 0.95 V)
XTC TC IBN VRECT VRECT sg13_hv_pmos w=2u l=20u ; ~4 nA, only while the cut holds
XTS TM HOLDN TC VRECT sg13_hv_pmos w=0.5u l=0.45u ; PMOS pass: TM can climb to VRECT, past both thresholds
XTD TM HOLDN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; cleared with the cut
XCT TM VSS cap_cmim w=3u l=3u ; 14 fF and the wiring
XI8P TB TM VRECT VRECT sg13_hv_pmos w=0.5u l=4u ; long L: TM moves slowly; NMOS twice: trips first, near 1 V
XI8N TB TM VSS VSS sg13_hv_nmos w=1u l=4u
XI9P TX TM VRECT VRECT sg13_hv_pmos w=2u l=4u ; PMOS four times: trips later (TM about 1.3 V in the regain bench, tt)
XI9N TX TM VSS VSS sg13_hv_nmos w=0.5u l=4u
XI10P TR TX VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XI10N TR TX VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XTRN R TR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; the timer's end resets the cut
* ---- integrator freeze FRZ = HOLD and TB: only in the cut's first ~45 us
XFAP FRZB HOLD VRECT VRECT sg13_hv_pmos w=1u l=0.45u ; FRZB = NAND(HOLD, TB)
XFBP FRZB TB VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XFAN FRZB HOLD FZN VSS sg13_hv_nmos w=1u l=0.45u
XFBN FZN TB VSS VSS sg13_hv_nmos w=1u l=0.45u
XI7P FRZ FRZB VRECT VRECT sg13_hv_pmos w=1u l=0.45u
XI7N FRZ FRZB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends vgl_guard
