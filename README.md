# vistaglimiter

A reference-referred shunt voltage limiter for the rectified supply VRECT of a passive UHF
RFID tag, in IHP SG13G2 on sg13_hv devices. It holds VRECT at 2.50 V (RANGE = 0) or 3.00 V
(RANGE = 1), set by a ratio of identical rhigh units and the tag's 1.200 V bandgap rather than by
threshold voltages: VLIM = VREF x 25/n, n = 12 or 10. Below the limit it draws only its bias,
divider and amplifier currents: a few hundred nA at 0.9 times the limit (row iq), and 0.25 to
0.63 uA with the source's open-circuit level 30 to 90 mV under the limit (row under_iq, signoff
sim at tt, ss and ff of this landing's netlist; design notes 111 and 113); disabled (EN = 0) it
draws no shunt current.

```
 VRECT ──┬──────────────┬──────────────────────────┬───────────────┬──────────────┐
         │ vgl_div      │ Cff (cap_cmim)           │ vgl_bias      │ vgl_guard    │ drain
         │ 25 x 600k    ├──────────┐               │ beta mult.    │ slope sense  │ vgl_shunt
         │ rhigh        │ n=12/10  │  VFB ─────────┼───────────────► (1 pF), up   │ main 4 x 30/0.5
 RANGE ──┤ TG switches  └──TG──────┴──► vgl_amp ◄──┤ IBN (20 nA)   │ path, fall   │ guard 2 x 30/0.5
         │                     VREF ──► 2-stage ◄──┼── FRZ ────────┤ latch        │ switch 4 x 30/0.45
 EN ─────┼─────────────────────────────► Miller ───┼── GSH ────────┼──────────────► main gate
         │                              adaptive   │               │ GG ──────────► guard gate
         │                                         │               │ SW ──────────► main source switch
 VSS ────┴─────────────────────────────────────────┴───────────────┴──────────────┘ (own VSS strap)
```
The fast-event guard (vgl_guard, the step beyond the specification): the reader's field rises
in 1 to 500 us and every command is 100% ASK, far faster than the precise loop. It does three
things, each on the present level, with no latch:
- **Up path.** A 1 pF sense capacitor turns VRECT's rise into its bias, so it is live from the
  first microsecond of a power-up with no standby of its own: above the limit (VFB over VREF by
  about 25 mV) a rise drives a guard section of the shunt (GG); a fall empties GG, and it
  leaks back to the precise loop once the amplifier runs.
- **The cut.** SW, a switch in the main shunt's source, opens while EN is low or the bias is
  not ready, or while VFB is under VREF by eps (about 40 mV at VFB near rest, 65 mV at the
  1 mA level and 105 mV at 5 mA, tt, from the model's guard deck), compared by a pair whose
  tail is a small replica of the main shunt (gate on its gate), so it is biased at the 5 mA
  level (it cuts about 0.2 us after VFB passes eps at 5 V/us) and on a 2.5 nA floor at rest. The shunt lets
  go while its gate keeps its level, and takes its current back when VRECT returns over the
  threshold, whatever came before.
- **FRZ.** The amplifier's integrator (its tail, its fast pull-down and its downward adaptive
  current) holds from a cut's start for a set cut time; only a long enough release renews
  it, so the lows of a data-0 burst are held, while a field that stays low, or a cut that
  keeps coming back after short releases, lets the integrator take the gate down. Planned
  25 us and 1.5 us; measured 52 to 61 us and 4.2 to 4.7 us at tt (design note 105), so a
  3 us data-0 high does not renew it yet.
The amplifier gained a downward adaptive current (a replica of the shunt as its tail, at most
40 nA), so a source falling at the specification's 6.5 mA/ms is followed with VFB 11 to 18 mV
low from 5 mA to 0.4 mA (tt, schematic); under about 0.1 mA the deficit grows past eps, and the
function bench counts one cut in 5 of its 14 runs near the end of step 5 (full run on deb20c9). The guard's standby is 7.7
to 8.8 nA (guard_iq, signoff run of vgl_guard.toml at a9318f8).

