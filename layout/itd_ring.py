"""Draws cells/itd_ring.spice into build/gds/itd_ring.gds (top cell itd_ring, stage cell itd_ring_stage)."""

import pathlib
import re
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import sky130 as kit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "itd_ring.spice"


def capacitor_width():
    """W of the stage's MOS capacitors, read from the XCN line of itd_ring_stage."""
    text = SCHEMATIC.read_text()
    stage = re.search(r"^\.subckt itd_ring_stage\b(.*?)^\.ends", text, re.M | re.S | re.I)[1]
    width = float(re.search(r"^XCN\b.*\bW=([0-9.]+)", stage, re.M | re.I)[1])
    if abs(width / kit.GRID - round(width / kit.GRID)) > 1e-6:
        raise SystemExit(f"itd_ring: capacitor W={width} is off the {kit.GRID} um grid")
    return width


CAP = capacitor_width()

# Stage stacks left to right: name, kind, W, gate lengths, node nets, gate nets, the N stack that a
# P stack lines up with (at the same x, or for "na" with its out contact above that stack's).
# "-" is an uncontacted node, and a gate net of None is tied by poly to the gate before it.
NMOS = [
    ("ne", "nfet_01v8", 1.0, [2.0], ["vss", "ns"], ["vbn"], None),                                  # XNS
    ("na", "nfet_01v8", 0.42, [8.0, 1.0, 0.15, 1.0], ["vss", "-", "-", "out", "vss"],
     ["vbn", "kb", "hold", "pull_down"], None),                                                     # XKNS, XKN2, XKNF, XPD
    ("nb", "nfet_01v8", 0.42, [0.15, 0.15, 0.15], ["kb", "-", "vss", "kb"], ["out", "hold", "hold_b"], None),  # XKN1, XKNG, XKR
    ("nc", "nfet_01v8", CAP, [1.0], ["vss", "vss"], ["out"], None),                                # XCN
    ("nd", "nfet_01v8", 0.42, [0.5, 0.15], ["ns", "-", "out"], ["gate", "in"], None),               # XNG, XNI
]
# XPS is two joined fingers of W=1, which LVS merges back into one device.
PMOS = [
    ("pe", "pfet_01v8", 1.0, [2.0, 2.0], ["vdd", "ps", "vdd"], ["vbp", None], None),               # XPS
    ("pa", "pfet_01v8", 0.42, [4.0, 1.0, 0.15, 1.0], ["vdd", "-", "-", "out", "vdd"],
     ["vbp", "kb", "hold_b", "pull_up_b"], "na"),                                                  # XKPS, XKP2, XKPF, XPU
    ("pb", "pfet_01v8", 0.84, [0.15], ["kb", "kvp"], ["out"], "nb"),                               # XKP1
    ("pc", "pfet_01v8", 0.42, [0.15], ["kvp", "vdd"], ["hold_b"], None),                           # XKPG
    ("pp", "pfet_01v8", CAP, [1.0], ["vdd", "vdd"], ["out"], "nc"),                                # XCP
    ("pd", "pfet_01v8", 0.42, [0.5, 0.15], ["ps", "-", "out"], ["gate_b", "in"], "nd"),             # XPG, XPI
]

# Gate contacts off centre. The bias heads sit at the left under the lines, and the switch heads lean away from in.
HEAD_AT = {("na", 0): -3.0, ("pa", 0): -1.7, ("nd", 0): -0.115, ("pd", 0): -0.115}

# Channel tracks on met2 from the bottom. Nets on one level must not overlap in x.
# out and in keep off the channel where they can. The upper out track runs along the P gate
# contacts and in leaves the stage along the N gate contacts, so the two pins sit far apart in y
# and the links between stages stay short.
LEVELS = [["out_n", "vbn"], ["hold"], ["kb", "vbp", "gate"], ["hold_b", "gate_b"]]

# Row tracks on met2 over the diffusion, placed from its edge on the gate contact side. en_b and en
# stop short of the devices on out, and ns and ps pass them clear of the narrow diffusions.
ROW_TRACKS = {"ns": ("n", -0.76), "en_b": ("n", -0.21), "ps": ("p", 0.75), "en": ("p", 0.21)}

