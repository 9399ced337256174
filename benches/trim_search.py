"""Trim search and drift: the ring's code for 8.00 MHz at 1.8 V and 27 C, and its frequency elsewhere.

The search starts at code 12, the design centre, and simulates one code at a time until a code
lies within ACCEPT of 8.00 MHz or two adjacent codes bracket it. Its first guess takes the
frequency as proportional to the ring current, which is 48 units plus one unit a code; once two
codes are known it interpolates between the nearest two. Drift then runs the best code once at
the corner's supply and temperature.

In each run the gate stays shut for the first 1.3 us, through most of the bias's settling (1.25
to 1.48 us after en, which rises at 0.1 us), so the ring does not run through it; the frequency is
taken over 8 periods from 2 us, after it. Every run lasts long enough for those periods at
6.2 MHz, the lowest frequency that any row on these reads admits.
"""

import argparse
import math
import os
import pathlib
import subprocess
import sys

from measure import MeasureError, frequency, print_figures, read_wrdata

TARGET_HZ = 8.0e6
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
GATE_OPEN = 1.3e-6
SETTLE = 2.0e-6
# Eight periods read within 0.05 percent of sixteen (trim and drift runs of every corner), and
# they halve the ring's running time after SETTLE, which drift pays at each of its points.
PERIODS = 8
# The ring's own code-12 row admits 6.2 MHz and drift 0.8 x 7.84 = 6.27 MHz. The first rising edge
# after SETTLE can come a whole period late, and the last crossing needs a step after it.
LOWEST_HZ = 6.2e6
STOP = math.ceil((SETTLE + (PERIODS + 1) / LOWEST_HZ) / 10e-9 + 1) * 10e-9
START_CODE = 12
# A code this close to the target is the nearest one, because no step of the law is below 1.0
# percent: one unit is 1/79 of the current at code 30, and the frequency rose at least 0.8
# percent for each percent of current in the searches of every corner (CI run of 49c855a:
# codes 18 to 20 at slow_cold step 1.26 and 1.23 percent). It saves one or two runs a search.
ACCEPT = 0.005
BASE_UNITS = 48
MAX_RUNS = 8


def guess(measured, target=TARGET_HZ):
    """Fractional code expected to give the target, from the simulated codes.

    One code: frequency proportional to the ring current, BASE_UNITS + code units. Two or more:
    the straight line through the two codes nearest the target in frequency.
    """
    if not measured:
        raise MeasureError("no code simulated")
    nearest = sorted(measured, key=lambda code: (abs(measured[code] - target), code))
    if len(nearest) == 1:
        code = nearest[0]
        if measured[code] <= 0:
            raise MeasureError(f"no oscillation at code {code}")
        return target * (BASE_UNITS + code) / measured[code] - BASE_UNITS
    first, second = sorted(nearest[:2])
    slope = (measured[second] - measured[first]) / (second - first)
    if slope <= 0:
        raise MeasureError(f"trim law not rising: {measured[first]:g} Hz at code {first}, "
                           f"{measured[second]:g} Hz at code {second}")
    return first + (target - measured[first]) / slope


def next_codes(measured, target=TARGET_HZ):
    """The code to simulate next, as a list; none once a code lies within ACCEPT of the target,
    two adjacent codes bracket it, or an end code passes it.

    The guess is rounded into the open interval between the nearest codes below and above the
    target.
    """
    codes = sorted(measured)
    for lower, upper in zip(codes, codes[1:]):
        if measured[upper] <= measured[lower]:
            raise MeasureError(f"trim law not rising: {measured[lower]:g} Hz at code {lower}, "
                               f"{measured[upper]:g} Hz at code {upper}")
    if any(abs(measured[code] - target) <= ACCEPT * target for code in codes):
        return []
    below = [code for code in codes if measured[code] <= target]
    above = [code for code in codes if measured[code] >= target]
    low, high = (max(below) if below else -1), (min(above) if above else 32)
    if high - low <= 1 or (not below and high == 0) or (not above and low == 31):
        return []
    exact = guess(measured, target)
    return [int(round(min(max(exact, low + 1), high - 1)))]


def best_code(measured, target=TARGET_HZ):
    """The code, of those simulated, nearest the target; ties go to the lower code."""
    if not measured:
        raise MeasureError("no code simulated")
    return min(sorted(measured), key=lambda code: abs(measured[code] - target))


def settled_frequency(time, clock, supply):
    """Frequency over PERIODS periods from SETTLE, in a run that must have lasted until STOP."""
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"run ends at {time[-1]:g} s, before {STOP:g} s")
    return frequency(time, clock, supply / 2, SETTLE, PERIODS)


def circuit(netlist):
    return f"""
.include {netlist}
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
vgate gate 0 pwl(0 0 {GATE_OPEN:g} 0 {GATE_OPEN + 1e-9:g} {{supply}})
xring gate en vbn vbp tap vdd 0 itd_ring
xbuf tap en vbn vbp clk vdd 0 itd_buf
xload clk 0 0 vdd vdd clk_root sky130_fd_sc_hd__clkbuf_2
"""


def session(folder, name, runs, header, netlist):
    """One ngspice session: each run is (label, code, supply, temp)."""
    lines = [f"trim search {name}", f".include {header}", circuit(netlist), ".control",
             "set num_threads=1", "save v(clk)"]
    for label, code, supply, temp in runs:
        # reset reloads the header's .temp, so the temperature is set after it
        lines += [f"alterparam code={code}", f"alterparam supply={supply}", "reset", f"option temp={temp}",
                  f"tran 1n {STOP:.6g} 0 50n", f"wrdata {label}.txt v(clk)", "destroy all"]
    lines += ["rusage time", "quit", ".endc", ".end"]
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
        measured[label] = settled_frequency(time, clock, supply)
    return measured


def refine(folder, header, netlist, measured, codes, name, limit=MAX_RUNS):
    """measured with codes and those that next_codes asks for added, at 1.8 V and 27 C, one
    session a step; more than limit codes in all fail."""
    step = 0
    while codes:
        if len(measured) + len(codes) > limit:
            raise MeasureError(f"no bracket after {len(measured)} codes: {sorted(measured)}")
        runs = [(f"code_{c}", c, TRIM_VDD, TRIM_TEMP) for c in codes]
        found = session(folder, f"{name}_{step}", runs, header, netlist)
        measured.update({c: found[f"code_{c}"] for c in codes})
        codes = next_codes(measured)
        step += 1
    return measured


def search(folder, header, netlist, point=None):
    """Best code at 1.8 V and 27 C, its frequency there and, if asked, at point (supply, temp)."""
    measured = refine(folder, header, netlist, {}, [START_CODE], "search")
    best = best_code(measured)
    result = {"code": best, "freq_mhz": measured[best] / 1e6, "codes_simulated": len(measured)}
    if point:
        moved = session(folder, "point", [(f"point_{best}", best, point[0], point[1])], header,
                        netlist)[f"point_{best}"]
        result["point_mhz"] = moved / 1e6
        result["drift_pct"] = 100 * abs(moved - measured[best]) / measured[best]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["trim", "drift"])
    args = parser.parse_args()
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        point = None
        if args.mode == "drift":
            point = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        print_figures(search(folder, header, netlist, point))
    except (KeyError, ValueError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"trim_search: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
