"""Draws cells/itd_bias.spice into build/gds/itd_bias.gds (top cell itd_bias, trim unit itd_bias_unit)."""

import math
import pathlib
import re
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import sky130 as kit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "itd_bias.spice"

# Layers above met3, which the primitives module does not carry
VIA3 = (70, 44)
MET4 = (71, 20)

STUB = 0.14
TRACK = 0.14
PITCH = 0.46
VIA_PAD = 0.32
LINE = 0.33
LINE_PITCH = 0.7


def read_schematic():
    """Every X line of every subcircuit: name -> nets, model and parameters."""
    text = re.sub(r"\n\+", " ", SCHEMATIC.read_text())
    circuits = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I):
        devices = {}
        for line in match[2].splitlines():
            fields = line.split()
            if not fields or fields[0][0] not in "Xx":
                continue
            params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            nets = [field for field in fields[1:] if "=" not in field]
            devices[fields[0].upper()] = {"nets": nets[:-1], "model": nets[-1], "params": params}
        circuits[match[1]] = devices
    return circuits


CIRCUITS = read_schematic()
BIAS = CIRCUITS["itd_bias"]


def size(device, circuit=BIAS):
    """(kind, W, L, m) of a MOSFET of the schematic, with W and L checked against the grid."""
    entry = circuit[device]
    kind = entry["model"].split("__")[-1]
    width, length = float(entry["params"]["w"]), float(entry["params"]["l"])
    for value in (width, length):
        if abs(value / kit.GRID - round(value / kit.GRID)) > 1e-6:
            raise SystemExit(f"itd_bias: {device} has a size off the {kit.GRID} um grid")
    return kind, width, length, int(float(entry["params"].get("m", 1)))


# Trim unit, drawn turned a quarter left, so the stack runs up the column
UNIT = CIRCUITS["itd_bias_unit"]
UNIT_PITCH = 1.4          # column pitch, set by the poly heads against the next column's end caps
DIFF_X = 0.75             # right edge of the unit's diffusion
TAP_Y = 0.25
STACK_Y = 0.7
ROWS, COLUMNS = 7, 17

# Array groups: R ring reference, B always on, 0 to 4 trim bits
GROUPS = "RB01234"
DRAIN = {"R": "ref_drain", "B": "base_drain", **{str(bit): f"trim{bit}_drain" for bit in range(5)}}
ARRAY_NETS = ["vdd", "pgate_ring"] + [DRAIN[group] for group in GROUPS]

# Group switches and cascodes beside the array, as (switch, cascode, fingers)
# Fingers are four units wide where the group allows, which keeps the reference and always-on
# stacks short. LVS compares the merged W, and L stays the schematic's.
GROUP_DEVICES = [
    ("XSW_REF", "XCASC_REF", 10), ("XSW_BASE", "XCASC_BASE", 12),
    ("XSW_T4", "XCASC_T4", 4), ("XSW_T3", "XCASC_T3", 2), ("XSW_T2", "XCASC_T2", 1),
    ("XSW_T1", "XCASC_T1", 1), ("XSW_T0", "XCASC_T0", 1),
]


def group_stacks(groups):
    """Each group's switch and cascode as finger stacks, sources on the outer nodes, with the total W of m units."""
    stacks = []
    for switch, cascode, fingers in groups:
        for name in (switch, cascode):
            drain, _, source, _ = BIAS[name]["nets"]
            _, width, _, count = size(name)
            nodes = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
            stacks.append((nodes, [name] * fingers, round(width * count / fingers, 3)))
    return stacks