# Vertical lines on met3 shared by the stages of a column: a bundle at the left, and gate and
# gate_b beside their switches, so neither crosses the stage on a track.
LINES = ["vss", "vdd", "en_b", "en", "vbn", "vbp", "hold", "hold_b"]
LINE_X0 = 0.6
LINE_PITCH = 0.7
LINE_WIDTH = 0.33
SWITCH_LINES = {"gate": -0.7, "gate_b": 0.0}

# Gate, enable and hold logic under the columns. Its P stacks follow the N stacks in x, so no two
# stubs meet in the channel.
LOGIC_NMOS = [
    ("la", "nfet_01v8", 0.42, [0.15, 0.15], ["en_b", "vss", "gate_b"], ["en", "gate"], None),          # XEN, XGN
    ("lb", "nfet_01v8", 0.42, [0.15, 0.15, 0.15], ["vss", "hold", "vss", "hold_b"], ["en_b", "gate", "hold"], None),  # XHN1, XHN2, XBN
]
LOGIC_PMOS = [
    ("lc", "pfet_01v8", 0.42, [0.15], ["en_b", "vdd"], ["en"], None),                                  # XEP
    ("ld", "pfet_01v8", 0.84, [0.15, 0.15, 0.15], ["gate_b", "vdd", "-", "hold"], ["gate", "en_b", "gate"], None),  # XGP, XHP1, XHP2
    ("le", "pfet_01v8", 0.84, [0.15], ["vdd", "hold_b"], ["hold"], None),                              # XBP
]
LOGIC_LEVELS = [["vbn"], ["vbp"], ["en"], ["en_b"], ["gate"], ["gate_b"], ["hold"], ["hold_b"]]
LOGIC_X = 12.0

# Ring channel between the columns
EDGE_TO_TRACK = 0.35
CHANNEL_MIN = 0.6

# Vertical plan
VSS_Y = 0.25
N_EDGE = 0.71 + 1.0
TRACK0 = N_EDGE + 0.85
PITCH = 0.46
STUB = 0.14
TRACK = 0.14
VIA_PAD = 0.32
RAIL_GAP = 0.2
LEFT = 0.5
RIGHT_MARGIN = 0.3


def place(cell, stacks, heads, edge, starts):
    """Draws one row from the stacks' left edges; returns its pins as (stack, net, (x, y)) and its right end."""
    pins = []
    for name, kind, width, lengths, nodes, gates, _ in stacks:
        x = starts[name]
        join = [[index - 1, index] for index, net in enumerate(gates) if net is None]
        heads_at = [None if net is None else HEAD_AT.get((name, index), 0.0) for index, net in enumerate(gates)]
        device = kit.mos(cell, kind, width, lengths, x, edge, heads=heads, contacts=[net != "-" for net in nodes],
                         head_at=heads_at, join=join)
        pins += [(name, net, point) for net, point in zip(nodes + gates, device.nodes + device.gates) if point]
    return pins, device.x1


def out_offset(stacks, name):
    """x of a stack's out contact from its left edge."""
    for stack in stacks:
        if stack[0] == name:
            cell = gdstk.Cell("probe")
            device = kit.mos(cell, stack[1], stack[2], stack[3], 0.0, 0.0, contacts=[net != "-" for net in stack[4]])
            return next(point[0] for net, point in zip(stack[4], device.nodes) if net == "out")
    raise KeyError(name)


def stage_plan():
    """x of each stack's left edge, so paired stacks line up in both rows."""
    starts = {}
    for _ in range(4):
        x_n, x_p = {}, {}
        x = LEFT
        for name, _, _, lengths, nodes, _, _ in NMOS:
            x = max(x, starts.get(name, x))
            x_n[name] = x
            x += _length(lengths, nodes) + kit.RULE["diff.space"]
        x = LEFT
        for name, _, _, lengths, nodes, _, align in PMOS:
            if align == "na":
                x = max(x, x_n["na"] + out_offset(NMOS, "na") - out_offset(PMOS, name))
            elif align:
                x = max(x, x_n[align])
            x_p[name] = x
            x += _length(lengths, nodes) + kit.RULE["diff.space"]
        # push an N stack right where its P partner could not fit
        moved = False
        for name, *_, align in PMOS:
            if align and align != "na" and x_p[name] > x_n[align] + 1e-9:
                starts[align] = x_p[name]
                moved = True
        if not moved:
            return x_n, x_p
    raise SystemExit("itd_ring: stage rows do not line up")


