"""Draws cells/itd_idle.spice into build/gds/itd_idle.gds (top cell itd_idle)."""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import sky130 as kit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Stacks left to right: name, kind, W, gate lengths, node nets, gate nets, the P stack above.
# "-" is an uncontacted node; a gate net of None is tied by poly to the gate before it.
PMOS = [
    ("pa", "pfet_01v8", 0.42, [8.0, 0.15, 0.15, 1.0], ["vdd", "-", "timer", "vdd", "timer_b"],
     ["vbp", "gate", "en", "timer"], None),                                                   # XPS, XPG, XOFF, XIP
    ("pb", "pfet_01v8", 0.84, [0.15, 0.15], ["busy_b", "vdd", "busy"], ["timer_b", "busy_b"], None),  # XBP, XOP
]
# The W=10 L=5 capacitor is two joined fingers of W=5, which LVS merges back into one device.
NMOS = [
    ("nd", "nfet_01v8", 5.0, [5.0, 5.0], ["vss", "vss", "vss"], ["timer", None], None),      # XCT
    ("na", "nfet_01v8", 0.42, [0.15, 0.15], ["timer", "-", "vss"], ["gate", "en"], None),     # XNG, XNE
    ("nb", "nfet_01v8", 0.42, [1.0], ["timer_b", "vss"], ["timer"], None),                    # XIN
    ("nc", "nfet_01v8", 0.42, [0.15, 0.15], ["busy_b", "vss", "busy"], ["timer_b", "busy_b"], None),  # XBN, XON
]

# Channel tracks on met2 from the bottom; nets on one level must not overlap in x.
LEVELS = [["timer"], ["gate"], ["en"], ["timer_b", "vbp"], ["busy_b"], ["busy"]]
PORTS = ["gate", "en", "vbp", "busy", "vdd", "vss"]
INNER = ["timer", "busy_b"]

# Vertical plan
VSS_Y = 0.25
N_EDGE = 0.71 + max(width for _, _, width, *_ in NMOS)
TRACK0 = N_EDGE + 0.85
PITCH = 0.46
STUB = 0.14
TRACK = 0.14
VIA_PAD = 0.32


def place(cell, stacks, heads, edge, starts):
    """Draws one row; returns its pins as (net, (x, y)) and its right end."""
    pins = []
    x = 0.0
    for name, kind, width, lengths, nodes, gates, above in stacks:
        x = max(x, starts.get(above, 0.0))
        starts[name] = x
        join = [[index - 1, index] for index, net in enumerate(gates) if net is None]
        heads_at = [None if net is None else 0.0 for net in gates]
        device = kit.mos(cell, kind, width, lengths, x, edge, heads=heads, contacts=[net != "-" for net in nodes],
                         head_at=heads_at, join=join)
        pins += [(net, point) for net, point in zip(nodes + gates, device.nodes + device.gates) if point]
        x = device.x1 + kit.RULE["diff.space"]
    return pins, x - kit.RULE["diff.space"]


def draw():
    cell = gdstk.Cell("itd_idle")
    track_y = {net: TRACK0 + PITCH * index for index, nets in enumerate(LEVELS) for net in nets}
    p_edge = TRACK0 + PITCH * (len(LEVELS) - 1) + 0.835
    vdd_y = p_edge + max(width for _, _, width, *_ in PMOS) + 0.27 + 0.15 + 0.05

    starts = {}
    pmos, p_right = place(cell, PMOS, "below", p_edge, starts)
    nmos, n_right = place(cell, NMOS, "above", N_EDGE, starts)
    right = max(p_right, n_right)

    # rails with their taps
    kit.tap(cell, "ptap", 0.0, right, VSS_Y)
    kit.tap(cell, "ntap", 0.0, right, vdd_y)
    kit.box(cell, "met1", -0.1, VSS_Y - 0.25, right + 0.1, VSS_Y + 0.25)
    kit.box(cell, "met1", -0.1, vdd_y - 0.25, right + 0.1, vdd_y + 0.25)
    kit.box(cell, "nwell", -0.3, p_edge - 0.6, right + 0.3, vdd_y + 0.35)

    # stubs to the rails or to the channel
    vias, stubs = {}, []
    for net, (x, y) in pmos + nmos:
        if net in ("vdd", "vss"):
            kit.wire(cell, "met1", [(x, y), (x, vdd_y if net == "vdd" else VSS_Y)], STUB)
            continue
        kit.wire(cell, "met1", [(x, y), (x, track_y[net])], STUB)
        vias.setdefault(net, []).append(x)
        stubs.append((net, x, min(y, track_y[net]) - VIA_PAD / 2, max(y, track_y[net]) + VIA_PAD / 2))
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
        raise SystemExit("itd_idle: " + "; ".join(faults))


def main():
    cell, width, height = draw()
    library = gdstk.Library("itd_idle", unit=1e-6, precision=1e-9)
    library.add(cell)
    out = ROOT / "build" / "gds" / "itd_idle.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"{out.relative_to(ROOT)}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
