"""SKY130 layers, the few design rules our blocks need, and device and wiring primitives for gdstk.

Units are um. Rule names follow the kit's rule manual; the values are those of the Magic tech file
(libs.tech/magic/sky130A.tech) and the KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc).
"""

from dataclasses import dataclass

import math

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

RULE = {
    "diff.width": 0.15, "diff.space": 0.27,            # difftap.1, difftap.3
    "poly.space": 0.21, "poly.endcap": 0.13,           # poly.2, poly.8
    "poly.diff_space": 0.075, "sd.min": 0.25,          # poly.4, poly.7
    "licon": 0.17, "licon.space": 0.17,                # licon.1, licon.2
    "licon.diff_enc": 0.06,                            # licon.5a/5c
    "licon.poly_enc": 0.05, "licon.poly_enc_dir": 0.08,  # licon.8, licon.8a
    "licon.tap_enc_dir": 0.12,                         # licon.7
    "pc.pdiff_space": 0.235,                           # licon.9 with psdm.5a
    "npc.enc": 0.1, "npc.space": 0.27,                 # Magic's npc around poly contacts, npc.2
    "li.width": 0.17, "li.space": 0.17, "li.enc_dir": 0.08, "li.area": 0.0561,
    "mcon": 0.17, "mcon.space": 0.19, "met1.mcon_enc": 0.03, "met1.mcon_enc_dir": 0.06,
    "met1.width": 0.14, "met1.space": 0.14, "met1.area": 0.083,
    "via": 0.15, "via.space": 0.17, "via.enc": 0.055, "via.enc_dir": 0.085,
    "met2.width": 0.14, "met2.space": 0.14, "met2.area": 0.0676,
    "via2": 0.2, "via2.space": 0.2, "via2.met2_enc": 0.04, "via2.met2_enc_dir": 0.085, "via2.met3_enc": 0.065,
    "met3.width": 0.3, "met3.space": 0.3, "met3.area": 0.24,
    "nwell.width": 0.84, "nwell.space": 1.27, "nwell.enc": 0.18, "nwell.ndiff_space": 0.34,
    "implant.enc": 0.125, "implant.space": 0.38,       # nsd/psd.5a, nsdm.1
    "lvtn.enc": 0.18, "lvtn.space": 0.38,
}

# Device pitch inside a stack
GAP = 0.24       # contact to gate, above licon.11's 0.055 so a gate contact's met1 fits between two columns
OPEN_NODE = 0.35  # uncontacted node between two gates, for poly.7 and the gate contacts' poly.2
HEAD = 0.35      # diffusion edge to the centre of a gate contact, licon.14 and licon.9 with margin
PAD = 0.37       # length of the met1 pads, for met1.6

KINDS = {
    "nfet_01v8": ("nsdm", None), "nfet_01v8_lvt": ("nsdm", "lvtn"),
    "pfet_01v8": ("psdm", None), "pfet_01v8_lvt": ("psdm", "lvtn"),
}


def snap(value):
    """A coordinate on the 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer, corners in any order."""
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def around(cell, layer, x0, y0, x1, y1, margin):
    """A layer around the box (x0, y0, x1, y1) by margin on every side, measured from the box as box()
    snaps it, so a diffusion edge that falls between grid points still gets the whole enclosure."""
    left, right = snap(min(x0, x1)), snap(max(x0, x1))
    bottom, top = snap(min(y0, y1)), snap(max(y0, y1))
    box(cell, layer, left - margin, bottom - margin, right + margin, top + margin)


def wire(cell, layer, points, width):
    """A Manhattan wire through the points, each end extended by half its width."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire on {layer} from {(x0, y0)} to {(x1, y1)} is not Manhattan")
        box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def label(cell, layer, text, x, y):
    """A net name on a metal's label purpose; the shape under it must be drawn."""
    number, purpose = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=purpose))


def via(cell, x, y, bottom="met1", top="met2"):
    """A via stack centred on (x, y) from bottom to top (li, met1, met2, met3), with minimum pads.

    met1 pads are long in y and met2 pads long in x, to suit vertical met1 and horizontal met2.
    """
    order = ["li", "met1", "met2", "met3"]
    for lower in order[order.index(bottom):order.index(top)]:
        if lower == "li":
            _square(cell, "mcon", x, y, RULE["mcon"])
            _pad(cell, "li", x, y, RULE["mcon"] / 2, RULE["mcon"] / 2 + RULE["li.enc_dir"])
            _pad(cell, "met1", x, y, RULE["mcon"] / 2 + RULE["met1.mcon_enc"], PAD / 2)
        elif lower == "met1":
            _square(cell, "via", x, y, RULE["via"])
            _pad(cell, "met1", x, y, RULE["via"] / 2 + RULE["via.enc"], RULE["via"] / 2 + RULE["via.enc_dir"])
            _pad(cell, "met2", x, y, RULE["via"] / 2 + RULE["via.enc_dir"], RULE["via"] / 2 + RULE["via.enc"])
        else:
            _square(cell, "via2", x, y, RULE["via2"])
            _pad(cell, "met2", x, y, RULE["via2"] / 2 + RULE["via2.met2_enc_dir"], RULE["via2"] / 2 + RULE["via2.met2_enc"])
            _pad(cell, "met3", x, y, RULE["via2"] / 2 + RULE["via2.met3_enc"], RULE["via2"] / 2 + RULE["via2.met3_enc"])


