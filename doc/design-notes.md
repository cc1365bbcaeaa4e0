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
   by hand); 4u/20u brought it to 3.9%, at 7 us more start-up at ss 0 C. Its 3 sigma still
   exceeds the corner margins above; the bias budget does not count mismatch.
