# Review table

One line for each finding of the design review of the plan (R1 to R8), naming the test or run
that answers it and what that shows now. "Full run" is `make test` (`signoff run signoff/vistaglimiter.toml -j 8`)
of 2026-12-22 at commit 3299f83, on the schematic netlists (no block is drawn yet); block figures are from the
block benches (`signoff sim signoff/vistaglimiter.toml BENCH --corner C`). The second review's
cases are in doc/design_review.rst.

| finding | test or run | what it shows now |
|---|---|---|
| R1 phase margin at 5 mA, highest GBW | loop bench, row phase_margin: tt, ss, ff x both ranges x 0 and 70 C x 10 uA, 1 mA, 5 mA (36 runs) | met everywhere: worst 85.5 deg (ff, 1 mA, RANGE 0, 70 C), crossovers 4 to 7 kHz at 1 and 5 mA (full run). The AC plot of the worst case for the datasheet is not made yet (datasheet pending) |
| R2 shunt Cgd multiplied by the loop | shunt_blk (cgate_pf, gate load at 5 mA in the node) | 0.45 to 0.52 pF over tt, ss and ff, 0 and 70 C, against 2.5 pF (strong-inversion shunt, 120 um / 0.5 um). The loop bench's second pole is read only through the margin above |
| R3 one Cff can't flatten both ranges | div_blk (flat_min, flat_max from 1 kHz to 1 MHz) | 0.879 to 1.141 of the DC ratio over the corners in both ranges, against 0.87 to 1.16 (Cff 2.5 pF against 2.4 pF; the amplifier's gate stood in by 0.5 pF) |
| R4 peak VRECT on the slew budget | peak bench, row peak (ss, 0 and 70 C) | met: 3.171 V (0 C) and 3.164 V (70 C) against 3.30 V (full run). The plot of VRECT, OUT and stage 1's output through the crossing is not made yet (datasheet pending) |
| R5 adaptive current live at balance | amp_blk over 30 fixed seeds at tt (iadapt_bal_na, onset and release from each sample's own balance); the mismatch row's transient (vlim with its ripple check) | amp_blk, 30 seeds, proportional adaptive current (640x): at most 0.0040 nA at balance against 0.05 nA (1% of the 5 nA tail); release 1.6 to 11.7 mV above balance in every sample, so the current cannot stay on at balance; onset 7.1 to 17.2 mV. The mismatch row's 30 samples all passed vlim's ripple check (peak-to-peak under 10 mV): sigma 5.95 mV (full run) |
| R6 loop bench sets the shunt current open-loop | loop bench: source set from measured VRECT and quiescent current, corrected up to twice; no figure unless the shunt carries ishunt within 10% in the transient and at the AC operating point; tests/test_loopgain.py (known second-order loop, both orders of a worst pick, swapped sign, garbled and missing input) | every one of the 36 runs gave a figure in the full run; the project's tests pass |
| R7 start-up bench timing | startup bench, row startup (4 ramps x 0 and 70 C x 3 corners), timed from VRECT crossing 1.5 V and from EN's edge, both the core current and IBN | met: worst 33.7 us (ss, 0 C, 1 us ramp) against 100 us (full run) |
| R8 benches stepped the source | every whole-limiter bench ramps its source at most 6.5 mA/ms (the drop bench's falling edge is the one exception, by design); function prints the highest VRECT of the sequence | function met at every corner, both ranges, 0 and 70 C; highest VRECT of the sequence 3.20 V (RANGE 1, at the open-circuit step) |
