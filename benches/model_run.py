"""Model bench: block runs give the corner's parameters, then the model is held to the transistors.

Four short decks measure the blocks as they sit in the front end: the comparators on a slow
triangle and on the 5 kHz tone, the glue and the ring's holds in three short windows through the
whole front end, the free-running ring with its buffer, and the comparator's noise. The model,
compiled with those figures, counts the main function and 200 noisy events, and the transistor
main deck counts the main function with channel A leading. --at transistors=0 skips the
transistor run while working, and then no agreement is printed.
"""

import math
import os
import pathlib
import re
import resource
import signal
import subprocess
import sys
import time

import numpy as np

import main_run
from measure import MeasureError, crossings, first_crossing, frequency_within, print_figures, read_values, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SOURCES = [ROOT / "model" / "itd_frontend_model.sv", ROOT / "model" / "itd_frontend_model_tb.sv",
           ROOT / "rtl" / "itd_counter.sv"]

DECKS = {"comp": "model_comp.sp", "glue": "model_glue.sp", "ring": "model_ring.sp", "noise": "model_noise.sp"}
PARALLEL = 3
DECK_MINUTES = 20
MODEL_MINUTES = 10
POLL_S = 2.0

# main function
ITD = 20e-6
TONE = 5e3

# comparator deck
EN_RISE = 100.5e-9
RAMP_DOWN = (12e-6, 262e-6)
RAMP_UP = (262e-6, 512e-6)
TONE_START = 50e-6
COMP_TONE_EDGES = 2

# glue deck: six comparator edges open and close three windows, and halt cuts the last one, so
# the ring's gate opens four times and holds three times
WINDOWS = 3
GLUE_START = 1.8e-6
GLUE_DELAY_MAX = 30e-9
HALT_PULSES = 1
GATE_OPENINGS = 4
GLUE_SIGNALS = ["cmp_a", "cmp_b", "window_d", "gate", "halt", "busy", "idle", "clk"]
RING_NODES = ["n1", "n2", "n3", "n4", "n5", "n6", "tap"]

# ring deck
# 10 periods from 2 us fit before the run ends down to 5.8 MHz, below the 6.2 MHz that the
# ring's own row admits at code 12.
FREE_RUN = (2e-6, 3.9e-6)
FREE_RUN_PERIODS = 10

# noise deck: a bare 10 kOhm source must read its thermal noise within this fraction
BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 10e3
CHECK_TOLERANCE = 0.03

# noisy events
EVENTS = 200
EVENT_SEED = 20261
NOISE_SEED = 7
# |ITD| up to 90 us keeps both counted windows of a 5 kHz period between the strobes
ITD_RANGE = 90e-6


def run_all(jobs, parallel, minutes):
    """ngspice runs {folder: deck text}, at most parallel at once; any failure raises."""
    waiting = list(jobs.items())
    running = {}
    failed = []
    try:
        while waiting or running:
            while waiting and len(running) < parallel:
                folder, text = waiting.pop(0)
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "run.sp").write_text(text)
                log = open(folder / "run.log", "w")
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
                running[folder] = (process, log, time.monotonic())
            for folder, (process, log, started) in list(running.items()):
                code = process.poll()
                if code is None:
                    if time.monotonic() - started > 60 * minutes:
                        raise MeasureError(f"{folder} ran past {minutes} minutes")
                    continue
                log.close()
                del running[folder]
                if code != 0 or log_failed((folder / "run.log").read_text()):
                    failed.append(folder)
            if running:
                time.sleep(POLL_S)
    finally:
        for process, log, _ in running.values():
            process.kill()
            process.wait()
            log.close()
    if failed:
        raise MeasureError("ngspice failed in " + ", ".join(str(folder / "run.log") for folder in failed))


def log_failed(text):
    return bool(re.search(r"^\s*Error|fatal error|doAnalyses", text, re.IGNORECASE | re.MULTILINE))


def vdd_of(folder):
    values = read_values(folder / "run.log")
    if "vdd_v" not in values:
        raise MeasureError(f"{folder / 'run.log'} lacks vdd_v")
    return values["vdd_v"]


def one(found, what):
    if len(found) != 1:
        raise MeasureError(f"expected one {what}, found {len(found)}")
    return float(found[0])


def value_at(time, value, when):
    return float(np.interp(when, time, value))


# comparators

