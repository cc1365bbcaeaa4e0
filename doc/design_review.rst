Design review: the review table
===============================

One row for each failing case of the plan's reviews: R1 to R8 (the plan, before any circuit),
R9 to R15 (the first cut), R16 to R20 (the changed plan), and cases 1 to 4 of the second review
of the plan. Severity: high (a binding row or the function fails), medium (a figure or a check
is wrong or can't be trusted), low (the tree or its style). Figures are in the README's tables,
which name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1 phase margin fails at 5 mA at the highest GBW
     - high
     - loop budgeted from the worst case down: crossover at most 40 kHz, second pole at least 5 times higher
     - row phase_margin (loop bench, 36 points, extracted)
   * - R2 the shunt's Cgd multiplied by the loop
     - high
     - strong-inversion shunt, 4 x 30 um / 0.5 um; gate load under 2.5 pF at 5 mA
     - shunt_blk (cgate_pf); row phase_margin
   * - R3 one Cff cannot flatten both ranges
     - medium
     - Cff 2.5 pF and a fixed 2.4 pF from VFB to VSS
     - div_blk (flat_min, flat_max, both ranges)
   * - R4 peak VRECT over 3.30 V on the slew budget
     - high
     - stage 1's idle clamp, one-sided adaptive current, bias settled within 60 us of 1.5 V
     - row peak (ss, 0 and 70 C, extracted)
   * - R5 adaptive current live at balance
     - high
     - adaptive current from the sense pair's branch imbalance, zero at balance
     - amp_blk over 30 seeds (iadapt_bal_na); row mismatch's ripple check
   * - R6 loop bench sets the shunt current open-loop
     - medium
     - settled by transients, source set from measured VRECT and quiescent current, no figure unless the shunt carries ishunt within 10%
     - loop bench; tests/test_loopgain.py
   * - R7 start-up bench without a start instant
     - medium
     - timed from VRECT crossing 1.5 V and from EN's edge; settled from a 300 us hold; core and IBN both
     - row startup (24 points)
   * - R8 benches stepped the source
     - high
     - ramps of at most 6.5 mA/ms; VRECT above 3.30 V is a function miss
     - rows function_tt and function
   * - R9 loop slower than the specification describes
     - medium
     - GBW about 2 kHz at tt (Cc 11.6 to 5.96 pF); doc/design-notes.md, vgl_amp, second landing
     - amp_blk (GBW); row phase_margin
   * - R10 shunt-gate slew under 40 V/ms in mismatch samples
     - high
     - sense tail doubled (20 nA) with a 2 nA onset sink; doc/design-notes.md, vgl_amp, second landing
     - rows amp_slew (every corner) and amp_slew_mismatch (30 seeds), slew bench
   * - R11 the Rz-short fault is not caught
     - medium
     - Rz stays; its short keeps 66.7 deg on the first cut and 63.7 deg on this amplifier (doc/design-notes.md, 33), so the second circuit fault is another slip, the adaptive mirror's width, that the slew row catches
     - [[fault]] amp_mirror_slip (fails spec:amp_slew)
   * - R12 a simulation output committed
     - low
     - build/ out of git and ignored
     - the tree (git ls-files build is empty)
   * - R13 review table split, no severity
     - low
     - this one table; doc/review.md folded in
     - this file
   * - R14 netlists open with long headers
     - low
     - a title line; sizing reasons beside the devices
     - netlist/*.spice
   * - R15 Cc of 11.6 pF cannot be drawn as one MIM
     - high
     - every cap_cmim at most 8 pF; Cc at the new GBW
     - lvs of vgl_amp (signoff/vgl_amp.toml)
   * - R16 circuit faults planted in schematics stop being simulated once drawn
     - high
     - the layout script draws the devices and nets that the netlist gives, and every fault's build is make layout
     - the faults check (div_tap_slip fails spec:vlim on the extraction)
   * - R17 loadreg cannot run on the extracted top
     - medium
     - loadreg on vistaglimiter; shunt current = the limiter's current less its quiescent current from the same run
     - row load_regulation
   * - R18 a row on amp_blk voids itself once drawn
     - medium
     - rows read node voltages on decks where vgl_bias feeds vgl_amp and vgl_shunt loads it; amp_blk keeps no row
     - rows amp_slew, amp_slew_mismatch, amp_offset
   * - R19 the top's wire loads fail its LVS
     - medium
     - no cparasitic in any drawn netlist; the top listed with its layout in the models configuration
     - lvs of vistaglimiter (signoff/vistaglimiter_top.toml)
   * - R20 CI budget no longer closes
     - medium
     - one amplifier in the slew deck; each bench's time from the full run in the README
     - CI time of the landing
   * - Case 1: the shunt gate cannot turn off quickly when the field falls
     - high
     - fast pull-down on OUT from a second sense pair whose trip node keeps its charge; drawn, its devices in one row and 150 fF on its tail node (doc/design-notes.md, 42)
     - bench drop; rows field_drop_vmin and field_drop_recovery
   * - Case 2: the assembled top gets no DRC, LVS or extracted simulation
     - high
     - the top drawn; its own configuration (DRC, LVS, one row); every bench on vistaglimiter simulates its extraction
     - signoff/vistaglimiter_top.toml; the locked rows
   * - Case 3: the model omits the adaptive current
     - medium
     - the model's gate moves against the VFB error at a rate wu e plus a rising boost (adaptive current) or less a falling one (fast pull-down), both measured on vgl_amp with its real bias and shunt at the same corner, and its bias is lost below its working VRECT and restarts after its measured start-up (model/fit.py; design note 44)
     - rows model_peak and model_gap (peak ramp and one field gap, model against transistors, RANGE 1, every corner) and model_agreement
   * - Case 4: start-up met by the injector alone
     - medium
     - the start-up bench times both the core current and IBN into their bands
     - row startup