def _length(lengths, nodes):
    total = 0.0
    for index, node in enumerate(nodes):
        if node == "-":
            total += kit.OPEN_NODE
        elif index == 0 or index == len(nodes) - 1:
            total += kit.RULE["licon.diff_enc"] + kit.RULE["licon"] + kit.GAP
        else:
            total += 2 * kit.GAP + kit.RULE["licon"]
    return total + sum(lengths)


def draw_stage():
    """The stage cell; returns it with the places that the ring level needs."""
    cell = gdstk.Cell("itd_ring_stage")
    track_y = {net: TRACK0 + PITCH * index for index, nets in enumerate(LEVELS) for net in nets}
    p_edge = TRACK0 + PITCH * (len(LEVELS) - 1) + 0.835
    n_head, p_head = N_EDGE + kit.HEAD, p_edge - kit.HEAD
    track_y["out_p"] = p_head
    vdd_y = p_edge + max(width for _, _, width, *_ in PMOS) + 0.47
    # half the height must sit on the grid, since the links turn there
    height = round(-(-(vdd_y + 0.25 + RAIL_GAP) // 0.01) * 0.01, 3)
    row_y = {net: (N_EDGE if row == "n" else p_edge) + offset for net, (row, offset) in ROW_TRACKS.items()}

    x_n, x_p = stage_plan()
    nmos, n_right = place(cell, NMOS, "above", N_EDGE, x_n)
    pmos, p_right = place(cell, PMOS, "below", p_edge, x_p)
    # the tap strips are centred, so the width is a whole number of grid pairs
    width = round(-(-(max(n_right, p_right) + RIGHT_MARGIN) // 0.01) * 0.01, 3)
    line_x = {net: LINE_X0 + LINE_PITCH * index for index, net in enumerate(LINES)}
    switch = [x for stack, net, (x, y) in nmos if net == "gate"][0]
    line_x.update({net: switch + offset for net, offset in SWITCH_LINES.items()})

    # rails with their taps, and the well across the whole stage
    kit.tap(cell, "ptap", 0.0, width, VSS_Y)
    kit.tap(cell, "ntap", 0.0, width, vdd_y)
    kit.box(cell, "met1", 0.0, VSS_Y - 0.25, width, VSS_Y + 0.25)
    kit.box(cell, "met1", 0.0, vdd_y - 0.25, width, vdd_y + 0.25)
    kit.box(cell, "nwell", -kit.RULE["nwell.enc"], p_edge - 0.6, width + kit.RULE["nwell.enc"], vdd_y + 0.35)

    vias, stubs, local, pads = {}, [], {}, {}
    x_in = None
    for row, pins in (("n", nmos), ("p", pmos)):
        for stack, net, (x, y) in pins:
            if net in ("vdd", "vss"):
                kit.wire(cell, "met1", [(x, y), (x, vdd_y if net == "vdd" else VSS_Y)], STUB)
            elif net in ROW_TRACKS:
                kit.via(cell, x, row_y[net], "met1", "met2")
                kit.wire(cell, "met1", [(x, y), (x, row_y[net])], STUB)
                local.setdefault(net, []).append(x)
            elif net == "kvp":
                local.setdefault(net, []).append((x, y))
            elif net in ("pull_down", "pull_up_b"):
                # a stub over the gate to the en_b or en row track, finished at ring level
                row_net = "en_b" if net == "pull_down" else "en"
                kit.wire(cell, "met1", [(x, y), (x, row_y[row_net])], STUB)
                pads[net] = (x, y)
                local.setdefault(row_net, []).append(x)
            elif net == "in":
                # one met1 column from the P gate to the N gate, and the pin from the N gate contact
                x_in = x
                if row == "n":
                    kit.via(cell, x, y, "met1", "met2")
                else:
                    kit.wire(cell, "met1", [(x, y), (x, n_head)], STUB)
                stubs.append(("in", x, n_head - VIA_PAD / 2, p_head + VIA_PAD / 2))
            elif net == "out" and stack in ("nc", "pp"):
                continue
            elif net == "out" and row == "p" and abs(y - p_head) < 1e-6:
                vias.setdefault("out_p", []).append(x)
            elif net == "out":
                _stub(cell, "out_" + row, x, y, track_y["out_" + row], vias, stubs)
            else:
                _stub(cell, net, x, y, track_y[net], vias, stubs)

    # out: the strap through the capacitor gates ties the two tracks
    strap = [x for stack, net, (x, y) in nmos if stack == "nc" and net == "out"][0]
    kit.wire(cell, "met1", [(strap, n_head), (strap, p_head)], STUB)
    vias["out_n"].append(strap)
    vias["out_p"].append(strap)
    stubs.append(("out", strap, n_head - VIA_PAD / 2, p_head + VIA_PAD / 2))

    # kvp between XKP1 and XKPG
    (x0, y0), (x1, y1) = local["kvp"]
    middle = max(y0, y1) - 0.05
    kit.wire(cell, "met1", [(x0, y0), (x0, middle), (x1, middle), (x1, y1)], STUB)

    # row tracks
    for net in ROW_TRACKS:
        xs = local[net] + ([line_x[net]] if net in line_x else [])
        kit.wire(cell, "met2", [(min(xs), row_y[net]), (max(xs), row_y[net])], TRACK)
        if net in line_x:
            kit.via(cell, line_x[net], row_y[net], "met2", "met3")

    # channel tracks, reaching the lines of the nets shared by the column
    ends = {net: list(xs) + ([line_x[net]] if net in line_x else []) for net, xs in vias.items()}
    ends["out_p"].append(width)
    _check(stubs, ends, track_y)
    for net, xs in vias.items():
        y = track_y[net]
        kit.track_vias(cell, y, xs, VIA_PAD)
        if net in line_x:
            kit.via(cell, line_x[net], y, "met2", "met3")
        kit.wire(cell, "met2", [(min(ends[net]), y), (max(ends[net]), y)], TRACK)
    kit.wire(cell, "met2", [(x_in, n_head), (width, n_head)], TRACK)

    # lines, and the rails' stacks onto theirs
    for net, x in line_x.items():
        kit.box(cell, "met3", x - LINE_WIDTH / 2, 0.0, x + LINE_WIDTH / 2, height)
    kit.via(cell, line_x["vss"], VSS_Y, "met1", "met3")
    kit.via(cell, line_x["vdd"], vdd_y, "met1", "met3")

    kit.finish(cell)
    mend_cuts(cell)
    stage = {
        "width": width, "height": height, "in_y": n_head, "out_y": p_head,
        "pads": pads, "row_y": row_y, "line_x": line_x, "vdd_y": vdd_y,
    }
    return cell, stage


def mend_cuts(cell):
    """Regrows contacts and vias that the grid cut short, inside the layer that must cover them.

    A capacitor's W of an odd number of grid steps puts its contact columns half a step off the
    grid, and kit.snap can round the two edges of one cut in opposite directions.
    """
    cuts = {"licon": ("diff", "poly", "tap"), "mcon": ("li",), "via": ("met1",), "via2": ("met2",)}
    for cut, covers in cuts.items():
        size = kit.RULE[cut]
        layer = kit.LAYER[cut]
        under = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) in [kit.LAYER[name] for name in covers]]
        for polygon in [shape for shape in cell.polygons if (shape.layer, shape.datatype) == layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x1 - x0 >= size - 1e-6 and y1 - y0 >= size - 1e-6:
                continue
            for dx, dy in ((0, 0), (-1, 0), (0, -1), (-1, -1)):
                left = kit.snap(x0 + dx * (size - (x1 - x0))) if x1 - x0 < size - 1e-6 else x0
                bottom = kit.snap(y0 + dy * (size - (y1 - y0))) if y1 - y0 < size - 1e-6 else y0
                grown = gdstk.rectangle((left, bottom), (kit.snap(left + size), kit.snap(bottom + size)))
                if not gdstk.boolean(grown, under, "not", precision=1e-4):
                    break
            else:
                raise SystemExit(f"itd_ring: cannot mend the {cut} at ({x0:.3f}, {y0:.3f})")
            cell.remove(polygon)
            cell.add(gdstk.rectangle(grown.points[0], grown.points[2], layer=layer[0], datatype=layer[1]))


def _stub(cell, net, x, y, track, vias, stubs):
    kit.wire(cell, "met1", [(x, y), (x, track)], STUB)
    vias.setdefault(net, []).append(x)
    stubs.append((net, x, min(y, track) - VIA_PAD / 2, max(y, track) + VIA_PAD / 2))


def _check(stubs, vias, track_y):
    """Stops on two nets whose channel stubs or tracks would touch."""
    faults = []
    name = {"out_n": "out", "out_p": "out"}
    for index, (net, x, low, high) in enumerate(stubs):
        for other, x2, low2, high2 in stubs[index + 1:]:
            if name.get(net, net) != name.get(other, other) and abs(x - x2) < 0.399 and low < high2 + 0.139 and low2 < high + 0.139:
                faults.append(f"{net} at x={x:.3f} and {other} at x={x2:.3f}")
    for first in vias:
        for second in vias:
            if first < second and track_y[first] == track_y[second] \
                    and min(vias[first]) < max(vias[second]) + 0.46 and min(vias[second]) < max(vias[first]) + 0.46:
                faults.append(f"tracks {first} and {second} overlap")
    if faults:
        raise SystemExit("itd_ring: " + "; ".join(faults))


def draw_logic(width):
    """The gate, enable and hold logic under the columns; its tracks are the bus between them."""
    cell = gdstk.Cell("itd_ring_logic")
    track_y = {net: TRACK0 + PITCH * index for index, nets in enumerate(LOGIC_LEVELS) for net in nets}
    p_edge = TRACK0 + PITCH * (len(LOGIC_LEVELS) - 1) + 0.835
    vdd_y = p_edge + max(size for _, _, size, *_ in LOGIC_PMOS) + 0.47
    starts = {}
    x = LOGIC_X
    for name, _, _, lengths, nodes, *_ in LOGIC_NMOS:
        starts[name] = x
        x += _length(lengths, nodes) + kit.RULE["diff.space"]
    x += 0.6
    for name, _, _, lengths, nodes, *_ in LOGIC_PMOS:
        starts[name] = x
        x += _length(lengths, nodes) + kit.RULE["diff.space"]
    nmos, _ = place(cell, LOGIC_NMOS, "above", N_EDGE, starts)
    pmos, _ = place(cell, LOGIC_PMOS, "below", p_edge, starts)

    kit.tap(cell, "ptap", 0.0, width, VSS_Y)
    kit.tap(cell, "ntap", 0.0, width, vdd_y)
    kit.box(cell, "met1", 0.0, VSS_Y - 0.25, width, VSS_Y + 0.25)
    kit.box(cell, "met1", 0.0, vdd_y - 0.25, width, vdd_y + 0.25)
    kit.box(cell, "nwell", -kit.RULE["nwell.enc"], p_edge - 0.6, width + kit.RULE["nwell.enc"], vdd_y + 0.35)

    vias, stubs = {net: [] for nets in LOGIC_LEVELS for net in nets}, []
    for stack, net, (x, y) in nmos + pmos:
        if net in ("vdd", "vss"):
            kit.wire(cell, "met1", [(x, y), (x, vdd_y if net == "vdd" else VSS_Y)], STUB)
        else:
            _stub(cell, net, x, y, track_y[net], vias, stubs)
    _check(stubs, {net: xs for net, xs in vias.items() if xs}, track_y)
    for net, xs in vias.items():
        y = track_y[net]
        kit.track_vias(cell, y, xs, VIA_PAD)
        kit.wire(cell, "met2", [(0.0, y), (width, y)], TRACK)
    kit.finish(cell)
    mend_cuts(cell)
    return cell, {"height": vdd_y + 0.25, "track_y": track_y, "vdd_y": vdd_y, "vias": vias}


def draw():
    stage_cell, stage = draw_stage()
    width, height = stage["width"], stage["height"]
    a, b = stage["in_y"], stage["out_y"]
    gap = height / 2 - (b - a)
    if gap < CHANNEL_MIN:
        raise SystemExit(f"itd_ring: in and out pins {b - a:.2f} um apart leave {gap:.2f} um between the link tracks")
    track_a = width + EDGE_TO_TRACK
    track_b = track_a + gap
    right = track_b + EDGE_TO_TRACK + width
    top_b = 3 * height + b - height / 2 + a

    top = gdstk.Cell("itd_ring")

    # Column A (stages 1 to 4) runs up and column B (5 to 7, turned round) runs down, facing it
    # across the link channel. With the pins H/2 - gap apart, every link, both turns included, is
    # 2 * EDGE_TO_TRACK + gap + H/2 long.
    places = [((0.0, k * height), False) for k in range(4)] + [((right, top_b - k * height), True) for k in range(3)]

    def at(index, x, y):
        (ox, oy), turned = places[index]
        return (ox - x, oy - y) if turned else (ox + x, oy + y)

    for origin, turned in places:
        top.add(gdstk.Reference(stage_cell, origin, rotation=3.141592653589793 if turned else 0))

    # ring links, each from an out pin to the next in pin, all the same length
    nets = ["n1", "n2", "n3", "n4", "n5", "n6", "out"]
    links = []
    for index in range(7):
        start = at(index, width, b)
        end = at((index + 1) % 7, width, a)
        if index < 3:
            path = [start, (track_a, start[1]), (track_a, end[1]), end]
        else:
            path = [start, (track_b, start[1]), (track_b, end[1]), end]
        kit.wire(top, "met2", path, TRACK)
        links.append(path)
    lengths = [sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(path, path[1:])) for path in links]
    if max(lengths) - min(lengths) > 0.01:
        raise SystemExit(f"itd_ring: ring links differ in length: {lengths}")

    # standby pulls, odd stages parked low (pull_down on en_b) and even ones high (pull_up_b on en)
    for index in range(7):
        (x_down, _), (x_up, _) = stage["pads"]["pull_down"], stage["pads"]["pull_up_b"]
        if index % 2 == 0:
            kit.via(top, *at(index, x_down, stage["row_y"]["en_b"]), "met1", "met2")
            kit.wire(top, "met1", [at(index, x_up, stage["row_y"]["en"]), at(index, x_up, stage["vdd_y"])], STUB)
        else:
            kit.wire(top, "met1", [at(index, x_down, stage["row_y"]["en_b"]), at(index, x_down, VSS_Y)], STUB)
            kit.via(top, *at(index, x_up, stage["row_y"]["en"]), "met1", "met2")

    # logic and bus under both columns, its width rounded like the stage's for the centred tap strip
    logic_cell, logic = draw_logic(round(-(-right // 0.01) * 0.01, 3))
    logic_y = -RAIL_GAP - logic["height"]
    top.add(gdstk.Reference(logic_cell, (0.0, logic_y)))
    for net, x in stage["line_x"].items():
        for index in (0, 6):
            x_line, y_end = at(index, x, 0.0)
            y = logic_y + (logic["track_y"][net] if net in logic["track_y"] else VSS_Y if net == "vss" else logic["vdd_y"])
            kit.box(top, "met3", x_line - LINE_WIDTH / 2, y - 0.2, x_line + LINE_WIDTH / 2, y_end)
            kit.via(top, x_line, y, "met2" if net in logic["track_y"] else "met1", "met3")
            for x_via in logic["vias"].get(net, []):
                if abs(x_via - x_line) < VIA_PAD + kit.RULE["met2.space"]:
                    kit.box(top, "met2", min(x_via, x_line), y - 0.13, max(x_via, x_line), y + 0.13)

    # labels: ports, ring nodes and the logic's nets
    for net, path in zip(nets, links):
        (x0, y0), (_, y1) = path[1], path[2]
        kit.label(top, "met2", net, x0, (y0 + y1) / 2)
    for net, y in logic["track_y"].items():
        kit.label(top, "met2", net, right / 2, logic_y + y)
    kit.label(top, "met1", "vss", right / 2, logic_y + VSS_Y)
    kit.label(top, "met1", "vdd", right / 2, logic_y + logic["vdd_y"])
    size = (right, 4 * height - logic_y)
    return top, [stage_cell, logic_cell], size, lengths


def main():
    top, cells, (width, height), lengths = draw()
    library = gdstk.Library("itd_ring", unit=1e-6, precision=1e-9)
    library.add(top, *cells)
    out = ROOT / "build" / "gds" / "itd_ring.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"{out.relative_to(ROOT)}: {width:.2f} x {height:.2f} um, ring links {lengths[0]:.2f} um")


if __name__ == "__main__":
    main()