# Device bands beside the array: type and stacks (node nets, one schematic device per gate, and
# optionally a finger width other than the schematic's W). Fingers of one device, and neighbours
# that share a gate net, are joined by poly.
BANDS = [
    ("n", [
        (["ntail_low", "vss", "nref_low", "vss", "nref_low", "vss", "pcasc"],
         ["XNTAIL", "XNREF", "XNREF", "XNREF", "XNREF", "XNPCASC"]),
        (["vss", "nring_low", "vss", "share_low", "vss"], ["XNRING", "XCOPY_SHARE", "XDIODE_SHARE", "XDIODE_SHARE"]),
    ]),
    ("p", [
        (["pcasc_mid", "vdd", "ncasc_feed", "vdd", "pcasc_mid", "vdd", "ncasc_feed", "vdd", "pcasc_mid", "vdd",
          "ncasc_feed"],
         ["XPCASC_TOP", "XNCASC_FEED", "XNCASC_FEED", "XPCASC_TOP", "XPCASC_TOP", "XNCASC_FEED", "XNCASC_FEED",
          "XPCASC_TOP", "XPCASC_TOP", "XNCASC_FEED"]),
        (["ncasc", "ncasc_feed"], ["XSW_NCASC"]),
        (["share_top", "vdd"], ["XSW_SHARE"]),
    ]),
    ("n", [
        (["iref", "ngate"], ["XSW_IREF"]),
        (["ngate", "nref_low", "ngate", "nref_low", "ngate"], ["XNCASC_REF"] * 4),
        (["pgate_ring", "nring_low", "pgate_ring", "nring_low", "pgate_ring"], ["XNRING_CASC"] * 4),
        (["pgate_tail", "ntail_low"], ["XNTAIL_CASC"]),
        (["share", "share_low", "share", "share_low", "share", "share_low", "share"], ["XCASC_SHARE"] * 6),
    ]),
    ("p", [
        (["pcasc_mid", "vdd", "ncasc_feed", "vdd", "pcasc_mid", "vdd", "ncasc_feed", "vdd", "pcasc_mid", "vdd",
          "ncasc_feed"],
         ["XPCASC_TOP", "XNCASC_FEED", "XNCASC_FEED", "XPCASC_TOP", "XPCASC_TOP", "XNCASC_FEED", "XNCASC_FEED",
          "XPCASC_TOP", "XPCASC_TOP", "XNCASC_FEED"]),
        (["pgate_tail", "vdd", "pcasc"], ["XOFF_PGATE_TAIL", "XOFF_PCASC"]),
        (["pcasc_mid", "vdd", "vbp"], ["XOFF_PCASC_MID", "XOFF_VBP"]),
    ]),
    ("n", [
        (["vbn", "vss", "vbp"], ["XDIODE_N", "XCOPY_N"]),
        (["pgate_ring", "vss", "vbn"], ["XOFF_PGATE_RING", "XOFF_VBN"]),
        (["ngate", "vss", "ncasc"], ["XOFF_NGATE", "XOFF_NCASC"]),
        (["share", "vss", "ib_a"], ["XOFF_SHARE", "XOFF_IB_A"]),
        (["ib_b", "vss"], ["XOFF_IB_B"]),
        (["ncasc", "vss"], ["XNCASC_DIODE"]),
    ]),
    ("p", [
        (["pcasc_mid", "pcasc", "pcasc_mid", "pcasc", "pcasc_mid", "pcasc", "pcasc_mid", "pcasc", "pcasc_mid",
          "pcasc", "pcasc_mid"], ["XPCASC"] * 10),
        (["tail_a_casc", "ib_a", "tail_a_casc", "ib_a", "tail_a_casc"], ["XTAIL_A_CASC"] * 4),
        (["tail_b_casc", "ib_b", "tail_b_casc", "ib_b", "tail_b_casc"], ["XTAIL_B_CASC"] * 4),
    ]),
    ("n", [
        (["en_n", "vss"], ["XINV_EN_N"]),
    ] + [([f"trim{bit}_n", "-", "vss"], [f"XNAND_T{bit}_NT", f"XNAND_T{bit}_NE"]) for bit in range(5)] + [
        (["vss", "vss"], ["XDECAP_N"]),
    ]),
    ("p", [
        (["pgate_tail", "vdd", "tail_a", "vdd", "tail_b", "vdd", "tail_b", "vdd", "tail_a", "vdd"],
         ["XTAIL_REF", "XTAIL_A", "XTAIL_A", "XTAIL_B", "XTAIL_B", "XTAIL_B", "XTAIL_B", "XTAIL_A", "XTAIL_A"]),
        (["tail_a", "tail_a_casc", "tail_a", "tail_a_casc", "tail_a"], ["XTAIL_A_SW"] * 4),
        (["tail_b", "tail_b_casc", "tail_b", "tail_b_casc", "tail_b"], ["XTAIL_B_SW"] * 4),
        (["vbp", "vdd"], ["XDIODE_P"]),
    ]),
    ("p", [
        (["en_n", "vdd"], ["XINV_EN_P"]),
    ] + [([f"trim{bit}_n", "vdd", f"trim{bit}_n"], [f"XNAND_T{bit}_PT", f"XNAND_T{bit}_PE"]) for bit in range(5)] + [
        (["vdd", "vdd"], ["XDECAP_P"]),
    ]),
    ("p", group_stacks(GROUP_DEVICES[:1])),
    ("p", group_stacks(GROUP_DEVICES[1:2])),
    ("p", group_stacks(GROUP_DEVICES[2:])),
]