def comparator_figures(data, level):
    """Thresholds and start from channel A's triangle, delays from channel B's tone."""
    time, in_a = data["in_a"]
    vref = data["vref"][1]
    difference_a = in_a - vref
    cmp_a = data["cmp_a"][1]
    rises = crossings(time, cmp_a, level, "rise")
    falls = crossings(time, cmp_a, level, "fall")
    if not len(rises) or rises[0] > RAMP_DOWN[0]:
        raise MeasureError("comparator A did not rise before its ramps")
    fall = one(falls[(falls > RAMP_DOWN[0]) & (falls < RAMP_DOWN[1])], "fall of comparator A on its ramp down")
    rise = one(rises[(rises > RAMP_UP[0]) & (rises < RAMP_UP[1])], "rise of comparator A on its ramp up")
    rising = value_at(time, difference_a, rise) * 1e3
    falling = value_at(time, difference_a, fall) * 1e3
    if not rising > falling:
        raise MeasureError(f"rising threshold {rising:.3f} mV is not above the falling one {falling:.3f} mV")

    difference_b = data["in_b"][1] - vref
    cmp_b = data["cmp_b"][1]
    delays = {}
    for edge, threshold in (("rise", rising), ("fall", falling)):
        outputs = crossings(time, cmp_b, level, edge)
        outputs = outputs[outputs > TONE_START]
        inputs = crossings(time, difference_b * 1e3, threshold, edge)
        found = []
        for output in outputs:
            before = inputs[inputs < output]
            if not len(before):
                raise MeasureError(f"no threshold crossing of channel B before its {edge} at {output:g} s")
            found.append(output - before[-1])
        if len(found) < COMP_TONE_EDGES:
            raise MeasureError(f"only {len(found)} {edge} edges of comparator B on its tone")
        delays[edge] = float(np.mean(found))
    return {
        "vth_rise_mv": rising,
        "vth_fall_mv": falling,
        "offset_mv": (rising + falling) / 2,
        "hysteresis_mv": rising - falling,
        "comp_delay_rise_ns": delays["rise"] * 1e9,
        "comp_delay_fall_ns": delays["fall"] * 1e9,
        "comp_start_ns": float(rises[0] - EN_RISE) * 1e9,
    }


# glue

def edges_of(time, value, level, after):
    """All crossings of level after a time, as sorted (time, edge) pairs."""
    found = [(float(t), edge) for edge in ("rise", "fall") for t in crossings(time, value, level, edge) if t > after]
    return sorted(found)


def delays_between(causes, effects, same_edge, limit, what):
    """Delay from each cause to the first effect after it, of the same or of any edge."""
    delays = []
    for moment, edge in causes:
        following = [t for t, e in effects if t > moment and (not same_edge or e == edge)]
        if not following or following[0] - moment > limit:
            raise MeasureError(f"no {what} within {limit * 1e9:.0f} ns of the {edge} at {moment:g} s")
        delays.append(following[0] - moment)
    return delays


def latest_before(causes, effects, what):
    """Delay to each effect from the latest cause before it."""
    delays = []
    for effect in effects:
        before = [t for t in causes if t < effect]
        if not before:
            raise MeasureError(f"no {what} before {effect:g} s")
        delays.append(effect - before[-1])
    return delays


