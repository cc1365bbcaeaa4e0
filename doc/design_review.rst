Second review of the plan: cases and what answers them
=======================================================

Four cases came from a second reading of the plan and the specification (nothing was simulated
in that review). Each is restated briefly here with what the project did about it. Figures name
the bench that made them; all are from schematic netlists.

1. The shunt gate cannot turn off quickly when the reader field falls
----------------------------------------------------------------------

Held for the plan. With a one-sided adaptive current, a shunt gate set for 5 mA can fall only at
tail/Cc (about 0.5 V/ms); if the source drops within microseconds to the 2.70 V level, the shunt
takes the whole source current and VRECT collapses, after which the amplifier has no supply with
which to release the gate.

Answer: vgl_amp has a fast pull-down on OUT (a second sense pair whose trip node F rises when
VFB falls about 65 mV below VREF; F keeps its charge, so the pull-down keeps working as VRECT
collapses; at balance F sits within millivolts of VSS and cannot touch the loop). The project's
own bench ``drop`` applies the case: settled at 5 mA, the source falls in 2 us to 1.35 mA.
Rows ``field_drop_vmin`` (lowest VRECT at least 1.5 V, the lowest VRECT the specification
covers) and ``field_drop_recovery`` (back within 50 mV of 2.70 V with the shunt off within
100 us) in signoff/vistaglimiter.toml. In the full run (``make test``, 2026-12-22): 1.61 V and
17.0 us at tt, worst 1.57 V and 18.5 us at ss. The pull-down reacts only after VFB has fallen past its threshold, so VRECT still dips
by about 1.4 V; it does not sense a falling VRECT directly.

2. The assembled top layout gets no DRC, LVS or extracted simulation
--------------------------------------------------------------------

Held for the plan: a configuration of kind analog for each leaf would pass even with the top
cell's wiring wrong, while the rows marked extracted ran on the schematic top.

Answer: not built yet (no block is drawn in this landing). The rule is kept in
signoff/pending (key ``top_layout``): the top cell gets its own configuration of kind analog with
DRC and LVS, and vlim, loadreg, loop and peak run on the netlist extracted from the top layout,
its top-level wiring included.

3. The model omits the adaptive current
---------------------------------------

Held for the plan: an integrator with a slew limit never reaches its slew limit on the peak
ramp, and a model that keeps its bias through a 100% ASK gap misses the bias restart.

Answer: not built yet (the model comes later). The rule is kept in signoff/pending (key
``model``): the model's gate moves against the VFB error with separate rising and falling slew
(the adaptive current and the fast pull-down, taken from amp_blk), loses and restarts its bias
with VRECT (from startup), and is compared with the transistors on one ramp and one gap as well
as on the settled voltage.

4. The start-up time can be met by the injector's current alone
---------------------------------------------------------------

Held for the plan: IBN carries the injector's pull while starting, so timing IBN alone to its
first 90% passes a core that is really late.

Answer: fixed in the bench. ``startup`` times the last entry of both the core current (read as
the voltage across RB) and IBN into a +/-10% band around their settled values, from VRECT
crossing 1.5 V and from EN's rising edge, and reports the later; 1e6 unless the settled IBN is
within 12 to 35 nA and the injector is under 2 nA. Worst in the full run: 33.7 us (ss, tramp
1 us, 0 C).
