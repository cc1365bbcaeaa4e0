# vistaglimiter: datasheet

A reference-referred shunt voltage limiter for the rectified supply VRECT of a passive UHF RFID
tag, IHP SG13G2, sg13_hv devices. It holds VRECT at 2.50 V (RANGE = 0) or 3.00 V (RANGE = 1),
set by a ratio of 25 identical rhigh units against the tag's 1.200 V bandgap:
VLIM = VREF x 25/n, n = 12 or 10. It is untrimmed. At 0.9 x the limit it draws its divider, bias
and amplifier currents, about 0.4 uA, and up to the limit no more than 0.63 uA (row under_iq:
the source's open-circuit level 30 to 90 mV under the limit, signoff sim of the under bench at
tt, ss and ff of this landing's netlist, extracted; design note 113); disabled, it draws no
shunt current.

## Pins

| pin | direction | level | meaning |
|---|---|---|---|
| VRECT | inout | 0 V to the limit | the rectifier node: the limited node, and the supply of every block |
| VSS | inout | 0 V | ground; the shunt's source has its own strap to the pin |
| VREF | in | 1.200 V | the tag's bandgap; a gate load only, no DC current |
| EN | in | CMOS, VRECT-referred | from the tag's power-on reset |
| RANGE | in | CMOS, VRECT-referred, static | 0: 2.50 V, 1: 3.00 V |

## Modes

| EN | RANGE | the limiter |
|---|---|---|
| 0 | either | bias, amplifier, guard and shunt off (the shunt's gates clamped to VSS, its source switch open); the divider stays across VRECT (15 MOhm, 0.2 uA at 3 V) |
| 1 | 0 | VRECT held at 2.50 V: the shunt takes what the source gives beyond the limit |
| 1 | 1 | VRECT held at 3.00 V |

After EN rises, or after VRECT comes up, the amplifier is released once its bias has started
(row startup, in the Figures table; the start-up plot below). While the bias is starting, the
shunt's gate is held low. RANGE is static: every bench holds it through a run, and each range
is a run of its own.

## Operating range

| quantity | range | notes |
|---|---|---|
| VRECT | 1.5 V to the limit | the bias holds from about 0.8 V (the model bench's vwork: 0.786 V at ff, 0.799 V at tt, 0.804 V at ss, in the runs of doc/records/README.md) |
| shunt current | 10 uA to 5 mA | the specification's range; the shunt is 4 x 30 um / 0.5 um sg13_hv_nmos behind a 4 x 30 um / 0.45 um source switch, with a 2 x 30 um / 0.5 um guard section (the main gate at 5 mA: row shunt_vgs) |
| temperature | 0 to 70 C | every corner at 0 and 70 C where the rows ask for it |
| process | tt, ss, ff | with rhigh and MIM at their typical, worst and best cases |
| source | current source parallel to 2 kOhm, into 1 nF | the specification's rectifier model |
| source rise | at most 6.5 mA/ms for the locked rows | faster events (power-up in 1 to 300 us, 100% ASK) are the guard's: section Fast field events |
| VREF | 1.200 V | through 10 kOhm in the benches |

## Electrical characteristics

Each row of the sign-off configuration `signoff/vistaglimiter.toml`, its parameter and
conditions from doc/electrical.toml, with the figures of the run named in its first line. The
Source column says what the row ran on, as the Netlist column of the full results below.

<!-- electrical characteristics -->
Run: .ci/run (make test: signoff run of each configuration in signoff/, -j 8) in a clean clone of commit 8e55e40 with an empty HOME, 2026-12-26, 112.7 minutes in all, `signoff/vistaglimiter.toml`.

Min and max are taken over every corner, condition and sample that the row runs, typ at the tt corner at 27 C (where a row has no such run, the cell says what it shows). Limits are the row's own.

| Parameter | Conditions | Min | Typ | Max | Limits | Unit | Source |
|---|---|---|---|---|---|---|---|
| Limiting voltage error, VRECT - VLIM | 1 mA shunt, VLIM 2.50 V (RANGE 0) and 3.00 V (RANGE 1), tt, ss, ff, 0, 27 and 70 C | -0.037 | -0.037 to -0.033 | 0.092 | -50 to 50 | mV | extracted |
| Limiting-voltage spread (sigma) | 1 mA shunt, RANGE 1, 30 fixed-seed mismatch samples, tt, 27 C | 4.5413 | 4.5413 | 4.5413 | at most 10 | mV | extracted |
| Limiting-voltage spread (sigma), stretch limit | 1 mA shunt, RANGE 1, 30 fixed-seed mismatch samples, tt, 27 C | 4.5413 | 4.5413 | 4.5413 | at most 6.667 (stretch) | mV | extracted |
| Load regulation, change of VRECT | 100 uA to 5 mA shunt, both ranges, ss, 70 C | 0.011 | none (ss at 70 C only) | 0.015 | at most 60 | mV | extracted |
| Quiescent current into VRECT | VRECT 2.70 V (0.9 x the limit), RANGE 1, tt, 27 C | 368.62 | 368.62 | 368.62 | at most 1000 | nA | extracted |
| Quiescent current into VRECT, stretch limit | VRECT 2.70 V (0.9 x the limit), RANGE 1, tt, 27 C | 368.62 | 368.62 | 368.62 | at most 500 (stretch) | nA | extracted |
| Current into VRECT just under the limit | source's open-circuit level 30, 50, 70 and 90 mV under the limit, from power-up, both ranges, tt, ss, ff, 0 and 70 C | 0.24593 | 0.31286 to 0.45554 (tt at 0 and 70 C) | 0.62502 | at most 1 | uA | extracted |
| VRECT held at the 10 uA level, distance from VLIM | source ramped from zero in 0.5 ms to the 10 uA level, last 0.2 ms of 1 ms, both ranges, tt, ss, ff, 0 and 70 C | 0.662 | 2.904 to 19.787 (tt at 0 and 70 C) | 19.787 | at most 50 | mV | extracted |
| Loop phase margin | 10 uA, 1 mA and 5 mA shunt, both ranges, tt, ss, ff, 0 and 70 C | 79.121 | 80.766 to 90.911 (tt at 0 and 70 C) | 91.166 | at least 45 | deg | extracted |
| Shunt-gate rising slew | OUT 0.2 to 0.8 V after VFB steps from 50 mV below VREF to 40 mV above balance, VRECT 3.0 V, tt, ss, ff, 0 and 70 C | 97.991 | 143.44 to 163.49 (tt at 0 and 70 C) | 258.06 | at least 40 | V/ms | extracted |
| Shunt-gate rising slew, mismatch | the same step, 30 fixed-seed mismatch samples, tt, 27 C | 130.09 | 130.09 to 175.54 | 175.54 | at least 40 | V/ms | extracted |
| Bias start-up time to 90% of its settled current | VRECT ramps of 1 us, 10 us, 100 us and 1 ms, and EN rising, tt, ss, ff, 0 and 70 C | 20.008 | 23.599 to 32.596 (tt at 0 and 70 C) | 39.01 | at most 100 | us | extracted |
| Peak VRECT at power-up | source ramped over 1 ms from zero to the 5 mA level, RANGE 1, ss, 0 and 70 C | 3.1218 | none (ss at 0 and 70 C only) | 3.1433 | at most 3.3 | V | extracted |
| Peak VRECT at a fast power-up | source from zero to the 5 mA level in 1, 10, 100 and 300 us, EN from the POR driver, RANGE 1, tt, ss, ff, 0 and 70 C | 3.0427 | 3.0592 to 3.3126 (tt at 0 and 70 C) | 3.3788 | at most 3.6 | V | extracted |
| Peak VRECT at a fast power-up (stretch: the HV oxide's 3.3 V) | as powerup_peak | 3.0427 | 3.0592 to 3.3126 (tt at 0 and 70 C) | 3.3788 | at most 3.3 (stretch) | V | extracted |
| VRECT ripple after a fast power-up, peak to peak | the same power-up, then 300 us held, over its last 100 us | 0.0056655 | 0.029072 to 0.60358 (tt at 0 and 70 C) | 6.2177 | at most 10 | mV | extracted |
| VRECT ringing after a fast power-up, peak to peak | the same power-up, from 30 to 60 us after VRECT first reaches the limit - 50 mV | 6.8579 | 16.813 to 290 (tt at 0 and 70 C) | 422.31 | at most 50 | mV | extracted |
| Lowest VRECT after a field drop | source falls in 2 us from the 5 mA level to the 2.70 V level, RANGE 1, tt 27 C, ss 70 C, ff 0 C | 2.4394 | 2.4889 | 2.5199 | at least 1.5 | V | extracted |
| Recovery time after a field drop | the same drop, until VRECT stays within 50 mV of 2.70 V with the shunt off | 56.572 | 72.436 | 81.188 | at most 100 | us | extracted |
| Peak VRECT as the field comes back slowly after a drop | the same drop, then the source back at 0.52 mA/ms (1 mV/us open-circuit) to the 5 mA level, RANGE 1, tt 27 C, ss 70 C, ff 0 C | 3.0477 | 3.0553 | 3.0608 | at most 3.3 | V | extracted |
| Dip below the limit after a field step down | source falls in 2 us from the 5 mA level to the 1 mA level, storage front, both ranges, tt, 27 C | 478.56 | 478.56 to 489.04 | 489.04 | at most 300 | mV | extracted |
| Dip below the limit after a field step down | the same step, RANGE 1, ss, 0 C | 492.1 | none (ss at 0 C only) | 492.1 | at most 300 | mV | extracted |
| Dip below the limit after a field step down | the same step, RANGE 1, ff, 70 C | 495.17 | none (ff at 70 C only) | 495.17 | at most 300 | mV | extracted |
| VRECT 1 ms after a field step down, against its settled level | the same step, mean over 0.98 to 1.0 ms after it against the mean over the 20 us before it, both ranges, tt, 27 C | 0.229 | 0.229 to 0.304 | 0.304 | at most 10 | mV | extracted |
| VRECT 1 ms after a field step down, against its settled level | the same step and means, RANGE 1, ss, 0 C | 0.4 | none (ss at 0 C only) | 0.4 | at most 10 | mV | extracted |
| VRECT 1 ms after a field step down, against its settled level | the same step and means, RANGE 1, ff, 70 C | 0.009 | none (ff at 70 C only) | 0.009 | at most 10 | mV | extracted |
| Overshoot above the limit in an ASK burst, 10 uA level | Gen-2 100% ASK burst on the storage front, Tari 25 and 6.25 us, both ranges, tt, ss, ff, 0 and 70 C | 14.917 | 16.516 to 17.365 (tt at 0 and 70 C) | 18.572 | at most 300 | mV | extracted |
| Overshoot above the limit in an ASK burst, 1 mA level | as ask_over_10u, at the 1 mA level | 366.16 | 373.74 to 631.57 (tt at 0 and 70 C) | 686.88 | at most 300 | mV | extracted |
| Overshoot above the limit in an ASK burst, 5 mA level | as ask_over_10u, at the 5 mA level, with the data-0 burst of ask_hold | 335.32 | 336.27 to 389.1 (tt at 0 and 70 C) | 390.96 | at most 600 | mV | extracted |
| Dip below the pre-burst level in an ASK pulse | the seven bursts of ask_over (three levels, two Tari, and the data-0 burst), the tag load's own droop (2 uA over the pulse) added back | 558.36 | 615.63 to 1031.3 (tt at 0 and 70 C) | 1131 | at most 300 | mV | extracted |
| VRECT against its pre-burst level after an ASK burst | the seven bursts, mean of the last 20 us of the 200 us after each | 9.054 | 11.115 to 11.738 (tt at 0 and 70 C) | 11.738 | at most 10 | mV | extracted |
| VRECT ripple after an ASK burst, peak to peak | the seven bursts, over the last 50 us of the 200 us after each | 1.0708 | 1.0708 to 11.689 (tt at 0 and 70 C) | 11.689 | at most 10 | mV | extracted |
| Main shunt gate held through a data-0 burst | 16 data-0 symbols, lows of 0.525 Tari, Tari 25 us, 5 mA level, storage front, GSH at each low's end against its pre-burst mean, both ranges, tt, ss, ff, 0 and 70 C | 58.475 | 74.874 to 92.992 (tt at 0 and 70 C) | 122.04 | at most 10 | mV | extracted |
| Missed checks of the function sequence | whole limiter on transistors, both ranges, tt, 27 C | 0 | 0 | 0 | at most 0 |  | extracted |
| Missed checks of the function sequence | whole limiter on transistors, both ranges, tt, ss, ff, 0 and 70 C | 0 | 0 (tt at 0 and 70 C) | 0 | at most 0 |  | extracted |
| Model's limiting voltage error, VRECT - VLIM | 1 mA shunt, both ranges, tt 27 C, ss 70 C, ff 0 C | 0.001 | 0.021 to 0.032 | 0.147 | -50 to 50 | mV | model, extracted |
| Model against transistors, limiting voltage, absolute difference | 1 mA shunt, both ranges, same corner, tt 27 C, ss 70 C, ff 0 C | 0.037 | 0.054 to 0.069 | 0.155 | at most 10 | mV | model, extracted |
| Model against transistors, peak VRECT, absolute difference | the 1 ms power-up ramp, RANGE 1, tt 27 C, ss 70 C, ff 0 C | 154.01 | 247.02 | 250.94 | at most 50 | mV | model, extracted |
| Model against transistors, lowest VRECT in a field gap, absolute difference | 2 us fall and 2 us gap from the 5 mA level, RANGE 1, tt 27 C, ss 70 C, ff 0 C | 0.10272 | 0.72856 | 0.82464 | at most 50 | mV | model, extracted |
| Model against transistors, highest VRECT after one ASK pulse, absolute difference | one 12.5 us 100% ASK pulse at the 1 mA level on the storage front, RANGE 1, tt 27 C, ss 70 C, ff 0 C | 79.889 | 79.889 | 81.119 | at most 50 | mV | model, extracted |
<!-- end of electrical characteristics -->

## Fast field events: the guard

A reader's field rises in 1 to 500 us at power-up and every command is 100% ASK (low pulses of
half a Tari, Tari 6.25 to 25 us), far faster than the precise loop (crossover of kHz, gate slew
of 0.1 to 0.35 V/us). vgl_guard handles them; the precise loop keeps the settled level.

| event | what the guard does |
|---|---|
| VRECT rising above the limit (VFB over VREF by about 25 mV), VRECT over ~2 V | its 1 pF sense capacitor's current, steered by VFB against VREF, charges GG, the gate of a 60 um guard section of the shunt, so the guard section takes the source's current within a few hundred mV of the rise; a fall of VRECT empties GG, and it leaks back to the loop in about 30 us once the amplifier runs |
| VFB under VREF by eps (about 40 mV at VFB near rest, growing with the replica's current: about 65 mV at the 1 mA level and 105 mV at 5 mA, tt, from the model's guard deck) | the cut: a comparator biased by a 1/960 replica of the main shunt opens a switch in the main shunt's source; the shunt stops while its gate keeps its level, and GG is cleared. No latch: the cut lasts exactly as long as VRECT is under the threshold |
| VRECT back over the threshold | the switch closes and the main shunt returns at the current it carried before the pulse |
| the cut's first 40 to 70 us of cut time (52 to 61 us at tt; 25 us planned) | the amplifier's integrator holds (FRZ): its tail, its fast pull-down and its downward adaptive current are off. Only a release that lasts 3.1 to 4.7 us (1 to 2 us planned, so a 3 us data-0 high does not yet renew it) renews the freeze, so every low of a data-0 burst is held, while a field that stays low, or cuts that keep returning after short releases (a fall to a lower level above the limit), let the integrator take the gate down |
| EN low, or the bias not ready | the cut is forced; EN low also clears GG: no shunt current, guard included |
| power-up | the up path needs no standby bias: the sense capacitor's current is its bias from the first microsecond (tguard_us in the power-up bench) |

The amplifier follows a source falling at up to 6.5 mA/ms with VFB 11 to 18 mV low from 5 mA
to 0.4 mA (tt, RANGE 1, schematic, design notes), by a downward adaptive current (a replica of
the shunt as its tail, at most 40 nA). Under about 0.1 mA the replica is too small and the
deficit grows: in the full run on commit deb20c9 the function bench printed a largest VFB
deficit of 38 to 88 mV and one cut in 5 of its 14 runs, as the source neared the limit's level
(R39 is not closed). Standby 7.7 to
8.8 nA (row guard_iq, vgl_guard alone at 2.7 V, signoff run of vgl_guard.toml at a9318f8),
all copies of IBN.

The rows powerup_peak, powerup_settle, ask_over_10u, ask_over_1m, ask_over_5m, ask_dip,
ask_settle and ask_ripple are in the tables below and in the electrical characteristics; the
benches are bench/powerup.sp and bench/ask.sp on the storage front of bench/tb_rect.inc (a
source behind 2 kOhm that conducts forward only, 1 nF, the tag's 1.5 MOhm).

The two plots of this section (a power-up in 1 us at ss, and the 1 mA burst at tt) are made by
`make plots PLOTS="powerup ask"` and are not drawn yet.

## Figures

Every row of the specification and every project row, from the run named in the first line
below. The Netlist column says what the row ran on: "extracted" is the drawn cells' extraction
(capacitance only, from Magic, through signoff's LVS); "model, extracted" is a figure of the
real-number model, whose parameters come from block simulations of the extracted cells at the
same corner, and for the agreement rows the transistor run that it is compared with. The
specification names the mismatch and quiescent rows on the schematic; they ran on the
extraction, since the configuration lists every cell with its layout. No row here ran on the
schematic.

<!-- results: generated by tools/results_table.py from signoff's spec/table.md; do not edit -->
Run: .ci/run (make test: signoff run of each configuration in signoff/, -j 8) in a clean clone of commit 8e55e40 with an empty HOME, 2026-12-26, 112.7 minutes in all.

`signoff/vgl_amp.toml`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Amplifier's systematic offset VFB - VREF at balance, 1 mA shunt, referred to VRECT (x 25/n), both ranges, 0 and 70 C (project row, the budget's systematic term) | at least -10, at most 10 | 0.08047 | mV | ff range=1 temp=70 | -0.051193 | 0.08047 | met | extracted |

Each bench's deck in that run, from its writing to its log's last write (tools/bench_times.py):

| Bench | Runs | Total (s) | Longest run (s) |
|---|---|---|---|
| amp_offset | 12 | 370 | 39 |

`signoff/vgl_bias.toml`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Bias current IBN into the amplifier's diode, settled, VRECT 1.5 V, and 2.95 V (RANGE 1, below the limit), 0 and 70 C (project row, the block's budget) | at least 12, at most 35 | 12.439 | nA | ss temp=0 vr=1.5 | 12.439 | 34.237 | met | extracted |

Each bench's deck in that run, from its writing to its log's last write (tools/bench_times.py):

| Bench | Runs | Total (s) | Longest run (s) |
|---|---|---|---|
| bias_ibn | 12 | 47 | 6 |

`signoff/vgl_div.toml`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Divider ratio VFB/VRECT against 12/25 (RANGE 0) or 10/25 (RANGE 1), limiter disabled, VRECT 2.7 V (project row) | at least -0.1, at most 0.1 | 0.00079639 | % | ss range=1 | -8.026e-05 | 0.00079639 | met | extracted |

Each bench's deck in that run, from its writing to its log's last write (tools/bench_times.py):

| Bench | Runs | Total (s) | Longest run (s) |
|---|---|---|---|
| div_ratio | 6 | 35 | 8 |

`signoff/vgl_guard.toml`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Guard's standby current from VRECT at 2.70 V (0.9 x 3.00 V), settled after power-up, EN high (project row, the architecture's standby budget) | at most 20 | 8.8403 | nA | ff | 7.7093 | 8.8403 | met | extracted |

Each bench's deck in that run, from its writing to its log's last write (tools/bench_times.py):

| Bench | Runs | Total (s) | Longest run (s) |
|---|---|---|---|
| guard_blk | 3 | 11 | 4 |

`signoff/vgl_shunt.toml`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Shunt gate voltage at 5 mA in the limiter, RANGE 0: at most VRECT 2.5 V less 0.4 V (project row) | at most 2.1 | 1.3805 | V | ss | 1.1427 | 1.3805 | met | extracted |

Each bench's deck in that run, from its writing to its log's last write (tools/bench_times.py):

| Bench | Runs | Total (s) | Longest run (s) |
|---|---|---|---|
| shunt_vgs | 3 | 68 | 24 |

`signoff/vistaglimiter.toml`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Limiting voltage at 1 mA shunt, minus 2.50 V (RANGE 0) or 3.00 V (RANGE 1), 0 to 70 C (extracted) | at least -50, at most 50 | 0.092 | mV | ff range=1 temp=70 | -0.037 | 0.092 | met | extracted |
| Limiting-voltage spread at 1 mA, RANGE 1, fixed seeds: sigma at most 10 mV, so 3 sigma at most 30 mV (schematic) | at most 10 | 4.5413 | mV | tt range=1, sigma of 30 samples | 4.5413 | 4.5413 | met | extracted |
| Change of VRECT from 100 uA to 5 mA shunt, both ranges, slow corner, 70 C (extracted) | at most 60 | 0.015 | mV | ss range=1 temp=70 | 0.011 | 0.015 | met | extracted |
| Quiescent current into VRECT at 2.70 V (0.9 times the limit), RANGE 1, typical corner, 27 C (schematic) | at most 1000 | 368.62 | nA | tt range=1 temp=27 | 368.62 | 368.62 | met | extracted |
| Loop phase margin at 10 uA, 1 mA and 5 mA shunt, both ranges, 0 and 70 C (extracted) | at least 45 | 79.121 | deg | ff ishunt=0.001 range=0 temp=70 | 79.121 | 91.166 | met | extracted |
| Peak VRECT at RANGE 1, source ramped over 1 ms from zero to the 5 mA-shunt level, slow corner, 0 and 70 C (extracted) | at most 3.3 | 3.1433 | V | ss range=1 temp=0 | 3.1218 | 3.1433 | met | extracted |
| Quiescent current at most 500 nA, as the row iq | at most 500 | 368.62 | nA | tt range=1 temp=27 | 368.62 | 368.62 | met (stretch) | extracted |
| Limiting-voltage spread: sigma at most 6.667 mV, so 3 sigma at most 20 mV, as the row mismatch | at most 6.667 | 4.5413 | mV | tt range=1, sigma of 30 samples | 4.5413 | 4.5413 | met (stretch) | extracted |
| The whole limiter on transistors through the function sequence, both ranges: missed checks, typical corner | at most 0 | 0 |  | tt range=0 | 0 | 0 | met | extracted |
| The whole limiter on transistors through the function sequence, both ranges, 0 and 70 C: missed checks, every corner | at most 0 | 0 |  | tt range=0 temp=0 | 0 | 0 | met | extracted |
| Bias reference start-up after VRECT ramps of 1 us to 1 ms, and after EN rises: time to 90% of its settled current | at most 100 | 39.01 | us | ss temp=0 tramp=1e-06 | 20.008 | 39.01 | met | extracted |
| Real-number model against the transistors: limiting voltage at 1 mA, same corner, both ranges, absolute difference | at most 10 | 0.155 | mV | ss range=1 | 0.037 | 0.155 | met | model, extracted |
| Lowest VRECT after the source falls in 2 us from the 5 mA level to the 2.70 V level, RANGE 1 (project row) | at least 1.5 | 2.4394 | V | ss range=1 | 2.4394 | 2.5199 | met | extracted |
| Time from that fall until VRECT stays within 50 mV of 2.70 V with the shunt off, RANGE 1 (project row) | at most 100 | 81.188 | us | ss range=1 | 56.572 | 81.188 | met | extracted |
| Highest VRECT as the source climbs back at 0.52 mA/ms (1 mV/us open-circuit) to the 5 mA level after the drop bench's fall, RANGE 1 (project row, the peak row's limit: the guard's cut must not outlast the fall) | at most 3.3 | 3.0608 | V | ss range=1 | 3.0477 | 3.0608 | met | extracted |
| The model's own limiting voltage at 1 mA, minus 2.50 V (RANGE 0) or 3.00 V (RANGE 1), each corner (project row, the window of vlim) | at least -50, at most 50 | 0.147 | mV | ss range=1 | 0.001 | 0.147 | met | model, extracted |
| Model against transistors: peak VRECT of the peak row's ramp, RANGE 1, each corner, absolute difference (project row) | at most 50 | 250.94 | mV | ss range=1 | 154.01 | 250.94 | missed | model, extracted |
| Model against transistors: lowest VRECT of one field gap from the 5 mA level (2 us fall, 2 us gap), RANGE 1, each corner, absolute difference (project row) | at most 50 | 0.82464 | mV | ff range=1 | 0.10272 | 0.82464 | met | model, extracted |
| Model against transistors: highest VRECT after one 100% ASK pulse of 12.5 us at the 1 mA level on the storage front, RANGE 1, each corner, absolute difference (project row) | at most 50 | 81.119 | mV | ss range=1 | 79.889 | 81.119 | missed | model, extracted |
| Shunt-gate rising slew, OUT from 0.2 to 0.8 V, after VFB steps from 50 mV below VREF to 40 mV above the amplifier's balance, VRECT 3.0 V, 0 and 70 C (project row) | at least 40 | 97.991 | V/ms | ss temp=70 | 97.991 | 258.06 | met | extracted |
| The same slew in each of 30 fixed-seed mismatch samples, typical corner; every sample must hold (project row) | at least 40 | 130.09 | V/ms | tt sample 21 | 130.09 | 175.54 | met | extracted |
| Highest VRECT as the source rises from 0 to the 5 mA level in 1, 10, 100 or 300 us on the storage front, EN from the POR driver, RANGE 1: the HV oxide's 3.3 V + 10% (project row) | at most 3.6 | 3.3788 | V | ff range=1 temp=70 tramp=1e-06 | 3.0427 | 3.3788 | met | extracted |
| As powerup_peak, at most the HV oxide's 3.3 V (project row) | at most 3.3 | 3.3788 | V | ff range=1 temp=70 tramp=1e-06 | 3.0427 | 3.3788 | missed (stretch) | extracted |
| VRECT peak to peak over the last 100 us of the 300 us held after each power-up of powerup_peak: no limit cycle (review R22) (project row) | at most 10 | 6.2177 | mV | ss range=1 temp=0 tramp=1e-06 | 0.0056655 | 6.2177 | met | extracted |
| VRECT peak to peak from 30 to 60 us after it first reaches the limit - 50 mV, in each power-up of powerup_peak: the up path hands back to the loop without ringing (review R35) (project row) | at most 50 | 422.31 | mV | ss range=1 temp=0 tramp=1e-06 | 6.8579 | 422.31 | missed | extracted |
| Highest VRECT above the limit in a Gen-2 100% ASK burst (Tari 25 and 6.25 us) and the 200 us after it, at the 10 uA level, storage front, both ranges (project row) | at most 300 | 18.572 | mV | ff range=0 temp=0 | 14.917 | 18.572 | met | extracted |
| As ask_over_10u, at the 1 mA level (project row) | at most 300 | 686.88 | mV | ss range=1 temp=0 | 366.16 | 686.88 | missed | extracted |
| As ask_over_10u, at the 5 mA level, the data-0 burst of ask_hold included (project row) | at most 600 | 390.96 | mV | ff range=0 temp=70 | 335.32 | 390.96 | met | extracted |
| Lowest VRECT below the pre-burst level in any of the seven bursts, the tag load's own droop over the pulse added back (project row) | at most 300 | 1131 | mV | ss range=1 temp=0 | 558.36 | 1131 | missed | extracted |
| VRECT 200 us after each of the seven bursts against its pre-burst level (mean of the last 20 us) (project row) | at most 10 | 11.738 | mV | tt range=0 temp=70 | 9.054 | 11.738 | missed | extracted |
| VRECT peak to peak over the last 50 us of the 200 us after each burst (project row) | at most 10 | 11.689 | mV | tt range=0 temp=0 | 1.0708 | 11.689 | missed | extracted |
| Main shunt gate GSH at the end of each low of 16 data-0 symbols (lows of 0.525 Tari, Tari 25 us) at the 5 mA level, against its mean over the 20 us before that burst, largest difference, both ranges (project row) | at most 10 | 122.04 | mV | ss range=0 temp=70 | 58.475 | 122.04 | missed | extracted |
| The limit minus the lowest VRECT after the source falls in 2 us from the 5 mA level to the 1 mA level, storage front, both ranges, tt, 27 C (project row) | at most 300 | 489.04 | mV | tt range=1 | 478.56 | 489.04 | missed | extracted |
| As field_step_dip, RANGE 1, ss, 0 C (project row) | at most 300 | 492.1 | mV | ss range=1 temp=0 | 492.1 | 492.1 | missed | extracted |
| As field_step_dip, RANGE 1, ff, 70 C (project row) | at most 300 | 495.17 | mV | ff range=1 temp=70 | 495.17 | 495.17 | missed | extracted |
| Mean VRECT over 0.98 to 1.0 ms after that step against its settled level (the mean over the 20 us before the step), both ranges, tt, 27 C (project row) | at most 10 | 0.304 | mV | tt range=1 | 0.229 | 0.304 | met | extracted |
| As field_step_settle, RANGE 1, ss, 0 C (project row) | at most 10 | 0.4 | mV | ss range=1 temp=0 | 0.4 | 0.4 | met | extracted |
| As field_step_settle, RANGE 1, ff, 70 C (project row) | at most 10 | 0.009 | mV | ff range=1 temp=70 | 0.009 | 0.009 | met | extracted |
| VRECT's highest and lowest over the last 0.2 ms of 1 ms held at the 10 uA level, the source ramped from zero in 0.5 ms, larger distance from 2.50 V (RANGE 0) or 3.00 V (RANGE 1) (project row) | at most 50 | 19.787 | mV | tt range=1 temp=70 | 0.662 | 19.787 | met | extracted |
| Mean current into the limiter over the last 1 ms of 2 ms, the source's open-circuit level 30, 50, 70 or 90 mV under the limit, ramped from zero in 0.5 ms (project row, the quiescent row's figure) | at most 1 | 0.62502 | uA | ff dv=0.03 range=1 temp=70 | 0.24593 | 0.62502 | met | extracted |

Each bench's deck in that run, from its writing to its log's last write (tools/bench_times.py):

| Bench | Runs | Total (s) | Longest run (s) |
|---|---|---|---|
| ask | 12 | 11411 | 1376 |
| drop | 3 | 181 | 66 |
| field_step | 4 | 3222 | 1502 |
| function | 14 | 2530 | 284 |
| hold10u | 12 | 426 | 55 |
| iq | 1 | 18 | 18 |
| loadreg | 2 | 250 | 125 |
| loop | 36 | 1661 | 81 |
| model | 6 | 2562 | 566 |
| peak | 2 | 79 | 50 |
| powerup | 24 | 1316 | 124 |
| regain | 3 | 363 | 126 |
| slew | 36 | 949 | 33 |
| startup | 24 | 266 | 17 |
| under | 48 | 1447 | 43 |
| vlim | 48 | 1532 | 57 |

`signoff/vistaglimiter_top.toml`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Limiting voltage at 1 mA shunt on the drawn top, RANGE 1, 27 C (project row; the locked row vlim covers both ranges and 0 to 70 C) | at least -50, at most 50 | -0.037 | mV | tt range=1 | -0.037 | -0.008 | met | extracted |

Each bench's deck in that run, from its writing to its log's last write (tools/bench_times.py):

| Bench | Runs | Total (s) | Longest run (s) |
|---|---|---|---|
| vlim_top | 3 | 92 | 33 |
<!-- end of results -->

## The real-number model

`model/vistaglimiter.sv` (Icarus, `iverilog -g2012`) is stepped by one tick (20 ns) and reads
its parameters from a file that the model bench writes at each corner and RANGE:

- the node (the bench's rectifier): C dV/dt = ISRC - V/2k - ID - IQ, backward Euler with ID
  linearised in V;
- quiescent current: IQ(V) = V/RDIV + IBIAS(V) + I2(V) while EN is high, tables from the bias
  deck's VRECT ramp every 50 mV;
- the amplifier as an integrator of the VFB error e = ratio x V - VREF - VOS: dG/dt = wu e
  near balance (wu = 2 pi GBW), plus the rising adaptive current's boost when e > 0, a table
  against e measured on vgl_amp with its real bias and shunt as the mean rate from a step to
  the shunt's conduction (to 0.9 V); below balance the falling boost, a table against -e read
  as OUT's first 50 mV (or 2 us) from 1.2 V, capped by fcap times the shunt's current (a fall
  step from the 1 mA gate), and the fast pull-down, whose trip node charges at 1/T(e) and,
  once tripped, takes the gate down at its collapse rate, both read on the same fall steps;
  FRZ holds all of it. The gate leads the integrator through the compensation's zero resistor:
  VG = G + tz dG/dt, tz = Rz Cc read on the same deck as OUT - NZ against Cc's rate
  d(NZ - N1)/dt, so each step's rate is its move over its time plus tz;
  ENB's clamp holds VG at 0 V while G empties through Rz;
- the shunt's ID(VGS, VDS) from its own sweep (log ID interpolated in VGS, linear in VDS),
  the guard section's current a share of it at GG (0.50 in weak inversion to 0.63 where
  the main devices carry 5 mA, at tt), the main devices' gate dipping as their source switch closes again;
- the guard (model/decks/guard.sp on vgl_guard with its real bias, amplifier and shunt) as
  three statements. The cut: SW low while ENB is high, or once VFB - VREF has stayed under
  -eps (released above -eps + hys) for the comparator's delay, the charge qcut (qrel) at its
  bias ID(GSH)/nrep + ifloor, counted from VFB's crossing; eps and hys are read at the 1 and
  5 mA gates and taken linear in the replica's current between. FRZ: while cut, until the cut time
  since the last release of at least tfree reaches tfrz; cut and not frozen, the gate also
  falls at pd. The up path: the slope sense's node dq/dt = c dV/dt - k (exp(q/a) - exp(-q/b))
  (c the sense capacitor's share of the node's capacitance), its rise current exponential in
  q, charges GG at kup (rise (2 fB - 1) - fall / 2) less its leak, fB the VFB side's share
  of the up pair; GG is cleared while cut. The replica's current is part of
  the limiter's quiescent current;
- the bias lost below its working VRECT (vwork) or with EN low, and the amplifier released its
  measured start-up time (tstart) after VRECT is back; RANGE picks the ratio.

The model bench (`python3 model/fit.py`, bench model) simulates the blocks through signoff's
header and netlist (the extracted cells), fits these parameters, runs the model and the
transistors on the same stimuli, and prints the rows model_agreement (limit at 1 mA),
model_vlim (the model's own limit), model_peak (the peak ramp), model_gap (one field gap) and
model_ask (the highest VRECT after one 100% ASK pulse of 12.5 us at the 1 mA level, on the
storage front of model/decks/ask.sp: VOC behind 2 kOhm, forward only, into 1 nF with 1.5 MOhm).
Its limits: the integrator has no finite DC gain, so the model's I-V is flat where the
transistors' moves by a few microvolts from 100 uA to 5 mA (row load_regulation); its rising
rate is one mean rate for each error, delay included, so on the peak ramp it runs above the
transistors (row model_peak: it is the pessimistic side); and its bias is lost the moment
VRECT falls below vwork, where the transistors' bias holds its charge for a while. Its tables
end where their sweeps end: the shunt's at VDS 3.6 V and the quiescent current's at 0.98 of
the limit; beyond, the model holds their last values. The burst records' overshoots go past
3.6 V, where the model's shunt current is that of 3.6 V: their figures there are an estimate,
and the transistors were not run there. Each of the guard's parameters is read from its own event on the guard deck: eps and hys
from VFB's slow edges (10 mV/us) at the 1 and 5 mA gates, taken back by the delay there;
qcut, qrel and ifloor from fast edges (0.4 V/us at VFB, 300 mV deep) with the amplifier low
and at the 1 and 5 mA gates; nrep from the guard's supply at rest from the 1 to the 5 mA gate; tfrz and pd from a
150 us cut; tfree from releases of 0.25 to 15 us after it; the slope sense from its node Q
on slow and fast rises and falls of VRECT; the up path from rises of 0.5 V at 1 V/us. Between and beyond them the model interpolates its equations.

## Long records on the model

`make records` (outside CI; about 20 minutes on 5 cores before the guard, whose slope sense
makes the model 2.4 to 3.3 times slower in Icarus on 2 ms trials of bursts) fits the model at each corner and
RANGE and runs it on the I-V staircase (10 uA to 5 mA), the quiescent sweep (0 V to the limit)
and EPC Gen-2 style reader bursts; doc/records/ holds its CSV files and its summary, failures
included, with the runs that made them.

From the run that doc/records/README.md names (make records, 2026-12-22, commit 57ef8f9),
on the parameters fitted at each corner (tt, ss, ff) and RANGE; the failures are counted by
model/tb_records.sv and set out in that file:

| record | what it does | highest VRECT | lowest VRECT | failures |
|---|---|---|---|---|
| I-V | 16 source levels from 0.8 x the limit open-circuit to the 5 mA level, each reached at 6.5 mA/ms and held | 2.4999 V (RANGE 0), 2.9999 V (RANGE 1) | the lowest level, below the limit | 0 of 96 levels |
| quiescent | VRECT forced from 0 V to the limit at 0.5 V/ms | (forced) | (forced) | 0: at most 1.0 uA up to 0.9 x the limit |
| bursts at the 10 uA level | Gen-2 style PIE, 100% ASK, Tari 6.25, 12.5 and 25 us, 100 ms of frames | 2.519 V (RANGE 0), 3.019 V (RANGE 1) | 0.006 V | 0 of 18 records |
| bursts at the 1 mA level | the same | 4.50 V (RANGE 0), 5.00 V (RANGE 1) | 0.005 V | every gap of 18 records: 46,644 |
| bursts at the 5 mA level | the same | 12.50 V (RANGE 0), 13.00 V (RANGE 1) | 0.003 V | every gap of 18 records: 46,644 |

Each frame is a delimiter (12.5 us off), data-0, RTcal (2.75 Tari), TRcal (2 RTcal) and 22
bits from a fixed-seed LFSR, then 500 us of carrier; every symbol ends in a 0.5 Tari pulse with
0.1 Tari edges. These are typed-in values of the Gen-2 interrogator signalling as the project
uses them, not read from the standard here. A burst fails where VRECT rises more than 0.30 V
above the limit after a gap (the peak row's margin; 3.30 V at RANGE 1) or is not within 50 mV
of the limit at a frame's end; every frame's end was within 50 mV.

The model's quiescent current at 0.9 x the limit (doc/records/iq.csv): 411.9 nA at tt, RANGE 1
(2.70 V), against 405.74 nA on the transistors (row iq, in the run of the Figures table);
366.6 nA at ss (70 C) and 526.7 nA at ff (0 C).

**What the bursts show.** With the specification's rectifier model (2 kOhm parallel to 1 nF,
a 2 us time constant), VRECT falls close to 0 V in every 100% ASK pulse, the bias is lost and
the fast pull-down takes the shunt's gate to 0 V. When the field returns at the 1 or 5 mA
level, VRECT climbs at about 5 V/us: the shunt's gate would have to reach its 1.15 V within
some 60 ns, about 17 V/us against its slew of 0.10 to 0.35 V/us (row amp_slew), so VRECT
reaches the source's open-circuit level, past the
3.30 V of the peak row and past what sg13_hv devices are rated for. This limiter holds VRECT
only where the field rises at most at the benches' 6.5 mA/ms; under Gen-2 100% ASK at a strong
field a tag needs more: storage that keeps VRECT up through a pulse, or a fast clamp beside
the limiter (neither is simulated here). Design note 46 sets out the reckoning.

## Plots

Each plot is made by `make plots` (tools/plots.py), which names its runs in the plot.

| plot | what |
|---|---|
| ![I-V](plots/iv.png) | the model's I-V curve, both ranges, each corner (doc/records/iv.csv) |
| ![quiescent current](plots/iq.png) | the model's current into VRECT from 0 V to the limit (doc/records/iq.csv) |
| ![loop gain](plots/loop.png) | loop gain and phase at the worst phase-margin point: ff, RANGE 0, 1 mA, 70 C (extracted) |
| ![peak](plots/peak.png) | the peak row's ramp at ss, RANGE 1, 0 C (extracted) |
| ![start-up](plots/startup.png) | start-up after a 1 us VRECT ramp, ss, 0 C (extracted) |
| ![mismatch](plots/mismatch.png) | the limit's error over 30 fixed-seed mismatch samples, tt, RANGE 1 (extracted) |
| ![layout](layout.png) | the top layout (make doc/layout.png) |

## Shunt path metal drop

Extraction is capacitance only, so the drop along the shunt's path at 5 mA is a hand
calculation from the drawn shunt and the typical sheet and via resistances of the SG13G2
Process Specification (sections 2.13 and 2.14), set out in doc/layout.md: about 4.2 mV of
metal and vias at the farthest finger (2.2 mV on the drain side, 2.0 mV on the source side),
and about 0.9 mV more in the PCell's diffusion contacts, within the 5 mV budget. It does not
move the limit: the divider senses VRECT on the top's net, the shunt sits inside the loop, and
no other block shares the shunt's VSS strap.

## Area

signoff's CELL.area_um2 (the bounding box) from the run of the Figures table (the clean-clone
CI of 8e55e40), against the seed paper's limiter, 90 x 85 um = 7,650 um2 (Low Power Voltage
Limiter Design for a Full Passive UHF RFID Sensor, Section III):

