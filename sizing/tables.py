"""Sweep the kit's devices and the ring into gm/ID and stage-delay tables (generated files)."""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent


class KitError(Exception):
    pass


def kit_lib():
    """The kit's combined model library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = pathlib.Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"PDK_ROOT={root} has no {path.relative_to(root)}")
    return path

CORNERS = {"typical": ("tt", 1.8, 27), "slow_cold": ("ss", 1.62, -20), "fast_hot": ("ff", 1.98, 85)}
DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
}
LENGTHS = [0.15, 0.5, 1.0, 2.0, 4.0]
WIDTH = 1.0
RING_CURRENTS = [1.2e-6, 1.5e-6, 1.975e-6]


def run_ngspice(deck, folder):
    path = pathlib.Path(folder) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("reltol", ""):
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def device_deck(device, kind, corner):
    process, vdd, temp = CORNERS[corner]
    lines = [f"gm/ID sweep of {device} at {corner}", f".lib {kit_lib()} {process}", f".temp {temp}"]
    # Source at the rail of its type, drain at mid supply, gate swept.
    for index, length in enumerate(LENGTHS):
        area = WIDTH * 0.29
        perimeter = 2 * (WIDTH + 0.29)
        if kind == "n":
            lines.append(f"xm{index} d{index} g 0 0 sky130_fd_pr__{device} L={length} W={WIDTH} nf=1 "
                         f"ad={area} as={area} pd={perimeter} ps={perimeter}")
        else:
            lines.append(f"xm{index} d{index} gp vdd vdd sky130_fd_pr__{device} L={length} W={WIDTH} nf=1 "
                         f"ad={area} as={area} pd={perimeter} ps={perimeter}")
        lines.append(f"vd{index} d{index} 0 {vdd / 2 if kind == 'n' else vdd / 2}")
    lines += [f"vdd vdd 0 {vdd}", "vg g 0 0", f"egp gp 0 vol='{vdd}-v(g)'", ".control", "set num_threads=1"]
    saves = []
    for index in range(len(LENGTHS)):
        model = f"@m.xm{index}.msky130_fd_pr__{device}"
        saves += [f"{model}[id]", f"{model}[gm]", f"{model}[gds]", f"{model}[cgg]"]
    lines.append("save " + " ".join(saves))
    lines.append(f"dc vg 0 {vdd} 0.01")
    lines.append("wrdata table.txt " + " ".join(saves))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_table(device, corner, out):
    kind = DEVICES[device]
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice(device_deck(device, kind, corner), folder)
        rows = [line.split() for line in open(pathlib.Path(folder) / "table.txt") if line.strip()]
    path = out / f"gmid_{device}_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "cgg_per_um"])
        for row in rows:
            values = [float(x) for x in row]
            vgs = values[0]
            for index, length in enumerate(LENGTHS):
                current, gm, gds, cgg = (abs(values[1 + 2 * (4 * index + k)]) for k in range(4))
                if current < 1e-12:
                    continue
                writer.writerow([length, f"{vgs:.3f}", f"{current / WIDTH:.6e}", f"{gm / current:.4f}",
                                 f"{gm / gds if gds > 0 else 0:.2f}", f"{cgg / WIDTH:.4e}"])
    return path


def ring_deck(corner):
    # The trim window is judged at 1.8 V and 27 C for every process corner.
    process, vdd, temp = CORNERS[corner][0], 1.8, 27
    lines = [f"ring stage delay against current, {process} at 1.8 V and 27 C", f".lib {kit_lib()} {process}", f".temp {temp}",
             f".include {ROOT}/cells/itd_ring.spice", f".include {ROOT}/cells/itd_buf.spice",
             f".param iring={RING_CURRENTS[0]}", f"vdd vdd 0 {vdd}",
             "ven en 0 pwl(0 0 100n 0 101n {vdd})".replace("{vdd}", str(vdd)),
             "iring_n vdd vbn {iring}", "iring_p vbp 0 {iring}",
             "xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xring en en vbn vbp tap vdd 0 itd_ring", "xbuf tap en vbn vbp clk vdd 0 itd_buf",
             ".control", "set num_threads=1"]
    for current in RING_CURRENTS:
        lines += [f"alterparam iring={current}", "reset", "tran 1n 4u",
                  "meas tran period trig v(clk) val=" + str(vdd / 2) + " rise=8 targ v(clk) val="
                  + str(vdd / 2) + " rise=24",
                  f"echo \"ring {current} $&period\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_table(corner, out):
    with tempfile.TemporaryDirectory() as folder:
        log = run_ngspice(ring_deck(corner), folder)
    path = out / f"stage_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["i_ring_a", "freq_hz", "stage_delay_s"])
        found = 0
        for line in log.splitlines():
            if line.startswith("ring "):
                _, current, period16 = line.split()
                freq = 16 / float(period16)
                writer.writerow([current, f"{freq:.6e}", f"{1 / (14 * freq):.6e}"])
                found += 1
    if found != len(RING_CURRENTS):
        raise RuntimeError(f"ring sweep at {corner} gave {found} of {len(RING_CURRENTS)} points")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    try:
        kit_lib()
    except KitError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device_table, device, corner) for device in DEVICES for corner in CORNERS]
    jobs += [(ring_table, corner) for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(job[0], *job[1:], out) for job in jobs]
        for future in futures:
            print("wrote", future.result())


if __name__ == "__main__":
    sys.exit(main())