def glue_figures(data, level):
    time = data["cmp_a"][0]
    edges = {name: edges_of(time, data[name][1], level, GLUE_START) for name in GLUE_SIGNALS}
    lines = sorted(edges["cmp_a"] + edges["cmp_b"])
    if len(lines) != 2 * WINDOWS:
        raise MeasureError(f"expected {2 * WINDOWS} comparator edges, found {len(lines)}")
    window = delays_between(lines, edges["window_d"], False, GLUE_DELAY_MAX, "window_d edge")
    gate = delays_between(edges["window_d"], edges["gate"], True, GLUE_DELAY_MAX, "gate edge")

    halt = edges["halt"]
    if len(halt) != 2 * HALT_PULSES:
        raise MeasureError(f"expected {2 * HALT_PULSES} halt edges, found {len(halt)}")
    flipped = [(t, "fall" if e == "rise" else "rise") for t, e in halt]
    halted = delays_between(flipped, edges["gate"], True, GLUE_DELAY_MAX, "gate edge after halt")

    gate_rises = [t for t, e in edges["gate"] if e == "rise"]
    gate_falls = [t for t, e in edges["gate"] if e == "fall"]
    busy_rises = [t for t, e in edges["busy"] if e == "rise"]
    busy_falls = [t for t, e in edges["busy"] if e == "fall"]
    if len(busy_rises) != WINDOWS or len(busy_falls) != WINDOWS:
        raise MeasureError(f"expected {WINDOWS} rises and falls of busy, found {len(busy_rises)} and "
                           f"{len(busy_falls)}")
    opening = latest_before(gate_rises, busy_rises, "gate rise")
    holding = latest_before(gate_falls, busy_falls, "gate fall")
    idle = delays_between([(t, "fall") for t in busy_falls], [(t, e) for t, e in edges["idle"] if e == "rise"],
                          False, GLUE_DELAY_MAX, "idle rise")

    first_open = gate_rises[0]
    clocks = [t for t, e in edges["clk"] if e == "rise" and t > first_open]
    if not clocks:
        raise MeasureError("no clk edge after the first gate opening")
    return {
        "window_delay_ns": float(np.mean(window)) * 1e9,
        "gate_delay_ns": float(np.mean(gate)) * 1e9,
        "halt_delay_ns": float(np.mean(halted)) * 1e9,
        "timer_open_ns": float(np.mean(opening)) * 1e9,
        "timer_hold_ns": float(np.mean(holding)) * 1e9,
        "idle_delay_ns": float(np.mean(idle)) * 1e9,
        "first_clk_ns": (clocks[0] - first_open) * 1e9,
    }


# ring and buffer

def ring_figures(data, level):
    """Settled frequency and buffer delays of the free-running ring."""
    time, clk = data["clk"]
    settled = frequency_within(time, clk, level, *FREE_RUN, FREE_RUN_PERIODS)
    tap = data["tap"][1]
    buffer = {}
    # clk follows the inverted tap
    for name, tap_edge in (("rise", "fall"), ("fall", "rise")):
        outputs = crossings(time, clk, level, name)
        outputs = outputs[(outputs > FREE_RUN[0]) & (outputs < FREE_RUN[1])]
        inputs = crossings(time, tap, level, tap_edge)
        found = []
        for output in outputs:
            before = inputs[inputs < output]
            if not len(before):
                raise MeasureError(f"no tap crossing before the clk {name} at {output:g} s")
            found.append(output - before[-1])
        if len(found) < FREE_RUN_PERIODS:
            raise MeasureError(f"only {len(found)} clk {name} edges in the free run")
        delay = float(np.mean(found))
        if not 0 < delay < 0.5 / settled:
            raise MeasureError(f"buffer {name} delay {delay * 1e9:.2f} ns is not within half a period")
        buffer[name] = delay
    return {
        "freq_mhz": settled / 1e6,
        "buf_delay_rise_ns": buffer["rise"] * 1e9,
        "buf_delay_fall_ns": buffer["fall"] * 1e9,
    }


def hold_figures(data, level, settled):
    """Loss per hold and resumption of the ring across the glue deck's holds.

    The phase is counted in cycles from the first falling tap crossing e0 after the first
    opening o1. With n falling tap crossings after e0 up to the last close ck, the last at e_last,
    the ring has run

        C = n + (ck - e_last) f

    cycles against X = f (c1 - e0 + the widths of the later openings) without losses, at the
    settled frequency f. Each hold loses (X - C) / (holds f) of ring time. The tap is used rather
    than clk because a tap edge cut short by a close reaches clk late.
    """
    time, gate = data["gate"]
    opens = crossings(time, gate, level, "rise")
    closes = crossings(time, gate, level, "fall")
    opens, closes = opens[opens > GLUE_START], closes[closes > GLUE_START]
    if len(opens) != GATE_OPENINGS or len(closes) != GATE_OPENINGS or np.any(closes <= opens):
        raise MeasureError(f"expected {GATE_OPENINGS} openings of the gate, found {len(opens)} openings "
                           f"and {len(closes)} closes")
    tap_falls = crossings(time, data["tap"][1], level, "fall")
    first = tap_falls[(tap_falls > opens[0]) & (tap_falls < closes[0])]
    if not len(first):
        raise MeasureError("no tap crossing in the first opening")
    start = first[0]
    counted = tap_falls[(tap_falls > start) & (tap_falls <= closes[-1])]
    if not len(counted):
        raise MeasureError("no tap crossing after the first")
    continuous = len(counted) + (closes[-1] - counted[-1]) * settled
    expected = settled * (closes[0] - start + float(np.sum(closes[1:] - opens[1:])))
    holds = GATE_OPENINGS - 1
    loss = (expected - continuous) / (holds * settled)

    nodes = [data[name][1] for name in RING_NODES]
    resumes = [first_crossing(time, nodes, level, reopen) - reopen for reopen in opens[1:]]
    return {"loss_ns": loss * 1e9, "resume_ns": float(np.mean(resumes)) * 1e9}


