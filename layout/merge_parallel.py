"""Merges parallel devices of an extracted netlist, for simulation of the whole front end.

    python3 layout/merge_parallel.py IN.spice OUT.spice

Magic writes every finger and every unit of a drawn block as its own device, and every dummy
too. The drawn bias has 363 of them, and evaluating them nearly doubled the CPU time of each
system testbench, although they are in parallel groups. This writes the same circuit with:

* each group of devices on the same model, W and L, gate, bulk and pair of source and drain
  nets (in either order) as one device with m and mult set to the group's size. m multiplies
  the current and every charge; mult is the kit's own parameter that divides the mismatch
  sigma by sqrt(W L mult), so one sample of the merged device has the spread of the group's
  sum. The diffusion areas and perimeters are summed per net and shared out over m, so each net
  keeps its junction capacitance;
* a device whose four terminals are one net dropped, as LVS drops a shorted dummy: it carries
  no current and charges nothing;
* every other line, the resistor's pieces and the wiring capacitors included, as it was.

Before writing, it checks that the merged devices add up to the extracted ones: the same count
of each model, W, L, gate and bulk, and the same diffusion area and perimeter on every net.

The output is a generated file: it says so, and names this script and its input.
"""

import pathlib
import re
import sys

AREA = {"drain": ("ad", "pd"), "source": ("as", "ps")}


class NetlistError(Exception):
    pass


def parse_device(line):
    """A four-terminal X line: name, drain, gate, source, bulk, model and parameters."""
    fields = line.split()
    nets = [field for field in fields[1:] if "=" not in field]
    if len(nets) != 5:
        raise NetlistError(f"not a four-terminal device: {line}")
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            try:
                params[key.lower()] = float(value)
            except ValueError as error:
                raise NetlistError(f"not a number in {line}") from error
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in {line}")
    drain, gate, source, bulk, model = nets
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "params": params}


def shorted(device):
    """A dummy: all four terminals on one net."""
    return len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1


def diffusion(devices):
    """Diffusion area and perimeter on each net, over every device and its multiplier."""
    found = {}
    for device in devices:
        m = device["params"].get("m", 1)
        for side, (area, perimeter) in AREA.items():
            total = found.setdefault(device[side], [0.0, 0.0])
            total[0] += m * device["params"].get(area, 0.0)
            total[1] += m * device["params"].get(perimeter, 0.0)
    return found


def merge(devices):
    """Merged devices, in the order of each group's first member, and the number of dummies dropped."""
    groups = {}
    kept = [device for device in devices if not shorted(device)]
    for device in kept:
        key = (device["model"], device["params"]["w"], device["params"]["l"], device["params"].get("nf", 1),
               device["gate"], device["bulk"], frozenset((device["drain"], device["source"])))
        groups.setdefault(key, []).append(device)
    merged = []
    for members in groups.values():
        first = members[0]
        count = sum(member["params"].get("m", 1) for member in members)
        nets = diffusion(members)
        params = {key: value for key, value in first["params"].items() if key not in ("ad", "as", "pd", "ps", "m", "mult")}
        if first["drain"] == first["source"]:
            # both sides on one net: half of its diffusion to each
            area, perimeter = nets[first["drain"]]
            params.update(ad=area / 2 / count, pd=perimeter / 2 / count, **{"as": area / 2 / count}, ps=perimeter / 2 / count)
        else:
            params.update(ad=nets[first["drain"]][0] / count, pd=nets[first["drain"]][1] / count,
                          **{"as": nets[first["source"]][0] / count}, ps=nets[first["source"]][1] / count)
        if count != 1:
            params.update(m=count, mult=count)
        merged.append({**first, "params": params})
    return merged, len(devices) - len(kept)


def totals(devices):
    """Device count and diffusion area and perimeter on each net, for every kind of device.

    A kind is the model, W, L, gate and bulk; shorted dummies are left out. Two netlists with
    the same totals hold the same devices in parallel on the same nets.
    """
    kinds = {}
    for device in devices:
        if not shorted(device):
            params = device["params"]
            kinds.setdefault((device["model"], params["w"], params["l"], device["gate"], device["bulk"]), []).append(device)
    return {kind: {"count": float(sum(d["params"].get("m", 1) for d in members)), "nets": diffusion(members)}
            for kind, members in kinds.items()}


def same_totals(first, second, tolerance=1e-5):
    """Totals alike within tolerance, relative: the netlist carries six significant digits."""
    if first.keys() != second.keys():
        return False
    for kind, entry in first.items():
        other = second[kind]
        if abs(entry["count"] - other["count"]) > tolerance or entry["nets"].keys() != other["nets"].keys():
            return False
        for net, (area, perimeter) in entry["nets"].items():
            if abs(area - other["nets"][net][0]) > tolerance * max(1.0, area) or \
                    abs(perimeter - other["nets"][net][1]) > tolerance * max(1.0, perimeter):
                return False
    return True


def device_line(device):
    params = " ".join(f"{key}={value:.6g}" for key, value in device["params"].items())
    return (f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
            f"{device['model']} {params}")


def rewrite(text, source_name):
    """The netlist with its devices merged; raises NetlistError on anything it cannot read."""
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    subckts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1 or ends[0] < subckts[0]:
        raise NetlistError("expected one flat subcircuit")
    body = lines[subckts[0] + 1:ends[0]]
    # transistors merge; resistor pieces and capacitors stay as they are
    transistor = [line[:1] in "Xx" and re.search(r"\s\S*_[np]fet_\S*\s", line) is not None for line in body]
    devices = [parse_device(line) for line, fet in zip(body, transistor) if fet]
    others = [line for line, fet in zip(body, transistor) if not fet]
    unknown = [line for line in others if line.strip() and line[:1] not in "CcXx*"]
    if unknown:
        raise NetlistError(f"unexpected line: {unknown[0]}")
    if not devices:
        raise NetlistError("no device in the subcircuit")
    merged, dropped = merge(devices)
    # the written netlist must hold the same devices as the extraction, dummies apart
    if not same_totals(totals(devices), totals([parse_device(device_line(device)) for device in merged])):
        raise NetlistError("merged devices do not add up to the extracted ones")
    header = [f"* Generated by layout/merge_parallel.py from {source_name}; do not edit.",
              f"* {len(devices)} devices as extracted: {dropped} shorted dummies dropped, the other "
              f"{len(devices) - dropped} merged into {len(merged)} parallel groups."]
    return "\n".join(header + lines[:subckts[0] + 1] + [device_line(device) for device in merged] + others
                     + lines[ends[0]:]) + "\n"


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = map(pathlib.Path, sys.argv[1:])
    try:
        output = rewrite(source.read_text(), source.name)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    target.write_text(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
