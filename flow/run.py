"""Route the counter with the stock OpenROAD flow, then print its slack and violations."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = pathlib.PurePath("results/sky130hd/itd_counter/base")
REPORTS = pathlib.PurePath("reports/sky130hd/itd_counter/base")
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# setup at the slow corner with the largest RC, hold at the fast one with the smallest
CORNERS = {
    "slow": ("ss_100C_1v60", "max"),
    "fast": ("ff_n40C_1v95", "min"),
}


class FlowError(Exception):
    pass


def worst_slack(text, kind):
    """Worst slack of kind max (setup) or min (hold) from OpenSTA's report_worst_slack."""
    found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} 'worst slack {kind}' lines in the timing report")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable worst slack {kind}: {found[0]}") from None
    if not math.isfinite(value):
        raise FlowError(f"worst slack {kind} is {found[0]}: no constrained path")
    return value


def unconstrained(text):
    """Problems that check_setup found, such as unclocked registers or unconstrained endpoints."""
    return re.findall(r"^Warning: (There (?:is|are) \d+ .*)$", text, re.MULTILINE)


def drc_count(text):
    """Violations in the detailed router's DRC report; an empty report means none."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def antenna_count(text):
    """Nets and pins that break the antenna rules, from check_antennas."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("check_antennas printed no single net and pin violation count")
    return int(nets[0]) + int(pins[0])


def run_flow(work, cores):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores))
    config = os.path.relpath(FLOW / "config.mk", work)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={config}"],
                                cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                timeout=3600)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {work / 'flow.log'}")


def run_timing(work, corner):
    library, rules = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    environment = dict(os.environ,
                       ITD_ODB=str(DESIGN / "6_final.odb"),
                       ITD_LIB=f"{pdk}/{LIBRARY.format(library)}",
                       ITD_RC_RULES=f"{pdk}/{RULES.format(rules)}",
                       ITD_SDC=os.path.relpath(FLOW / "itd_counter.sdc", work))
    script = os.path.relpath(FLOW / "sta.tcl", work)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script], cwd=work,
                            env=environment, capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    (work / f"sta_{corner}.log").write_text(text)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner exited with {result.returncode}")
    return text


def figures(slow_text, fast_text, drc_text):
    problems = unconstrained(slow_text) + unconstrained(fast_text)
    if problems:
        raise FlowError("check_setup: " + "; ".join(problems))
    return {
        "setup_slack_ns": worst_slack(slow_text, "max"),
        "hold_slack_ns": worst_slack(fast_text, "min"),
        "violations": drc_count(drc_text) + antenna_count(slow_text),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path, default=None,
                        help="work folder (default: build/flow, or flow/ in the signoff run folder)")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    steps = parser.add_mutually_exclusive_group()
    steps.add_argument("--timing-only", action="store_true",
                       help="time the routed design already in the work folder")
    steps.add_argument("--route-only", action="store_true", help="route, without the timing")
    args = parser.parse_args(argv)
    work = args.work
    if work is None:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        work = pathlib.Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build/flow"
    try:
        work.mkdir(parents=True, exist_ok=True)
        if not args.timing_only:
            run_flow(work, args.cores)
        if args.route_only:
            return 0
        slow = run_timing(work, "slow")
        fast = run_timing(work, "fast")
        drc_report = work / REPORTS / "5_route_drc.rpt"
        if not drc_report.exists():
            raise FlowError(f"no routing DRC report {drc_report}")
        values = figures(slow, fast, drc_report.read_text())
    except (FlowError, subprocess.SubprocessError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