@dataclass
class Device:
    """Where a drawn stack is: contacted node columns and gate contacts as (x, y) met1 centres."""
    nodes: list
    gates: list
    x0: float
    x1: float
    y0: float
    y1: float


def mos(cell, kind, w, lengths, x, y, heads="below", contacts=None, head_at=None, join=()):
    """A stack of gates in series on one diffusion strip, drawn from the left edge x.

    y is the diffusion edge on the side of the gate contacts ("below": the diffusion lies above y;
    "above": it lies below y). lengths gives each gate's L from left to right, w the common W.
    contacts[i] says whether node i (len(lengths) + 1 nodes, both ends always) gets licon, li,
    mcon and a met1 pad. head_at[i] moves gate i's contact from the gate's centre by that many um,
    or None leaves the gate without one. join lists groups of gates tied by a poly bar on the
    contact side, so one contact serves them all. For fingers, give the same L several times,
    join the gates and wire the alternate nodes.
    """
    implant, threshold = KINDS[kind]
    count = len(lengths)
    contacts = contacts or [True] * (count + 1)
    head_at = head_at or [0.0] * count
    if not (contacts[0] and contacts[-1]):
        raise ValueError("both ends of a stack must be contacted")
    sign = 1 if heads == "below" else -1

    def at(u):
        return y + sign * u

    # columns along x
    columns, gates, cursor = [], [], x
    for index in range(count + 1):
        if contacts[index]:
            before = RULE["licon.diff_enc"] if index == 0 else GAP
            columns.append(cursor + before + RULE["licon"] / 2)
            cursor += before + RULE["licon"] + (RULE["licon.diff_enc"] if index == count else GAP)
        else:
            columns.append(None)
            cursor += OPEN_NODE
        if index < count:
            gates.append((cursor, cursor + lengths[index]))
            cursor += lengths[index]
    x1 = cursor

    # diffusion and implants
    box(cell, "diff", x, at(0), x1, at(w))
    around(cell, implant, x, at(0), x1, at(w), RULE["implant.enc"])
    if threshold:
        around(cell, threshold, x, at(0), x1, at(w), RULE["lvtn.enc"])
    if implant == "psdm":
        around(cell, "nwell", x, at(0), x1, at(w), RULE["nwell.enc"])

    # source and drain contacts
    licons = _count(w - 2 * RULE["licon.diff_enc"], RULE["licon"], RULE["licon.space"])
    mcons = _count(w - 2 * RULE["licon.diff_enc"] + 2 * RULE["li.enc_dir"], RULE["mcon"], RULE["mcon.space"])
    nodes = []
    for column in columns:
        if column is None:
            nodes.append(None)
            continue
        for offset in _spread(licons, RULE["licon"] + RULE["licon.space"]):
            _square(cell, "licon", column, at(w / 2 + offset), RULE["licon"])
        for offset in _spread(mcons, RULE["mcon"] + RULE["mcon.space"]):
            _square(cell, "mcon", column, at(w / 2 + offset), RULE["mcon"])
        # li covers every mcon too, which can reach past the licons at some widths (ct.4)
        span = (licons - 1) * (RULE["licon"] + RULE["licon.space"]) / 2
        mcon_span = (mcons - 1) * (RULE["mcon"] + RULE["mcon.space"]) / 2
        _pad(cell, "li", column, at(w / 2), RULE["licon"] / 2,
             max(span + RULE["licon"] / 2 + RULE["li.enc_dir"], mcon_span + RULE["mcon"] / 2, 0.17))
        span = mcon_span
        _pad(cell, "met1", column, at(w / 2), RULE["mcon"] / 2 + RULE["met1.mcon_enc"],
             max(span + RULE["mcon"] / 2 + RULE["met1.mcon_enc_dir"], PAD / 2))
        nodes.append((snap(column), snap(at(w / 2))))

    # gates and their contacts
    contact_u = -HEAD
    head_half = RULE["licon"] / 2 + RULE["licon.poly_enc"]
    head_low = contact_u - RULE["licon"] / 2 - RULE["licon.poly_enc_dir"]
    joined = {index for group in join for index in group}
    for group in join:
        box(cell, "poly", min(gates[i][0] for i in group), at(head_low), max(gates[i][1] for i in group), at(-HEAD + RULE["licon"] / 2 + RULE["licon.poly_enc_dir"]))
    points = []
    for index, ((left, right), offset) in enumerate(zip(gates, head_at)):
        reach = -RULE["poly.endcap"] if offset is None and index not in joined else head_low
        box(cell, "poly", left, at(reach), right, at(w + RULE["poly.endcap"]))
        if offset is None:
            points.append(None)
            continue
        centre = (left + right) / 2 + offset
        if right - left < 2 * head_half and offset:
            raise ValueError("a short gate's contact sits on its centre")
        box(cell, "poly", centre - head_half, at(head_low), centre + head_half, at(contact_u + RULE["licon"] / 2 + RULE["licon.poly_enc_dir"]))
        _square(cell, "licon", centre, at(contact_u), RULE["licon"])
        _pad(cell, "npc", centre, at(contact_u), RULE["licon"] / 2 + RULE["npc.enc"], RULE["licon"] / 2 + RULE["npc.enc"])
        _pad(cell, "li", centre, at(contact_u), RULE["licon"] / 2 + 0.01, RULE["licon"] / 2 + RULE["li.enc_dir"])
        _square(cell, "mcon", centre, at(contact_u), RULE["mcon"])
        _pad(cell, "met1", centre, at(contact_u), RULE["mcon"] / 2 + RULE["met1.mcon_enc"], PAD / 2)
        points.append((snap(centre), snap(at(contact_u))))

    low, high = sorted((at(head_low), at(w + RULE["poly.endcap"])))
    return Device(nodes, points, x, x1, low, high)


