# Design notes: failures met, with cause and fix

Each entry is a design failure met while building the limiter, the cause found, and the fix.
Figures name the bench and corner that gave them (`signoff sim signoff/vistaglimiter.toml
BENCH --corner C`, schematic netlists).

## vgl_div

1. **Ratio spread over budget at w = 0.5 um.** The plan's 441-square unit at w 0.5 um
   (0.5 x 185 um) has a mismatch of about 0.52% (1 sigma) per unit in the kit's rhigh model,
   which gave a ratio sigma of 0.166% at n = 10 over the 30 fixed seeds (div_blk, tt), against
   the 0.12% budget. Fix: the same squares at twice the area, w 0.7 um x l 273.5 um: 0.112% at
   n = 10 and 0.090% at n = 12 (div_blk --samples 30, tt).
2. **The wider string spoiled the divider's flatness.** Its own distributed capacitance loads
   the taps at tens of kHz, more at tap 12: with Cff 2 pF against 2 pF, RANGE 0 fell to 0.863
   of its DC ratio at tt and 0.845 at ff (budget 0.87). Fix: Cff 2.5 pF and a fixed 2.4 pF,
   centred between the ranges: 0.879 to 1.141 over tt, ss and ff at 0 and 70 C (div_blk,
   amplifier gate stood in by 0.5 pF). The flatness holds for an amplifier gate of about 0.4
   to 0.7 pF; outside that the fixed capacitor must follow.
3. **The first fixed capacitor (2.0 pF) was off centre even at w 0.5 um** (RANGE 0 at 0.877,
   tt). Fixed with item 2.

## Benches

4. **The shunt bench's first gate servo found a false operating point** (gate at 2.6 kV,
   VRECT 11.7 V): an unbounded controlled source of gain 300. Fix: a servo bounded to 0 to
   2.5 V by tanh (shunt_blk).
5. **Bench slips:** a `{param}` written inside `.control` is not expanded (read it from a node
   voltage instead); a ratio of node voltages divided by zero at t = 0; a vector from one
   analysis can't be used after the next analysis runs (carry it as a variable).

## vgl_bias

6. **IB moved with the supply.** With 1u/8u NMOS, IBN at VRECT 1.5 V was 4% below its 3.0 V
   value (budget 10%, but the margin was thin): drain-induced shift in the output NMOS and the
   K-side NMOS. Fix: 3u/24u units: 1.4% (bias_blk, ratio15 0.985 to 0.988 over the corners).
7. **ff 70 C above the 12 to 35 nA window.** The first cut gave 37 nA there. Cause: the kit's
   rhigh corners are about +/-25% (1020 and 1700 ohm/sq), not the +/-15% the plan assumed.
   Fix: RB re-centred (six units of 0.5 x 187 um, about 3.6 MOhm): 19.1 nA at tt, 12.6 nA at
   ss 0 C, 34.2 nA at ff 70 C (bias_blk). The margins stay thin (about 3.5% and 2%).
8. **Injector too strong.** At 0.5u/2u it pushed uA peaks onto IBN; at 0.5u/40u start-up took
   39 us at ss 0 C. Fix: 0.5u/20u (startup, worst 34 us at ss 0 C with a 1 us ramp).
9. **The shunt gate glitched when EN rose.** With ENB as plain NOT EN, OUT jumped to 0.79 to
   1.13 V each time EN rose at VRECT 3.0 V, while the amplifier's bias was still restarting.
   Fix: ENB = NAND(EN, RDY), RDY a bias-ready flag (IB/4 charging 96 fF): the amplifier stays
   clamped until 8 to 26 us after the core starts; OUT now peaks at 0.7 to 9 mV after EN rises
   (startup bench with the real vgl_amp).
10. **IBN spread from mismatch.** With 2u/10u mirror PMOS the IBN sigma was 5.1% (20 seeds at tt,
   ngspice runs outside the registered benches); 4u/20u brought it to 3.9%, at 7 us more start-up at ss 0 C. Its 3 sigma still
   exceeds the corner margins above; the bias budget does not count mismatch.

## vgl_amp (block work, amp_blk bench)

11. **Adaptive bursts of 47 uA gave a relaxation oscillation** in the block bench: the V-to-I
    NMOS had no current limit. Fixed first by degeneration; the current is now proportional (item
    20).
12. **Slew stalled:** the first load mirror (w 1 um, l 80 um) could not sink microamps. Fix:
    w 8 um, l 10 um, the same area.
13. **The fast pull-down fired, and N1 was kicked, during adaptive bursts:** the sense units
    shared the main tail and their slow mirrors lagged. Fix: separate sense pairs, each with its
    own tail and n-well.
14. **At power-up OUT rose to VGS2 (0.47 V):** stage 2's pull-up came on before stage 1 had
    headroom. Fix: a PMOS gate (XSW, gate at VREF) in series with the pull-up, passing it only
    above VRECT of about 2.05 V; w 1 um, l 2 um, since a wide one still leaked at 1.66 V.
15. **The sense node floated up while its pair was starved** (VRECT 1.6 V), tripping the
    adaptive current. Fix: a 1 nA sink on S from the bias line.
16. **A lone .op at +15 mV landed on the off state.** Fix in the bench: DC sweep continuation,
    and onset and release read from a transient ramp.
17. **Excess phase of 20 deg at 40 kHz** with Rz about 1.2/gm2 (load-mirror doublet plus
    stage 2's pole). Fix: Rz about 1.5/gm2 (500 kOhm).
18. **GBW 1.7 kHz at ff 70 C.** Fix: Cc from 10 to 11.6 pF.
19. **A clamp from N1 to VSS cut the DC gain from 109 to 81 dB** (it leaked at balance). Fix:
    the idle clamp is a diode from N1 to OUT, off in regulation.

## The whole loop (vlim, loop, function benches at tt)

20. **The tripped adaptive current made the whole loop oscillate.** In the block bench the
    amplifier met its budgets, but in the loop VRECT swung between 2.8 and 3.9 V: each time the
    comparator-style adaptive current tripped (regenerative, about 3 to 6 uA), its pull-up
    current into OUT crossed the 500 kOhm nulling resistor and stepped the shunt gate by 1 to 2 V
    within a microsecond; the shunt emptied the 1 nF node, the fast pull-down tripped, and the
    cycle repeated. Removing the adaptive current showed the small-signal loop itself regulating
    at 3.000 V, but with 0.43 V/ms of slew VRECT overshot to 4.8 V. Fix: the adaptive current is
    now proportional to the sense pair's excess current (a diode at S and a 160x mirror, no
    regeneration), so it rises smoothly with the error and hands over to the small-signal loop:
    vlim at tt -0.08 mV, peak at tt 3.21 to 3.23 V.
21. **The adaptive tail at 4x the pull-up crashed N1 and pulled the Cc/Rz node below VSS**
    (-0.35 V), and ngspice stopped there. Cause: the tail's share reaching N1 exceeded what the
    1.5x pull-up could carry through Cc, so M2 turned off. Fix: tail 1x against pull-up 1.5x, so
    M2 keeps conducting and takes the difference.

## Benches and the solver

22. **The loop bench's operating point was not the settled state.** The AC runs linearise an
    operating point; ngspice's .op found VRECT at 9.2 V with the shunt off (the bench's EN
    driver had a ground-referenced input, so at 9 V its output was not high) and, after that
    was fixed, VRECT near 0 V (the bias's start-up is dynamic, so DC also admits the bias's
    zero-current state). Nodesets on a few nodes and ngspice's transient operating point did
    not help. Fix: the EN and RANGE drivers take VRECT-referred inputs; the loop bench settles
    the loop by transients from power-up, writes every node's final voltage (wrnodev), and its
    post script runs the AC analyses with those as nodesets; it gives no figure unless the AC
    operating point is the transient's (VRECT within 5 mV) and the shunt carries ishunt within
    10%.
