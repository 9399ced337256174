"""Write the routed counter's Verilog netlist as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import pathlib
import re
import sys

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def kit_pins(text):
    """Pin order of every subcircuit in a SPICE library, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def node(name):
    """SPICE name for a Verilog net or instance: escapes dropped, count[3] as count_3.

    Other brackets and dollar signs become underscores, because ngspice can read a dollar sign
    as the start of a comment.
    """
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    name = re.sub(r"[\[\]$]", "_", name)
    if not re.fullmatch(r"[A-Za-z0-9_.]+", name):
        raise NetlistError(f"name {name!r} has characters SPICE may not read")
    return name


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def parse_verilog(text):
    """Module name, port bits in order, instances and assigned pairs of a flat netlist."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\);(.*?)\bendmodule", text, re.DOTALL)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, header, body = modules[0]
    statements = [s.strip() for s in body.split(";") if s.strip()]

    widths = {}
    for statement in statements:
        declared = re.match(r"(input|output|inout)\s+(?:wire\s+)?(\[(\d+):(\d+)\]\s+)?(.+)$",
                            statement, re.DOTALL)
        if declared:
            for port in declared.group(5).split(","):
                if declared.group(2):
                    widths[port.strip()] = (int(declared.group(3)), int(declared.group(4)))
                else:
                    widths[port.strip()] = None
    ports = []
    for port in (p.strip() for p in header.split(",")):
        if port not in widths:
            raise NetlistError(f"port {port} has no direction")
        if widths[port] is None:
            ports.append(port)
        else:
            high, low = widths[port]
            step = -1 if high >= low else 1
            ports += [f"{port}[{index}]" for index in range(high, low + step, step)]

    instances, assigns = [], []
    for statement in statements:
        if re.match(r"(input|output|inout|wire)\b", statement):
            continue
        assigned = re.match(r"assign\s+(\S+)\s*=\s*(\S+)$", statement)
        if assigned:
            assigns.append((assigned.group(1), assigned.group(2)))
            continue
        placed = re.match(r"(\S+)\s+(\S+)\s*\((.*)\)$", statement, re.DOTALL)
        if not placed:
            raise NetlistError(f"unread statement: {statement[:60]}")
        cell, instance, body = placed.groups()
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body):
            connections[pin] = net or None
        instances.append((cell, instance.lstrip("\\"), connections))
    return name, ports, instances, assigns


def expand(order):
    """Port bits of a list such as ["clk", "count[11:0]"], buses from the first index given."""
    bits = []
    for port in order:
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", port)
        if bus:
            high, low = int(bus.group(2)), int(bus.group(3))
            step = -1 if high >= low else 1
            bits += [f"{bus.group(1)}[{index}]" for index in range(high, low + step, step)]
        else:
            bits.append(port)
    return bits


def convert(verilog, kit, order=None):
    """SPICE text of the netlist, ports in the given order, with vdd and vss last.

    The flow writes its ports in alphabetical order, so the decks' order is given here.
    """
    name, ports, instances, assigns = parse_verilog(verilog)
    pins = kit_pins(kit)
    if order is not None:
        wanted = expand(order)
        if sorted(wanted) != sorted(ports):
            raise NetlistError(f"port order {' '.join(order)} does not name the netlist's ports "
                               f"{' '.join(ports)}")
        ports = wanted

    # nets joined by assign statements share the port's node
    alias = {}

    def find(net):
        while net in alias:
            net = alias[net]
        return net

    port_nodes = {node(port) for port in ports}
    for left, right in assigns:
        left, right = find(node(left)), find(node(right))
        if left == right:
            continue
        if left in port_nodes and right in port_nodes:
            raise NetlistError(f"ports {left} and {right} are assigned to each other")
        if right in port_nodes:
            left, right = right, left
        alias[right] = left

    constants = {"1'b0": "vss", "1'b1": "vdd", "1'h0": "vss", "1'h1": "vdd"}

    # Two Verilog names must never land on one node, as count[3] and count_3 would.
    seen = {}
    names = list(ports) + [net for pair in assigns for net in pair]
    names += [net for _, _, connections in instances for net in connections.values()]
    for net in names:
        if net is None or net in constants:
            continue
        plain = net.strip().lstrip("\\")
        if seen.setdefault(node(net), plain) != plain:
            raise NetlistError(f"nets {seen[node(net)]} and {plain} map to one node")

    placed = [node(instance) for _, instance, _ in instances]
    if len(set(placed)) != len(placed):
        raise NetlistError("two instances map to one SPICE name")

    lines = [f"* {name}: routed netlist in sky130_fd_sc_hd cells",
             f".subckt {name} " + " ".join(node(port) for port in ports) + " vdd vss"]
    for cell, instance, connections in instances:
        if cell not in pins:
            raise NetlistError(f"cell {cell} of {instance} is not in the kit's SPICE")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise NetlistError(f"{instance} connects pins {sorted(unknown)} that {cell} lacks")
        nodes = []
        for pin in pins[cell]:
            net = connections.get(pin)
            if pin in SUPPLIES and net is None:
                nodes.append(SUPPLIES[pin])
            elif net is None:
                nodes.append(f"open_{node(instance)}_{pin}")
            elif net in constants:
                nodes.append(constants[net])
            else:
                nodes.append(find(node(net)))
        lines.append(f"x{node(instance)} " + " ".join(nodes) + f" {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=pathlib.Path)
    parser.add_argument("spice", type=pathlib.Path)
    parser.add_argument("--kit", type=pathlib.Path, default=None,
                        help="the kit's cell SPICE (default: from PDK_ROOT)")
    parser.add_argument("--ports", nargs="+", default=None,
                        help="port order of the subcircuit, buses as count[11:0]")
    args = parser.parse_args(argv)
    try:
        kit = args.kit
        if kit is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set")
            kit = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_SPICE
        text = convert(args.verilog.read_text(), kit.read_text(), args.ports)
        args.spice.parent.mkdir(parents=True, exist_ok=True)
        args.spice.write_text(text)
    except (NetlistError, OSError) as error:
        print(f"to_spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
