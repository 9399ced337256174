"""Draws cells/itd_buf.spice into build/gds/itd_buf.gds (top cell itd_buf)."""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import sky130 as kit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Stacks left to right: name, kind, W, gate lengths, node nets, gate nets, the P stack above.
# "-" is an uncontacted node; a gate net of None is tied by poly to its neighbour (the one before, or
# for the first gate the one after).
PMOS = [
    ("pf", "pfet_01v8", 0.84, [0.15], ["b", "vdd"], ["a"], None),                             # XBP
    ("pg", "pfet_01v8", 0.84, [0.15, 0.15], ["out", "vdd", "out"], ["b", None], None),         # XCP, two fingers of 0.84
    ("pe", "pfet_01v8", 0.42, [0.5, 0.15], ["a", "vdd", "so"], ["so", "en"], None),          # XAP, XOFF
    ("pc", "pfet_01v8", 0.42, [0.15], ["sy", "vss"], ["so"], None),                           # XP3
    ("pb", "pfet_01v8", 0.42, [0.15, 0.15], ["so", "sy", "sp"], [None, "x"], None),           # XP2, XP1
    ("pa", "pfet_01v8", 0.84, [0.84], ["sp", "vdd"], ["vbp"], None),                          # XPS
    ("pi", "pfet_01v8", 0.42, [0.15], ["x", "vdd"], ["in"], None),                            # XIP
]
NMOS = [
    ("ng", "nfet_01v8", 0.84, [0.15], ["vss", "out"], ["b"], "pf"),                           # XCN
    ("ne", "nfet_01v8", 0.42, [0.5, 0.15], ["a", "vss", "b"], ["so", "a"], "pe"),             # XAN, XBN
    ("nc", "nfet_01v8", 0.42, [0.15], ["vdd", "sx"], ["so"], "pc"),                           # XN3
    ("na", "nfet_01v8", 0.42, [0.15, 0.15, 0.84], ["so", "sx", "-", "vss"], [None, "x", "vbn"], "pb"),  # XN2, XN1, XNS
    ("ni", "nfet_01v8", 0.42, [0.15], ["x", "vss"], ["in"], "pi"),                            # XIN
]

# The input inverter's N device is lifted out of its row to just under its P device, and the two
# share one gate contact. in is then that contact and two gates, with no wire across the channel.
# The value is the N device's contact-side edge below the P row's edge. The well stops at its
# enclosure of the P row, so it stays 0.34 clear of the lifted N diffusion.
LIFTED = {"ni": 0.7}

# Channel tracks on met2 from the bottom; nets on one level must not overlap in x.
# x takes the top level, next to the inverter. The Schmitt output (so) keeps to the middle and stops
# a column short of the x gates, since coupling between the two slows the Schmitt trigger.
LEVELS = [["b"], ["a", "vbn"], ["out", "sx"], ["so"], ["en", "sy", "vbp"], ["x"]]
LOCAL = ["sp", "in"]
PORTS = ["in", "en", "vbn", "vbp", "out", "vdd", "vss"]
INNER = ["so", "a", "b", "x"]

# Vertical plan
VSS_Y = 0.25
N_EDGE = 1.55
TRACK0 = 2.4
PITCH = 0.46
STUB = 0.14
TRACK = 0.14
VIA_PAD = 0.32


def place(cell, stacks, heads, edge, starts, edges=None):
    """Draws one row; returns its pins as (net, (x, y)) and its right end."""
    pins = []
    x = 0.0
    for name, kind, width, lengths, nodes, gates, above in stacks:
        x = max(x, starts.get(above, 0.0))
        starts[name] = x
        join = [[max(index - 1, 0), max(index, 1)] for index, net in enumerate(gates) if net is None]
        heads_at = [None if net is None else 0.0 for net in gates]
        device = kit.mos(cell, kind, width, lengths, x, (edges or {}).get(name, edge), heads=heads,
                         contacts=[net != "-" for net in nodes], head_at=heads_at, join=join)
        pins += [(net, point) for net, point in zip(nodes + gates, device.nodes + device.gates) if point]
        x = device.x1 + kit.RULE["diff.space"]
    return pins, x - kit.RULE["diff.space"]