| cell | area (um2) | against 7,650 um2 |
|---|---|---|
| vgl_bias | 16,361 | 2.1 x |
| vgl_amp | 28,273 | 3.7 x |
| vgl_div | 19,314 | 2.5 x |
| vgl_guard | 30,340 | 4.0 x |
| vgl_shunt | 1,643 | 0.21 x |
| vistaglimiter (top) | 168,340 | 22.0 x |

The top is a row of the five blocks under one channel, so most of its box is empty; no
compaction was tried.

## What is open

- signoff/pending, which CI prints, holds each open row with its figures: the ASK rows ask_dip,
  ask_over_1m, ask_over_5m, ask_settle and ask_ripple (in a burst the guard cuts the shunt only
  once, and its integrator hold does not rise on the extraction), the model rows (the model's
  guard was fitted to an earlier guard netlist; its bench stops at the fit), the model's fault,
  and fault_logic (not applicable: the specification asks for no logic).
- The fast-event plots are not drawn yet (`make plots PLOTS="powerup ask"`), and the model's
  long records (`make records`) were not rerun with the guard: doc/records/ and the long-records
  section still describe the limiter before the guard.
- The mismatch and quiescent rows, which the specification names on the schematic, ran on the
  extraction (see Figures).
- Production trim of the divider ratio against the tag's own bandgap is the next step
  (architecture, "Beyond the specification: production trim and the limiting flag").
