Design review: the review table
===============================

One row for each failing case of the plan's reviews: R1 to R8 (the plan, before any circuit),
R9 to R15 (the first cut), R16 to R20 (the changed plan), cases 1 to 4 of the second review
of the plan, and R21 to R30 (the review of the landed limiter and of the plan's fast events
and trim). Severity: high (a binding row or the function fails), medium (a figure or a check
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
     - settled by one transient from power-up, the AC runs' source set from its measured VRECT and quiescent current, no figure unless the shunt carries ishunt within 10% and drifts under 1% over the last window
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
     - fast pull-down on OUT from a second sense pair, drawn with its devices in one row (doc/design-notes.md, 42); its 150 fF pump and follower later removed as the cause of R22, the first fall of a gap now vgl_guard's (design note 59)
     - bench drop; rows field_drop_vmin and field_drop_recovery
   * - R21 CI races in the kit's PCell library (two layout builds share one temporary folder)
     - medium
     - each `make layout` with a TMPDIR of its own
     - tests/test_layout_parallel.py (two builds at once); the CI run
   * - R22 a limit cycle after a fast power-up at ss 0 C
     - high
     - its cause removed: the fast pull-down's pump XCSF and follower XFN, which kept F high through every cycle (design note 59)
     - row powerup_settle (every corner, 0 and 70 C, 1 to 300 us ramps)
   * - R23 fast field events unguarded (11.3 to 11.8 V on a 10 us power-up, 1.0 to 1.2 V over the limit after each ASK pulse)
     - high
     - vgl_guard: a slope-biased up path into a guard section of the shunt, a fall path that cuts the main shunt's source and holds the integrator
     - rows powerup_peak, ask_over_10u, ask_over_1m, ask_over_5m, ask_dip, ask_settle, ask_ripple; fault guard_mirror_slip on powerup_peak
   * - R24 the datasheet has no electrical characteristics
     - low
     - a table of parameter, conditions, min, typ, max, limits, unit and source, generated from the run's values by tools/ec_table.py (make readme), ahead of the full results
     - reading; tests/test_ec_table.py
   * - R25 the guard goes live too late for a 1 us power-up
     - high
     - the guard's only bias at power-up is the current of its 1 pF sense capacitor, so it is biased by the excursion itself; EN in every bench is the POR driver following VRECT
     - powerup prints t15_us, ten_us, tguard_us (the slope at 1 V/us, 1 uA in the sense capacitor) and tgg_us (GG at 0.5 V); row powerup_peak at 1 us
   * - R26 release and return budgeted at 1 mA, not 5 mA
     - high
     - the fall path cuts the main shunt's source within tens of ns (no gate to discharge); the guard drives its own section from GG = 0 V, never against stage 2
     - rows ask_dip and ask_over_5m at both Tari values, every corner, 0 and 70 C
   * - R27 ask_settle at the 10 uA level (the integrator wound down by each pulse)
     - high
     - GSH keeps its level through a cut: the amplifier's tail is switched off (FRZ) for the cut's first ~45 us (timer TM). A slow gap (the 10 uA level) is not cut and not frozen: a freeze on every fall held the gate at 0.8 V through a field drop (design note 78); ask_settle stands open (signoff/pending)
     - row ask_settle (both ranges, every corner, 0 and 70 C)
   * - R28 the trim search lands 20 to 40 mV low
     - medium
     - belongs to the production trim, the next step after the guard (issue 13 and 14); not built here
     - the decision-time bench and the trim row, with the trim
   * - R29 the CI budget with the new rows
     - medium
     - one ASK run for each range and corner carries the three levels and both Tari values; the guard's fault aimed at powerup_peak
     - the CI run; each bench's time in the README
   * - R30 the trim selector's leakage
     - medium
     - belongs to the production trim (issue 13); not built here
     - the divider's ratio row at ff 70 C, with the trim
   * - R31 every ASK low after a burst's first drains the reservoir (the cut's latch held in reset)
     - high
     - the cut as a level (vgl_guard, second step): SW = not (ENB or VFB < VREF - eps), no latch and no slope threshold, so each low is cut by what VRECT is now, whatever came before
     - rows ask_dip and ask_over at every level, both ranges, every corner, 0 and 70 C; the ask run
   * - R32 the field drop falls to 0.95 V
     - high
     - as R31: a cut holds as long as VRECT is under the threshold; FRZ expires after 40 to 70 us of cut (25 us planned, design note 105), and the integrator then takes the gate down
     - rows field_drop_vmin, field_drop_recovery, regain_peak; bench field_step (a fall to a level still above the limit)
   * - R33 a locked row (model_agreement) stands in signoff/pending
     - high
     - the model's guard rewritten as the same three statements (a level comparison whose delay is set by the replica's bias, FRZ per cut with its expiry and renewal, the up path) and fitted from the guard's block deck at each corner, in the same change
     - the model bench's rows in CI; signoff/pending names no locked row
   * - R34 CI takes 234 CPU-minutes
     - high
     - the loop bench in one transient from power-up (65 to about 14 CPU-minutes, design note 81); the ask bench's holds shortened; every bench's time published from the landing's run
     - the CI run; the README's bench times
   * - R35 the up path rings as it hands back
     - medium
     - GG is emptied by the fall current (class B fall diode) and cleared under the comparator's threshold once biased, so it no longer holds through a fall
     - row powerup_ring (peak to peak 30 to 60 us after the first crossing of the limit - 50 mV, at most 50 mV)
   * - R36 the guard's schematic stops the solver
     - medium
     - no latch; 14 fF on the comparator's output C, its second stage D2 and NS (a bare C stopped the solver on the slow crossing at the end of the function bench's step 5, design notes); no hysteresis (it stopped the solver the same way)
     - the block configurations and the function bench in CI
   * - R37 the guard's box is 2.3 times the seed paper's whole limiter
     - low
     - none in this step (the area step follows the trim); the redrawn guard's area is in signoff's figures
     - the area table in doc/layout.md
   * - R38 a duty-cycle accumulator cannot tell a burst from a cycle
     - high
     - none used: FRZ = cut and a freeze timer TF, charged only while cut (planned 25 us, measured 40 to 70 us) and cleared only by a release that lasts long enough (planned 1.5 us, measured 3.1 to 4.7 us: not yet under a 3 us data-0 high, design note 105) (RL); a cut after a shorter release continues the same timer
     - row ask_hold (16 data-0 symbols, PW 0.525 Tari, Tari 25 us, 5 mA level)
   * - R39 eps sits inside the loop's own tracking error
     - high
     - a downward adaptive current in vgl_amp (sense pair on a replica of the shunt, onset ~8 mV, at most 40 nA into stage 1's output) and eps ~40 mV at VFB (3:1 pair); step 5 of the function bench keeps VFB 11 to 18 mV low and cuts only as the source passes the limit's level
     - the function bench's printed VFB deficit and cuts; field_step's VRECT 1 ms after the step
   * - R40 the slope sense cannot bias a fast level comparator
     - high
     - the comparator's tail is a replica of the main shunt (gate on GSH, ~1/4800) plus a 2.5 nA floor from IBN; FRZ keeps GSH, so the bias holds through a cut
     - field_step at ss 0 C and ff 70 C; ask_dip at 5 mA
   * - R41 the fast pull-down is not frozen
     - high
     - FRZ opens the pull-down's sense tail and holds F low (XFZF, XFCL), and opens the downward adaptive current's replica (XFZD)
     - ask_hold and ask_over_5m at every corner
   * - R42 the cut-release cycle has no budget in CPU time either
     - medium
     - after FRZ expires the downward adaptive current takes the gate down within tens of us (75 us of cycle in the design deck's step at tt); field_step runs at tt both ranges, ss 0 C and ff 70 C at RANGE 1 only
     - the field_step bench's published time
   * - R43 the CI budget needs a budget per bench
     - medium
     - per-bench budgets (ask 36, loop 24, powerup with its fault 16, field_step with drop and regain 10, the rest 34 CPU-minutes) checked against the landing's run
     - each bench's time published with the run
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
   * - Issue 23: just under the limit the gates after the cut's comparator draw tens of uA
     - high
     - mended: the gates on D2, NS and FRZB draw through limiters (design notes 113, 114)
     - rows under_iq and hold_10u
   * - Issue 28: long NMOS in vgl_amp and vgl_bias (and the top) with parts over 20 um from a substrate tie (LU.b)
     - high
     - mended: a MOS over 15 um long gets its tap as a strip along its length (design note 115)
     - make layout measures LU.b on every part of each cell's N+ Activ and fails on a miss (layout/latchup.py, tests/test_latchup.py)
   * - Stop 24: the CI of cf67130 did not finish within its 7200 s
     - high
     - open: powerup's largest step 0.5 us (half its CPU); looser solver settings in ask, field_step and loop stopped power-ups (design note 112)
     - ci_cpu_minutes in signoff/pending