def draw():
    cell = gdstk.Cell("itd_buf")
    track_y = {net: TRACK0 + PITCH * index for index, nets in enumerate(LEVELS) for net in nets}
    p_edge = TRACK0 + PITCH * (len(LEVELS) - 1) + 0.835
    vdd_y = p_edge + 0.84 + 0.27 + 0.15 + 0.05

    starts = {}
    pmos, p_right = place(cell, PMOS, "below", p_edge, starts)
    nmos, n_right = place(cell, NMOS, "above", N_EDGE, starts, {name: p_edge - lift for name, lift in LIFTED.items()})
    right = max(p_right, n_right)

    # rails with their taps
    kit.tap(cell, "ptap", 0.0, right, VSS_Y)
    kit.tap(cell, "ntap", 0.0, right, vdd_y)
    kit.box(cell, "met1", -0.1, VSS_Y - 0.25, right + 0.1, VSS_Y + 0.25)
    kit.box(cell, "met1", -0.1, vdd_y - 0.25, right + 0.1, vdd_y + 0.25)
    kit.box(cell, "nwell", -0.3, p_edge - kit.RULE["nwell.enc"], right + 0.3, vdd_y + 0.35)

    # stubs to the rails, to the channel, or on met3 across it to the other rail
    vias, stubs, local = {}, [], {}
    for row, pins in (("p", pmos), ("n", nmos)):
        for net, (x, y) in pins:
            if net in ("vdd", "vss"):
                rail = vdd_y if net == "vdd" else VSS_Y
                if (net == "vdd") == (row == "p"):
                    kit.wire(cell, "met1", [(x, y), (x, rail)], STUB)
                else:
                    kit.via(cell, x, y, "met1", "met3")
                    kit.via(cell, x, rail, "met1", "met3")
                    kit.wire(cell, "met3", [(x, y), (x, rail)], 0.33)
            elif net in LOCAL:
                local.setdefault(net, []).append((x, y))
            else:
                kit.wire(cell, "met1", [(x, y), (x, track_y[net])], STUB)
                vias.setdefault(net, []).append(x)
                stubs.append((net, x, min(y, track_y[net]) - VIA_PAD / 2, max(y, track_y[net]) + VIA_PAD / 2))
    for net, ((x0, y0), (x1, y1)) in local.items():
        middle = min(y0, y1) + 0.05
        kit.wire(cell, "met1", [(x0, y0), (x0, middle), (x1, middle), (x1, y1)], STUB)
        if x0 == x1:
            stubs.append((net, x0, min(y0, y1) - VIA_PAD / 2, max(y0, y1) + VIA_PAD / 2))
    _check(stubs, vias, track_y)

    # tracks; vias of one net closer than a pad share one, and near pads are bridged
    for net, xs in vias.items():
        y = track_y[net]
        kit.track_vias(cell, y, xs, VIA_PAD)
        kit.wire(cell, "met2", [(min(xs), y), (max(xs), y)], TRACK)

    # labels
    for net in PORTS + INNER:
        if net in vias:
            kit.label(cell, "met2", net, (min(vias[net]) + max(vias[net])) / 2, track_y[net])
    kit.label(cell, "met1", "in", *local["in"][0])
    kit.label(cell, "met1", "vdd", right / 2, vdd_y)
    kit.label(cell, "met1", "vss", right / 2, VSS_Y)

    kit.finish(cell)
    return cell, right, vdd_y + 0.25


def _check(stubs, vias, track_y):
    """Stops on two nets whose channel stubs or tracks would touch."""
    faults = []
    for index, (net, x, low, high) in enumerate(stubs):
        for other, x2, low2, high2 in stubs[index + 1:]:
            if net != other and abs(x - x2) < 0.399 and low < high2 + 0.139 and low2 < high + 0.139:
                faults.append(f"{net} at x={x:.3f} and {other} at x={x2:.3f}")
    for first in vias:
        for second in vias:
            if first < second and track_y[first] == track_y[second] \
                    and min(vias[first]) < max(vias[second]) + 0.46 and min(vias[second]) < max(vias[first]) + 0.46:
                faults.append(f"tracks {first} and {second} overlap")
    if faults:
        raise SystemExit("itd_buf: " + "; ".join(faults))


def main():
    cell, width, height = draw()
    library = gdstk.Library("itd_buf", unit=1e-6, precision=1e-9)
    library.add(cell)
    out = ROOT / "build" / "gds" / "itd_buf.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"{out.relative_to(ROOT)}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
