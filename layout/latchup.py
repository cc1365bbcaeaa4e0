"""LU.b of the kit's layout rules (7.2 Latch-up): no part of an N+ Activ outside NWell further
than 20 um from a substrate tie (P+ Activ outside NWell). The kit's KLayout deck flags only an
N+ shape that comes within 20 um of no tie anywhere, so a long device with one end near a tie
passes there; this measures every part. `PYTHON_EXE layout/latchup.py GDS ...` prints each top
cell's figure and exits 1 on a miss or an unreadable file."""
import math
import sys

import klayout.db as db

LU_B = 20.0             # um
SIDES = 128             # the disk's polygon, inscribed: the figure errs high by under 0.03%
RESOLUTION = 0.005      # um, the bisection's end

# GDS layers: Activ, pSD, NWell, nSD's block (7/21) and PWell's block (46/21)
ACTIV, PSD, NWELL, NSD_BLOCK, PWELL_BLOCK = (1, 0), (14, 0), (31, 0), (7, 21), (46, 21)


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def nplus_and_ties(layout, cell):
    """N+ Activ and P+ Activ (ties) in the substrate, as the kit's deck derives them, less its
    digital-substrate gap (the project draws no DigiSub)."""
    act, psd = shapes(layout, cell, ACTIV), shapes(layout, cell, PSD)
    box = cell.bbox().enlarged(1000, 1000)
    pwell = db.Region(box) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)
    nplus = ((act - psd - shapes(layout, cell, NSD_BLOCK)) & pwell).merged()
    ties = (act & psd & pwell).merged()
    return nplus, ties


def reach(ties, radius):
    """Every point within radius (dbu) of a tie."""
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])
    return ties.minkowski_sum(disk).merged()


def farthest(layout, cell):
    """(d, (x, y)): the largest distance in um from a point of N+ Activ to its nearest tie, and
    a point of the part that lies furthest; (0, None) with no N+ Activ; (inf, point) with no
    tie."""
    nplus, ties = nplus_and_ties(layout, cell)
    if nplus.is_empty():
        return 0.0, None
    centre = nplus.bbox().center()
    if ties.is_empty():
        return math.inf, (centre.x * layout.dbu, centre.y * layout.dbu)
    lo, hi = 0.0, (nplus.bbox() + ties.bbox()).width() + (nplus.bbox() + ties.bbox()).height()
    left = nplus
    while (hi - lo) * layout.dbu > RESOLUTION:
        mid = (lo + hi) / 2
        rest = nplus - reach(ties, mid)
        if rest.is_empty():
            hi = mid
        else:
            lo, left = mid, rest
    point = next(left.each()).bbox().center()
    return hi * layout.dbu, (point.x * layout.dbu, point.y * layout.dbu)


def report(name, layout, cell):
    """One line on the cell; True where LU.b holds."""
    d, point = farthest(layout, cell)
    if d <= LU_B:
        print(f"{name}: LU.b: N+ Activ at most {d:.2f} um from a substrate tie (rule: 20 um)")
        return True
    print(f"{name}: LU.b MISSED: N+ Activ {d:.2f} um from a substrate tie near "
          f"({point[0]:.3f}, {point[1]:.3f}) (rule: 20 um)")
    return False


def main(paths):
    if not paths:
        print("usage: latchup.py GDS ...")
        return 2
    ok = True
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as err:
            print(f"{path}: LU.b not measured: {err}")
            ok = False
            continue
        tops = layout.top_cells()
        if len(tops) != 1:
            print(f"{path}: LU.b not measured: {len(tops)} top cells")
            ok = False
            continue
        ok &= report(tops[0].name, layout, tops[0])
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