def tap(cell, kind, x0, x1, y):
    """A substrate ("ptap") or well ("ntap") tap strip from x0 to x1 centred on y, contacted to met1.

    An ntap brings its own nwell; the strip's met1 is 0.4 um tall, to be merged with a rail.
    """
    height = RULE["licon"] + 2 * RULE["licon.diff_enc"] + 0.005
    box(cell, "tap", x0, y - height / 2, x1, y + height / 2)
    around(cell, "psdm" if kind == "ptap" else "nsdm", x0, y - height / 2, x1, y + height / 2, RULE["implant.enc"])
    if kind == "ntap":
        around(cell, "nwell", x0, y - height / 2, x1, y + height / 2, RULE["nwell.enc"])
    middle = (x0 + x1) / 2
    length = x1 - x0 - 2 * RULE["licon.tap_enc_dir"]
    for offset in _spread(_count(length, RULE["licon"], RULE["licon.space"]), RULE["licon"] + RULE["licon.space"]):
        _square(cell, "licon", middle + offset, y, RULE["licon"])
    for offset in _spread(_count(length, RULE["mcon"], RULE["mcon.space"] + 0.01), RULE["mcon"] + RULE["mcon.space"] + 0.01):
        _square(cell, "mcon", middle + offset, y, RULE["mcon"])
    box(cell, "li", x0, y - RULE["licon"] / 2 - RULE["li.enc_dir"], x1, y + RULE["licon"] / 2 + RULE["li.enc_dir"])
    box(cell, "met1", x0, y - 0.2, x1, y + 0.2)


def finish(cell):
    """Merges wells, implants and npc that lie closer than their spacing rule, which each device drew apart."""
    for layer, space in (("nwell", RULE["nwell.space"]), ("nsdm", RULE["implant.space"]), ("psdm", RULE["implant.space"]),
                         ("lvtn", RULE["lvtn.space"]), ("npc", RULE["npc.space"])):
        number, purpose = LAYER[layer]
        shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, purpose)]
        if not shapes:
            continue
        cell.remove(*shapes)
        grown = gdstk.offset(shapes, space / 2, join="miter", use_union=True, precision=1e-4)
        closed = gdstk.offset(grown, -space / 2, join="miter", use_union=True, precision=1e-4)
        cell.add(*[gdstk.Polygon([(snap(x), snap(y)) for x, y in polygon.points], layer=number, datatype=purpose)
                   for polygon in closed])


def _count(length, size, space):
    return max(1, int((length - size) / (size + space) + 1e-9) + 1)


def _spread(count, pitch):
    return [(index - (count - 1) / 2) * pitch for index in range(count)]


def _square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def track_vias(cell, y, xs, pad):
    """met1-met2 vias at xs on a track at y; vias closer than a pad share one, near pads are bridged."""
    kept = []
    for x in sorted(xs):
        if kept and x - kept[-1] < pad:
            continue
        kept.append(x)
        via(cell, x, y, "met1", "met2")
    for first, second in zip(kept, kept[1:]):
        if second - first < pad + RULE["met2.space"]:
            box(cell, "met2", first, y - 0.13, second, y + 0.13)
    return kept


def _pad(cell, layer, x, y, half_x, half_y):
    # Snapped outwards, so a cut whose centre falls between grid points keeps its enclosure.
    low = lambda value: round(math.floor(value / GRID + 1e-6) * GRID, 3)
    high = lambda value: round(math.ceil(value / GRID - 1e-6) * GRID, 3)
    box(cell, layer, low(x - half_x), low(y - half_y), high(x + half_x), high(y + half_y))