def phase_start(first_clk_ns, freq_mhz, resume_ns, loss_ns, buf_delay_rise_ns):
    """Phase in cycles that the parked ring leaves, from the first clk edge of the glue deck.

    The model's ring starts max(resume, loss) after the gate opens and its clk rises a buffer
    delay after each whole cycle.
    """
    start = max(resume_ns, loss_ns)
    running = (first_clk_ns - start - buf_delay_rise_ns) * freq_mhz * 1e-3
    if not 0 < running <= 1.5:
        raise MeasureError(f"first clk edge {first_clk_ns:.2f} ns after the opening is not within a cycle")
    return (1 - running) % 1.0


# noise

def noise_figures(frequency, output, referred, low):
    """Input-referred RMS noise and noise bandwidth above low, from .noise spectra.

    The gain is output over input-referred density. The RMS is the integrated output noise over
    the gain at low, and the noise bandwidth is the integral of the squared gain over its value
    at low.
    """
    frequency = np.asarray(frequency, dtype=float)
    output = np.asarray(output, dtype=float)
    referred = np.asarray(referred, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise spectrum is not in rising frequency")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(referred))) or np.any(referred <= 0):
        raise MeasureError("noise spectrum holds a non-finite or non-positive density")
    if not frequency[0] <= low < frequency[-1]:
        raise MeasureError(f"noise spectrum does not reach down to {low:g} Hz")
    gain = output / referred
    above = frequency > low
    grid = np.concatenate(([low], frequency[above]))
    gain_low = float(np.interp(low, frequency, gain))
    gains = np.interp(grid, frequency, gain)
    outputs = np.interp(grid, frequency, output)
    bandwidth = float(np.trapezoid(gains ** 2, grid)) / gain_low ** 2
    rms = math.sqrt(float(np.trapezoid(outputs ** 2, grid))) / gain_low
    return {
        "noise_density_nv": float(np.interp(low, frequency, referred)) * 1e9,
        "noise_bandwidth_khz": bandwidth / 1e3,
        "noise_uv": rms * 1e6,
    }


def source_noise_nv(temperature_c):
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * SOURCE_OHMS) * 1e9


def read_noise(folder, temperature_c):
    """Noise figures of the noise deck, once its bare source has read the right thermal noise.

    Noise below the tone's frequency shifts a channel's rising and falling crossings the same way
    within the counted period, which lengthens one window as much as it shortens the other, so
    the integral starts at the tone.
    """
    values = read_values(folder / "run.log")
    check = values.get("check_nv")
    if check is None:
        raise MeasureError(f"{folder / 'run.log'} lacks check_nv")
    expected = source_noise_nv(temperature_c)
    if not abs(check - expected) <= CHECK_TOLERANCE * expected:
        raise MeasureError(f"a bare 10 kOhm source reads {check:g} nV/sqrt(Hz), not {expected:.2f}")
    spectra = read_wrdata(folder / "noise.txt", ["output", "referred"])
    frequency, output = spectra["output"]
    return noise_figures(frequency, output, spectra["referred"][1], TONE)


# model

def model_parameters(figures):
    """The model's parameters from the block figures, by name."""
    return {
        "COMP_OFFSET_A_MV": figures["offset_mv"],
        "COMP_OFFSET_B_MV": figures["offset_mv"],
        "COMP_HYSTERESIS_MV": figures["hysteresis_mv"],
        "COMP_DELAY_RISE_NS": figures["comp_delay_rise_ns"],
        "COMP_DELAY_FALL_NS": figures["comp_delay_fall_ns"],
        "COMP_START_NS": figures["comp_start_ns"],
        "WINDOW_DELAY_NS": figures["window_delay_ns"],
        "GATE_DELAY_NS": figures["gate_delay_ns"],
        "HALT_DELAY_NS": figures["halt_delay_ns"],
        "TIMER_OPEN_NS": figures["timer_open_ns"],
        "TIMER_HOLD_NS": figures["timer_hold_ns"],
        "IDLE_DELAY_NS": figures["idle_delay_ns"],
        "RING_FREQ_MHZ": figures["freq_mhz"],
        "RING_RESUME_NS": figures["resume_ns"],
        "RING_LOSS_NS": figures["loss_ns"],
        "RING_PHASE_START": figures["phase_start"],
        "BUF_DELAY_RISE_NS": figures["buf_delay_rise_ns"],
        "BUF_DELAY_FALL_NS": figures["buf_delay_fall_ns"],
    }