PORTS = ["iref", "en", "trim0", "trim1", "trim2", "trim3", "trim4", "ib_a", "ib_b", "vbn", "vbp", "vdd", "vss"]
INNER = ["pgate_ring", "pcasc", "ncasc", "ngate", "share", "en_n"]

# Band plan
RAIL_TO_DIFF = 0.9        # rail centre to the nearest diffusion edge is 0.65
EDGE_TO_TRACK = 0.85
BAND_GAP = {("n", "p"): 0.3, ("p", "p"): 0.0, ("p", "n"): 1.2, ("n", "n"): 0.3}
STACK_GAP = 0.27
THRESHOLD_GAP = 0.6       # between an lvt stack and a standard one

# Resistor: res_high_po_0p35 segments, as the kit's cell draws them
RES_HEAD = 2.08           # poly beyond the body at each end
RES_PITCH = 0.83
RES_SEGMENTS = 8



def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((kit.snap(min(x0, x1)), kit.snap(min(y0, y1))), (kit.snap(max(x0, x1)), kit.snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via3(cell, x, y):
    """met3 to met4 cut with its pads."""
    rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, kit.LAYER["met3"], x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect(cell, MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def turned_mos(cell, kind, width, lengths, y0, head_at=None):
    """kit.mos turned a quarter left: the stack runs up from y0, heads on the right of the diffusion."""
    scratch = gdstk.Cell("scratch")
    device = kit.mos(scratch, kind, width, lengths, y0, -DIFF_X, heads="below", head_at=head_at)
    for polygon in scratch.polygons:
        cell.add(gdstk.Polygon([(kit.snap(-y), kit.snap(x)) for x, y in polygon.points],
                               layer=polygon.layer, datatype=polygon.datatype))

    def turn(point):
        return None if point is None else (kit.snap(-point[1]), kit.snap(point[0]))
    return [turn(point) for point in device.nodes], [turn(point) for point in device.gates], device.x1


def vias_on_track(cell, xs, y):
    """met1 to met2 vias along one track; same-net vias closer than a pad share one, near pads are bridged."""
    kit.track_vias(cell, y, xs, VIA_PAD)


def up_to_grid(value, step=0.01):
    return round(math.ceil(value / step - 1e-9) * step, 3)



def draw_unit(slots):
    """The unit cell and the heights of its pins and row tracks; the array adds the vias that pick its nets."""
    cell = gdstk.Cell("itd_bias_unit")
    kind, width, length, _ = size("XMIRROR", UNIT)

    # gate contact near the drain end, so the gate and drain pins sit together under the row tracks
    head = [length / 2 - 0.3 if length > 1.0 else 0.0]
    nodes, gates, _ = turned_mos(cell, kind, width, [length], STACK_Y, head)
    (source_x, source_y), (drain_x, drain_y) = nodes
    head_x, gate_y = gates[0]

    # slot 0 is pgate_ring at the gate contact, the drain slots rise from the drain contact
    tracks = [gate_y] + [drain_y + PITCH * index for index in range(slots - 1)]
    if tracks[1] - tracks[0] < PITCH:
        raise SystemExit("itd_bias: the unit's gate and drain pins are too close for two tracks")
    height = up_to_grid(tracks[-1] + 0.16 + kit.RULE["met1.space"] + 0.2 - TAP_Y, 0.05)

    # well tap and rail at the foot, source to it, drain up across every drain slot
    kit.tap(cell, "ntap", 0.0, UNIT_PITCH, TAP_Y)
    kit.wire(cell, "met1", [(source_x, source_y), (source_x, TAP_Y)], 0.23)
    kit.wire(cell, "met1", [(drain_x, drain_y), (drain_x, tracks[-1])], STUB)

    # one well for the whole array, so every unit's well reaches past its neighbours'
    kit.box(cell, "nwell", -0.2, -0.1, UNIT_PITCH + 0.2, height - 0.1)
    kit.finish(cell)
    return cell, {"height": height, "tracks": tracks, "gate": (head_x, gate_y), "node_x": drain_x,
                  "drain_y": drain_y}


def draw_dummy(unit, plan):
    """A unit with drain, gate and source on the rail, which LVS drops as shorted."""
    cell = gdstk.Cell("itd_bias_dummy")
    cell.add(gdstk.Reference(unit))
    head_x, gate_y = plan["gate"]
    kit.wire(cell, "met1", [(plan["node_x"], TAP_Y), (plan["node_x"], plan["drain_y"])], STUB)
    kit.wire(cell, "met1", [(head_x, TAP_Y), (head_x, gate_y)], STUB)
    return cell



def unit_groups():
    """Units of every group in the schematic: the m of the reference and always-on devices, one per trim unit."""
    mirror = size("XMIRROR", UNIT)[:3]
    groups = {net: group for group, net in DRAIN.items()}
    counts = {}
    for name, entry in BIAS.items():
        if entry["model"] == "itd_bias_unit":
            drain, gate, supply = entry["nets"]
            units = 1
        elif name in ("XREF", "XBASE"):
            drain, gate, supply, _ = entry["nets"]
            if size(name)[:3] != mirror:
                raise SystemExit(f"itd_bias: {name} is no longer the size of the array unit")
            units = size(name)[3]
        else:
            continue
        if (gate, supply) != ("pgate_ring", "vdd") or drain not in groups:
            raise SystemExit(f"itd_bias: mirror {name} has nets the array does not route")
        counts[groups[drain]] = counts.get(groups[drain], 0) + units
    return counts


def centroid_map():
    """7 x 17 letters about the centre cell: trim groups in point-symmetric pairs and quads, R and B around them."""
    centre = (ROWS // 2, COLUMNS // 2)
    grid = [[None] * COLUMNS for _ in range(ROWS)]

    def mirror(row, column):
        return ROWS - 1 - row, COLUMNS - 1 - column

    def put(group, *cells):
        for row, column in cells:
            for place in {(row, column), mirror(row, column)}:
                if grid[place[0]][place[1]] is not None:
                    raise SystemExit(f"itd_bias: map cell {place} taken twice")
                grid[place[0]][place[1]] = group

    def quad(group, row, column):
        put(group, (row, column), (row, COLUMNS - 1 - column))

    put("0", centre)
    put("1", (3, 7))
    put("2", (2, 8), (3, 4))
    quad("3", 1, 7)
    quad("3", 2, 2)
    for row, column in ((0, 1), (0, 6), (1, 3), (2, 5)):
        quad("4", row, column)

    # reference and always-on units alternate over what is left, pair by pair
    free = [(row, column) for row in range(ROWS) for column in range(COLUMNS)
            if grid[row][column] is None and (row, column) < mirror(row, column)]
    counts = unit_groups()
    references = counts.get("R", 0) // 2
    even = [cell for cell in free if (cell[0] + cell[1]) % 2 == 0]
    odd = [cell for cell in free if (cell[0] + cell[1]) % 2 == 1]
    first, second = (even, odd) if len(even) >= len(odd) else (odd, even)
    if references <= len(first):
        chosen = {first[round(index * len(first) / references)] for index in range(references)}
    else:
        extra = references - len(first)
        chosen = set(first) | {second[round(index * len(second) / extra)] for index in range(extra)}
    for cell in free:
        put("R" if cell in chosen else "B", cell)

    drawn = {}
    for line in grid:
        for group in line:
            drawn[group] = drawn.get(group, 0) + 1
    if drawn != counts:
        raise SystemExit(f"itd_bias: map holds {drawn}, the schematic {counts}")
    return grid


def row_nets(line, slots):
    """Track nets of one row: pgate_ring, then the drains of the groups present; spare slots stay on vdd."""
    if line is None:
        return ["vdd"] * slots
    nets = ["pgate_ring"] + [DRAIN[group] for group in GROUPS if group in line]
    return nets + ["vdd"] * (slots - len(nets))



def draw_array(top, unit, dummy, plan, grid, x0, y0):
    """Units, dummy ring, row tracks and the end lines; returns the right lines' x and their right edge."""
    height = plan["height"]
    columns, rows = COLUMNS + 2, ROWS + 2
    width = columns * UNIT_PITCH
    for row in range(rows):
        for column in range(columns):
            core = 0 < row < rows - 1 and 0 < column < columns - 1
            top.add(gdstk.Reference(unit if core else dummy, (x0 + column * UNIT_PITCH, y0 + row * height)))

    left = {net: x0 - 1.0 - LINE_PITCH * index for index, net in enumerate(ARRAY_NETS)}
    right = {net: x0 + width + 1.0 + LINE_PITCH * index for index, net in enumerate(ARRAY_NETS)}
    spans = {net: [] for net in ARRAY_NETS}

    # every row, dummy rows too, carries the same track slots, so every unit sees the same metal
    head_x, _ = plan["gate"]
    slots = len(plan["tracks"])
    for row in range(rows):
        base = y0 + row * height
        line = grid[ROWS - row] if 0 < row < rows - 1 else None
        nets = row_nets(line, slots)
        for net, y in zip(nets, plan["tracks"]):
            kit.wire(top, "met2", [(left[net], base + y), (right[net], base + y)], TRACK)
            for x in (left[net], right[net]):
                kit.via(top, x, base + y, "met2", "met3")
            spans[net].append(base + y)
        if line is None:
            continue

        # vias that pick each core unit's gate and drain
        for column, group in enumerate(line):
            x = x0 + (column + 1) * UNIT_PITCH
            kit.via(top, x + head_x, base + plan["tracks"][0], "met1", "met2")
            kit.via(top, x + plan["node_x"], base + plan["tracks"][nets.index(DRAIN[group])], "met1", "met2")

    # rails of every row
    for row in range(rows):
        y = y0 + row * height + TAP_Y
        kit.box(top, "met1", left["vdd"], y - 0.2, right["vdd"], y + 0.2)
        for x in (left["vdd"], right["vdd"]):
            kit.via(top, x, y, "met1", "met3")
        spans["vdd"].append(y)

    # left lines here, right lines once the straps to the bus are placed
    for net in ARRAY_NETS:
        low, high = min(spans[net]), max(spans[net])
        # a group in one row only would leave a line under the met3 area rule
        if high - low < 1.0:
            low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
        kit.box(top, "met3", left[net] - LINE / 2, low - 0.2, left[net] + LINE / 2, high + 0.2)
    return right, spans, x0 + width + 1.0 + LINE_PITCH * len(ARRAY_NETS)



def stack_plan(nodes, devices, width=None):
    """kind, W, gate lengths, gate nets and joins of one stack, checked against the schematic."""
    sizes = [size(name) for name in devices]
    kinds = {kind for kind, *_ in sizes}
    widths = {width for _, width, _, _ in sizes} if width is None else {width}
    if len(kinds) != 1 or len(widths) != 1 or len(nodes) != len(devices) + 1:
        raise SystemExit(f"itd_bias: stack {devices} mixes kinds or widths, or miscounts its nodes")
    if abs(min(widths) / kit.GRID - round(min(widths) / kit.GRID)) > 1e-6:
        raise SystemExit(f"itd_bias: stack {devices} has fingers off the {kit.GRID} um grid")
    gates = []
    for index, name in enumerate(devices):
        drain, gate, source, _ = BIAS[name]["nets"]
        pair = {nodes[index], nodes[index + 1]} - {"-"}
        if not pair <= {drain, source}:
            raise SystemExit(f"itd_bias: {name} drawn between {nodes[index]} and {nodes[index + 1]}")
        gates.append(gate)
    join = [[index - 1, index] for index in range(1, len(gates)) if gates[index] == gates[index - 1]]
    joined = {index for _, index in join}
    heads = [None if index in joined else 0.0 for index in range(len(gates))]
    return kinds.pop(), widths.pop(), [length for _, _, length, _ in sizes], gates, join, heads


def check_fingers():
    """Every MOSFET of the schematic outside the array is drawn with W times m of gate width, in fingers of its L."""
    drawn = {}
    for _, stacks in BANDS:
        for _, devices, *width in stacks:
            for name in devices:
                drawn[name] = drawn.get(name, 0.0) + (width[0] if width else size(name)[1])
    for name, entry in BIAS.items():
        if "fet" not in entry["model"] or name in ("XREF", "XBASE"):
            continue
        _, width, _, count = size(name)
        if abs(drawn.get(name, 0.0) - width * count) > 1e-6:
            raise SystemExit(f"itd_bias: {name} has W x m = {width * count:g} but {drawn.get(name, 0.0):g} um drawn")


def stack_length(lengths, nodes):
    total = sum(lengths)
    for index, node in enumerate(nodes):
        if node == "-":
            total += kit.OPEN_NODE
        elif index in (0, len(nodes) - 1):
            total += kit.RULE["licon.diff_enc"] + kit.RULE["licon"] + kit.GAP
        else:
            total += 2 * kit.GAP + kit.RULE["licon"]
    return total


def draw_band(top, kind, stacks, x0, y0):
    """One row of stacks with its rail and its channel; returns its pins by net, tracks, rail and extent."""
    plans = [(nodes, stack_plan(nodes, devices, *width)) for nodes, devices, *width in stacks]
    widest = max(plan[1] for _, plan in plans)
    nets = []
    for nodes, (_, _, _, gates, _, _) in plans:
        for net in nodes + gates:
            if net not in ("-", "vdd", "vss") and net not in nets:
                nets.append(net)

    if kind == "n":
        rail_y = y0 + 0.25
        edge = y0 + RAIL_TO_DIFF + widest
        track_y = {net: edge + EDGE_TO_TRACK + PITCH * index for index, net in enumerate(nets)}
        top_y = edge + EDGE_TO_TRACK + PITCH * (len(nets) - 1) + 0.3
        heads = "above"
    else:
        track_y = {net: y0 + 0.35 + PITCH * index for index, net in enumerate(nets)}
        edge = y0 + 0.35 + PITCH * (len(nets) - 1) + EDGE_TO_TRACK
        rail_y = edge + widest + 0.5
        top_y = rail_y + 0.25
        heads = "below"

    pins = {}
    x = x0 + 0.5
    previous = None
    for nodes, (device_kind, width, lengths, gates, join, head_at) in plans:
        lvt = device_kind.endswith("lvt")
        if previous is not None:
            x += STACK_GAP if previous == lvt else THRESHOLD_GAP
        device = kit.mos(top, device_kind, width, lengths, x, edge, heads=heads,
                         contacts=[net != "-" for net in nodes], head_at=head_at, join=join)
        for net, point in zip(nodes + gates, device.nodes + device.gates):
            if point is None:
                continue
            if net in ("vdd", "vss"):
                kit.wire(top, "met1", [point, (point[0], rail_y)], STUB)
            else:
                kit.wire(top, "met1", [point, (point[0], track_y[net])], STUB)
                pins.setdefault(net, []).append(point[0])
        x = device.x1
        previous = lvt
    x1 = x0 + up_to_grid(x + 0.5 - x0)

    kit.tap(top, "ptap" if kind == "n" else "ntap", x0, x1, rail_y)
    if kind == "p":
        kit.box(top, "nwell", x0 - 0.4, y0, x1 + 0.4, rail_y + 0.45)
    return {"pins": pins, "tracks": track_y, "rail": rail_y, "kind": kind, "x1": x1, "top": top_y}


def draw_resistor(top, x0, y0):
    """The share resistor as vertical segments in series, linked by li at alternate ends; returns both terminals."""
    entry = BIAS["XRES_SHARE"]
    total = float(entry["params"]["l"])
    if not entry["model"].endswith("res_high_po_0p35"):
        raise SystemExit("itd_bias: the share resistor is no longer a res_high_po_0p35")
    half = 0.175
    body = math.floor(total / RES_SEGMENTS / kit.GRID + 1e-9) * kit.GRID
    bodies = [round(body, 3)] * (RES_SEGMENTS - 1)
    bodies.append(round(total - sum(bodies), 3))
    longest = max(bodies)
    ends = []
    for index, length in enumerate(bodies):
        x = x0 + index * RES_PITCH
        low, high = y0, y0 + 2 * RES_HEAD + length
        body_low, body_high = low + RES_HEAD, high - RES_HEAD
        rect(top, kit.LAYER["poly"], x - half, low, x + half, high)
        rect(top, (66, 13), x - half, body_low, x + half, body_high)
        rect(top, kit.LAYER["npc"], x - 0.27, low - 0.095, x + 0.27, high + 0.095)
        for bottom, top_edge in ((low + 0.08, body_low), (body_high, high - 0.08)):
            rect(top, kit.LAYER["licon"], x - 0.095, bottom, x + 0.095, top_edge)
        rect(top, kit.LAYER["li"], x - half, low, x + half, body_low + 0.08)
        rect(top, kit.LAYER["li"], x - half, body_high - 0.08, x + half, high)
        ends.append((x, low, high))
    span_x = (x0 - 0.175, x0 + (RES_SEGMENTS - 1) * RES_PITCH + 0.175)
    rect(top, kit.LAYER["psdm"], span_x[0] - 0.11, y0 - 0.11, span_x[1] + 0.11, y0 + 2 * RES_HEAD + longest + 0.11)
    rect(top, (86, 20), span_x[0] - 0.46, y0 - 0.2, span_x[1] + 0.46, y0 + 2 * RES_HEAD + longest + 0.2)

    # series links, top after even segments and bottom after odd ones, so both terminals sit at the foot
    for index in range(RES_SEGMENTS - 1):
        (xa, _, high_a), (xb, _, high_b) = ends[index], ends[index + 1]
        if index % 2 == 0:
            y_top = min(high_a, high_b)
            rect(top, kit.LAYER["li"], xa - half, y_top - RES_HEAD + 0.5, xb + half, y_top)
        else:
            rect(top, kit.LAYER["li"], xa - half, y0, xb + half, y0 + RES_HEAD - 0.5)
    if RES_SEGMENTS % 2:
        raise SystemExit("itd_bias: an odd segment count puts a resistor terminal at the top")

    # terminal heads as the kit's cell contacts them
    terminals = []
    for x, low, _ in (ends[0], ends[-1]):
        for index in range(6):
            centre = low + RES_HEAD - 0.1 - 0.36 * index
            rect(top, kit.LAYER["mcon"], x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
        rect(top, kit.LAYER["met1"], x - 0.125, low + 0.03, x + 0.125, low + RES_HEAD + 0.055)
        terminals.append(x)
    return terminals, bodies



def draw():
    check_fingers()
    grid = centroid_map()
    slots = max(len(row_nets(line, 0)) for line in grid)
    unit, plan = draw_unit(slots)
    dummy = draw_dummy(unit, plan)
    top = gdstk.Cell("itd_bias")
    array_lines, array_spans, array_right = draw_array(top, unit, dummy, plan, grid, 0.0, 0.0)

    # which nets need a bus line, from the band plans
    lanes = {"share_top": 1.0, "share": 1.9}
    places = {}
    for index, (_, stacks) in enumerate(BANDS):
        for nodes, devices, *_ in stacks:
            for net in nodes + [BIAS[name]["nets"][1] for name in devices]:
                places.setdefault(net, set()).add(index)
    for net in ARRAY_NETS:
        places.setdefault(net, set()).add("array")
    for net in lanes:
        places.setdefault(net, set()).add("resistor")
    bus = [net for net in ARRAY_NETS if net != "vdd"]
    bus += [net for net, where in places.items()
            if net not in bus and net not in ("-", "vdd", "vss") and (len(where) > 1 or net in PORTS)]
    bus += ["vss", "vdd"]
    bus_x = {net: array_right + 1.5 + LINE_PITCH * index for index, net in enumerate(bus)}
    spans = {net: [] for net in bus}

    # bands above the resistor's terminal lanes, right of the bus
    bands = []
    band_x = up_to_grid(array_right + 3.0 + LINE_PITCH * len(bus), 0.1)
    y = 3.0
    previous = None
    for kind, stacks in BANDS:
        if previous:
            y += BAND_GAP[(previous, kind)]
        band = draw_band(top, kind, stacks, band_x, y)
        bands.append(band)
        y = band["top"]
        previous = kind
    bands_top = y

    res_x = max(band["x1"] for band in bands) + 2.0
    terminals, resistor = draw_resistor(top, res_x, 0.6)

    # band tracks and rails
    for band in bands:
        for net, xs in band["pins"].items():
            y_track = band["tracks"][net]
            vias_on_track(top, xs, y_track)
            start = bus_x[net] if net in bus else min(xs)
            kit.wire(top, "met2", [(start, y_track), (max(xs), y_track)], TRACK)
            if net in bus:
                kit.via(top, bus_x[net], y_track, "met2", "met3")
                spans[net].append(y_track)
        rail = "vss" if band["kind"] == "n" else "vdd"
        kit.box(top, "met1", bus_x[rail] - 0.2, band["rail"] - 0.25, band["x1"], band["rail"] + 0.25)
        kit.via(top, bus_x[rail], band["rail"], "met1", "met3")
        spans[rail].append(band["rail"])

    # resistor terminals along the foot
    for net, x in zip(("share_top", "share"), terminals):
        kit.via(top, x, lanes[net], "met1", "met2")
        kit.wire(top, "met2", [(bus_x[net], lanes[net]), (x, lanes[net])], TRACK)
        kit.via(top, bus_x[net], lanes[net], "met2", "met3")
        spans[net].append(lanes[net])

    # array lines to their bus lines on met4, in the middle of the bands
    strap_y = (3.0 + bands_top) / 2 - LINE_PITCH * len(ARRAY_NETS) / 2
    for index, net in enumerate(ARRAY_NETS):
        y_strap = strap_y + LINE_PITCH * index
        via3(top, array_lines[net], y_strap)
        via3(top, bus_x[net], y_strap)
        rect(top, MET4, array_lines[net] - 0.2, y_strap - 0.2, bus_x[net] + 0.2, y_strap + 0.2)
        spans[net].append(y_strap)
    # A group that sits in few rows has a short line, so each right line runs on to its strap.
    for index, net in enumerate(ARRAY_NETS):
        x = array_lines[net]
        reach = array_spans[net] + [strap_y + LINE_PITCH * index]
        kit.box(top, "met3", x - LINE / 2, min(reach) - 0.2, x + LINE / 2, max(reach) + 0.2)

    # bus lines and labels
    for net in bus:
        low, high = min(spans[net]), max(spans[net])
        if high - low < 2.0:
            low, high = (low + high) / 2 - 1.0, (low + high) / 2 + 1.0
        x = bus_x[net]
        kit.box(top, "met3", x - LINE / 2, low - 0.2, x + LINE / 2, high + 0.2)
        if net in PORTS + INNER:
            kit.label(top, "met3", net, x, (low + high) / 2)
    missing = [net for net in PORTS + INNER if net not in bus]
    if missing:
        raise SystemExit(f"itd_bias: no bus line to label for {missing}")

    kit.finish(top)
    return top, [unit, dummy], grid, resistor


def main():
    top, cells, grid, resistor = draw()
    (x0, y0), (x1, y1) = top.bounding_box()
    library = gdstk.Library("itd_bias", unit=1e-6, precision=1e-9)
    library.add(top, *cells)
    out = ROOT / "build" / "gds" / "itd_bias.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print("trim array, top row first (R reference, B always on, 0 to 4 trim bits):")
    for line in grid:
        print("  " + " ".join(line))
    print(f"{out.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um, share resistor {sum(resistor):g} um long "
          f"in {len(resistor)} segments of {resistor[0]:g} um")


if __name__ == "__main__":
    main()
