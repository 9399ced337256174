"""Trim search and drift: the ring's code for 8.00 MHz at 1.8 V and 27 C, and its frequency elsewhere.

Codes 0 and 31 give the linear law, and only the predicted code and its neighbour on the other
side of the target are simulated, each for 2 us from en (the bias settles in 1.3 us) and 16 periods.
"""

import argparse
import os
import pathlib
import subprocess
import sys

from measure import MeasureError, frequency, print_figures, read_wrdata

TARGET_HZ = 8.0e6
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
SETTLE = 2.0e-6
PERIODS = 16
STOP = 5.0e-6
CODES = range(32)


def predict_code(freq_0, freq_31, target=TARGET_HZ):
    """Code whose frequency the linear law puts nearest the target, and its neighbour."""
    if not freq_31 > freq_0 > 0:
        raise MeasureError(f"trim law not rising: {freq_0:g} Hz at code 0, {freq_31:g} Hz at code 31")
    slope = (freq_31 - freq_0) / 31
    exact = (target - freq_0) / slope
    code = min(max(int(round(exact)), 0), 31)
    neighbour = code + 1 if exact > code else code - 1
    if neighbour < 0 or neighbour > 31:
        neighbour = code - 1 if code == 31 else code + 1
    return code, neighbour


def best_code(measured, target=TARGET_HZ):
    """The code, of those simulated, nearest the target; ties go to the lower code."""
    if not measured:
        raise MeasureError("no code simulated")
    return min(sorted(measured), key=lambda code: abs(measured[code] - target))


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def circuit(netlist, kit_cells):
    return f"""
.include {netlist}
.include {kit_cells}
.param code=12 supply={TRIM_VDD}
vdd vdd 0 {{supply}}
ven en 0 pwl(0 0 100n 0 101n {{supply}})
iref vdd iref pwl(0 0 100n 0 101n 1u)
vtrim0 t0 0 {{supply*(code%2)}}
vtrim1 t1 0 {{supply*(floor(code/2)%2)}}
vtrim2 t2 0 {{supply*(floor(code/4)%2)}}
vtrim3 t3 0 {{supply*(floor(code/8)%2)}}
vtrim4 t4 0 {{supply*(floor(code/16)%2)}}
xbias iref en t0 t1 t2 t3 t4 ib_a ib_b vbn vbp vdd 0 itd_bias
xdiode_a ib_a ib_a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_b ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring en en vbn vbp tap vdd 0 itd_ring
xbuf tap en vbn vbp clk vdd 0 itd_buf
xload clk 0 vdd 0 0 vdd vdd q_load sky130_fd_sc_hd__dfrtp_1
"""


def session(folder, name, runs, header, netlist, kit_cells):
    """One ngspice session: each run is (label, code, supply, temp)."""
    lines = [f"trim search {name}", f".include {header}", circuit(netlist, kit_cells), ".control",
             "set num_threads=1", "save v(clk)"]
    for label, code, supply, temp in runs:
        # reset reloads the header's .temp, so the temperature is set after it
        lines += [f"alterparam code={code}", f"alterparam supply={supply}", "reset", f"option temp={temp}",
                  f"tran 1n {STOP} 0 50n", f"wrdata {label}.txt v(clk)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text()
    if result.returncode != 0 or "Error" in text or "error:" in text:
        raise MeasureError(f"ngspice failed in {deck}, see {log}")
    measured = {}
    for label, code, supply, temp in runs:
        time, clock = read_wrdata(folder / f"{label}.txt", ["clk"])["clk"]
        measured[label] = frequency(time, clock, supply / 2, SETTLE, PERIODS)
    return measured


def search(folder, header, netlist, kit_cells, point=None):
    """Best code at 1.8 V and 27 C, its frequency there and, if asked, at point (supply, temp)."""
    ends = session(folder, "ends", [("code_0", 0, TRIM_VDD, TRIM_TEMP), ("code_31", 31, TRIM_VDD, TRIM_TEMP)],
                   header, netlist, kit_cells)
    code, neighbour = predict_code(ends["code_0"], ends["code_31"])
    runs = [(f"code_{c}", c, TRIM_VDD, TRIM_TEMP) for c in (code, neighbour)]
    if point:
        runs += [(f"point_{c}", c, point[0], point[1]) for c in (code, neighbour)]
    found = session(folder, "search", runs, header, netlist, kit_cells)
    trimmed = {c: found[f"code_{c}"] for c in (code, neighbour)}
    best = best_code(trimmed)
    result = {"code": best, "freq_mhz": trimmed[best] / 1e6}
    if point:
        moved = found[f"point_{best}"]
        result["point_mhz"] = moved / 1e6
        result["drift_pct"] = 100 * abs(moved - trimmed[best]) / trimmed[best]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["trim", "drift"])
    args = parser.parse_args()
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        kit_cells = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        point = None
        if args.mode == "drift":
            point = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        print_figures(search(folder, header, netlist, kit_cells, point))
    except (KeyError, ValueError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"trim_search: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
