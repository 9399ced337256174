"""Checks the implant enclosure rules nsd.5a and psd.5a on drawn layouts.

Every diffusion or tap that touches nsdm (psdm) must lie inside it with at least 0.125 um to its
edge, measured as a Euclidean distance. The kit's KLayout decks here hold neither rule, and
signoff's DRC check, with those decks and Magic's rules, does not report them. A diffusion that reaches out of its implant counts
as a violation too. The rules exempt an edge where N and P implants butt on one diffusion; this
check reports such an edge, and none of the drawn blocks has one.

    python3 layout/implants.py build/gds/itd_buf.gds [...]

Prints each cell's count for each rule and the centre of each violation in um. Exits 1 if there
is any violation, and 2 if a file can't be read or holds no diffusion, tap or implant.
"""

import sys

import klayout.db as db

ENCLOSURE = 0.125          # um, nsd.5a and psd.5a
RULES = (("nsd.5a", (93, 44)), ("psd.5a", (94, 20)))
DIFF, TAP = (65, 20), (65, 44)


class LayoutError(Exception):
    """A file that can't be judged."""


def _region(layout, top, layer):
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def violations(path):
    """{rule: [(x, y), ...]} for one GDS file, each the centre in um of a place that breaks the rule."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # KLayout raises RuntimeError, or OSError for a missing file
        raise LayoutError(f"{path}: cannot read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    dbu = layout.dbu
    active = _region(layout, top, DIFF) + _region(layout, top, TAP)
    active.merge()
    if active.is_empty():
        raise LayoutError(f"{path}: no diffusion or tap drawn")
    implants = {rule: _region(layout, top, layer) for rule, layer in RULES}
    if all(region.is_empty() for region in implants.values()):
        raise LayoutError(f"{path}: no nsdm or psdm drawn")

    distance = round(ENCLOSURE / dbu)
    found = {}
    for rule, implant in implants.items():
        inside = active.interacting(implant)
        places = []
        for pair in inside.enclosed_check(implant, distance, False, db.Metrics.Euclidian).each():
            box = pair.bbox()
            places.append((box.center().x * dbu, box.center().y * dbu))
        for piece in (inside - implant).each():
            box = piece.bbox()
            places.append((box.center().x * dbu, box.center().y * dbu))
        found[rule] = sorted((round(x, 4), round(y, 4)) for x, y in places)
    return found


def main(paths):
    if not paths:
        print("usage: implants.py GDS [...]", file=sys.stderr)
        return 2
    total = 0
    for path in paths:
        try:
            found = violations(path)
        except LayoutError as error:
            print(f"implants: {error}", file=sys.stderr)
            return 2
        counts = ", ".join(f"{rule} {len(places)}" for rule, places in found.items())
        print(f"{path}: {counts} (enclosure of diffusion and tap by the implant, at least {ENCLOSURE} um)")
        for rule, places in found.items():
            for x, y in places:
                print(f"  {rule} at ({x:.3f}, {y:.3f})")
            total += len(places)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
