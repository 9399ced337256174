"""First-cut sizes from the gm/ID tables, and the code-12 frequency window of every process corner."""

import argparse
import csv
import pathlib
import sys

TARGET_HZ = 8.0e6
STAGES = 7
RING_CURRENT = 1.5e-6
TAIL_CURRENT = 1.0e-6
OFFSET_SIGMA = 1.0e-3
AVT = {"nfet_01v8_lvt": 5.5e-3, "pfet_01v8": 5.9e-3}   # V um, the kit's threshold mismatch
# Codes 0 to 31 reach 0.80 to 1.32 of the code-12 current, so a code-12 frequency between
# 6.08 and 10.0 MHz trims to within 1.05 percent. One trim step (2.1 percent) is kept spare.
WINDOW_HZ = (6.08e6, 10.0e6)
SPARE_STEP = 0.021


def load(path):
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def vgs_for(rows, length, current_per_um):
    """Gate voltage that carries the current density at this length, by interpolation."""
    points = sorted((row["id_per_um"], row["vgs"]) for row in rows if row["l_um"] == length)
    for (i0, v0), (i1, v1) in zip(points, points[1:]):
        if i0 <= current_per_um <= i1:
            return v0 + (v1 - v0) * (current_per_um - i0) / (i1 - i0)
    raise ValueError(f"{current_per_um:g} A/um outside the table at L={length}")


def gm_id_at(rows, length, current_per_um):
    points = sorted((row["id_per_um"], row["gm_id"]) for row in rows if row["l_um"] == length)
    for (i0, g0), (i1, g1) in zip(points, points[1:]):
        if i0 <= current_per_um <= i1:
            return g0 + (g1 - g0) * (current_per_um - i0) / (i1 - i0)
    raise ValueError(f"{current_per_um:g} A/um outside the table at L={length}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args()
    tables = pathlib.Path(args.tables)

    print("comparator input pair (nfet_01v8_lvt)")
    area = 2 * (AVT["nfet_01v8_lvt"] / OFFSET_SIGMA) ** 2
    lvt = load(tables / "gmid_nfet_01v8_lvt_typical.csv")
    for length in (2.0, 4.0):
        width = area / length
        density = TAIL_CURRENT / 2 / width
        print(f"  L={length} W={width:.1f} ({area:.0f} um2 for {OFFSET_SIGMA * 1e3:.1f} mV): "
              f"gm/ID {gm_id_at(lvt, length, density):.1f} /V at {TAIL_CURRENT / 2 * 1e6:.1f} uA")

    print("ring starving devices at the code-12 current")
    swing = {}
    for corner in ("typical", "slow_cold", "fast_hot"):
        nfet = load(tables / f"gmid_nfet_01v8_{corner}.csv")
        pfet = load(tables / f"gmid_pfet_01v8_{corner}.csv")
        vgs_n = vgs_for(nfet, 2.0, RING_CURRENT / 1.0)
        vgs_p = vgs_for(pfet, 2.0, RING_CURRENT / 2.0)
        swing[corner] = (vgs_n, vgs_p)
        print(f"  {corner}: nfet W=1 L=2 Vgs {vgs_n:.3f} V, pfet W=2 L=2 Vsg {vgs_p:.3f} V")
    vgs_n, vgs_p = swing["typical"]
    # A period charges every node up by vdd - Vsg and down by vdd - Vgs at the starving current.
    node = RING_CURRENT / (STAGES * TARGET_HZ * (2 * 1.8 - vgs_n - vgs_p))
    print(f"  8 MHz needs about {node * 1e15:.1f} fF a node at 1.8 V")

    print("code-12 frequency at 1.8 V and 27 C against the trim window")
    low, high = WINDOW_HZ[0] * (1 + SPARE_STEP), WINDOW_HZ[1] / (1 + SPARE_STEP)
    misses = 0
    for corner in ("typical", "slow_cold", "fast_hot"):
        rows = load(tables / f"stage_{corner}.csv")
        nominal = [row for row in rows if abs(row["i_ring_a"] - RING_CURRENT) < 1e-9]
        if len(nominal) != 1:
            raise SystemExit(f"stage_{corner}.csv has no point at {RING_CURRENT:g} A")
        freq = nominal[0]["freq_hz"]
        inside = low <= freq <= high
        misses += not inside
        print(f"  {corner}: {freq / 1e6:.2f} MHz, window {low / 1e6:.2f} to {high / 1e6:.2f} MHz: "
              f"{'inside' if inside else 'MISSED'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
