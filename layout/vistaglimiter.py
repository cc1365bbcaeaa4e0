"""Draws vgl_bias, vgl_amp, vgl_div, vgl_guard, vgl_shunt and the top vistaglimiter with the kit's
PCells."""
import math
import os
import re
import sys

import klayout.db as db

import latchup

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLPY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KLPY, os.path.join(KLPY, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# GDS layers (drawing 0, text 25)
LAYER = {"Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14,
         "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "TGO": 44, "Via3": 49,
         "Metal4": 50, "Via4": 66, "Metal5": 67, "EXTBlock": 111, "TopVia1": 125, "TopMetal1": 126}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

TRACK_W = 0.32      # M3 track width
TRACK_PITCH = 0.8   # M3 track pitch (0.21 rule, pads 0.29)
SPINE_PITCH = 0.8   # M4 spine pitch
GAP = 2.0           # between device outlines: covers NWell space to another net (1.8)

SUFFIX = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


def um(text):
    """A SPICE length in metres ('10u', '0.5u', '273.5u') in um."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value, unit = float(match.group(1)), match.group(2)
    return value * SUFFIX[unit[0]] if unit else value * 1e6


def read_subckt(name):
    """Ports and instances [(name, nodes, model, params)] of netlist/NAME.spice."""
    lines, joined = open(os.path.join(ROOT, "netlist", f"{name}.spice")).read().split("\n"), []
    for line in lines:
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    ports, insts, inside = None, [], False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            insts.append((words[0], plain[:-1], plain[-1], params))
    if ports is None:
        raise ValueError(f"no subcircuit {name} in netlist/{name}.spice")
    return ports, insts


class Block:
    """A cell drawn as rows of devices, each row with a channel of M3 net tracks above it; every
    terminal rises on M2 to its net's track, and nets shared by channels meet on M4 spines."""

    def __init__(self, layout, name):
        self.layout, self.name = layout, name
        self.cell = layout.create_cell(name)
        self.ports, insts = read_subckt(name)
        self.inst = {i[0]: i for i in insts}
        self.terms = []          # (net, x, y, row): points on M2 that must reach the row's channel
        self.rows = []           # (y bottom, y top) of each row of devices
        self.placed = set()

    # ---- drawing primitives
    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.cell).shapes(self.layout.layer(LAYER[layer], 0)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, x, y, lower, upper):
        """Stacked vias at (x, y) from metal `lower` up to `upper`, with pads."""
        a, b = METALS.index(lower), METALS.index(upper)
        for k in range(a, b):
            if VIAS[k] == "TopVia1":
                self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
                self.box("Metal5", x - 0.32, y - 0.32, x + 0.32, y + 0.32)
                self.box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            else:
                self.box(VIAS[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                for m in (METALS[k], METALS[k + 1]):
                    e = 0.145 if m == "Metal1" else 0.2   # Mn.d: 0.144 um2 for a lone pad
                    self.box(m, x - e, y - e, x + e, y + e)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(LAYER[layer], 25)).insert(db.DText(text, x, y))

    def make(self, device, params):
        cell = self.layout.create_cell(device, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit's PCell {device} did not build")
        return cell

    def put(self, cell, x, y, trans=db.DTrans.R0):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(trans, db.DVector(x, y))))
        return cell

    def pcell(self, device, params, x, y, trans=db.DTrans.R0):
        return self.put(self.make(device, params), x, y, trans)

    def shapes_of(self, cell, layer):
        return sorted([s.dbbox() for s in cell.shapes(self.layout.layer(LAYER[layer], 0)).each()],
                      key=lambda b: (b.left, b.bottom))

    # ---- devices
    def mos(self, name, x, y, row):
        """One sg13_hv MOS at (x, y) (its active area's lower left), gate joined by a poly bar
        above the fingers with one contact beyond the last strip, and its bulk tap to the right.
        Returns the right edge of what it drew and its top."""
        iname, (d, g, s, b), model, p = self.inst[name]
        w, l, ng = um(p["w"]), um(p["l"]), int(p.get("ng", "1"))
        pmos = model == "sg13_hv_pmos"
        dev = self.pcell("pmosHV" if pmos else "nmosHV",
                         {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)}, x, y)
        wf = w / ng
        strips = [s_ for s_ in self.shapes_of(dev, "Metal1") if s_.height() >= wf - 1e-6]
        fingers = [f for f in self.shapes_of(dev, "GatPoly") if f.height() > wf]
        if len(strips) != ng + 1 or len(fingers) != ng:
            raise RuntimeError(f"{name}: {len(strips)} strips and {len(fingers)} fingers for ng={ng}")
        for k, st in enumerate(strips):
            cx = x + st.center().x
            self.via(cx, y + wf - 0.145, "Metal1", "Metal2")
            self.terms.append((s if k % 2 == 0 else d, cx, y + wf - 0.145, row))
        # gate: poly bar over the finger ends, contact beyond the last strip
        xr = x + strips[-1].right
        top = y + wf + 0.18
        self.box("GatPoly", x + fingers[0].left, top, xr + 0.78, top + 0.36)
        gx, gy = xr + 0.6, top + 0.18
        self.box("Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
        self.box("Metal1", gx - 0.18, gy - 0.18, gx + 0.18, gy + 0.18)
        self.via(gx, gy, "Metal1", "Metal2")
        self.terms.append((g, gx, gy, row))
        # bulk tap beside the gate contact; a MOS longer than 15 um instead gets a tap strip
        # along its whole length below it (LU.a, LU.b: no part of a device's active further
        # than 20 um from a tie); a PMOS's tap lies in its own well
        th = max(1.0, min(wf, 2.0))
        if xr - x > 15.0:
            self.pcell("ntap1" if pmos else "ptap1", {"w": f"{xr + 2.4 - x:.3f}u", "l": "1u"},
                       x, y - 1.9)
            self.via(xr + 1.9, y - 1.4, "Metal1", "Metal2")
            self.terms.append((b, xr + 1.9, y - 1.4, row))
            right = xr + 2.4 + (0.62 if pmos else 0.0)
            if pmos:
                self.box("NWell", x - 0.62, y - 2.52, right, y + wf + 0.62)
        else:
            tx = xr + 1.4
            self.pcell("ntap1" if pmos else "ptap1", {"w": "1u", "l": f"{th:.3f}u"}, tx, y)
            self.via(tx + 0.5, y + th / 2, "Metal1", "Metal2")
            self.terms.append((b, tx + 0.5, y + th / 2, row))
            right = tx + 1.0 + (0.62 if pmos else 0.0)
            if pmos:
                self.box("NWell", x - 0.62, y - 0.62, right, y + max(wf, th) + 0.62)
        self.placed.add(name)
        return right, y + max(wf, th) + (0.62 if pmos else 0.55)

    def res(self, name, x, y, row):
        """One rhigh unit, folded (odd b, so both heads lie together) and turned so that its
        heads are on top; its lowest point at y. Returns the right edge and the top."""
        iname, (n1, n2, bn), model, p = self.inst[name]
        w, l, b = um(p["w"]), um(p["l"]), int(p.get("b", "0"))
        if b % 2 == 0:
            raise ValueError(f"{name}: b = {b}; the layout folds rhigh units with an odd b")
        dev = self.make("rhigh", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": str(b), "ps": "0.18u"})
        heads, bbox = self.shapes_of(dev, "Metal1"), dev.dbbox()
        ox, oy = x - bbox.left, y + bbox.top
        self.put(dev, ox, oy, db.DTrans.M0)
        for net, h in zip((n1, n2), heads):
            cx, cy = ox + h.center().x, oy - h.center().y
            self.via(cx, cy, "Metal1", "Metal2")
            self.terms.append((net, cx, cy, row))
        self.placed.add(name)
        return x + bbox.width(), y + bbox.height()

    def mim(self, name, x, y, row):
        """One cap_cmim at (x, y), lower left of its Metal5 plate; the bottom plate leaves by a
        Metal5 tab on the left, the top plate by a TopMetal1 tab on the right, each dropped to
        Metal2. Returns the right edge and the top."""
        iname, (top, bot), model, p = self.inst[name]
        w, l = um(p["w"]), um(p["l"])
        self.pcell("cmim", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x + 0.6 + 1.4, y + 0.6)
        # bottom plate Metal5 (drawn by the PCell from -0.6 to w+0.6), tab to the left
        bx, by = x + 0.6, y + 0.6 + l / 2
        self.box("Metal5", x, by - 0.5, x + 2.0, by + 0.5)
        self.via(bx, by, "Metal2", "Metal5")
        self.terms.append((bot, bx, by, row))
        # top plate TopMetal1 (w x l), tab to the right, down to Metal2
        tx = x + 2.0 + w + 0.6 + 2.4
        self.box("TopMetal1", x + 2.0 + w - 1.0, by - 0.82, tx + 0.82, by + 0.82)
        self.via(tx, by, "Metal2", "TopMetal1")
        self.terms.append((top, tx, by, row))
        self.placed.add(name)
        return tx + 1.2, y + l + 1.2

    # ---- rows, channels and spines
    def nets_of(self, name):
        nodes, model = self.inst[name][1], self.inst[name][2]
        return set(nodes if model != "rhigh" else nodes[:2]) | ({"VSS"} if model == "rhigh" else set())

    def build(self, rows, gaps=None):
        """Rows of devices, bottom up, each with a channel above it; nets in more than one
        channel, and the ports, meet on M4 spines at the right, whose upper ends carry the
        port labels."""
        gaps = gaps or [GAP] * len(rows)
        in_rows = {}
        for r, names in enumerate(rows):
            for name in names:
                for net in self.nets_of(name):
                    in_rows.setdefault(net, set()).add(r)
        spines = sorted(n for n in in_rows if len(in_rows[n]) > 1 and n not in self.ports)
        spines = list(self.ports) + spines
        far = 1e9
        self.track_y, y = {}, 0.0
        for r, names in enumerate(rows):
            top = self.row(names, r, y, gaps[r])
            # left-edge packing of the channel's nets into tracks
            nets = {}
            for net, x, _, rr in self.terms:
                if rr == r:
                    lo, hi = nets.get(net, (x, x))
                    nets[net] = (min(lo, x), max(hi, x))
            ends = []
            for net in sorted(nets, key=lambda n: (nets[n][0], n)):
                lo, hi = nets[net]
                hi = far if net in spines else hi
                for k, end in enumerate(ends):
                    if end + 1.0 < lo:
                        ends[k] = hi
                        break
                else:
                    k = len(ends)
                    ends.append(hi)
                self.track_y[(r, net)] = top + 2.0 + k * TRACK_PITCH
            y = top + 2.0 + len(ends) * TRACK_PITCH + 1.0
        self.top = y
        right = max(self.cell.dbbox().right, max(t[1] for t in self.terms)) + 2.0
        self.spine_x = {n: right + k * SPINE_PITCH for k, n in enumerate(spines)}
        for (r, net), ty in self.track_y.items():
            pts = [(x, yy) for n, x, yy, rr in self.terms if rr == r and n == net]
            x1 = min(x for x, _ in pts)
            x2 = self.spine_x.get(net, max(x for x, _ in pts))
            self.box("Metal3", x1 - 0.16, ty - TRACK_W / 2, x2 + 0.16, ty + TRACK_W / 2)
            for x, yy in pts:
                self.box("Metal2", x - 0.1, yy, x + 0.1, ty)
                self.via(x, ty, "Metal2", "Metal3")
            if net in self.spine_x:
                self.via(self.spine_x[net], ty, "Metal3", "Metal4")
        for net, x in self.spine_x.items():
            ys = [ty for (r, n), ty in self.track_y.items() if n == net]
            self.box("Metal4", x - 0.15, min(ys, default=y) - 0.15, x + 0.15, y)
        for port in self.ports:
            self.label("Metal4", port, self.spine_x[port], y - 0.3)
        missing = set(self.inst) - self.placed
        if missing:
            raise RuntimeError(f"{self.name}: {sorted(missing)} of the netlist not drawn")

    def row(self, names, rowi, y, gap):
        """A row of devices left to right with its lowest point at y; returns its top."""
        x, top, mos = 0.0, y, False
        for name in names:
            model = self.inst[name][2]
            if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
                x, t = self.mos(name, x + 0.7, y + 0.7, rowi)
                mos = True
            elif model == "rhigh":
                x, t = self.res(name, x + 0.3, y, rowi)
            elif model == "cap_cmim":
                x, t = self.mim(name, x, y, rowi)
            else:
                raise ValueError(f"{name}: no drawing for model {model}")
            x += gap
            top = max(top, t)
        if mos:
            self.box("TGO", -0.2, y - 0.2, x - gap + 0.7, top + 0.5)
        self.rows.append((y, top))
        return top


def via_array(blk, lower, upper, x1, y1, x2, y2):
    """Vias of every level from `lower` to `upper` filling the box (pitch 0.48: 0.29 apart, as
    arrays over 3 x 3 need), the box itself drawn on each metal."""
    a, b = METALS.index(lower), METALS.index(upper)
    for m in METALS[a:b + 1]:
        blk.box(m, x1, y1, x2, y2)
    for k in range(a, b):
        top = VIAS[k] == "TopVia1"          # TopVia1: 0.42 square, 0.42 apart, TopMetal1 0.42 around
        size, pitch, inset = (0.42, 0.84, 0.42) if top else (0.19, 0.48, 0.05)
        nx = int((x2 - x1 - 2 * inset - size) // pitch) + 1
        ny = int((y2 - y1 - 2 * inset - size) // pitch) + 1
        ox = x1 + (x2 - x1 - (nx - 1) * pitch) / 2
        oy = y1 + (y2 - y1 - (ny - 1) * pitch) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = ox + i * pitch, oy + j * pitch
                blk.box(VIAS[k], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def vgl_shunt(layout):
    """Two rows in one ptap ring: the main devices XM1-4 and the guard section XG1-2 above, the
    source switches XS1-4 below, each under its main device with the right ends lined up. Every
    source and drain strip carries Metal1 and Metal2 with a via per 0.41 um; drains rise to a
    strap over the upper half of their row, sources fall to one over the lower half. The 5 mA
    path: VRECT's strap (Metal3-5 and TopMetal1) over the upper drains, SS from the main sources
    down on Metal4-5 to the switches' drains, VSS on the lowest strap (Metal3-5 and TopMetal1),
    which the guard section's sources join past the switches' end. VRECT leaves on TopMetal1 at
    the right, VSS on its own TopMetal1 strap at the left; GSH and GG on Metal3 tracks to the
    right edge, SW on one between the rows to the left edge."""
    blk = Block(layout, "vgl_shunt")
    pm, ps = blk.inst["XM1"][3], blk.inst["XS1"][3]
    ng, wf = int(pm["ng"]), um(pm["w"]) / int(pm["ng"])
    if int(ps["ng"]) != ng or um(ps["w"]) != um(pm["w"]):
        raise ValueError("vgl_shunt: the layout pairs each switch with a main device of its size")
    shift = ng * (um(pm["l"]) - um(ps["l"]))   # a switch's fingers are this much narrower
    mid, cut = wf / 2, 0.35    # straps 0.7 apart at mid-finger (Mn.f: 0.6 beside wide metal)
    yb = wf + 4.0              # the upper row; the SW track runs between the rows
    ysw, ygsh, ygg = wf + 2.0, yb + wf + 2.0, yb + wf + 2.8

    def fingers(name, x, y, track):
        """One device with its strips strapped and its gate up to its track; returns its right
        edge, its gate's x and its tap's point."""
        n0 = len(blk.terms)
        right, _ = blk.mos(name, x, y, 0)
        terms = blk.terms[n0:]
        for k, (net, cx, cy, _) in enumerate(terms[:ng + 1]):
            drain = k % 2 == 1
            blk.box("Metal1", cx - 0.145, y, cx + 0.145, y + wf)
            blk.box("Metal2", cx - 0.145, y if drain else y - 1.3, cx + 0.145,
                    y + wf + 1.3 if drain else y + wf)
            for j in range(int((wf - 0.1) // 0.41)):
                vy = y + 0.15 + j * 0.41
                blk.box("Via1", cx - 0.095, vy, cx + 0.095, vy + 0.19)
            lo, hi = (y + mid + cut, y + wf + 1.3) if drain else (y - 1.3, y + mid - cut)
            for j in range(int((hi - lo - 0.1) // 0.41)):
                vy = lo + 0.1 + j * 0.41
                blk.box("Via2", cx - 0.095, vy, cx + 0.095, vy + 0.19)
        _, gx, gy, _ = terms[ng + 1]
        blk.box("Metal2", gx - 0.1, gy, gx + 0.1, track)
        blk.via(gx, track, "Metal2", "Metal3")
        return right, gx, terms[ng + 2][1:3]

    # upper row: the main devices, then the guard section
    x, starts, gates, taps = 3.5, {}, {}, {}
    for name in ["XM1", "XM2", "XM3", "XM4", "XG1", "XG2"]:
        gate = blk.inst[name][1][1]
        starts[name] = x + 0.7
        x, gx, taps[name] = fingers(name, x + 0.7, yb, ygg if gate == "GG" else ygsh)
        gates.setdefault(gate, []).append(gx)
        x += 1.0
    right = x + 1.0
    xss = max(gates["GSH"]) - 0.3         # SS ends past the last main source strip
    xg = xss + 1.1                        # the guard section's VSS begins 1.1 um further
    # lower row: each switch under its main device, taps lined up
    for name, twin in zip(["XS1", "XS2", "XS3", "XS4"], ["XM1", "XM2", "XM3", "XM4"]):
        _, gx, taps[name] = fingers(name, starts[twin] + shift, 0.0, ysw)
        gates.setdefault("SW", []).append(gx)
        if abs(taps[name][0] - taps[twin][0]) > 1e-6:
            raise RuntimeError(f"vgl_shunt: {name}'s tap is not under {twin}'s")
    # taps: a switch's and the guard section's down to their VSS strap; a main device's down
    # its switch's tap (a main source is SS)
    for name, (cx, cy) in taps.items():
        y = {"XS": 0.0, "XG": yb}.get(name[:2])
        if y is None:
            blk.box("Metal2", cx - 0.2, taps["XS" + name[2:]][1], cx + 0.2, cy)
        else:
            blk.box("Metal2", cx - 0.2, y + 0.2, cx + 0.2, cy)
            blk.box("Via2", cx - 0.095, y + 0.4, cx + 0.095, y + 0.59)
    # straps: VSS (lowest) and VRECT (highest) on Metal3-5; SS on Metal3-4 over the switches'
    # drains and the main sources, joined by Metal4-5 across the SW track; the guard section's
    # VSS on Metal3-5 down past the switches' end to the lowest strap
    via_array(blk, "Metal3", "Metal5", -4.0, -1.5, right, mid - cut)
    via_array(blk, "Metal3", "Metal5", 2.0, yb + mid + cut, right + 4.0, yb + wf + 1.5)
    via_array(blk, "Metal3", "Metal4", 2.0, mid + cut, xss, wf + 1.5)
    via_array(blk, "Metal3", "Metal4", 2.0, yb - 1.5, xss, yb + mid - cut)
    via_array(blk, "Metal4", "Metal5", 2.0, mid + cut, xss, yb + mid - cut)
    via_array(blk, "Metal3", "Metal5", xg, mid - cut + 0.5, right, yb + mid - cut)
    for m in ("Metal3", "Metal4", "Metal5"):
        blk.box(m, xg, mid - cut - 1.0, right, mid - cut + 0.6)
    # TopMetal1 along VRECT's and VSS's straps, end to end (18 mOhm/sq, 11 with Metal3-5 under
    # it): the current runs along them to the pads past the guard section, not on Metal3-5 alone
    via_array(blk, "Metal5", "TopMetal1", 2.0, yb + mid + cut, right - 0.4, yb + wf + 1.5)
    via_array(blk, "Metal5", "TopMetal1", 1.4, -1.5, right, mid - cut)
    blk.box("TopMetal1", 2.0, yb + mid + cut, right + 5.0, yb + wf + 1.5)
    blk.box("TopMetal1", -4.0, -1.5, right, mid - cut)
    # gate tracks: GSH and GG over the upper row to the right edge, SW between the rows to the left
    blk.box("Metal3", min(gates["GSH"]) - 0.2, ygsh - 0.16, right + 4.0, ygsh + 0.16)
    blk.box("Metal3", min(gates["GG"]) - 0.2, ygg - 0.16, right + 4.0, ygg + 0.16)
    blk.box("Metal3", -4.0, ysw - 0.16, max(gates["SW"]) + 0.2, ysw + 0.16)
    # pins: VRECT on TopMetal1 at the right end, VSS on its own TopMetal1 strap at the left
    # (24 TopVia1 each: 2.2 Ohm / 24, under 0.5 mV at 5 mA)
    via_array(blk, "Metal5", "TopMetal1", right + 0.5, yb + mid + cut - 2.0, right + 5.0,
              yb + wf + 1.5)
    via_array(blk, "Metal5", "TopMetal1", -4.0, -3.5, 0.5, mid - cut)
    blk.box("Metal3", right, yb + mid + cut, right + 5.0, yb + wf + 1.5)
    blk.box("Metal3", -4.0, -1.5, 0.0, mid - cut)
    blk.ends = {"VRECT": (right + 2.75, yb + mid), "VSS": (-1.75, -1.0)}
    blk.gates = {"GSH": (right + 4.0, ygsh, 1), "GG": (right + 4.0, ygg, 1), "SW": (-4.0, ysw, -1)}
    blk.label("TopMetal1", "VRECT", right + 2.75, yb + mid)
    blk.label("TopMetal1", "VSS", -1.75, -1.0)
    for port, (gx, gy, side) in blk.gates.items():
        blk.label("Metal3", port, gx - 1.0 * side, gy)
    # thick-oxide marker and the ptap guard ring (its Metal1 joined to the VSS strap)
    ring = (-1.2, -4.0, right + 5.5, ygg + 1.2)
    x1, y1, x2, y2 = ring
    blk.box("TGO", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)
    for bx1, by1, bx2, by2 in [(x1, y1, x2, y1 + 1.0), (x1, y2 - 1.0, x2, y2),
                               (x1, y1 + 1.6, x1 + 1.0, y2 - 1.6), (x2 - 1.0, y1 + 1.6, x2, y2 - 1.6)]:
        blk.pcell("ptap1", {"w": f"{bx2 - bx1:.2f}u", "l": f"{by2 - by1:.2f}u"}, bx1, by1)
    for bx1, by1, bx2, by2 in [(x1, y1, x1 + 1.0, y2), (x2 - 1.0, y1, x2, y2)]:
        blk.box("Metal1", bx1 + 0.08, by1 + 0.08, bx2 - 0.08, by2 - 0.08)
    via_array(blk, "Metal1", "Metal3", -1.0, y1 + 0.1, 0.0, 0.0)
    blk.box("Metal3", -3.0, -0.1, 0.0, 0.5)
    missing = set(blk.inst) - blk.placed
    if missing:
        raise RuntimeError(f"vgl_shunt: {sorted(missing)} of the netlist not drawn")
    return blk


def vgl_div(layout):
    blk = Block(layout, "vgl_div")
    units = ["XRD1", "XRD2"] + [f"XR{k}" for k in range(1, 26)] + ["XRD3", "XRD4"]
    blk.build([["XCFB", "XCFF"],
               ["XMIP1", "XMIN1", "XMIP2", "XMIN2", "XMN12", "XMP12", "XMN10", "XMP10"],
               units], gaps=[GAP, GAP, 0.6])
    return blk


def vgl_bias(layout):
    blk = Block(layout, "vgl_bias")
    blk.build([[f"xrb{k}" for k in range(1, 7)] + ["xcr", "xcx", "xmein", "xnn1", "xnn2", "xmrr",
                                                   "xmrst", "xmcn"],
               ["xmn1"] + [f"xmn2{c}" for c in "abcd"],
               [f"xmn2{c}" for c in "efgh"] + ["xmn3"],
               ["xmp1", "xmp2", "xmpr", "xmpd", "xmi"],
               ["xmeip", "xnp1", "xnp2", "xmen", "xmcp"]])
    return blk


def width_of(blk, name):
    """About how wide a device draws (um), for splitting rows."""
    _, _, model, p = blk.inst[name]
    if model == "cap_cmim":
        return um(p["w"]) + 8.0
    if model == "rhigh":
        return (int(p.get("b", "0")) + 1) * (um(p["w"]) + 0.18) + 1.0
    return (um(p["l"]) + 0.38) * int(p.get("ng", "1")) + 5.0


def chunks(blk, names, most=110.0):
    rows, row, width = [], [], 0.0
    for name in names:
        w = width_of(blk, name)
        if row and width + w > most:
            rows.append(row)
            row, width = [], 0.0
        row.append(name)
        width += w + GAP
    return rows + ([row] if row else [])


PAIR_ROWS = [["XDP1", "XMA1", "XMB1", "XMB2", "XMA2", "XSA", "XSB"],
             ["XMB3", "XMA3", "XMA4", "XMB4", "XDP2"]]
# the fast pull-down's sense pair with its tail, mirror and pull-down in one row, so that its
# trip node F, the mirror node NSA and the tail node CSF stay on short local tracks (on
# Metal4 spines across the block they carried 44 fF each, and VRECT fell to 0.29 V in the
# field-drop bench)
PULLDOWN_ROW = ["XMTF", "XCSF", "XFB", "XFA", "XNSA", "XNF", "XFD", "XFN"]


def vgl_amp(layout):
    """The input row as netlisted (ABBA over BAAB with the adaptive sense pair and a dummy at
    each end), the fast pull-down's own row, the other devices in rows by kind, the passives at
    the bottom."""
    blk = Block(layout, "vgl_amp")
    pair = [[n for n in r if n in blk.inst] for r in PAIR_ROWS]
    local = [n for n in PULLDOWN_ROW if n in blk.inst]
    rest = [n for n in blk.inst if not any(n in r for r in pair) and n not in local]
    kind = lambda m: [n for n in rest if blk.inst[n][2] == m]
    rows = chunks(blk, kind("cap_cmim") + kind("rhigh")) + chunks(blk, kind("sg13_hv_nmos"))
    rows += chunks(blk, kind("sg13_hv_pmos")) + [local] + [r for r in pair if r]
    blk.build(rows)
    return blk


# vgl_guard, bottom up: the MIM capacitors together, the leak mirror's long-L NMOS beside them;
# the slope sense's NMOS with the up path's pair XP1A/XP1B side by side; the timer's sink and the
# enables, then the PMOS with the fall path's pair XP2A/XP2B side by side; the IBN copies
# (l 20 um); then the logic: inverters, the NOR latch, the SW driver and the FRZ gate (of the
# row orders tried, this one gave the smallest box: 17,600 against 18,500 to 21,700 um2)
GUARD_ROWS = [["XCD", "XCVB", "XCTM", "XNL", "XGL", "XHL"],
              ["XMQ", "XMQT", "XP1A", "XP1B", "XMF", "XRB1", "XRB2", "XMQH", "XMQR", "XDG", "XGD"],
              ["XNTM", "XSTM", "XNPV", "XGC", "XMPF", "XMPT", "XP2A", "XP2B", "XMPA", "XMPD",
               "XMPG", "XMPS", "XMPV"],
              ["XPB", "XPL", "XPR", "XPTM"],
              ["XEIP", "XEIN", "XI1P", "XI1N", "XI2P", "XI2N", "XI3P", "XI3N", "XI5P", "XI5N",
               "XI4P", "XI4N"],
              ["XL1A", "XL1B", "XL1C", "XL1D", "XL2A", "XL2B", "XL2C", "XL2D"],
              ["XNAP", "XNBP", "XNAN", "XNBN", "XSWP", "XSWN", "XF1A", "XF1B", "XF1C", "XF1D"]]


def vgl_guard(layout):
    """The rows of GUARD_ROWS as netlisted; a device that no row names gets a row of its kind."""
    blk = Block(layout, "vgl_guard")
    rows = [[n for n in r if n in blk.inst] for r in GUARD_ROWS]
    rest = [n for n in blk.inst if not any(n in r for r in rows)]
    for model in ("cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"):
        rows += chunks(blk, [n for n in rest if blk.inst[n][2] == model])
    blk.build([r for r in rows if r])
    return blk


class Top(Block):
    """The top cell: the blocks side by side, a channel of M3 tracks above them for the nets
    between blocks (the shunt's three gates come out at its sides), and the pins: VRECT and VSS
    on the shunt's TopMetal1 pads (its own VSS strap is the pin), VREF, EN and RANGE on their
    tracks."""

    def __init__(self, layout):
        self.layout, self.name = layout, "vistaglimiter"
        self.ports, insts = read_subckt("vistaglimiter")
        leaves = {model: globals()[model](layout) for _, _, model, _ in insts}
        self.cell = layout.create_cell("vistaglimiter")
        ends, x = [], 0.0      # (net, x, y): upper ends of the leaves' ports, and the shunt's
        for iname, nodes, model, _ in insts:
            leaf = leaves[model]
            box = leaf.cell.dbbox()
            dx, dy = x - box.left, -box.bottom
            self.cell.insert(db.DCellInstArray(leaf.cell.cell_index(), db.DTrans(dx, dy)))
            net = dict(zip(leaf.ports, nodes))
            if model == "vgl_shunt":
                shunt = (dx, dy, leaf, net)
            else:
                ends += [(net[p], leaf.spine_x[p] + dx, leaf.top + dy) for p in leaf.ports]
            x += box.width() + 10.0
        nets = list(dict.fromkeys(n for n, _, _ in ends))
        base = max(e[2] for e in ends) + 3.0
        ty = {n: base + k * 1.0 for k, n in enumerate(nets)}
        # the shunt: its gate tracks out on Metal3 past its side (GSH and GG at the right, SW at
        # the left) and up on Metal4, 4 um apart (at the spine pitch, GG's riser beside GSH's
        # coupled 23 fF into the loop's gate); VRECT and VSS up on TopMetal1
        dx, dy, leaf, net = shunt
        box, out = leaf.cell.dbbox(), {1: 2.0, -1: 2.0}
        for port, (ex, ey, side) in leaf.gates.items():
            gx = (box.right if side > 0 else box.left) + dx + side * out[side]
            out[side] += 4.0
            self.box("Metal3", min(ex + dx - 0.5 * side, gx - 0.2), ey + dy - 0.16,
                     max(ex + dx - 0.5 * side, gx + 0.2), ey + dy + 0.16)
            ends.append((net[port], gx, ey + dy))
            self.via(gx, ey + dy, "Metal3", "Metal4")
        pads = {p: (leaf.ends[p][0] + dx, leaf.ends[p][1] + dy) for p in ("VRECT", "VSS")}
        for port, (px, py) in pads.items():
            self.box("TopMetal1", px - 1.0, py, px + 1.0, ty[net[port]] + 1.0)
            ends.append((net[port], px, None))
            self.label("TopMetal1", port, px, py + 0.5)
        spans = {}
        for n, ex, ey in ends:
            lo, hi = spans.get(n, (ex, ex))
            spans[n] = (min(lo, ex), max(hi, ex))
        for n, (lo, hi) in spans.items():
            self.box("Metal3", lo - 2.0, ty[n] - TRACK_W / 2, hi + 0.3, ty[n] + TRACK_W / 2)
        for n, ex, ey in ends:
            if ey is None:
                self.via(ex, ty[n], "Metal3", "TopMetal1")
            else:
                self.box("Metal4", ex - 0.15, ey - 0.3, ex + 0.15, ty[n] + 0.15)
                self.via(ex, ty[n], "Metal3", "Metal4")
        for port in self.ports:
            if port not in pads:
                self.label("Metal3", port, spans[port][0] - 1.5, ty[port])


def vistaglimiter(layout):
    return Top(layout)


def main():
    out = os.path.join(ROOT, "build", "layout")
    os.makedirs(out, exist_ok=True)
    ok = True
    for name in sys.argv[1:] or ["vgl_bias", "vgl_amp", "vgl_div", "vgl_guard", "vgl_shunt",
                                   "vistaglimiter"]:
        layout = db.Layout()
        layout.dbu = 0.001
        blk = globals()[name](layout)
        layout.write(os.path.join(out, f"{name}.gds"))
        box = blk.cell.dbbox()
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um")
        ok &= latchup.report(name, layout, blk.cell)
    if not ok:
        sys.exit(1)


if __name__ == "__main__":
    main()