The state of this landing: the whole limiter is drawn by one KLayout script
(`layout/vistaglimiter.py`, the kit's PCells), DRC clean and LVS matched cell by cell and as a
whole, every part of each cell's N+ Activ within 20 um of a substrate tie (LU.b, which the
layout build measures itself: the kit's deck checks it by whole shapes; doc/layout.md), and
every bench on the top simulates the extraction of the whole drawn limiter, top wiring
included. A real-number SystemVerilog model (`model/`) takes its parameters from block
simulations of the drawn cells at each corner and is compared with the transistors in CI; it
carries the long records (`make records`, doc/records/). The datasheet is
[doc/datasheet.md](doc/datasheet.md), with its plots in doc/plots/.

What is still open (signoff/pending, which CI prints, says each with its figures and attempts;
figures here from signoff sim at tt, ss and ff of this landing's netlist, extracted):
the cut as a level holds a field drop (field_drop_vmin 2.44 to 2.52 V, 0.95 V with the first
guard) and the 5 mA returns (ask_over_5m 335 to 391 mV), but its comparator cuts about 0.2 us
after VFB passes eps at 5 V/us, so the lows still dip too far (ask_dip 0.56 to 1.13 V,
field_step's dips 0.48 to 0.50 V) and the 1 mA returns overshoot (ask_over_1m 0.37 to
0.69 V); the held gate drifts through a data-0 burst (ask_hold 58 to 122 mV); the 10 uA burst
leaves VRECT 9.1 to 11.7 mV off its level (ask_settle). The gates after the cut's comparator
draw through limiters (design note 113), so just under the limit the limiter draws almost
nothing (under_iq, hold_10u) and the cycle after the 10 uA bursts at ff RANGE 1 is gone; but
after the 1 mA burst at Tari 6.25 us the cut-release cycle can run on for about 50 us with the
field steady, and ask_ripple reads 11.7 mV at tt RANGE 0 0 C (clean-clone CI of 84f32d0; 3.77
mV there on the layout of 8cd34d3, whose wiring differs by a few fF, design note 116). A fast
power-up rings as the bias comes ready (powerup_ring, 51 to 422 mV); powerup_settle is met and
powerup_peak too (at most 3.379 V, ff 70 C, 1 us ramp), over its
3.30 V stretch at tt and ff. The real-number model's guard was rewritten as the three
statements and is fitted from the guard's block deck, and its gate leads its integrator by the
amplifier's Rz Cc (design note 114): model_agreement (0.037 to 0.155 mV), model_vlim and
model_gap are met at every corner, but model_peak (154 to 251 mV) and model_ask (80 to 81 mV)
miss; the model fault is caught (with the divider slipped the model bench's model_vlim gives
its sentinel at tt, ss and ff, signoff sim on a patched copy). CI is still over its 120
CPU-minute bound (design notes 95, 112 and 113): the clean-clone CI of 8e55e40 on an 8-core
machine took 6760 s and 36030 s of CPU (600 minutes; 3630 s and 339 minutes for 86e94b4, the
same netlists before the LU.b tap strips, and 7398 s for 83873f7 before the gates were
bounded). The
datasheet's two fast-event plots are not redrawn and `make records` was not rerun with the
guard. The cut's comparator has no planted slip yet (fault_guard_cut_slip). fault_logic is not
applicable (the specification asks for no logic). The production trim (issues 13 and 14) is
not begun. A next step for the guard, the comparator and its timers drawn on
local tracks with a faster pair and the plan's freeze rule (design note 108), met ask_over_1m,
ask_ripple, field_step_dip and model_ask in a full signoff run, but stopped the solver in
locked rows (loop, function), so it did not land (design note 109; commit b528fb8 in main's
history).

![the top layout](doc/layout.png)

## Results

The tables below are those of the clean-clone CI of 8e55e40, this landing's circuit and layout
(the commits after it change only docs).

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

The Netlist column says what each row ran on: "extracted" is the drawn cells' extraction
(capacitance only, from Magic, through signoff's LVS), the same netlists in every
configuration; "model, extracted" is a figure of the real-number model, whose parameters (and,
for the agreement rows, the transistor run that it is set against) come from the extracted
cells at the same corner. The mismatch and iq rows, which the specification names on the schematic, ran
on the extraction as well, since the configuration lists every cell with its layout. The
phase-margin row opens the loop at the amplifier's output, which the flat
extracted top cannot do: its wrapper (`bench/loop_wrap.inc`) runs the extracted leaves with
the top's own wiring as four wire loads taken from the top's extraction, and leaves out the
couplings between top-level tracks (doc/layout.md). The rows marked "(project row)" are the
project's own: the blocks' budgets, the slew floor, the second review's field drop and the
model's own limit, peak and gap.

Area (signoff's CELL.area_um2, the bounding box), against the 90 x 85 um (7,650 um2) of the
seed paper's limiter (Low Power Voltage Limiter Design for a Full Passive UHF RFID Sensor,
Section III): see doc/layout.md.

## Commands

- `make sim`: the main job, the whole limiter on transistors at the typical corner through the
  function sequence (both ranges), printing each check's value and the misses.
- `make test`: what CI runs (`.ci/run` installs what it needs and calls it): the project's own
  short tests (`pytest`), the layout, then `signoff run` on every configuration in `signoff/`,
  then the open items of `signoff/pending`. It passes only where every run ends SIGNOFF PASS
  or SIGNOFF OPEN.
- `make bench B=vlim C=tt`: one bench at one corner while designing.
- `make layout`: the five blocks and the top drawn into build/layout/ (GDS, never committed),
  each with its LU.b figure; it fails where a cell misses LU.b. `make doc/layout.png` redraws
  the committed picture.
- `make crossings`: each block's shortest bench at the crossings of the ranges, outside CI;
  writes doc/crossings.md from the run, misses included.
- `make records`: the model's long records, outside CI (about 20 minutes): the model fitted at
  each corner and RANGE, then the I-V staircase, the quiescent sweep and 100 ms of Gen-2 style
  reader bursts in Icarus; writes doc/records/ (committed, failures too).
- `make plots`: the datasheet's plots (doc/plots/), outside CI; tools/plots.py runs the benches
  it names through `signoff sim` and reads doc/records/. It needs matplotlib
  (`python3 -m pip install matplotlib`), which CI does not install.
- `make readme`: the tables above and the datasheet's, from the last `make test`.

The project needs `signoff`, the machine's tested sign-off command (`signoff help`), with
ngspice, Icarus Verilog (`iverilog`, `vvp`), KLayout (its Python module in `$PYTHON_EXE`),
Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. signoff's last line is its verdict:
**only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that all that failed stands in
`signoff/pending`.

## Pins

| pin | direction | level | meaning |
|---|---|---|---|
| VRECT | inout | 0 to the limit | rectifier node: the limited node and the supply of every block |
| VSS | inout | 0 V | ground; the shunt's source has its own strap to the pin |
| VREF | in | 1.200 V | the tag's bandgap; gate load only, no DC current |
| EN | in | CMOS, VRECT-referred | from the power-on reset; 0: bias, amplifier and shunt off |
| RANGE | in | CMOS, VRECT-referred, static | 0: 2.50 V, 1: 3.00 V |

EN and RANGE are decoded by sg13_hv CMOS gates inside the blocks; the specification asks for no
clocked or synthesised logic, so there is no logic configuration and no OpenROAD flow.

## Files

- `netlist/`: one block a file (`vgl_bias`, `vgl_amp`, `vgl_div`, `vgl_guard`, `vgl_shunt`) and
  the top `vistaglimiter.spice` (ports VRECT VSS VREF EN RANGE).
- `layout/vistaglimiter.py`: the layout script; it reads devices, sizes and nets from
  `netlist/` and places them by its own floorplan (doc/layout.md); `layout/latchup.py`
  measures LU.b on each cell drawn.
- `bench/`: plain ngspice decks: the locked rows (vlim, loadreg, iq, loop, peak, function,
  startup), the project's rows (drop, slew, the fast events powerup and ask on the storage front
  `tb_rect.inc`, whose ASK source `ask_voc.inc` is generated by `tools/ask_pwl.py`, and each
  drawn block's row: bias_ibn, amp_offset, div_ratio, shunt_vgs, guard_blk), one block bench each without rows (bias_blk, amp_blk, div_blk,
  shunt_blk); `loopgain.py` is the loop bench's phase-margin post script.
- `signoff/`: `vistaglimiter.toml` (kind models: the locked rows on the extracted limiter),
  the locked limits copied unchanged, one configuration of kind analog for each drawn cell
  (`vgl_*.toml`, `vistaglimiter_top.toml`: DRC, LVS, extraction, one row), `corners.inc`
  (their corners), `crossings/` (outside CI), `pending`.
- `model/`: the real-number model `vistaglimiter.sv` (with the bench's rectifier node
  `vgl_node`), `fit.py` (the model bench: block simulations from `decks/`, the parameter fit,
  the model against the transistors), `tb_agree.sv` (the agreement stimuli), `tb_records.sv`,
  `vgl_watch.sv` and `records.py` (the long records).
- `tools/`: `ask_pwl.py` (the ASK bench's source, generated), `results_table.py` (the README's, the datasheet's and doc/crossings.md's tables),
  `ec_table.py` (the datasheet's electrical characteristics), `bench_times.py`,
  `layout_png.py`, `plots.py` (the datasheet's plots).
- `tests/`: the project's own tests (`cases/` for inputs it writes, `fixtures/` for files from
  elsewhere, `faults/` for planted faults).
- `doc/`: `datasheet.md`, `electrical.toml` (the parameter and conditions of each row in the
  datasheet's electrical characteristics), `design-notes.md` (failures met, cause and fix),
  `design_review.rst` (the review table), `layout.md` (floorplans, the shunt's metal drop,
  areas), `crossings.md`, `records/` (the model's long records, generated), `plots/` and
  `layout.png` (generated).