def parameter_text(parameters):
    overrides = ", ".join(f".{name}({value:.9g})" for name, value in parameters.items())
    return f"`define MODEL_PARAMETERS {overrides}\n"


def event_line(itd, tone):
    place = main_run.placement(itd, tone, 1)
    times = [place[name] * 1e9 for name in ("rise_a", "rise_b", "first_strobe", "second_strobe", "stop")]
    return " ".join(f"{value:.6f}" for value in [itd * 1e9, *times, tone]) + "\n"


def noisy_itds(count, seed, limit):
    return np.random.default_rng(seed).uniform(-limit, limit, count)


def compile_model(folder, parameters=None):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in SOURCES]
    if parameters is not None:
        (folder / "parameters.svh").write_text(parameter_text(parameters))
        sources.insert(0, str(folder / "parameters.svh"))
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *sources], cwd=folder,
                            capture_output=True, text=True, timeout=60 * MODEL_MINUTES)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return folder / "model.vvp"


EVENT = re.compile(r"^event (\d+) itd_ns = (\S+) count = (-?\d+) overflow = ([01])$")


def run_model(folder, program, itds, tone, noise_mv=0.0, noise_step_ns=1000.0, seed=NOISE_SEED, name="events"):
    """Counts of the model for the given ITDs, one tone period each."""
    events = folder / f"{name}.txt"
    events.write_text("".join(event_line(itd, tone) for itd in itds))
    command = ["vvp", "-n", str(program), f"+events={events}", f"+noise_mv={noise_mv:.9g}",
               f"+noise_step_ns={noise_step_ns:.9g}", f"+seed={seed}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * MODEL_MINUTES)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return parse_events(result.stdout, result.returncode, len(itds))


def parse_events(text, code, expected):
    if code != 0:
        raise MeasureError(f"the model run failed with code {code}")
    counts = []
    total = None
    for line in text.splitlines():
        if line.startswith("event "):
            match = EVENT.match(line.strip())
            if not match or int(match.group(1)) != len(counts):
                raise MeasureError(f"unreadable event line {line!r}")
            if match.group(4) == "1":
                raise MeasureError(f"event {len(counts)} overflowed")
            counts.append(int(match.group(3)))
        elif line.startswith("events = "):
            total = int(line.split("=")[1])
    if total != expected or len(counts) != expected:
        raise MeasureError(f"the model counted {len(counts)} events of {expected}")
    return counts


def agreement_pct(model, transistor):
    if not transistor:
        raise MeasureError("the transistor count is zero")
    return 100 * abs(model - transistor) / abs(transistor)


def rms_error_us(counts, itds, settled_hz):
    if len(counts) != len(itds) or not len(counts):
        raise MeasureError(f"{len(counts)} counts for {len(itds)} events")
    errors = np.asarray(counts, dtype=float) / (2 * settled_hz) - np.asarray(itds, dtype=float)
    return float(np.sqrt(np.mean(errors ** 2))) * 1e6


# runs

TRANSISTOR_SCRIPT = """
import pathlib, sys
import main_run
folder, header, netlist, kit_cells, itd, tone = sys.argv[1:7]
main_run.simulate(pathlib.Path(folder), header, netlist, kit_cells, float(itd), float(tone),
                  runs=main_run.A_LEADS_ALONE)
"""


def start_transistors(folder, header, netlist, kit_cells):
    """The A-leads main deck in its own session, so that a failure elsewhere can stop it."""
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "simulate.log", "w")
    command = [sys.executable, "-c", TRANSISTOR_SCRIPT, str(folder), header, netlist, str(kit_cells), repr(ITD),
               repr(TONE)]
    return subprocess.Popen(command, cwd=BENCHES, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)


