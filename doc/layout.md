# Layout

`layout/vistaglimiter.py` (`make layout`, KLayout's Python with the kit's PCells) draws the
four blocks and the top into build/layout/ (GDS is never committed). It reads each block's
devices, sizes and nets from its netlist in netlist/, so the drawn cells follow the schematics,
planted circuit faults included; the floorplan (which device goes in which row, in what order)
is the script's.

- A block is rows of devices, bottom up. Above each row runs a channel of Metal3 tracks, one
  track per net of the row's terminals (packed left-edge: nets whose spans do not overlap share
  a track); every source, drain, gate and bulk tap rises on Metal2 to its net's track. Nets in
  more than one channel, and the ports, meet on Metal4 spines at the block's right edge, whose
  upper ends carry the port labels. Each MOS has its gate fingers joined by a poly bar with one
  contact, and its own bulk tap (a PMOS in its own n-well; a PMOS longer than 15 um gets an
  ntap strip along its length, for the latch-up rule).
- vgl_amp: the input pair and the sense pairs in two rows as netlisted, ABBA over BAAB with a
  dummy at each end, each unit in its own n-well tied to its pair's source; Cc and Rz at the
  bottom.
- vgl_div: the 25 units and four dummies side by side in one row, same orientation, in tap
  order with two dummies at each end; each unit folded into four segments (b = 3) so that both
  heads lie at its top and the taps join neighbours on short, equal wires; Cff and the fixed
  VFB capacitor as MIM.
- vgl_bias: RB's six folded units beside the two MIM capacitors, the core NMOS units in two
  rows, the PMOS mirror and the injector above.
- vgl_shunt: four 6-finger devices in a row inside a ptap guard ring; Metal1 and Metal2 over
  every finger with a Via1 every 0.41 um; drain and source straps on Metal3 to Metal5 (3.8 um
  each, via arrays between them) over the upper and lower halves of the fingers and past their
  ends; VRECT leaves on a TopMetal1 pad at the right end, VSS on its own TopMetal1 pad at the
  left end, each over 24 TopVia1.
- vistaglimiter: the blocks side by side, a channel of Metal3 tracks above them for the nets
  between blocks. The pins: VRECT and VSS on the shunt's TopMetal1 pads (the shunt's source
  strap is the VSS pin; the other blocks join VSS there, not through the shunt's strap), VREF,
  EN and RANGE labelled on their tracks.

Each drawn cell has its own configuration of kind analog (signoff/vgl_*.toml,
signoff/vistaglimiter_top.toml): the kit's DRC, LVS against the netlist, and the extraction
(capacitance only) that every other configuration simulates.

## The loop bench and the top's wiring

The phase-margin row opens the loop between the amplifier's output and the shunt's gate, which
an extracted flat top cannot do. bench/loop_wrap.inc repeats the top's wiring with the extracted
leaves and four wire loads for the top's own wiring, each net's capacitance in the top's
extraction less the leaves' (VFB 18 fF, GSH 19 fF split 10/10 across the probe, IBN 41 fF,
ENB 46 fF; signoff run of vistaglimiter_top and signoff extract of the leaves, 2026-12-22,
before the amplifier's last layout change; the CI run of commit 7fd3006 gives 19.5, 20.0,
42.2 and 48.8 fF, each within 3 fF of the wrapper's). It
leaves out the coupling between top-level tracks (for example EN to ENB, about 32 fF, and
RANGE to VFB, about 14 fF in that extraction): they load those nets as ground capacitance in
the wrapper, not as coupling. Every other bench on vistaglimiter simulates the whole extracted
top, couplings included.

## Shunt path metal drop at 5 mA (hand calculation)

Extraction is capacitance only, so the drop is calculated by hand from the drawn shunt and the
typical figures of the SG13G2 Process Specification (Rev. 1.2; section 2.13: Metal2 to Metal5
88 mOhm/sq, Metal1 110 mOhm/sq; section 2.14: Via1 to Via4 9 Ohm, TopVia1 2.2 Ohm, contact to
silicide 17 Ohm each). Metal3 to Metal5 in parallel: 29.3 mOhm/sq on a 3.8 um strap. Fingers
span x = 4.2 to 40.0 um (35.8 um, 9.4 squares, 276 mOhm); 12 drain and 16 source strips.

| part | drain side | source side |
|---|---|---|
| pad edge to the nearest finger, 5 mA (0.9 and 1.0 sq) | 0.13 mV | 0.14 mV |
| along the fingers to the farthest, 5 mA spread evenly (I R / 2) | 0.69 mV | 0.69 mV |
| Via2, 8 a strip (1.13 Ohm a strip, 12 or 16 in parallel) | 0.47 mV | 0.35 mV |
| Via1, about 12 a strip (0.75 Ohm a strip) | 0.31 mV | 0.23 mV |
| Metal1 and Metal2 along a finger (about a third of 0.83 Ohm) | 0.12 mV | 0.09 mV |
| TopVia1, 24 at each pad (92 mOhm) | 0.46 mV | 0.46 mV |
| Via3 and Via4, about 780 a strap | under 0.05 mV | under 0.05 mV |
| sum, farthest finger | 2.2 mV | 2.0 mV |

Metal and vias: about 4.2 mV at the farthest finger (about 3.7 mV at the middle one), within
the 5 mV budget. The contacts on the diffusion, drawn by the kit's PCell (about 14 a strip),
add about 0.9 mV more. The drop does not move the limit: the divider senses VRECT on the top's
net and the shunt sits inside the loop, and no other block shares the shunt's VSS strap.

## Area

signoff's CELL.area_um2 (the bounding box) from the CI run of commit 7fd3006 (a clean clone,
2026-12-22), against the seed paper's limiter, 90 x 85 um = 7,650 um2 (Low Power Voltage
Limiter Design for a Full Passive UHF RFID Sensor, Section III):

| cell | area (um2) | against 7,650 um2 |
|---|---|---|
| vgl_bias | 16,361 | 2.1 x |
| vgl_amp | 22,870 | 3.0 x |
| vgl_div | 19,314 | 2.5 x |
| vgl_shunt | 687 | 0.09 x |
| vistaglimiter (top) | 104,724 | 13.7 x |

The top is a row of the four blocks under one channel (about 500 x 206 um), so most of its
box is empty; the blocks themselves are dominated by long-gate devices drawn one to a row
position with their own taps and wells, the 25 + 4 divider units, and about 11.5 pF of MIM in all.
The seed paper's limiter is a threshold-stack and bandgap-referred design without a 15 MOhm
matched divider or a two-stage amplifier; no compaction was tried in this landing.