23. **At 10 uA the first correction of the source overshot** (the shunt carried 19.6 uA): the
    loop had not settled in 4 ms, so the measured VRECT was 19 mV high. Fix: up to two
    corrections, and 25 ms transients at 10 uA (the loop's crossover there is hundreds of Hz).
24. **'Timestep too small' at scattered events** (the adaptive onset, the EN edge, the power-up
    ramp), a different run each time the stepping changed. Fix: the configuration's solver
    options add rshunt = 1e14 ohm (moves VLIM by under 0.01 mV) and trtol = 1.
25. **The proportional adaptive current was too weak for the specification's slew floor.** With
    a 160x mirror, amp_blk gave 57 nA of adaptive current at 15 mV beyond balance and OUT
    slewed only 11.7 V/ms for a 40 mV step (the specification asks at least 40 V/ms); the loop
    rows were met all the same (peak 3.265 V at ss 70 C). Fix: a 640x mirror (XNAD w 40 um):
    40.4 V/ms and 0.23 uA at 15 mV in amp_blk at tt; peak at ss 3.16 to 3.17 V. The plan's
    budget of 2 uA at 15 mV (200 V/ms) is not reached: the proportional current reaches it
    only further from balance; over 30 seeds the slew is 29 to 47 V/ms, so the 40 V/ms floor
    is not held in every sample. Both stand open in signoff/pending (amp_slew_budget).

## vgl_amp, second landing

The amplifier brought to the specification's GBW (about 2 kHz) and to its 40 V/ms floor for
the shunt gate's rising slew (issue 6, step 1), with a short deck for that slew and a planted
fault it catches (step 2). Figures are from schematic netlists. `slew` is the new bench
(bench/slew.sp: vgl_bias feeds vgl_amp, vgl_shunt loads it, VRECT 3.0 V through 10 Ohm, VREF
through 10 kOhm; a servo run finds the amplifier's balance, then VFB steps in 1 us from 50 mV
below VREF to 40 mV above that balance; slew_vpms is OUT's slope from 0.2 to 0.8 V). Runs
marked "by hand" are the registered decks run with ngspice outside signoff at the named corner
and temperature.

26. **Cc halved: GBW right, slew still short of the aim.** Cc from 11.6 to 5.96 pF (one
    cap_cmim of 63 x 63 um, under the 8 pF a device): GBW 0.95 -> 1.85 kHz at tt (amp_blk),
    slew 45.6 -> 88 V/ms at tt (slew, by hand). Only about half of the adaptive tail reaches
    Cc: the Cc current is stage 1's imbalance, about 0.45 of the tail at 40 mV in weak
    inversion (OUT - NZ across Rz read 0.25 V, 0.5 uA, with 1.15 uA of adaptive tail), and the
    pull-up's surplus goes through M2. Kept; the adaptive current had to grow.
27. **A larger adaptive mirror was slow to start.** XNAD at w 80 um (1280 x): 137 V/ms at tt,
    but 29 us from the edge to OUT = 0.8 V, since the excess current has twice the gate to
    charge at node S (slew, by hand). Rejected.
28. **Sense tail doubled.** XMTA 10 -> 20 nA, with the onset sink XPL doubled to 2 nA so that
    the onset stays at 10% of the tail (VFB about 10 mV above VREF): the excess at 40 mV
    doubles and S charges twice as fast: 237 V/ms and 11.9 us at tt (slew, by hand); over the
    rows 115.5 (ss, 70 C) to 450.1 V/ms (ff, 0 C) (`signoff sim ... slew --corner tt,ss,ff`),
    168.9 to 367.9 V/ms over the 30 seeds at tt (`--samples 30`). Quiescent current 395.6 ->
    405.7 nA (iq, tt). Kept.
29. **amp_blk's balance servo oscillated with the stronger adaptive path.** Its copies xb and
    xe held VFB = VREF + (0.9 V - OUT) through an unbounded source: from power-up VFB sat
    0.9 V above VREF, the adaptive current ran at full scale, and the loop of gain 1 around
    the proportional adaptive path (no node capacitance in it, unlike the limiter's 1 nF)
    kept relaxing between OUT = 0 and 1.6 V with a 30 us period; the run crawled at ns steps.
    In the limiter the same crossing is smooth (peak at ss 0 C: the gate tracks the ramp with
    the adaptive current on, no ringing, by hand with node probes). Fix in the bench: the servo
    bounded to +/-50 mV by tanh, as in slew; xb settles at OUT = 0.900 V.
30. **Rz kept near 1.6/gm2, as three units.** The 165 um strip became three rhigh units of
    55 um in series (178 kOhm each, 535 kOhm in all). Four units (714 kOhm) gave 91.4 deg
    against 84.4 at ff 0 C, 5 mA, RANGE 0 (loop, by hand), with no margin needed and a larger
    step of OUT when the adaptive current starts: three kept. Whole loop row: 79.9 to 92.6 deg
    (`signoff sim ... loop --corner tt,ss,ff --samples 0`), crossover up to 21 kHz at ff, 5 mA.
31. **XNAD's leakage at ff 70 C.** With OUT balanced, amp_blk reads 0.153 nA through the
    adaptive diode at ff 70 C (the first cut 0.115 nA), 1.8% of that corner's 8.4 nA static
    tail; at tt it is 0.003 nA, and under 0.02 nA at ss. Other shapes of the same W/L leaked
    more: w 80 l 2 um 0.31 nA, w 20 l 0.5 um 0.26 nA (amp_blk, ff 70 C, by hand). Left as it
    is: it adds 1.8% to the main tail (GBW), and nothing to the balance point.
32. **The second circuit fault.** Candidates planted in copies and run on the slew row's six
    points (by hand): the adaptive pull-up XPAO at w 1.5 um in place of 15 um is not caught
    (60 to 182 V/ms: the Cc current comes from stage 1, and 0.15 x of the adaptive current
    still carries it); the sense tail at w 0.4 um (2 nA against its 2 nA sink) kills the
    adaptive current (no crossing of 0.8 V: the sentinel); the adaptive mirror XNAD at w 4 um
    in place of 40 um (a decimal slip, ratio 64 in place of 640) gives 15.2 to 66.4 V/ms,
    4 of 6 points under 40 (`signoff sim ... slew --corner tt,ss,ff` on a patched copy),
    while GBW stays 1.85 kHz. Planted as tests/faults/amp_mirror_slip.patch, fails =
    "spec:amp_slew": it tests the row's margin, not only a dead adaptive path.
33. **Rz's short is not the fault.** The plan's candidate, Rz shorted in a copy, kept 66.7 deg
    on the first cut (worst of the loop row at ff and tt, 1 and 5 mA); on this landing's
    amplifier, 63.7 deg (ff, 0 C, 5 mA, RANGE 0; loop at ff, RANGE 0, 1 and 5 mA, 0 and 70 C,
    by hand on a copy with Cc tied to OUT): the right-half-plane zero gm2/Cc, about 80 kHz,
    sits well above the 21 kHz crossover, so the phase_margin row cannot catch it.
34. **The slew deck's sentinel.** A failed ngspice measure leaves no vector, and
    `length(x) = 0` on a missing vector is false, so the first draft of the deck printed no
    figure (an ngspice error) instead of -1e6. Fix: each measured time is set to -1 before its
    measure (a failed measure keeps it) and tested for < 0; amp_blk's measures changed alike.

## Layout (layout/vistaglimiter.py; `signoff run` of each drawn cell's configuration)

35. **Lone via pads failed the metal area rules** (M3.d, M4.d: 0.144 um2) in vgl_div's stacked
    vias. Fix: pads of 0.4 x 0.4 um on Metal2 to Metal5 (Metal1 keeps 0.29 um on the strips).
36. **A Metal2 notch of 0.18 um between a finger's via pad and the gate contact's pad**
    (M2.b) on the 1 um-long switches. Fix: the gate contact 0.6 um beyond the last strip.
37. **Long PMOS failed the latch-up rule** (LU.a: no P+ in a well more than 20 um from a tie):
    first the core mirror (4u/20u) with its one tap at the gate end, then the amplifier's
    1u/40u bias copy even with a tap at each end, since the channel counts as P+. Fix: a PMOS
    longer than 15 um gets an ntap strip along its whole length below it.
38. **The shunt's first straps were one via per finger on a 0.32 um track**: about 18 Ohm of
    vias per finger (9 Ohm each, process specification, section 2.14) and 14 Ohm of Metal3
    along the row, some 70 mV at 5 mA against the 5 mV budget. Fix: Metal1 and Metal2 over each
    finger with a via every 0.41 um, drain and source straps on Metal3 to Metal5 over the two
    halves of the fingers with via arrays, and TopMetal1 pads at opposite ends.
39. **TopVia1 drawn at the lower vias' size and pitch** (TV1.a/b/d) and **the guard ring's
    active 0.2 um from the thick-oxide edge** (TGO.b). Fix: TopVia1 0.42 um on a 0.84 um pitch
    with 0.42 um of TopMetal1 around; the thick-oxide marker over the whole ring.
40. **The top's GSH was open in LVS**: the shunt's gate track left on Metal3 and rose on Metal4
    with no Via3 between. Fix: the via at the turn.
41. **The divider's flatness left its budget once the real amplifier loaded VFB.** div_blk
    had stood in 0.5 pF for the amplifier's gate; the drawn amplifier loads VFB with about
    0.3 pF, and RANGE 1 rose to 1.21 of its DC ratio at ss (budget 0.87 to 1.16). Fix: the
    fixed VFB capacitor from 2.4 to 2.7 pF (42.6 um square): 0.885 to 1.137 over tt, ss and
    ff in both ranges (div_blk --at rng=0,1, extracted).
42. **The fast pull-down failed the field drop once drawn.** On the extraction VRECT fell to
    0.29 V after the 2 us fall (field_drop_vmin, full run of CI; 1.63 V on the schematic). Read
    from the drop bench's waveforms at tt: the trip node F rose 0.05 V in the first 0.9 us
    where the schematic's rose 0.64 V. F is charged through XFB by the charge of the sense
    tail node CSF as CSF follows the falling VFB; drawn, F carried 44 fF of wiring on a spine
    across the block (the schematic had none). Moving the pull-down's devices into one row of
    their own cut F, CSF and NSA to 13 to 15 fF: 0.41 to 0.56 V. A four times larger sense tail
    (10 nA) did not help (0.36 to 0.47 V: the charge comes from CSF, not the tail), nor did
    40 fF from VFB to NSA (0.34 to 0.52 V: NSA already fell as fast as on the schematic). Fix:
    150 fF of MIM from CSF to VSS, whose charge lifts F within about 0.3 us: 2.21 to 2.28 V,
    recovery 7.9 to 9.4 us (drop at tt, ss, ff, extracted); peak 3.154 V (ss), function 0
    misses at every corner (extracted); the tail stays at 2.5 nA.
43. **amp_blk fed its copies from ideal IBN sinks and loaded them with 2.5 pF** (issue 6 asks
    every bench to use the real neighbours). Fix: each copy now has its own vgl_bias (EN from
    the tag's driver) and vgl_shunt; the amplifier's supply current is read through a 0 V
    source in its VRECT pin, and xa prints the bias's state at its AC operating point
    (bias_nrb_v). The figures of items 26 to 34 came from the stand-in version. With the real
    neighbours (`signoff sim ... amp_blk --corner tt --schematic`, one run): GBW 1.76 kHz,
    phase at the GBW -90.4 deg, DC gain 109 dB, adaptive current 0.46 uA at 15 mV, 0.003 nA
    at balance, onset 10.7 mV and release 6.6 mV from balance, slew 143.8 V/ms, supply
    current 143 nA, the highest OUT at power-up 0.26 V, fast pull-down 14.1 us, bias at
    68.5 mV across RB (running).
44. **The model's first rising slew came from OUT held by the fast pull-down**, and its peak
    ramp ran 36 mV above the transistors' (model bench, tt, RANGE 1, 3.181 against 3.145 V):
    the rise steps began with VFB 150 mV under VREF, so each measured rise carried the
    pull-down's release and read 47.5 V/ms of boost at 40 mV where the slew bench reads
    143.8. On a source ramp VFB nears VREF from below and the pull-down has let go before the
    error turns positive. Second attempt: 150 mV under for 20 us, then 20 mV under for 40 us,
    then the step: 27.6 mV at tt, but 118.8 mV at ss (3.267 against 3.149 V), since 20 us at
    150 mV under could not bring OUT down from 2.66 V at ss, and the 150 mV rise started at
    2.17 V. Fix (third attempt): 300 mV under for 20 us, then 20 mV under for 40 us; peak
    against transistors 47.5 mV at ss, 27.0 mV at tt, 5.2 mV at ff (model bench, RANGE 1, one
    run each, `signoff sim ... model --corner C --at range=1`). The model stays the higher
    one: its rise is one rate to OUT 0.9 V for each error, delay included, where the
    transistors' adaptive current is already building while the error grows.
45. **The model's I-V record passed a level that had not settled.** At ss, RANGE 0, the 10 uA
    level read 2.5186 V with 0.39 uA in the shunt after its 6 ms hold, yet no miss: VRECT was
    flat (the gate was still rising from cut-off at wu e alone, 73 V/s at 9 mV of VFB error,
    with no adaptive boost at 10 mV at ss), so the ripple and drift checks saw a settled node.
    Fix: a level counts as settled only if its shunt current is also within 10% of the level
    (as bench/vlim.sp does), and the levels of 10 to 50 uA are held 20 ms; the same level then
    reads 2.4999 V with 9.7 uA (tb_records.sv, iv, on the ss RANGE 0 parameters of
    `make records`).
46. **Reader bursts with 100% ASK overshoot the limit at 1 and 5 mA (the model's records).**
    In `make records`, every gap of every burst at the 1 mA and 5 mA levels is followed by
    VRECT at the source's open-circuit level (4.5 and 12.5 V at RANGE 0, 5.0 and 13.0 V at
    RANGE 1), at every corner and Tari; at the 10 uA level the highest VRECT is 3.019 V. Cause:
    the specification's node (2 kOhm parallel to 1 nF, 2 us) empties in a pulse of 3 to 12.5 us,
    the bias is lost below 0.8 V and the fast pull-down has taken the shunt's gate to 0 V; when
    the field returns VRECT climbs at about (6.5 mA - 1.5 mA) / 1 nF = 5 V/us, so the gate would
    have to reach its 1.15 V within some 60 ns, about 17 V/us against a slew of 0.1 to 0.35 V/us
    (row amp_slew). No slew-limited loop can follow; by the same reckoning (not simulated) a
    gate held up through the gap would not help, since it falls with VRECT as the node
    empties. Not fixed: the specification's architecture has no fast clamp, and its node has
    no storage that rides through a pulse. The datasheet says so, and the records keep the
    misses.

## Layout of the guard and the switched shunt (`signoff run` of vgl_guard, vgl_shunt, vgl_amp and vistaglimiter_top, -j 2)

47. **The two-row shunt's first straps put 6.7 mV of metal and vias in the 5 mA path** (hand
    calculation as in doc/layout.md, against the 5 mV budget). Cause: the current now crosses
    two devices in series, so every strip's Via1 and Via2 are passed four times, not twice,
    and the guard section sits between the main devices and the VRECT pad (24 um, 6.6 squares
    of Metal3-5). Fix: TopMetal1 along the VRECT and VSS straps end to end, with TopVia1
    arrays (18 mOhm/sq, the kit's Magic extraction rules; 11 mOhm/sq with Metal3-5 under it):
    4.3 mV.
48. **GG's riser beside GSH's coupled 23 fF into the loop's gate** (top extraction, GG to GSH,
    of which 1.6 fF inside the shunt): the two Metal4 risers from the shunt's right edge to the
    channel ran 0.5 um apart over about 170 um, and GG swings to VRECT in a guard event. Fix:
    the risers 4 um apart: 6.7 fF.
49. **shunt_vgs (ff) and amp_offset (ff RANGE 0 at 0 C, ss RANGE 1 at 0 C) stopped at power-up**
    with 'Timestep too small ... trouble with node "vr"' at 47 and 62 us, on the drawn shunt and
    the drawn amplifier; both pass on the schematics (`signoff sim ... --schematic`). Read from
    the stopped runs (every node saved): the guard's NOR latch (HOLD, QB) comes up midway at
    VRECT 0.47 to 0.6 V and resolves just there, HOLD falling 0.21 to 0.14 V in 0.26 us, and the
    solver stops in that flip. Whether it stops depends only on the step sequence: the stopped
    runs pass with a largest step of 1 us (both), or 4 us (shunt_vgs), a first step of 0.5 us
    (both), or trapezoidal integration (amp_offset); gmin 1e-15, itl4 50, trtol 7 and xmu 0.4
    stop at the same instant (amp_offset). Fix, for these two benches: a largest step of 1 us
    (was 2 us); all runs of both rows then pass (shunt_vgs 1.1455 to 1.3842 V, amp_offset
    -0.090 to -0.059 mV). Open: the latch has no
    defined state until VRECT reaches its devices' threshold, and every bench that powers up
    the limiter passes through that flip; the models configuration's benches (2 us and 5 us
    largest steps) were not run here.
50. **guard_iq misses at ff** (project row, at most 20 nA): 21.63 nA at ff 0 C, 20.70 nA at ff
    70 C, 19.90 nA at tt, 18.47 nA at ss (guard_blk, extracted; the schematic within 0.01 nA).
    Cause, from the pin's branches at tt (schematic): the slope sense's class-AB standby is
    about 3 nA (XMPF 3.03 nA), not the 2 nA of the netlist's comment, and it is copied three
    more times: XMPT 3.17 nA (the fall tail), XMQT into XMPA 3.31 nA (the up tail) and XMPS
    4.03 nA; three of the four IBN copies conduct, XPB and XPL 2.17 nA each and XPR 1.88 nA
    (XMQR sinks that much of the 2 nA keeper, so R sits at 2.64 V, 57 mV under VRECT; 2.55 V
    at ff 0 C). Not fixed in the layout: the standby is set by the guard's netlist. Fixed in
    the netlist at 4b3e040 (entry 66): 14.0 nA at tt, 12.3 at ss, 15.5 at ff (`signoff run
    signoff/vgl_guard.toml`, extracted); the pending row was removed.

## Fast field events: the starting point

The limiter as landed (netlist/ unchanged since 11655ea), drawn and extracted (`make layout`),
on the storage front of bench/tb_rect.inc, before vgl_guard. Runs at commit d15aac6, one
ngspice thread each:
- P-tt: `signoff sim signoff/vistaglimiter.toml powerup --corner tt --at tramp=1e-6,1e-5,1e-4,3e-4 -j 3`
- P-ss0: `signoff sim signoff/vistaglimiter.toml powerup --corner ss --at temp=0 --at tramp=1e-6,1e-5 -j 2`
- A-tt: `signoff sim signoff/vistaglimiter.toml ask --corner tt --at range=0,1 -j 2`

Waveforms were read from the same decks run by hand (ngspice on the run folder's deck, more
nodes saved), which printed the same figures.

| powerup, RANGE 1 | run | vmax_v | ripple_mv | t15_us | ten_us | run time |
|---|---|---|---|---|---|---|
| tramp 1 us | P-tt | 11.658 | 24.985 | 0.7126 | 0.46705 | 176 s |
| tramp 10 us | P-tt | 11.654 | 0.068936 | 2.6014 | 1.5202 | 60 s |
| tramp 100 us | P-tt | 8.688 | 0.049175 | 13.549 | 5.9909 | 56 s |
| tramp 300 us | P-tt | 3.1851 | 0.037175 | 36.635 | 13.291 | 73 s |
| tramp 1 us, 0 C | P-ss0 | 11.791 | 2724.3 | 0.70128 | 0.4935 | 303 s |
| tramp 10 us, 0 C | P-ss0 | 11.79 | 2724.3 | 2.5827 | 1.6526 | 315 s |

| ask, A-tt (mV; vpre in V) | RANGE 0 | RANGE 1 |
|---|---|---|
| 10 uA, Tari 25: vpre, over, dip, settle, ripple | 2.50039, 17.245, 128.649, 11.523, 1.47992 | 3.00052, 16.601, 127.436, 11.863, 1.202 |
| 10 uA, Tari 6.25 | 2.50039, 7.347, 51.2039, 4.304, 0.705887 | 3.00051, 6.71, 51.3289, 4.129, 0.549711 |
| 1 mA, Tari 25 | 2.50039, 1263.68, 669.705, 0.255, 0.991659 | 3.00051, 1196.05, 668.502, 0.149, 0.228553 |
| 1 mA, Tari 6.25 | 2.50039, 1258.64, 777.944, 0.245, 1.00637 | 3.00051, 1135.3, 826.871, 0.153, 0.3866 |
| 5 mA, Tari 25 | 2.5004, 8884.55, 1195.13, 0.156, 2.11649 | 3.00051, 8623.56, 1283.31, 0.836, 7.64073 |
| 5 mA, Tari 6.25 | 2.5004, 8882.5, 1214.38, 0.154, 1.85125 | 3.00051, 8622.01, 1208.74, 0.009, 0.955407 |
| worst: over_10u_mv, over_1m_mv, over_5m_mv | 17.245, 1263.68, 8884.55 | 16.601, 1196.05, 8623.56 |
| worst: dip_mv, settle_mv, ripple_mv | 1214.38, 11.523, 2.11649 | 1283.31, 11.863, 7.64073 |
| drift (largest), pace_ns, run time | 0.009, 49.2194, 775 s | 0.035, 49.7734, 874 s |

The run times were taken with two or three runs at once on a shared machine.

51. **The bias-ready flag clamps the shunt through every fast rise.** ENB = NAND(EN, RDY), and
    RDY hangs on 96 fF to VSS, charged by a quarter of the core current. When VRECT rises faster
    than RDY can follow, the PMOS of the NAND on RDY turns on, ENB rises and XEN1 holds the
    shunt's gate at 0 V. 10 us power-up (P-tt, by hand): ENB is 5.1 V at 6 us, 6.9 V at 10 us
    and 2.7 V at 13.4 us, and VRECT climbs at the open-circuit rate to 11.65 V. Then ENB falls,
    GSH is released, and VRECT falls to 2.48 V by 15 us. It is 3.90 V at 20 us and settled by
    40 us. 100 us power-up: ENB sits at 0.8 to 1.1 V from 30 to 70 us (RDY 2 to 3 V behind VRECT),
    the peak 8.688 V at 70.1 us is where RDY comes within 1.8 V of VRECT, and VRECT is at 3.04 V
    10 us later. At the 5 mA level each ASK return does the same: VRECT rises at 4.4 V/us, RDY
    lags by up to 4.9 V, ENB reaches 3.9 V, and VRECT reaches 11.62 V 6 us after the return
    (A-tt, RANGE 1, by hand, and one 12.5 us pulse by hand with RDY saved). When ENB falls, GSH
    goes to 8.8 V within 50 ns (a 3.3 V oxide), the shunt draws 0.53 A, and VRECT falls from
    11.6 to 1.79 V. That undershoot, not the pulse itself (2.12 V), sets dip_5m. Not fixed here
    (benches only). The guard will have to bypass ENB, or RDY must be referred to VRECT.
52. **At 1 mA the fast pull-down holds the gate through the return.** At the pulse's start the
    shunt keeps drawing current while VRECT falls 0.67 V. F trips, and GSH reaches 0 V about
    1 us after the pulse's start. F stays at 0.86 to 1.06 V through the low and after the
    return, so GSH rises only about 2.5 us after the return. Meanwhile VRECT climbs at 1 V/us,
    to 4.03 V on the burst's first pulse and 4.196 V on its worst (RANGE 1, Tari 25), and it
    settles within 10 us. ENB rises only to 0.04 V there. So at 1 mA the shunt takes about
    1 us to let go (the plan asks for under 1 mA within 50 ns of a 5 V/us fall), and F holds
    the return. At 5 mA the release takes about 0.25 us.
53. **At 10 uA the shunt never lets go, and each pulse winds the gate down (R27, measured).**
    A 12.5 us pulse takes VFB only about 60 mV down, under the pull-down's 65 mV. The limiter
    keeps drawing 8.6 to 11.4 uA through the low, so VRECT sags 150 mV (dip 127 mV plus the
    tag load's 25 mV). GSH loses about 2 mV a pulse: after the 16 symbols of Tari 25 it is
    0.505 V against 0.540 V, and the limiter draws 4.6 uA. VRECT sits 16 mV high 20 us after
    the burst and 11.9 mV high at the end of the 200 us hold (settle_10u_t25). It comes back
    within 1 mV 1 to 1.5 ms after the burst (RANGE 1, by hand).
54. **A relaxation cycle after fast events, and at tt too.** At ss 0 C, after a 1 or 10 us
    power-up, VRECT never settles. In the last 100 us of the 10 us run it swings from 2.08
    to 4.81 V with a period of 1.45 us (0.69 MHz). S (0.60 to 0.91 V) and F (0.70 to 1.52 V)
    are both active in every cycle, GSH swings from 0 to 2.2 V and the shunt's current peaks
    at 28 mA in the limiter (R22). At tt the 5 mA level after a burst is marginal: whether the
    same cycle is still running at the hold's end depends on the solver's steps. Draft decks
    at tt, RANGE 1, whose 5 mA holds were as in A-tt (item 54), gave these ripples in mV:

    | steps | ripple_5m_t25 | ripple_5m_t6 |
    |---|---|---|
    | at most 50 ns everywhere | 0.94 | 1.71 |
    | at most 200 ns | 0.96 | 14.5 |
    | at most 1 us | 2846 | 2811 |
    | at most 5 us | 14.9 | 16.4 |
    | early pacer, up to 144 ns near bursts | 2856 | 0.96 |
    | A-tt's pacer, under 50 ns near bursts | 7.64 | 0.955 |

    So at 5 mA today's ripple figures say only that the cycle can start; the guard must
    remove it. The 1 us power-up at tt also rings from 5 to 100 us before it settles:
    its 25 mV ripple is the tail, VRECT drifting from 3.0245 to 2.9996 V.
55. **A 300 us power-up overshoots through F, not RDY.** ENB is released near 55 us (VRECT
    2.3 V). F, charged while VFB was below VREF on the way up, still holds GSH at 0.15 to
    0.34 V as VRECT crosses the limit, so VRECT peaks at 3.185 V (81.5 us). After that it
    sits about 22 mV high for 200 us while the shunt's current climbs from 0.5 to 5 mA at the
    integrator's slew (P-tt, by hand).
56. **The EN driver is never the late one.** ten_us is 0.47 to 13.3 us: EN reaches VRECT/2 at
    VRECT of 0.49 to 0.69 V (P-tt, by hand), always before VRECT crosses 1.5 V. The 20 mV knee
    also lets the front leak 5 uA at zero forward voltage, so at the operating point VRECT is
    46 mV with VOC at 0 V.
57. **Levels as the front gives them.** At the 10 uA level the forward voltage is 23.5 mV, where
    the knee passes 13.6 uA and 2 kOhm alone would pass 11.8 uA. So the limiter draws 11.59 uA
    in all at RANGE 1 and 11.68 uA at RANGE 0, against 10 uA plus its quiescent current. The
    loop's settling at that level: from the end of a 10 V/ms ramp, VRECT is within 1 mV of its
    final value after 1.07 ms (RANGE 0) and 1.41 ms (RANGE 1), and within 0.1 mV after 1.73 and
    2.22 ms. The shunt's current is within 2% after 1.25 and 1.64 ms (tt, by hand on the
    extracted top, 20 ms held). ask holds 3 ms before each 10 uA burst and 1 ms before the
    others. Its drift figures (vpre against the mean 500 us earlier) were at most 0.035 mV at
    tt. ss and ff were not run.
58. **Bench slips met on the way.** (a) The first PWL generator let VOC ramp to the next level
    during the 200 us hold after each Tari 6.25 us burst. A dry run with a resistor in place of
    the limiter showed it. With that error the draft deck printed over_10u_t6 91 mV and settle
    20 mV (tt, RANGE 1). The 5 mA holds were not touched: no level follows them. Fix: a point at
    each hold's end, and tests/test_ask_pwl.py. (b) ten_us as `meas ... when ... rise=1 from=T`,
    with T the last sample where EN was below VRECT/2, failed at tramp 1 us: the crossing lies
    between that sample and the next. Fix: interpolate between the two samples in .control.
    (c) A tran's maximum step holds for the whole run. 50 ns everywhere took 23.5 minutes for one
    ask run (draft deck, tt, RANGE 1). 200 ns, 1 us and 5 us took 14.5, 19.5 and 12 minutes, and
    changed the 5 mA figures (item 50). Fix: the gated quadrature step pacer in ask.sp, with
    steps under 50 ns (pace_ns) around the bursts only. That gives 13 to 15 minutes a run, not
    the 6 minutes aimed at: most of the time goes to the 5 mA bursts, whose 11.6 V returns the
    guard should remove.

## vgl_guard: the fast-event guard (issue 12)

Hand runs while designing: the schematic in a scratch copy of netlist/, on the storage front of
bench/tb_rect.inc (VOC behind 2 kOhm, forward only, 1 nF, 1.5 MOhm), either a power-up (VOC
from 0 to the 5 mA level in 1 or 10 us, RANGE 1, EN from the POR driver) or one 100% ASK pulse
(0.5 us edges) after 400 us at the level. These decks were not kept; the committed benches
(bench/powerup.sp, bench/ask.sp) give the rows.

59. **R22's cycle came from the fast pull-down's pump.** Power-up in 10 us, ss 0 C, landed
    limiter: VRECT 2.57 to 3.88 V at about 0.7 MHz to the end of the run (peak to peak 1.37 V
    over 200 to 300 us); the fast pull-down's gate F sat at 0.64 to 0.84 V through every cycle.
    Cause: XCSF, the 150 fF on the sense tail, pumps charge into F at each fall of VFB and F's
    6 x I(A) sink takes nanoamperes, so F never reset and XFD pulled GSH down through the whole
    cycle, with XFN dragging N1 up. With XFD and XFN out: 2.1 mV; with XCSF and XFN out, XFD
    kept: 1.9 mV, 3.0013 V at the end. Fix: XCSF and XFN removed from vgl_amp; the first
    fall of a gap is the guard's work (fb1fe3a). field_drop_vmin still met: 1.70 V at tt
    (schematic).
60. **Candidates weighed** (architecture, "What the events ask"): a coarse bias-free stack
    only bounds (+/-15%); a faster vgl_bias cannot give 60 ns; a floor for the fast pull-down
    keeps the integrator's error; pulling GSH to 0 V and restoring it needs 0.35 pF x 1.3 V
    = 0.45 pC back through Rz and Cc on the return, which drags N1 below VSS (its junction
    clamps it and the integrator loses its charge). Chosen: a guard section of the shunt with a
    gate of its own (GG, so the guard never fights stage 2's Miller loop), driven by a
    slope-biased comparator, and a source switch that cuts the main shunt in a gap while GSH
    keeps its level, so the gate returns to its level from before the pulse (R27) with no
    charge to restore. Hand figures: 5 V/us into a 1 pF sense cap is 5 uA, 12 mV/us (the
    10 uA level's fall) is 12 nA; GG (about 0.2 pF with two 30 um units) rises 2 CD / C_GG,
    about 7 to 10 V per volt of VRECT, so 1.5 V of GG costs 0.15 to 0.2 V of overshoot.
61. **Up path: the first cut rang at 5 MHz.** GG fed 3 x the steered rise current, one 30 um
    unit (gain about 30): at ss 0 C after a 1 us power-up VRECT swung 3.12 to 3.39 V and GG 1.3
    to 2.45 V at about 5 MHz. Cause: loop gain A gm / C_RECT of about 70 MHz against the sense
    node's pole (CD over the diode's gm, 7 to 70 ns). Fix: two units and 2 x (gain about 7):
    stable, peak 3.31 V.
62. **A bias that fed itself.** The follower's bias VB took the up path's I_A too, to be live
    at power-up; with VFB below VREF that is a loop of gain about one through VB (class-AB
    standby 3 x, R held low). Fix: the feed through XNPV only while ENB is high (bias not
    ready).
63. **The cut's first inverter drew tens of uA.** With H at the inverter's threshold during a
    hold (H charged by the fall, discharged by its 4 nA), 1 um stages drew about 25 uA from
    VRECT: VRECT fell 25 mV/us through the whole pulse at the 5 mA level (dip 0.48 V). Fix:
    a NOR latch (set by H, reset by any rise), long-L stages on the slow inputs.
64. **GG emptied at twice the fall current rang at 1 MHz** once H was made fast (power-up
    1 us, ss 0 C: VRECT 3.2 to 3.6 V, GG 1.18 to 1.64 V): a fast H leaves more of the fall
    current to the GG side of its pair. Fix: GG emptied by 1 x the fall current (4b3e040).
65. **GG's leak let VRECT creep to 3.8 V before the amplifier ran.** With an 8 nA leak on from
    the moment IBN starts, the rise current of a slowly rising VRECT could not hold GG against
    it (ss 0 C, 18 to 27 us after a 1 us power-up). Fix: the leak only once ENB is low (the
    amplifier released): peak 3.05 to 3.07 V (ss 0 C, 1 and 10 us).
66. **The latch missed a slow return and held the cut** (10 uA level, tt: R fell only to 1.43 V,
    the cut stayed and VRECT rose to the source's 3.03 V). Cause: reset at rise / 4 against a
    2 nA keeper. A level reset (VFB back near VREF) held the reset in regulation too and broke
    the 1 and 5 mA holds (VRECT fell to 1.34 V); removed. Fix: reset at 1 x the rise against a
    keeper of about 5 x the class-AB standby (both IBN copies, so the ratio holds at every
    corner), the follower at half the replica's width; the IBN copies halved for guard_iq
    (entry 50). H and R on 14 fF each: without them one loop run (tt, 1 mA, RANGE 1, 0 C)
    stopped on a timestep at VRECT 0.5 V (`signoff sim ... loop --schematic`, and a copy of
    its run folder with and without the caps).
67. **The up path's threshold had moved below VREF** when XDG was widened for the faster fall
    tail: GG's sink was 0.5 I_A against 2 I_B, so GG rose from VFB about 25 mV under VREF. Fix:
    XMPS 4 x (GG's sink 2 I_A again). One-pulse and power-up runs after the fix (schematic,
    netlist of 48d423f): power-up peaks 3.11 V (ss 0 C, 1 and 10 us; ff 70 C, 1 us),
    5 mA pulse at ss 0 C: dip 0.26 V (0.23 V with the load's droop added back), over 0.24 V,
    GSH back within 0.2 mV; 10 uA pulse at tt: dip 0.16 V, 2.4 mV high 150 us after.

## The guard in the real-number model (model/; `signoff sim ... model --schematic`, netlist of fb1fe3a)

68. **The model missed model_peak once the guard landed.** At fb1fe3a the transistors' peak
    ramp reached 3.085 V and the model's, without a guard, 3.212 V (126.8 mV against 50; model
    bench, tt, RANGE 1, schematic). Fix: the guard in the model (model/vistaglimiter.sv, its
    parameters from model/decks/guard.sp, notes 49 to 51): 20.3 mV.
69. **The fast pull-down's mean rate took the gate down through an ASK pulse.** Without its
    pump (fb1fe3a) vgl_amp's pull-down trips after a delay and then collapses: on the amp
    deck's fall steps at tt OUT holds for 16.5 us at 100 mV under balance, 6.4 us at 300 mV
    and 0.35 us at 1 V, then falls to 0.3 V within 1 to 3 us. The fall table read a mean rate
    (45 kV/s at 100 mV), so through one 12.5 us pulse, some 90 mV under balance, the model's
    gate would fall about 0.4 V where the transistors' moved 0.3 mV (ask deck, tt). Fix: the
    fall table holds each step's 1/T and collapse rate (fit.trip), with steps added from 60 to
    150 mV, where the trip time passes through a pulse's width; the model charges a trip node at 1/T(e), empties it in T(300 mV)/2.5 (6 I(A) - I(B)
    at balance), and pulls only once it has tripped.
70. **The guard's slope sense is not i = CD dVRECT/dt.** Its class-AB pair (the diode XMQ and
    the follower XMF about node Q, 2 to 3 nA standby) takes up the start of every edge in Q's
    swing, the log of the current over the standby: on the guard deck at tt the cut came
    0.198 V into a 1 V/us fall and 0.289 V into a 5 V/us one, the release 0.30 V into a 1 V/us
    rise, and GG went on rising for 6 us after a rise of 0.1 V (the 1/t tail). A model with
    the current of the brief's equations alone cuts and releases some 0.15 V early. Fix: the
    model's slope sense is Q's equation, dq/dt = dV/dt - k (exp(q/a) - exp(-q/b)), the rise and
    fall currents exponential in q, and SW follows the latch 12 ns later (fit.paths).
71. **The first ASK agreement missed: 51.9 mV at tt** (model 3.059 V, transistors 3.111 V).
    As the source switch closes at the field's return, the main devices' source charge pulls
    their gate down 0.19 V for about 0.3 us (GSH from 0.86 to 0.67 V at tt), and VRECT climbs
    on until GG carries the current; the model's main shunt came back at its full current.
    Fix: the gate's dip (depth, and the time constant of the same area) read on the guard
    deck, where the amplifier servoes the gate to its 1 mA level, and applied to the model's
    main shunt as the switch closes: 4.4 mV at tt (15.1 mV with the fit of note 51).
72. **The guard's fit traded its parameters against each other.** With the standby k fitted to
    GG's fall after u0, k came out 1.5 times IBN/10 at tt and the thresholds followed it; a
    round trip (guard deck events made by the model's own equations, tests/test_fit.py) gave
    back dr 1.6 times and eps 0.4 times their values. Causes: k free against qh and dr (all
    enter as log k); the synthetic SW edges sampled on the 20 ns grid; and, once substeps grew
    to 10 mV of VRECT (for Icarus' speed), event times quantised to the substep (qh 19% off).
    Fix: k = IBN/10 (XPB against the amplifier's diode); HOLD's changes placed within their
    substep where h or r crosses its threshold, in the model and the fit alike. The round
    trip now gives every parameter back within 1.3% (GG's leak 6.5%).
73. **The model's guard acted one step late.** The limiter steps on the node's last value,
    VRECT a step ago, but the guard placed its latch's changes as if that value were the
    present one, so the main shunt drew 20 ns longer: 20 mV more fall at 1 V/us before the cut
    (ASK at ff: the model cut at 2.781 V, its own guard on the same VRECT at 2.801 V). Fix: the
    latch's changes are placed in the node's time (a step earlier); model and fit.paths agree
    step for step on a forced VRECT (tests/test_fit.py, Icarus).
74. **The model's VRECT sagged less through a pulse.** While the guard holds, H and TM pass
    the thresholds of their long-L inverters, which then draw a crowbar current: up to 9 uA
    some 9 us into the cut at ff (ask deck), 1.4 uA at tt; the transistors' VRECT fell 45 mV
    through the pulse at ff, the model's 28 mV. Fix: the guard's own supply current through
    the guard deck's 80 us hold (t1), less its standby, in 1 us bins, added while the guard
    holds, from the cut on (fit.crowbar).

## vgl_guard: the last changes (issue 12)

75. **A timer that ended the cut either killed the fall path or stuck.** To end a cut that no
    rise ends (a slow return at the 10 uA level), the FRZ timer also reset the latch. Under a
    pulse width at ff 70 C (IBN highest) it let the shunt back on mid-gap and held the reset
    while it recharged: VRECT fell to 1.54 V (one 12.5 us pulse at the 5 mA level, RANGE 0,
    schematic). With a snap-back and a plain inverter, the timer settled at the inverter's
    threshold with HOLD half way (the cut stuck at the 10 uA level); with a Schmitt trigger the
    solver stopped at the snap. Fix: no timer; the cut needs a fall over about 15 mV/us (H's
    leak 30 nA, drawn only while H is up), so a slow gap is not cut, and FRZ comes from H2, a
    slow twin of H with a 1 nA leak (a4e2cec's parent).
76. **A reset from GG held the latch open through the next gap.** GG, charged by the up path on
    a return, pulled the reset node low for tens of us; the next pulse could not set the cut, so
    the guard section and the main shunt drained VRECT to 0.92 V in the 1 mA burst and the dip
    reached 2.1 V (ask, tt, RANGE 1, extracted). Fix: GG no longer resets the latch, and GG is
    cleared while the cut holds (a4e2cec).
77. **The solver stops in some power-ups since the guard landed** ('Timestep too small ...
    trouble with node "vr"', at VRECT 0.5 to 1.5 V or at the amplifier's release). Read from a
    stopped amp_offset run (tt, RANGE 0, 70 C, every guard node saved): the guard was quiet and
    the stop came at ENB's fall; a long-L copy of ENB in the guard (XEBP/XEBN, and XEIP/XEIN for
    EN) let that run pass to 400 us, and 14 fF on each side of the latch (XCHO, XCQB) let the
    run at tt, RANGE 0, 0 C pass. Open: 2 of 12 amp_offset runs still stop (ff RANGE 0 0 C at
    56 us and one more; `signoff run signoff/vgl_amp.toml`), and any bench that powers up the
    whole limiter may; the clean-clone CI at 808a92b stopped at its first configuration for
    this reason, and div_ratio stopped in 2 of 6 runs in the next clean-clone CI. Every stop
    was on the guard's schematic (the block configurations simulate their own cell extracted
    and the others from their schematics; the guard's schematic has no wiring capacitance),
    none on its extraction. Fix: the block configurations list vgl_guard's layout too, so their
    benches run the guard extracted: vgl_amp, vgl_bias, vgl_div and vgl_shunt then pass in
    full (`signoff run`, -j 8). The schematic's fragility itself stays open.
78. **The field drop fell to 0.95 V** (field_drop_vmin 0.949 to 0.988 V at every corner, CI on
    db7b83d; the row had last been run on fb1fe3a's guard). Read from the drop bench at tt,
    extracted, with the guard's nodes saved: the cut fired once in the first microsecond, the
    rise that followed released it 0.4 us late (3.5 V), and R, emptied by that rise, came back
    only through its 4 nA keeper, so the fall that the main shunt then drew (gate still at its
    5 mA level, 1.0 V) was not cut; H2 meanwhile held FRZ and the gate at 0.8 V while VRECT
    sank. Attempts: (1) FRZ only while the cut holds: 0.98 V (the gate stayed at 0.8 V with
    VRECT at 1.6 V, the amplifier starved); (2) XPRF, a copy of the fall current into R, which
    re-armed R within 0.1 us: 2.53 V, recovery 2.0 us, but in the power-up at ss 0 C (1 us
    ramp) cut and release then cycled at 2 MHz between 2.3 and 3.5 V, each late release's
    fall cut again (the same with FRZ never raised); (3) a quarter and a sixteenth of that
    copy: no cycle, and no second cut in the drop (0.94 V). Kept: FRZ from the cut alone
    (note 79), no XPRF. field_drop_vmin stands open at 0.946 V (tt, extracted; signoff/pending).
    Next: a faster release (the slope sense's reversal takes 0.2 us and XI3's l 20 um stage
    more), so that a re-armed cut lets go near its trip.
79. **A cut that only a rise ended could outlast a fall.** With R re-armed (note 78, attempt 2)
    the drop's cut held at the source's own 2.70 V for as long as the run lasted; a new bench,
    regain (the field back at 1 mV/us after the drop, below the rise that resets the cut),
    reached 7.9 V with the main shunt cut. And frozen for the whole cut (0.9 ms) the gate crept
    to VRECT, so the release cut VRECT to 0.9 V. Any fall that is cut and not followed by a
    fast rise holds the cut so. Attempt: a level reset LV from copies of the up path's I_B and
    I_A; its tail is the rise current, 1 nA at 1 mV/us, so it tripped 130 mV over the limit,
    after the integrator had wound the gate up: 0.88 V dips, cycling with the cut. Fix: a timer
    TM (4 nA into 14 fF and the wiring through a PMOS pass, set with the cut, cleared with it)
    ends the freeze about 45 us and the cut about 70 us after the set; in between the
    integrator takes the gate down, so a long cut ends with the gate low. regain (row
    regain_peak, the peak row's 3.30 V) 3.046 to 3.059 V, the lowest VRECT from 2.5 ms on
    2.70 V (tt, ss and ff, RANGE 1, extracted, full run on 2541cc7; 3.053 V at tt with XPRF
    too). Unlike note 75's timer, this one never holds
    the fall path: its reset lasts only until the cut clears it.
80. **load_regulation printed 0.007 against 60 mV**, and signoff 1.6c judged it "not printed in
    mV" (CI on db7b83d). The bench prints millivolts: a few microvolts from 100 uA to 5 mA
    are the integrator's (v100u_v and v5m_v in the same log). Fix: the bench lists dv_mv as
    printed (as_printed).

## CI time

81. **The loop bench took 65 CPU-minutes** in the last CI (R34; 2602 s of decks, longest
    302 s, in the CI of 22640bd), against its 24 (R43). At 10 uA its first guess left VRECT 20 mV over the limit, under the adaptive onset,
    so the gate climbed at 0.07 V/ms (ss, 70 C) and three 25 ms transients ran. Fix: one
    transient with the quiescent current in the first guess, the source 20 uA higher until 1 ms
    at 10 uA, 6 ms (10 uA) or 3 ms long; the AC runs' source from its VRECT and quiescent
    current; no figure unless the shunt current drifts under 1% of ishunt over the last window.
    All 36 runs (tt, ss, ff, -j 2): 834 s with the AC runs, longest 41 s, drift at most 0.15%,
    79.8 to 93.3 deg; the old deck gave the same margins within 0.001 deg at the three points
    rerun (tt 10 uA 0 C, ss 10 uA 70 C, RANGE 1; ff 1 mA 70 C, RANGE 0).

## Benches of the guard's second step, run on today's guard (481a7e0, extracted)

`signoff sim signoff/vistaglimiter.toml BENCH`, one ngspice thread a run, at most two at once.
The guard is the first one (a latch cut), so these runs say what the new rows see before the
second step lands.

82. **field_step misses at every point: one cut, then the main shunt drains VRECT.** dip_mv
    1474 (tt RANGE 0), 1830 (tt RANGE 1), 1724 (ss 0 C), 1910 (ff 70 C), VRECT down to 1.03 to
    1.28 V, with one cut of 1.2 to 1.3 us at the step; settle_mv 0.004 to 0.025. Cause: as
    note 78, the cut released early and not re-armed while the gate sits at its 5 mA level.
    Fix: the cut as a level (the second step). A 0.5 ms hold before the step stopped the
    solver at ss 0 C 113 us after the step ('timestep too small', node vr); the hold stays
    0.3 ms, and drift_mv is read 120 to 100 us before the step (0.22 mV at ss 0 C).
83. **powerup_ring reads the slow return, not only the ringing.** ring_mv at tt: 65.1 and 62.1
    (1 and 10 us, 0 C), 49.3 and 48.5 (70 C), 41.7 and 35.4 (100 us), 22.7 and 14.4 (300 us).
    In the waveforms the ringing (2.44 to 3.19 V after a 1 us power-up at 0 C) ends before the
    window opens; from 30 to 60 us VRECT climbs steadily, 2.93 to 2.995 V, as GG hands back and
    the integrator catches up. After a 100 us ramp the window holds VRECT's own approach to the
    limit (2.97 to 3.01 V), 35 to 42 mV of the 50 mV.
84. **The ask run takes 8 to 14 minutes on this guard, most of it in the 1 and 5 mA bursts.**
    RANGE 1, 0 C: 828 s and 109,790 steps, of which the 1 and 5 mA bursts take 92,800 (the new
    data-0 burst 32,000 alone, since every low drains VRECT and every return rings); RANGE 0,
    70 C: 480 s. The six-burst deck took 504 s (79,900 steps) at RANGE 1, 0 C. Quiet stretches
    cost 1000 steps a ms at the 1 us step limit and about 7.5 ms of CPU a step, so the holds
    were shortened (14.85 to 10.45 ms of run). A 2 us limit saved 3% of the steps (796 s) and
    moved no figure by more than 0.4 mV, so it stays 1 us. ask_hold: 1190 mV (RANGE 1, 0 C)
    and 1029 mV (RANGE 0, 70 C), the gate lost within each low.
85. **The slow world's tracking error is 87 mV at VFB.** function at tt 27 C: vfb_deficit_mv
    87.0 (RANGE 1) and 86.6 (RANGE 0), both at 6.37 ms, in step 5's fall of the source; cuts 0
    (this guard cuts only on falls over about 15 mV/us). So a level cut with eps near 20 mV at
    VFB would cut here unless the amplifier's downward adaptive current lands with it.
86. **ngspice reads le, ge, lt, gt, eq and ne as operators in .control.** A vector named le
    (the ends of the lows) gave 'syntax error in line segment' and a loop that never ran, with
    hold_mv printed as 0 (a small test deck, before the ask deck). Fix: the vector is lowends.

## The guard's second step: the cut as a level

All on the schematic at tt, RANGE 1, from power-up, unless said (design decks run through
`signoff sim --schematic`; the figures are each run's own).

87. **The downward tracking error sat at eps.** First cut: a downward adaptive current from a
    sense pair with a 1.5:1 mirror (onset n UT ln 1.5) and a replica of the shunt (l 20 um) as
    its tail. In the function bench's step 5 (5.72 mA/ms down) VFB stayed 20 mV under VREF
    at 5 mA and reached 25 mV at 0.37 mA, where the cut (eps ~24 mV at VFB, 2:1 pair) fired
    and cycled. Causes: the onset, and the l 20 um replica, whose threshold is higher than the
    shunt's, so it was off under ~0.4 mA. Fix: a 1.25:1 mirror (onset ~8 mV), the replica at
    the shunt's L (w 0.5 um, 1/240) with a 1:10 PMOS mirror into the tail, and the comparator's
    VREF side three units (eps ~40 mV). Step 5: VFB 16 to 18 mV low at 5 mA, 11 to 13 mV at
    1 mA; the first cut comes as the source passes the limit's level (shunt 56 uA).
88. **Hysteresis stopped the solver.** A share of the replica into C while cut (1/8) made the
    loop C -> D2 -> NS -> SW -> C regenerative; the slow crossing at the end of step 5 stopped
    the solver ('timestep too small' at VRECT's node), with and without 1/16. The cut has no
    hysteresis; C, D2 and NS carry 14 fF each, without which the same crossing also stopped
    the solver on the extraction (function, tt, RANGE 1, 0 C).
89. **The replica drained a held low.** The amplifier's replica (21 uA at 5 mA) kept drawing
    from VRECT while the cut held GSH: 28 mV/us, a 0.57 V dip in a 12.8 us low at the 5 mA
    level. Fix: FRZ opens the replica's supply (XFZD), which also holds the sense tail.
90. **The held gate moved at each cut and release.** The main shunt's source (SS) rises to
    GSH - VT when the switch opens and falls back at the release; through the shunt's Cgs this
    moved GSH by about 0.3 V, and the return after each low overshot to 3.4 V while the loop
    wound the gate back. Fix: 26 fF from SW to GSH, whose swing of VRECT offsets it (53 fF
    over-corrected, +0.25 V). And the downward adaptive current, up to 2 uA in the 0.1 us of
    fall before a cut, moved the held gate 33 mV a low: its output is capped at 40 nA (XPDL),
    what a slow fall needs (34 nA at 50 uA). 5 mA data-0 lows (design deck, four lows): over
    339 mV, lowest VRECT 2.685 V, GSH at the lows' ends 5 to 42 mV under its pre-burst level.
91. **GG held VRECT at 1.45 V after a 1 us power-up.** Without the old fall path nothing
    emptied GG before the bias was ready: set in the overshoot (3.33 V), it held the guard
    section on, and powerup_settle read 1.53 V of ripple. Fix: GG is charged only above VRECT
    ~2 V (XGPH, gate on VREF, where the up path's pair has headroom), and emptied by the fall
    current (XQF, a class B fall diode, mirrored into XGD). Power-up at 1, 10, 100, 300 us:
    3.014 to 3.065 V, ripple under 0.2 mV.
92. **TF floated with EN low.** The freeze timer's node, charged only by IBN, sat midway with
    EN low, and TFB's inverter drew 1.2 to 2.8 uA (function check 1 missed, extracted). Fix:
    TF is held high until biased (XTE): no FRZ before the bias is ready. Check 1: 0.20 uA.
93. **On the extraction the comparator cut 0.3 us late and released late.** Its output nodes
    carry about 0.1 pF of drains and wiring; on a 1/4800 replica (about 0.5 uA at 5 mA) C rose
    from 0 to XC2's threshold 0.3 us after VFB passed eps, and VRECT fell to 2.19 V in a
    5 mA low; from its 2 V high C fell back late at the return, so the cut stood while VRECT
    rose to 3.3 V and GG was cleared, and cut and up path then cycled at about 1 MHz through
    the whole high (1.7 ms of design deck took over 20 minutes). Attempts: units of 4/1 um
    for the pair (no sooner, and a later release on a 1/1920 replica); a replica of 1/960
    (about 4 uA at 5 mA) with C clamped under ~1.1 V by a PMOS (XCL) and XC2 at 2 um: clean
    returns (3.02 to 3.19 V), lowest VRECT in a low 2.45 V (tt, RANGE 1, 5 mA, two lows of the
    design deck). Its drain in a held low, replica, tail and D2's pull-up, was 13 uA; D2's
    pull-up is now 1/4 of the replica (it flows to VSS while cut). The clamp on its own well
    held C at 0.35 V at 70 C, D2 sat midway and the NAND drew 7.5 uA (function check 6); its
    body is now VRECT. Still open: the delay from eps to the cut is about 0.2 us at 5 V/us,
    so the 5 mA lows dip about 0.4 V on the extraction (ask_dip). The model's guard deck
    (model/decks/guard.sp, tt) found why in part: on the 1/960 replica the 3:1 pair is out of
    weak inversion at the 5 mA gate, and VFB 100 mV under VREF did not cut there, so eps grows
    with the shunt current; a pair sized for weak inversion at 4 uA is the next attempt.
94. **A weak cut of GG lost the 1 us power-up as the bias came ready.** In the signoff run on
    6bece7a powerup_peak read 3.72 to 3.76 V at 0 C (1 us ramp, every corner), 3.41 to 3.61 V
    at 70 C. Waveform (tt, 0 C): GG, set in the first overshoot, held VRECT near 2.2 V until the
    bias was ready at 22 us; XGH (1/0.45 um, on C and ENBN) then emptied GG while the
    comparator, on its 2.5 nA floor with GSH still at 0, had not yet released, so VRECT rose
    to 3.73 V with neither the guard section nor the main shunt on. Fix: XGH at 0.5/4 um, about
    1 uA, under the up path's drive in a fast rise: 3.52 to 3.59 V at tt, ss and ff, 0 C (signoff
    sim powerup, 1 and 10 us, at bce318e), inside the 3.6 V row but over the stretch's 3.3 V;
    3.21 V with the first guard. powerup_ring (75 to 587 mV) and powerup_settle at ss 0 C
    (14.5 mV) stand open. Still to try: a cut forced only by ENB that keeps GG (the clear by C
    once biased), and a release of the cut that waits for the amplifier's gate.
95. **CI time on this guard, from the signoff run on 6bece7a (-j 7, other work on the
    machine).** The ask bench's runs took 8 to over 20 minutes (ff at RANGE 1 had not ended
    after 25 minutes), against its budget of 36 CPU-minutes for all 12; field_step 4 to 5
    minutes a run in its cut-release cycles (90 to 146 cuts), against 10 CPU-minutes for it
    with drop and regain; the loop bench ran in its new budget. The 120 CPU-minute bound on
    make test is not met on this guard: a cut that follows a short release needs its own end
    (R42) before the ask and field_step runs come down.

    so the 5 mA lows dip about 0.4 V on the extraction (ask_dip).

## The model's guard as three statements (model/; `signoff sim ... model --corner tt`, extracted)

96. **The floor's delay event never reached the floor.** With the amplifier's VFB bounded to
    50 mV under VREF the fast pull-down never tripped, and GSH sat at 0.38 V where the event
    wanted 0 V (guard deck, tt). Fix: a target below 0 V puts the amplifier's VFB 0.3 V under
    VREF, and the fast pull-down holds GSH at 0 V.
97. **A release on the floor outlasted its window.** On the guard of f978876 the cut on the
    floor came 10.9 us after VFB passed eps and the release 64 us after VFB came back, past
    the 60 us before the gate moved to its next level. On the synthetic deck of
    tests/test_fit.py the same overlap gave qrel 15% low, and the test passed it because
    pytest.approx keeps an absolute floor of 1e-12, wider than any charge in coulombs. Fix: the
    floor's event rests 150 us, and the tests compare charges in fC and currents in nA.
98. **The slope sense has no standby now.** Its node Q (read as xguard.q) follows VRECT with
    0.94 of each move (its own capacitance against CD's), rests near 0.3 V for milliseconds and
    needs about 0.45 V before XMQ carries 1 uA: k is 0.02 V/s, not IBN/10. The old fit (k from
    IBN, b = kT/q, a replay from 2 us before each event) and its rises of 0.1 V, which moved GG
    by 0.04 V, could not read it. Fix: c, k, a and b from Q itself (slope_sense), the replay run
    from the deck's start, rises of 0.5 V from a slow rise's plateau; GG loses the fall current
    once (XQF into XGD, cf2320b).
99. **At the 5 mA gate VFB 100 mV under VREF did not cut.** On the replica of cf2320b (1/960,
    about 12 uA of guard supply at 5 mA) C rose only to 0.58 V, under XC2's threshold against
    D2's pull-up (guard deck, tt, with C and D2 saved); at the 1 mA gate it rose to 1.26 V and
    cut. The comparator's 3:1 pair leaves weak inversion on the larger tail: eps is 65 mV at
    VFB at the 1 mA gate and 105 mV at the 5 mA gate (tt). Fix in the model: eps and hys read
    at both gates and taken linear in the replica's current; the delay events go 0.3 V deep.
100. **The model's power-up cut released about 30 us late and cycled.** The floor's release
    measured with VFB back at VREF (55 mV past the release level) took 89 us, so the model held
    the cut at power-up until VRECT passed 3.28 V, its integrator wound the gate up to 1.08 V,
    and cut and release then cycled (model vlim at RANGE 1, ripple 527 mV); the limiter itself
    released about 27 us after the crossing, its gate already rising (vlim deck with the
    guard's C and D2 saved, tt). Attempt: the delay events come back to 50 mV over VREF, as
    after a rise past the limit: the floor's release still took 80 us, and the model still
    cycled. The release on the floor depends on its history (C's level, GSH on its way up),
    which the law q / (I + floor) does not carry. Fix: qrel from the release at the 1 mA gate
    alone (1.65 pC against 2.29 pC over the three levels); the model settles at 3.000 V.
101. **The gate's move at a release read as a 0.44 V dip.** On the guard of cf2320b GSH rings
    as the switch closes at the 1 mA gate: up 0.23 V, down 0.44 V 0.2 us later, back within
    1 us (guard deck, tt); the largest swing alone gave the model a 0.44 V dip for 94 ns, and its
    ASK return overshot 76 mV more. Fix: the move's net area over its own time constant (a
    rise of 0.23 V for 0.41 us).
102. **At ss the amp fit stopped on its smallest rise step.** From OUT at 0 V a step of 3 mV
    gave -4.5 V/s (OUT held at its floor), and the fit failed on the sign (model bench, ss,
    both ranges). Fix: such a step gives no rising boost; only a step with no error fails.
103. **At ff GG's leak had nothing left to read.** GG fell from 0.30 to 0.0004 V in the 8 us
    after u0 (guard deck, ff), under the fit's 50 mV floor. Fix: the leak is read to the time GG
    falls to half, at most 8 us on.
104. **The first clean-clone CI of the cut as a level failed three ways** (.ci/run of 9fde39c,
    empty HOME, 52.9 minutes, 275 CPU-minutes). A mismatch sample of vlim (tt, RANGE 1,
    sample 24) stopped the solver in its power-up at 172 us, so the locked row mismatch was
    not measured: the deck's largest step is now 1 us (sigma 4.29 mV over the 30 samples,
    signoff sim at e176f1b). At ff RANGE 1, after both 10 uA bursts, VRECT cycled 411 to
    458 mV peak to peak through the 200 us hold (ask_ripple, ask_settle 143 to 151 mV): at
    the 10 uA level the comparator runs on a replica of a few nA and its 2.5 nA floor and
    releases tens of us late, so cut and loop trade; those two runs were also the longest.
    Not mended: ask_ripple stands in signoff/pending. And the planted guard_mirror_slip no
    longer applied (XMPG's drain is GGP since XGPH): regenerated; on a copy it gives 10.5 V
    at the 1 us power-up (tt, 0 C). The CPU time, 275 minutes, is 2.3 times the 120-minute
    bound; the ask bench's ff RANGE 1 runs and field_step take most of it.
105. **The guard's thresholds and timers as its block deck measures them** (the model bench's
    guard deck, `signoff sim signoff/vistaglimiter.toml model --corner tt,ss,ff` at 5c5c52b,
    the guard's devices as at bce318e; ff RANGE 1 stopped before its guard figures). eps at VFB:
    65 to 66 mV at the 1 mA level and 104 to 105 mV at 5 mA (tt), 59 and 96 mV (ff), 75 to 76 and
    117 to 118 mV (ss), against the 40 mV of the 3:1 pair in weak inversion: on the replica's
    uA the pair is out of weak inversion, so the cut comes later the more the shunt carries.
    The freeze lasts 52 to 61 us (tt), 40 us (ff), 60 to 70 us (ss) of cut time, and a release
    must last 4.2 to 4.7 us (tt; 3.1 at ff, 4.2 to 4.7 at ss) to renew it, against the plan's
    25 us and 1 to 2 us: a data-0 high of about 3 us (Tari 6.25 us) does not renew FRZ, part of
    ask_hold's miss. Not mended; the timers' currents (XTC1, XRC1) set them.
106. **The model bench's ASK deck stopped the solver at ff RANGE 1**, in its power-up at
    154 us ('timestep too small', node vr), so model_agreement, the locked row, was not
    measured there (clean-clone CI of 060a32d). Fix: the deck's largest step is 0.5 us. With
    it, signoff sim of the model bench at tt, ss and ff: model_agreement 0.038 to 0.157 mV,
    model_vlim 0.001 to 0.147 mV, model_gap 0.50 to 1.12 mV, all met; model_peak 117 to 211 mV
    and model_ask 71 to 89 mV still missed. With the divider slipped (div_tap_slip on a copy,
    tt, RANGE 1) the same deck still stops, so the fault's row is not measured and the fault is
    not caught.
107. **The clean-clone CI of 25f84fb failed on the planted guard fault again** (exit 2 after
    3326 s, faults ERROR): ea92a54 shortened the comment on XGPH, the line after XMPG, and
    tests/faults/guard_mirror_slip.patch carried the old comment as context, so `patch` refused
    it. Regenerated against the netlist as it stands (a dry run of each of the four patches on
    a copy of the tree applies). Cause, twice now: a comment edit beside a planted fault's
    line; each patch's context is checked with a dry run whenever its netlist changes.
108. **The cut came late because its nets ran on the block's spines; the freeze rule of the
    plan, and a comparator biased at power-up** (commit b528fb8, in main's history; undone
    by the commit after it (note 109), tried again with note 110's changes; vgl_guard; scratch
    decks on the guard block extracted by `signoff run signoff/vgl_guard.toml`, tt 27 C unless
    said, and `signoff sim`
    of powerup, field_step and ask on the whole extracted limiter, tt). The layout script put
    the comparator's devices in rows by kind, so C, CA, CT, TF and RL each rose to an M4 spine
    across the block: 75 fF of wiring on C (14 fF drawn), 71 fF on TF, 68 fF on RL. That was
    the gap between the schematic and the extraction: the freeze timer 28 us on the schematic
    and 58 us extracted, a release of 4 us not renewing it, and the cut 86 ns after VFB
    crossed VREF at the 4 mA gate (a 5 V/us fall: 0.43 V). Fixes: (1) GUARD_ROWS places the
    comparator with everything on C, CA and CT in one row and each timer with its nodes in
    one row (C 21.7 fF, TF 22 fF, RL 15.8 fF of wiring; the block 155.7 x 166.5 um, DRC clean
    and LVS matched, guard_iq met). (2) The pair's units 40u/0.5u ng=8, the same gate area as
    10u/2u (VFB's load unchanged: 40u/1u, twice the area, lowered the divider's fast ratio and
    a 1 us power-up peaked 0.1 V higher, 3.69 V): the threshold 43 mV under VREF at the 4 mA
    gate, 39 at 0.7 mA, 64 at 1 uA (slow ramps), and the cut 54 ns after VFB crosses VREF at
    2 V/us. (3) The plan's rule that a cut after a short release gets no freeze: a release
    shorter than tfree now charges TF by 50 nA times its length (XTS0 to XTS2), so a cut-release
    cycle ends its freeze within 4 cycles of 0.3 us releases (9 of 0.1 us), while the one short
    release in a 5 mA ASK edge (the source still gives 1 to 2 mA while VOC falls, so the first
    cut releases once, about 0.1 us) leaves the freeze on. A first try set TF fully on any short
    release: the second cut of each 5 mA low then had no freeze, ask_dip 665 to 686 mV and
    ask_hold 137 mV (tt, RANGE 1, 0 C). (4) The timers resized on the extracted block: XRC1
    100 nA and XTC1 3 nA give tfrz 32 us and tfree 1 to 1.5 us at tt (ss 0 C 47 us, 1.5 to 2 us;
    ff 70 C 18 us, 0.5 to 1 us), against the longest legal low (13 us) and the shortest data-0
    high (3 us). (5) XC2L, D2's pull-up, at 1 x the replica (1/4 before): put back to 1/4 to save its 3 uA
    through a 5 mA low, the 1 and 10 us power-ups peaked 3.60 to 3.71 V at tt (a full signoff
    run, stopped); at 1 x, 3.42 to 3.54 V. (6) XRPG, a replica of
    the guard section (gate GG) beside XRP: in a 10 us power-up the bias comes ready while GG
    carries the source and GSH is still low, the comparator ran on its 2.5 nA floor and released
    0.17 us late at 4 V/us, and VRECT peaked 3.69 V at tt 70 C (powerup_peak, a met row); with
    XRPG 3.47 to 3.52 V. (7) In vgl_amp the downward adaptive current's cap XPDL 100 nA (40 nA
    before): with FRZ ended, a field_step cycle lasted 106 us and 234 cuts on 40 nA, 22 us on
    200 nA; 200 nA took the 10 us power-up at tt 70 C to 3.63 V (the gate pulled down during the
    handover), 100 nA to 3.51 V, 40 nA to 3.45 V (the whole extracted limiter with XPDL's
    fingers edited, tt). The release timer read from SW, not from VFB: the model bench's fit
    found tfree under 0.46 us with XRC1 at 100 nA (the scratch deck had timed VFB's release,
    which the comparator follows 0.3 to 0.6 us late at a low gate), so XRC1 is 40 nA: the fit
    gives 0.84 us at tt. The model's freeze gains the short release's weight, kset = 16.7
    (XTS0 over XTC1, from the netlist), and the fit takes a hysteresis found less than 1 mV
    below 0 as 0 (the pair has about 0.5 mV at the 5 mA gate; -0.37 mV at tt RANGE 0 stopped
    the fit). (8) XGHG: XGH clears GG under the threshold only once the loop drives the main
    gate (GSH over about 0.5 V). At ss 0 C the bias comes ready about 16 us into a fast power-up
    and the amplifier takes the gate 5 us later; in between the comparator, now biased by
    XRPG, cleared GG each time VRECT fell under the threshold and the up path charged it again
    on the rise, a relaxation at about 1 MHz between 2.6 and 3.66 V (powerup_peak 3.66 V at
    1 us, 3.60 V at 10 us; ring 0.69 to 1.19 V). With XGHG: 3.22 and 3.23 V, ring 97 and 206 mV
    (signoff sim powerup at ss, tt and ff: highest 3.55 V, tt 70 C, 1 us; powerup_settle at
    most 1.13 mV). Not mended here: the cycle itself (field_step at tt RANGE 0: 110 cuts in
    34 us, 90% of the run's 36,000 time points and 4.7 CPU-minutes), and what the guard draws
    from VRECT through a long cut at 5 mA (its replica, diode, tail and D2's pull-up, about
    12 uA: some 150 mV over a 13 us low, most of ask_dip at the 5 mA level).
109. **The change of note 108 stopped the solver in locked rows, so it did not land.** A full
    `signoff run signoff/vistaglimiter.toml -j 8` of b528fb8 (its spec part, 2357 s; the faults
    were stopped unread) measured most of what note 108 aimed at: ask_over_1m 223 to 287 mV
    and ask_ripple 1.1 to 6.6 mV in the ten of twelve ask runs that ran through (431 to 687
    and up to 458 on main),
    field_step_dip 223 to 235 mV (tt both ranges, ss 0 C, ff 70 C; 415 to 422 on main),
    model_ask 22 to 33 mV at tt, ss and ff (signoff sim of the model bench), powerup_settle at
    most 1.13 mV and powerup_peak at most 3.55 V over the three corners, powerup_ring down to
    7 to 269 mV (848 on main); ask_dip 376 to 482 mV, ask_hold 60 to 93 mV and ask_settle 9.0
    to 11.7 mV still missed. But ngspice stopped with 'timestep too small' (node vr, the
    storage front's node) in 2 of 36 loop runs (10 uA, RANGE 0: tt 0 C at 0.50 ms, ss 70 C at
    0.47 ms), in function at tt RANGE 1 and at tt RANGE 0 0 C (6.57 ms, the end of step 5,
    where the slow world cuts), and in 2 of 12 ask runs (tt RANGE 1 0 C at 9.22 ms, ss RANGE 0
    0 C), so phase_margin, function and function_tt, locked rows, were not measured. A largest
    step of 0.5 us in the ask deck stopped sooner (6.68 ms at ss RANGE 0 0 C). Cause, as far as
    read: the comparator's nets on local tracks are 3 to 4 times lighter, and a slow crossing
    of the threshold toggles the cut faster than the solver can follow (note 88 found the same
    on bare nodes). With the guard's 14 fF caps at 55 fF (C, D2, NS, TFB, FRZB, RL: the loop
    run's extracted netlist edited) the 10 uA loop run at tt 0 C ran through; that would give
    back part of the faster cut and lengthen tfree, and was not tried further. main keeps the
    guard of 25f84fb; b528fb8 (branch guard-rows) carries the change for the next attempt.

110. **The solver stops of note 109 were three events; two are mended, the third is not, and
    the guard did not land** (commit 2d45cba, undone by the commit after it; vgl_guard,
    bench/function.sp; the stopped runs' own netlists rerun outside
    signoff from shortly before each stop with every node saved, and short decks that reach
    the same event: the function's step 5 from the 5 mA level, the ask bench's 5 mA burst at
    Tari 6.25 us after a power-up). (1) The loop run at 10 uA, RANGE 0, tt 0 C stopped at
    0.507 ms as FRZ expired in the power-up's cut at VRECT 1.29 V: at bias-ready (VRECT
    1.21 V) the comparator, with no headroom yet, released for 13 us, that release cleared TF,
    and the cut that followed froze the amplifier until tfrz. Tries on that netlist moved the
    stop or passed one perturbed copy and stopped another (1 to 20 fF more on TF, TFB or FRZB;
    FRZ's pull-down at l 4 um; 1 GOhm on the amplifier's replica source RS, which floats 0.1 V
    over VRECT while frozen, or on the shunt's source SS, -0.11 V while cut; itl4 50, vntol
    1e-7, maxord 3; trtol 7 stopped sooner); a largest step of 0.2 us ran six copies through
    at 2.8 times the CPU time. Fix: TF is cleared only while H is high, VRECT over VREF + VSG
    (about 1.8 V; XHP and XHN, 1 nA from XNL), through XTRH in series with XTR, so a power-up's
    cut carries no freeze. (2) The function run at ss RANGE 0 0 C stopped at 6.571 ms, the slow
    world's one cut at the end of step 5: C rises 0.08 V/us toward D2's threshold on 1.5 to
    2 us steps, and the cut's chain (D2, NS, SW, FRZ) flips inside one step. On the short deck
    4 of 8 copies perturbed by 0.5 to 5 fF stopped on 2 us steps, none on 0.5 us, so the
    function deck's largest step is 0.5 us. (3) Not mended: the ask run at tt RANGE 1 0 C stops
    at 9.2186 ms, 0.1 us into the return of a 5 mA low at Tari 6.25 us, cut and frozen, in
    every copy (100 fF more on TF, a 40 mV knee in the front, a largest step of 0.5 us over the
    whole run, itl4 100: the same instant; trtol 7 over the whole run: the next low, 9.2249 ms);
    on the short deck a largest step of 0.1 us, trtol 7, reltol 1e-3, abstol 1e-10 and
    trapezoidal integration ran through. abstol 1e-10 in the ask
    deck then stopped all twelve ask runs of a full signoff run in their power-ups (0.09 to
    0.38 ms; nA bias currents), so the deck keeps the header's tolerances, and on 2d45cba's
    netlist that run's rows would not be measured. Trapezoidal integration for the whole top, tried first
    on b528fb8's netlist, ran the loop and function copies through but stopped 9 of 36 loop
    runs and 12 of 14 function runs of a full run, so the top keeps gear. The six 14 fF caps
    of the guard's logic nodes at 55 fF (C, D2, NS, RL, TFB, FRZB; with them alone the 10 uA
    loop run still stopped, the function runs at tt RANGE 1 and tt RANGE 0 0 C ran through),
    with (1) and (2), ran all 36 loop runs (80.3 to 93.7 deg) and all 14 function runs
    (misses 0) through in a full signoff run, and met model_agreement, model_vlim, model_gap and
    model_ask (35.8 to 41.3 mV); but the comparator's second stage, slower on 55 fF, took the
    10 us power-up at ss 0 C to 3.79 V and rang 1.5 V (powerup_peak: 3.64 to 3.66 V at ss
    70 C, 3.61 V at tt 70 C), as D2's weaker pull-up did in note 108 (5). So C, D2 and NS are
    back at 14 fF; RL, TFB and FRZB keep 55 fF, with XRC1 80 nA into RL's larger cap for the
    same tfree.
    With C, D2 and NS back at 14 fF, signoff sim of powerup (24 runs) and function (14 runs)
    on the extraction: powerup_peak 3.13 to 3.54 V, ring 6.9 to 226 mV, every function run
    through with no miss. Not landed, for want of a full signoff run of that netlist in this
    session (the ask bench, with its one known stop at tt RANGE 1 0 C, the loop bench and the
    faults were not run on it, and signoff/pending's rows would have to be rewritten from such
    a run: a row met there and still listed fails signoff). main keeps the guard of 25f84fb;
    2d45cba carries the change for the next attempt.

## Just under the limit (issue 23)

All figures are from `signoff sim` or `signoff run` on the whole extracted limiter, with the
commit or branch named.

111. **Just under the limit the gates after the cut's comparator draw tens of uA; a mend that
    bounds them did not land, because the model's guard then misses at ff.** D2, the
    comparator's second stage, is pulled up by a few nA, so with VFB near VREF - eps it rests
    at mid-rail. The NAND on D2 (XNAP, XNAN) and, where NS rests at mid-rail too, the switch
    driver (XSWP, XSWN) then conduct from VRECT. Through the source's 2 kOhm that current is a
    second shunt 60 to 110 mV under the limit: a weak source is held there, and a stronger one
    relaxes through it. The benches hold10u and under show it (rows hold_10u and under_iq, both
    ranges, tt, ss and ff at 0 and 70 C). On b20b2d1, under_iq was over 1.0 uA in 30 of the 46
    runs that ran through: 4 of 12 at 30 mV under the limit, 8 of 11 at 50 mV, 12 of 12 at
    70 mV and 6 of 11 at 90 mV. The worst was 51.2 uA, with VRECT cycling 454 mV (ff RANGE 1
    0 C, 30 mV under), and at 90 mV under it was still 11.9 uA (ss RANGE 1 70 C). Two runs
    stopped the solver (tt RANGE 1 0 C at 50 mV under, ss RANGE 0 0 C at 90 mV under).
    hold_10u was 429 and 384 mV at ff RANGE 1 0 and 70 C, and 0.65 to 20.1 mV at the other ten
    points. The same current is the cause of ask_ripple at ff RANGE 1, which pending had put
    down to a late release: with the gates bounded it was met at every point. Attempts, each on
    vgl_guard alone:
    1. The release side of each gate limited (NS's pull-down by an NMOS on GSH and an 8 nA floor,
       the driver's pull-up by a PMOS on RP and a 20 nA floor). under_iq was 0.31 to 0.46 uA at
       tt, but at bias-ready in a power-up the release ran on the floors with GSH near 0 V. SW
       stayed open while the amplifier raised the gate, and powerup_peak was 3.77 V (tt 0 C,
       1 us ramp) against 3.6 V.
    2. The cut side of each gate limited, by 4 to 16 times the replica and an 8 to 20 nA floor
       (XNSR, XNSF on NS; XSWR, XSWF on SW; XFZR, XFZL on FRZB; XI7R, XI7F on FRZ). This alone took
       the 1 us power-up at ss 70 C to 3.72 V (3.52 V on b20b2d1, the same deck): the bias-ready
       trade between the cut and GG ran differently. With NS's 14 fF to VRECT it was 3.73 V. With
       XRPG and XGHG as in note 108 (the comparator also biased by the guard section's replica;
       GG cleared only once GSH is over ~0.5 V) it was 3.16 V. In a full `signoff run` of that
       netlist (branch crowbar-limit, commit ce22939), under_iq was 0.25 to 0.63 uA and hold_10u
       at most 20.1 mV at every point. powerup_peak was 3.05 to 3.29 V (its 3.3 V stretch met),
       and powerup_settle (at most 4.1 mV) and ask_ripple (1.1 to 6.0 mV) were met at every
       point. phase_margin (79.2 deg at least), function (no miss, no solver stop), vlim,
       mismatch, iq (368.6 nA) and peak were met. ask_dip (520 to 685 mV), ask_hold (59 to
       215 mV) and field_step's dips (475 to 492 mV) missed by more than on b20b2d1. But the
       model bench failed at every corner: at GSH 0 V, SW falls on its 8 nA floor, so the guard
       deck's off event (a 40 us cut) showed no cut, and the locked model_agreement was not
       measured. A slow sweep of VRECT (48 mV/ms, forced, tt, both ranges, outside CI) drew
       0.35 to 0.38 uA on average. Its peak, 9 to 15 uA within 1 us as the cut releases (2.6 to
       3.7 pC), is the switch's gate charge; b20b2d1 drew 169 to 432 uA there.
    3. As 2, with the driver limited on its release side instead (a PMOS on RP, 8 x the
       replica, and a 20 nA floor), so SW is held low by a plain NMOS. The model bench then ran,
       and at tt met model_agreement (0.07 mV), model_vlim and model_gap. At ff the refitted
       model cycles 399 mV in its own vlim stimulus, so model_agreement is missed there. Three
       function runs (ss RANGE 0 and 1, tt RANGE 0, 0 C) stopped the solver at 6.57 ms, the
       slow world's cut, on the deck's 2 us steps. A larger release limiter (64 um), a 50 nA
       floor on NS, and 100 or 200 nA on the driver each left the model cycling at ff.
    4. As 2, with an 8 x larger driver floor (100 nA). powerup_settle was 267 mV (ss 0 C, 1 us)
       and the off event still showed no cut at ff RANGE 1. On attempt 2's netlist with the
       model deck's off event lengthened to 150 us, the fit ran at every corner, but the model
       cycled at ff again (model_vlim not measured at both ranges).
    Analysis: in the model's vlim stimulus, the power-up's cut releases on the comparator's
    floor-fitted delay with the gate already raised. The new fits give a lower floor (17 to
    38 nA at ff against 49 nA on b20b2d1), so the release comes later and the gate is about
    40 mV higher (attempt 3's fit at ff RANGE 0). The shunt then pulls VRECT under the
    threshold, and cut and release cycle, with the integrator winding the gate up during each
    unfrozen cut. Putting the floor back to b20b2d1's fit removes the cycle on attempt 3's fit
    and on attempt 2's with the longer off event (the vlim stimulus in Icarus, ff RANGE 0, one
    parameter changed), so the model's power-up handover at ff was already marginal. Next: the model's handover (the release at bias-ready, and the gate's windup
    while cut and not frozen) made robust to these fits, and then attempt 2 or 3 in a full run.
    main keeps b20b2d1's guard.

## CI time again (stop 24)

112. **The clean-clone CI of cf67130 did not finish within its 7200 s.** It had reached the
    end of vistaglimiter's run (its last lines were that run's notes and goals); the CI of
    b20b2d1, without the benches hold10u and under (60 runs), had taken 4136 s. Each bench's
    CPU time at tt (user time of `signoff sim ... --corner tt` on b20b2d1's netlist, this
    machine, with other runs sharing its 8 cores, so above a lone run's): ask 4517 s for 4
    runs (15 to 23 minutes a run), field_step 3584 s for 4, model 976 s for 2 (the guard's
    block deck 5 minutes of each), powerup 967 s for 8, under 871 s for 16, function 812 s for
    6, loop 685 s for 12, loadreg 361 s, vlim 252 s for 6 (no samples), regain 114 s, startup
    112 s, hold10u 95 s for 4, peak 80 s, drop 68 s, slew 48 s. A powerup run alone (tt, 70 C,
    1 us) made 22098 iterations on 7707 steps, of which its 50 ns largest step alone asks 6020;
    74% of its time is the devices' evaluation, 17% the matrix's factoring. What was tried:
    1. powerup's largest step 0.5 us in place of 50 ns. CPU at tt, ss and ff 534, 583 and
       296 s against 967, 1204 and 665 s. At all 24 points the peaks moved by at most 4.8 mV
       (3.0356 to 3.5899 V against 3.0356 to 3.5896 V), the ripples by at most 0.15 mV and
       the ring by at most 11 mV (837 against 848 mV, tt 70 C, 1 us); the same points miss
       each row. Kept: it also shortens the guard's planted fault, which reruns these 24 runs (that fault's
       runs were not timed with the old step).
    2. reltol 1e-3 in the ask deck: 8.7 against 15.3 minutes (tt RANGE 1 70 C), but at ss 0 C
       RANGE 0 and 1 stopped the solver at 0.20 and 0.18 ms, in the power-up; with trtol 7 as
       well, tt stopped at 0.17 ms. Not kept.
    3. trtol 7 (the default) in the ask deck: 10.9 minutes at tt RANGE 1 70 C; ss RANGE 0 at 0
       and 70 C stopped at 0.24 and 0.22 ms, ff RANGE 1 0 C at 0.17 ms, ff RANGE 1 70 C at
       2.45 ms (the first 10 uA burst). Not kept.
    4. trtol 7 in the field_step deck: at ff three of four runs stopped at 0.13 to 0.14 ms.
       Not kept.
    5. The loop deck's largest step 5 us in place of 1 us: 27 against 50 s for one transient
       (tt, 1 mA, RANGE 1, 70 C, the same window values to seven digits) and the same phase
       margins at all 12 tt points to 0.001 deg, but 2 of the 12 ss runs stopped the solver
       (one at 10 uA, RANGE 1, 0 C, at 0.465 ms). Not kept.
    6. The model's guard deck with a largest step of 2 us in place of 0.5 us: 5.1 against
       5.0 minutes (tt, RANGE 1); its steps are set by its events. Not kept.
    7. KLU in place of Sparse 1.3: half the factoring time (8% of a powerup run), but another
       trajectory (ring 51 against 848 mV, tt 70 C, 1 us). Not tried further.
    8. The clean-clone CI of 83873f7 (this machine, make test, -j 8, empty HOME) exited 0 after
       7398 s, over the 7200 s, with 45256 s of user CPU time. Its faults took 1914 s, the last
       of them guard_mirror_slip, whose 24 powerup runs on its 2 cores run with the up path
       dead (VRECT to 10.5 V). Its spec part took 5216 s, and its decks 37408 s in all
       (tools/bench_times.py): ask 16726 s for 12 runs (858 to 2487 s; the longest two at ff RANGE 1, where VRECT cycles after the 10 uA
       bursts, 2368 and 2487 s), field_step 3734 s for 4, under 3357 s for 48, model 3316 s
       for 6, vlim 2166, loop 2062, function 1773, powerup 1120, slew 1053, hold10u 537, regain
       515, startup 370, loadreg 351, drop 241, peak 62, iq 25. signoff starts the runs in the
       order of the rows, so the ask runs began 23 to 44 minutes in, after the locked rows' and
       the slew, powerup, drop and regain runs, and the last 11 minutes ran on one to four
       cores. With the ask and field-step rows first among the project's rows, the part would
       still take the decks' 37408 s over 8 cores, 78 minutes: at most 9 minutes less. Not done.
    9. This machine's speed changes through the day: the same powerup deck (tt, 70 C, 1 us, the
       50 ns step) took 57.8 s of analysis at 05:35 and 99.3 s at 08:02, with fewer other runs
       beside it at the later time, so the times in this note hold for their own hour only.
    Cause: every looser setting stopped some run in the power-up, 0.13 to 0.25 ms into the
    ramp, where the bias starts; the steps that cost lie in the guard's cut-release chatter in
    the 1 and 5 mA bursts (76% of an ask run's steps in those five bursts, tt RANGE 1 70 C, with reltol 1e-3) and after field_step's fall (104 to 134 cuts at tt). A guard that does
    not chatter (issue 17) and gates that do not conduct at mid-rail (issue 23, note 111) are
    the cure, not a setting: the ask runs are 45% of the decks' time, and its two longest and
    under's slowest runs are the cycle of note 111. With item 1 alone make test is still over
    its 120 CPU-minutes.

## The gates after the cut's comparator bounded (issue 23)

All figures are from `signoff sim` on the whole extracted limiter, on this landing's netlist
unless a variant is named; the variants were scratch copies of vgl_guard, drawn, extracted and
run on a short deck outside signoff (the ask bench's data-0 burst at the 5 mA level after a
power-up, tt RANGE 1 70 C), which gives the highest VRECT after the burst and the held gate's
largest move (main: 3.318 V and 72 mV).

113. **The gates on D2, NS and FRZB each draw through a limiter on one side, k x the replica
    plus 8 to 20 nA.** Note 111's cause stands: D2 and NS can rest at mid-rail near the
    threshold, and every gate that reads them conducts from VRECT. Now NS's pull-up (the cut's
    side of the NAND on D2) runs from 4 x the replica and 10 nA (XNSR, XNSF); the switch
    driver's pull-down (the cut) from 1/60 of the main shunt's and of the guard section's
    current, through NMOS on GSH and GG, and 20 nA on NL (XSWR, XSWG, XSWF); FRZB's pull-up
    (FRZ's end) from 4 x the replica and 10 nA (XFZR, XFZL); FRZ's pull-down from 1/60 of the
    main shunt's current and 8 nA (XI7R, XI7F). XRPG (the guard section's replica beside XRP)
    and XGHG (GG cleared under the threshold only once GSH is over about 0.5 V) are those of
    note 108. The driver's release, NS's fall and the freeze's onset stay unlimited. Tries on
    the way:
    1. Attempt 3 of note 111 (the driver and FRZ limited on the other sides: the release, and
       the freeze's onset) met hold_10u and under_iq at tt, ss and ff (at most 20.1 mV and
       0.63 uA), but the 5 mA data-0 burst overshot: ask_over_5m, a met row, 836 mV at tt
       RANGE 1 70 C, 651 and 970 mV at ff and ss 70 C, ask_hold up to 300 mV. A slower
       release let VRECT overshoot at each return, the up path charged GG to about 1.4 V
       (0.16 V on main), and the guard section kept the load while the main gate sank. On the
       short deck: that netlist 3.900 V and 253 mV; the driver's release limiter at 32 x the
       replica 3.790 V; without the FRZ limiters 3.686 V; without XGHG 3.900 V; without XRPG
       3.881 V; the driver limited on its cut side instead 3.485 V and 169 mV, and with the FRZ
       limiters removed as well 3.334 V and 77 mV; main with NS's limiter alone 3.268 V, with
       the driver's cut limiter alone 3.311 V. This landing's netlist: 3.375 V and 86 mV.
    2. The function run at ss RANGE 0 0 C stopped the solver at 6.571 ms, the slow world's
       cut at the end of step 5, on the deck's 2 us steps (as note 110 (2) found): the deck's
       largest step is now 0.5 us (all six ss runs through, no miss).
    3. The model bench's guard deck times the cut with the amplifier low (GSH 0 V), where SW
       now falls on its driver's 20 nA floor: its 40 us event showed no cut, so that event
       holds 100 us (model/fit.py, DELAY_HOLD).

    Figures (signoff sim at tt, ss and ff of this netlist, extracted): under_iq 0.25 to
    0.63 uA and hold_10u at most 19.8 mV at every point (met); ask_ripple at most 9.6 mV (ss
    RANGE 1 0 C), met, the ff RANGE 1 cycle gone; powerup_settle at most 6.2 mV (met) and
    powerup_peak at most 3.379 V (ff 70 C, 1 us); ask_over_5m 335 to 391 mV (met); phase_margin
    79.1 deg at least (tt, ss, ff), function with no miss and no stop, model_agreement 0.037
    to 0.155 mV.
    Worse than on main: ask_dip 559 to 1130 mV (489 to 1178), ask_hold 58 to 122 mV (55 to
    99), field_step's dips 479 to 495 mV (415 to 422), model_peak 154 to 251 mV (117 to 211).
    The guard's standby is 7.7 to 8.8 nA (guard_iq, signoff run of vgl_guard.toml). With the
    divider slipped the model bench now gives model_vlim's sentinel at tt, ss and ff (RANGE 1, a patched copy), where its ASK
    deck had stopped the solver, so the model fault is caught.
    The clean-clone CI of 86e94b4 (this machine, make test, -j 8, empty HOME) exited 0 in
    3630 s with 20341 s of user CPU (7398 s and 45256 s for 83873f7, note 112): its spec part
    2215 s with every failure on pending and the same figures as the runs above, its faults
    1294 s, all four caught.

114. **The model's power-up release cycled on a low comparator floor because its gate had no
    lead** (model/vistaglimiter.sv, model/fit.py; the model bench at tt, ss and ff on aed18cc's
    guard, then on this landing's). On the vlim stimulus at ff the transistors' gate GSH rises
    while cut to 1.10 V at 294.4 us with the amplifier's NZ at 0.53 V: 0.57 V is Rz's drop of
    the adaptive current. As the release reverses that current, GSH falls to 0.13 V within
    0.2 us and VRECT dips to 2.332 V for about 0.2 us without a new cut (bench/vlim.sp at ff
    RANGE 0 with inner nodes saved, outside signoff, extracted netlist of aed18cc). The law
    OUT - NZ = Rz Cc d(NZ - N1)/dt holds with tz = 2.31 us (residual 6 mV rms over the release
    against 245 mV rms; 2.308 us and 1.1 mV rms on the amp deck). The model integrated the
    whole rise: on aed18cc's ff fit with the floor GIFL set to 17 to 30 nA (the netlist of
    note 113's item 1 fitted 31 to 32 nA at ff) it released at 301 us with the gate at 0.64 V, VRECT fell
    under the cut level, and cut and release cycled (498 to 503 mV at RANGE 0, 598 to 601 mV
    at RANGE 1). The comparator deciding while ENB forces the cut was not the cause: the bias
    is ready about 124 us before VFB reaches the release level. Fix: VG = G + tz dG/dt, tz
    read on the amp deck from OUT - NZ against d(NZ - N1)/dt; each fitted rate is its step's
    move over its time plus tz; the replica and the falling boost's cap see VG; ENB's clamp
    holds VG at 0 V while G empties through Rz. The vlim stimulus then settles with GIFL from
    5 to 49 nA at tt, ss and ff, both ranges (Icarus on aed18cc's fits). Not modelled: N1's
    shift of about +13 mV on fall steps, which partly cancels the lead in the transistors;
    the falling boost now reads about half its old value (3988 against 10532 V/s at 0.1 V,
    ff).

## Substrate ties within 20 um of every part of N+ Activ (issue 28)

115. **The far ends of long NMOS lay more than 20 um from any substrate tie** (LU.b of the
    kit's layout rules, 7.2 Latch-up; layout/vistaglimiter.py). Each NMOS had its ptap beside
    its gate contact at the right end; the strip along the whole length was drawn for PMOS
    only. In vgl_bias the left ends of xmn1 and xmn2e (l 24 um, first in the two core rows)
    lay 26.04 um from a tie, in vgl_amp the left end of XMCL (l 18 um, first in its row) 20.01
    um, and the top held both (layout/latchup.py on the layout of 8cd34d3). The kit's KLayout deck,
    which signoff's drc runs, flags only an N+ shape with no tie within 20 um anywhere, so
    these passed it. Fix: every MOS longer than 15 um gets its tap as a strip along its whole
    length below it, in the margin over the channel below, with the device and its right edge
    where they were; `make layout` measures LU.b on each cell and fails on a miss. Largest
    distance now 12.02 um (vgl_amp and the top). Cell sizes, LVS and DRC of vgl_amp, vgl_bias
    and the top unchanged (signoff run --only drc,lvs,pex); the kit's full deck on the three
    flags only density rules, which a block is not judged by. The extraction's wiring
    capacitance moved by at most 6 fF on a net (vgl_bias's NG, 210 to 216 fF) and by 0.05 fF
    on OUT and GSH (signoff run --only pex before and after).

116. **ask_ripple missed again at tt RANGE 0 0 C when the LU.b tap strips moved the wiring by
    a few fF** (the ask bench; clean-clone CI of 84f32d0, then signoff sim at tt RANGE 0 0 C of
    the same netlist on the layouts of 8cd34d3 and 84f32d0). The 1 mA burst at Tari 6.25 us
    ends 150 us into its 350 us window. On 8cd34d3's layout the cut-release cycle stopped at
    about 165 us; on 84f32d0's it went on, VRECT swinging 1.58 to 3.13 V with the field
    steady, until about 205 us. The loop's return after the cycle, VRECT about 16 mV over its
    level before the burst and back within about 100 us, then fell in the ripple's window (the
    last 50 us): 11.69 mV against 3.77 mV. That burst's overshoot and dip read 632 and 956 mV
    against 663 and 1035 mV; the other bursts' figures moved by at most 0.4 mV.
    The extraction's only changes were wiring capacitances (at most 6 fF on a net, 0.05 fF on
    GSH): the cycle's end is that sensitive. Not mended: ask_ripple stands in signoff/pending
    again; the cycle is the one field_step_dip counts (note 113), and the guard needs it to
    stop when the field is steady.