def parameter_figures(folder, temperature_c):
    figures = {}
    comp = folder / "comp"
    figures.update(comparator_figures(read_wrdata(comp / "comp.txt", ["in_a", "in_b", "vref", "cmp_a", "cmp_b"]),
                                      vdd_of(comp) / 2))
    glue = folder / "glue"
    data = read_wrdata(glue / "glue.txt", GLUE_SIGNALS + RING_NODES)
    level = vdd_of(glue) / 2
    figures.update(glue_figures(data, level))
    ring = folder / "ring"
    figures.update(ring_figures(read_wrdata(ring / "ring.txt", ["tap", "clk"]), vdd_of(ring) / 2))
    figures.update(hold_figures(data, level, figures["freq_mhz"] * 1e6))
    figures["phase_start"] = phase_start(figures["first_clk_ns"], figures["freq_mhz"], figures["resume_ns"],
                                         figures["loss_ns"], figures["buf_delay_rise_ns"])
    figures.update(read_noise(folder / "noise", temperature_c))
    return figures


def child_cpu_s():
    """CPU seconds of every child process reaped so far, with their own children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def comparator_only(folder, header, netlist, kit_cells):
    """The comparator deck alone, for the comparator bench's rows."""
    comp = folder / "comp"
    run_all({comp: main_run.deck(BENCHES / DECKS["comp"], header, netlist, kit_cells, {})}, 1, DECK_MINUTES)
    names = ["in_a", "in_b", "vref", "cmp_a", "cmp_b"]
    return comparator_figures(read_wrdata(comp / "comp.txt", names), vdd_of(comp) / 2)


def main(argv=None):
    transistors = None
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv not in ([], ["--comparator"]):
            raise MeasureError(f"unknown arguments {argv}")
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        kit_cells = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_CELLS
        if argv:
            print_figures(comparator_only(folder, header, netlist, kit_cells))
            return 0
        with_transistors = main_run.spice_number(os.environ.get("SIGNOFF_TRANSISTORS", "1"))
        if with_transistors not in (0, 1):
            raise MeasureError(f"transistors must be 0 or 1, not {with_transistors:g}")

        if with_transistors:
            transistors = start_transistors(folder / "transistor", header, netlist, kit_cells)
        jobs = {folder / name: main_run.deck(BENCHES / deck, header, netlist, kit_cells, {})
                for name, deck in DECKS.items()}
        cpu = child_cpu_s()
        run_all(jobs, PARALLEL - 1 if transistors else PARALLEL, DECK_MINUTES)
        parameter_cpu = child_cpu_s() - cpu
        figures = parameter_figures(folder, float(os.environ["SIGNOFF_TEMP"]))

        cpu = child_cpu_s()
        model_folder = folder / "model"
        program = compile_model(model_folder, model_parameters(figures))
        count_model = run_model(model_folder, program, [ITD], TONE, name="main")[0]
        itds = noisy_itds(EVENTS, EVENT_SEED, ITD_RANGE)
        # ngspice's devices are silent in transient, so this noise is an estimate from .noise:
        # white up to the comparator's noise bandwidth, with the integrated input-referred RMS.
        step_ns = 1e9 / (2 * figures["noise_bandwidth_khz"] * 1e3)
        counts = run_model(model_folder, program, itds, TONE, figures["noise_uv"] * 1e-3, step_ns, name="noisy")
        model_cpu = child_cpu_s() - cpu

        results = {"count_model": count_model}
        cpus = {"parameter_cpu_s": parameter_cpu, "model_cpu_s": model_cpu}
        if transistors:
            limit = 60 * (20 + 3 * main_run.SLOWER_MACHINE * main_run.estimate_minutes(ITD, TONE))
            cpu = child_cpu_s()
            code = transistors.wait(timeout=limit)
            transistors = None
            cpus["transistor_cpu_s"] = child_cpu_s() - cpu
            if code != 0:
                raise MeasureError(f"the transistor run failed, see {folder / 'transistor' / 'simulate.log'}")
            count_transistor, _ = main_run.count_of(folder / "transistor" / "a_leads")
            results["count_transistor"] = count_transistor
            results["agreement_pct"] = agreement_pct(count_model, count_transistor)
        results["rms_error_us"] = rms_error_us(counts, itds, figures["freq_mhz"] * 1e6)
        print_figures({**results, **figures, **cpus})
    except (KeyError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"model_run: {error!r}", file=sys.stderr)
        return 1
    finally:
        if transistors is not None and transistors.poll() is None:
            os.killpg(transistors.pid, signal.SIGTERM)
            transistors.wait()
    return 0


if __name__ == "__main__":
    sys.exit(main())
