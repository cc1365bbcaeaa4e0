# Layout

`layout/vistaglimiter.py` (`make layout`, KLayout's Python with the kit's PCells) draws the
five blocks and the top into build/layout/ (GDS is never committed). It reads each block's
devices, sizes and nets from its netlist in netlist/, so the drawn cells follow the schematics,
planted circuit faults included; the floorplan (which device goes in which row, in what order)
is the script's.

- A block is rows of devices, bottom up. Above each row runs a channel of Metal3 tracks, one
  track per net of the row's terminals (packed left-edge: nets whose spans do not overlap share
  a track); every source, drain, gate and bulk tap rises on Metal2 to its net's track. Nets in
  more than one channel, and the ports, meet on Metal4 spines at the block's right edge, whose
  upper ends carry the port labels. Each MOS has its gate fingers joined by a poly bar with one
  contact, and its own bulk tap (a PMOS in its own n-well); a MOS longer than 15 um gets its
  tap as a strip along its whole length below it instead, for the latch-up rules LU.a and LU.b.
- vgl_amp: the input pair and the sense pairs in two rows as netlisted, ABBA over BAAB with a
  dummy at each end, each unit in its own n-well tied to its pair's source; the fast
  pull-down's sense pair, mirror and pull-down in a row of their own; Cc and Rz at the bottom.
- vgl_div: the 25 units and four dummies side by side in one row, same orientation, in tap
  order with two dummies at each end; each unit folded into four segments (b = 3) so that both
  heads lie at its top and the taps join neighbours on short, equal wires; Cff and the fixed
  VFB capacitor as MIM.
- vgl_bias: RB's six folded units beside the two MIM capacitors, the core NMOS units in two
  rows, the PMOS mirror and the injector above.
- vgl_guard: seven rows, bottom up: the three MIM capacitors (CD, the VB hold, the timer) with
  the leak mirror's long-L NMOS beside them; the slope sense's NMOS with the up path's pair
  XP1A/XP1B side by side; the timer's sink and the enables, then the PMOS with the fall path's
  pair XP2A/XP2B side by side; the four IBN copies (l 20 um); then the logic in three rows of
  its own (inverters; the NOR latch; the SW driver and the FRZ gate). Of the row orders tried,
  this one gave the smallest box (17,600 against 18,500 to 21,700 um2).
- vgl_shunt: two rows in one ptap guard ring. Above, the main devices XM1-4 and the guard
  section XG1-2; below, the source switches XS1-4, each under its main device with the right
  ends lined up, so that a main device's tap reaches VSS down its switch's tap (a main source
  is SS, not VSS). Metal1 and Metal2 over every finger with a Via1 every 0.41 um; drains rise
  to a strap over the upper half of their row, sources fall to one over the lower half (3.65
  um each, 0.7 um apart). VRECT's strap (Metal3 to Metal5 and TopMetal1) runs over the upper
  drains to a TopMetal1 pad at the right end; SS runs on Metal3-4 over the main sources and the
  switches' drains, joined on Metal4-5 across the SW track between the rows; VSS's strap
  (Metal3 to Metal5 and TopMetal1) runs under the switches to its own TopMetal1 pad at the left
  end, and the guard section's sources reach it on Metal3-5 past the switches' end. GSH and GG
  leave on Metal3 tracks over the upper row at the right edge, SW on one between the rows at
  the left edge.
- vistaglimiter: the blocks side by side, a channel of Metal3 tracks above them for the nets
  between blocks. The shunt's gate tracks leave its sides and rise on Metal4 to the channel,
  GSH and GG 4 um apart at the right, SW at the left. The pins: VRECT and VSS on the shunt's
  TopMetal1 pads (the shunt's source strap is the VSS pin; the other blocks join VSS there,
  not through the shunt's strap), VREF, EN and RANGE labelled on their tracks.

`make layout` also measures LU.b of the kit's layout rules (7.2 Latch-up) on each cell it draws
(`layout/latchup.py`): the largest distance from any part of N+ Activ outside NWell to a
substrate tie, which must be at most 20 um; the build fails on a miss. The kit's KLayout deck,
which signoff's drc runs, flags only an N+ shape that comes within 20 um of no tie anywhere, so
a long NMOS with its tap at one end passes there whatever its far end's distance. Figures of
`make layout`, 2026-12-26, layout script of commit 2014224: vgl_amp 12.02 um, vgl_bias 3.90,
vgl_div 3.01, vgl_guard 10.22, vgl_shunt 6.06, vistaglimiter 12.02.

Each drawn cell has its own configuration of kind analog (signoff/vgl_*.toml,
signoff/vistaglimiter_top.toml): the kit's DRC, LVS against the netlist, and the extraction
(capacitance only) that every other configuration simulates.

## The loop bench and the top's wiring

The phase-margin row opens the loop between the amplifier's output and the shunt's gate, which
an extracted flat top cannot do. bench/loop_wrap.inc repeats the top's wiring with the extracted
leaves and a wire load on each of the top's inner nets, each net's capacitance in the top's
extraction less the leaves' (signoff run of vistaglimiter_top and signoff extract of the five
leaves, 2026-12-22, layout of commit bc2a578): VFB 45 fF, GSH 37 fF split 18.5/18.5 across the
probe, IBN 67 fF, ENB 86 fF, GG 33 fF, SW 29 fF and FRZ 24 fF (before the guard, the wrapper
held 18, 19, 41 and 46 fF on the first four). It leaves out the coupling between
top-level tracks (in that extraction EN to ENB 66 fF, ENB to IBN 55 fF, VREF to VFB 40 fF,
VREF to GSH 17 fF, RANGE to VFB 15 fF, FRZ to GSH 8 fF, GG to GSH 6.7 fF): they load those
nets as ground capacitance in the wrapper, not as coupling. Every other bench on vistaglimiter
simulates the whole extracted top, couplings included. The ports' own wires (EN 85, VREF 31,
RANGE 14 fF) are left out, as before: the bench drives those nets.

## Shunt path metal drop at 5 mA (hand calculation)

Extraction is capacitance only, so the drop is calculated by hand from the drawn shunt and the
typical figures of the SG13G2 Process Specification (Rev. 1.2; section 2.13: Metal2 to Metal5
88 mOhm/sq, Metal1 110 mOhm/sq; section 2.14: Via1 to Via4 9 Ohm, TopVia1 2.2 Ohm, contact to
silicide 17 Ohm each) and TopMetal1 at 18 mOhm/sq (the kit's Magic extraction rules,
ihp-sg13g2-extract.tech). Metal3 to Metal5 in parallel: 29.3 mOhm/sq; with TopMetal1 over them,
11.2 mOhm/sq on a 3.65 um strap. The 5 mA path crosses two devices: VRECT's strap, the main
devices' drains, their sources, SS, the switches' drains, their sources, VSS's strap. The main
fingers span x = 4.35 to 38.46 um (34.1 um, 9.3 squares, 104 mOhm), the switches' 4.65 to
38.46 um; each device has 3 drain and 4 source strips, each strip 8 Via2 (1.13 Ohm) and 12 Via1
(0.75 Ohm).

| part | VRECT side | SS (between the rows) | VSS side |
|---|---|---|---|
| pin edge to the nearest finger (7.0 and 1.5 squares) | 0.39 mV | | 0.08 mV |
| along the fingers to the farthest, 5 mA spread evenly (I R / 2) | 0.26 mV | | 0.26 mV |
| Via2 (12 drain or 16 source strips in parallel) | 0.47 mV | 0.35 + 0.47 mV | 0.35 mV |
| Via1 | 0.31 mV | 0.23 + 0.31 mV | 0.23 mV |
| Metal1 and Metal2 along a finger (about a third of 0.83 Ohm) | 0.12 mV | 0.09 + 0.12 mV | 0.09 mV |
| Via3 of the two SS straps (616 each) | | 0.15 mV | |
| TopVia1 (about 210 along each strap) and Via3/Via4 | under 0.1 mV | | under 0.1 mV |
| sum, farthest finger | 1.6 mV | 1.7 mV | 1.0 mV |

Metal and vias: about 4.3 mV at the farthest finger, within the 5 mV budget (on Metal3-5
alone, with the guard section between the main devices and the VRECT pin, it was 6.7 mV:
design note 47). The contacts on the diffusion, drawn by the kit's PCell (14 a strip), add
about 1.8 mV more over the two devices, and the switch's channel (about 10 Ohm, 50 mV) is the
netlist's. The guard section's current, in a guard event only, runs along the VSS strap from
x = 42 to 58 um to the VSS pin, about 0.6 mV more at 5 mA. The drop does not move the limit:
the divider senses VRECT on the top's net and the shunt sits inside the loop, and no other
block shares the shunt's VSS strap.

## Area

signoff's CELL.area_um2 (the bounding box) from the signoff run of each drawn cell's
configuration, 2026-12-22, layout of commit bc2a578 (vgl_bias and vgl_div from their LVS alone,
`--only lvs`), against the seed paper's limiter, 90 x 85 um = 7,650 um2 (Low Power Voltage
Limiter Design for a Full Passive UHF RFID Sensor, Section III):

| cell | area (um2) | against 7,650 um2 |
|---|---|---|
| vgl_bias | 16,361 | 2.1 x |
| vgl_amp | 22,571 | 3.0 x |
| vgl_div | 19,314 | 2.5 x |
| vgl_guard | 17,604 | 2.3 x |
| vgl_shunt | 1,643 | 0.21 x |
| vistaglimiter (top) | 137,763 | 18.0 x |

The top is a row of the five blocks under one channel (about 660 x 209 um), so most of its
box is empty; the blocks themselves are dominated by long-gate devices drawn one to a row
position with their own taps and wells, the 25 + 4 divider units, and about 12.5 pF of MIM in
all. The guard's 64 small devices take most of its box in channels and 26 spines (its ten
ports and the nets that cross its rows). The seed paper's limiter is a threshold-stack and
bandgap-referred design without a 15 MOhm matched divider or a two-stage amplifier; beyond the
guard's row order, no compaction was tried in this landing.
