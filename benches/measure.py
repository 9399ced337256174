"""Waveform measurements shared by the benches' post scripts."""

import math
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (time, value)}.

    wrdata writes a scale and a value column for every vector, so a file of n
    vectors has 2n numbers on each line.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} is empty")
    width = 2 * len(names)
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasureError(f"{path}: expected {width} columns, found {len(rows[0])}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: (data[:, 2 * i], data[:, 2 * i + 1]) for i, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Interpolated times at which value crosses level, edge 'rise' or 'fall'."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if edge == "rise":
        hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        hits = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = value[hits], value[hits + 1]
    t0, t1 = time[hits], time[hits + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def frequency(time, value, level, start, periods):
    """Average frequency over a whole number of periods after start."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if len(edges) < periods + 1:
        raise MeasureError(f"only {len(edges)} rising edges after {start:g} s, {periods + 1} needed")
    return periods / (edges[periods] - edges[0])


def frequency_within(time, value, level, start, stop, periods):
    """Average frequency over a whole number of periods after start, all of them before stop.

    A ring slower than the window allows raises rather than borrowing edges from after stop.
    """
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < periods + 1:
        raise MeasureError(f"only {len(edges)} rising edges from {start:g} to {stop:g} s, {periods + 1} needed")
    return periods / (edges[periods] - edges[0])


def count_edges(time, value, level, start, stop):
    """Rising crossings of level between start and stop."""
    edges = crossings(time, value, level, "rise")
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def first_crossing(time, signals, level, start):
    """Earliest crossing of level, either way, by any of signals after start."""
    earliest = math.inf
    for value in signals:
        for edge in ("rise", "fall"):
            found = crossings(time, value, level, edge)
            found = found[found > start]
            if len(found):
                earliest = min(earliest, found[0])
    if math.isinf(earliest):
        raise MeasureError(f"no crossing after {start:g} s")
    return earliest


def average(time, value, start, stop):
    """Time average of value between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"interval {start:g} to {stop:g} s outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def decode_count(bit_volts, vdd, width=12):
    """Two's-complement value of bit voltages given MSB first.

    A bit between 20 and 80 percent of vdd is neither level, which is an error
    and not a zero.
    """
    if len(bit_volts) != width:
        raise MeasureError(f"expected {width} bits, got {len(bit_volts)}")
    word = 0
    for volts in bit_volts:
        if not math.isfinite(volts):
            raise MeasureError("non-finite bit voltage")
        if volts > 0.8 * vdd:
            bit = 1
        elif volts < 0.2 * vdd:
            bit = 0
        else:
            raise MeasureError(f"bit at {volts:.3f} V is neither level")
        word = (word << 1) | bit
    if word >= 1 << (width - 1):
        word -= 1 << width
    return word


def count_error(count_a_leads, count_b_leads, settled_hz, itd):
    """Larger of |N(A leads) - E| and |N(B leads) + E|, E = 2 itd f."""
    expected = 2 * itd * settled_hz
    return max(abs(count_a_leads - expected), abs(count_b_leads + expected))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def read_values(path):
    """name = number lines written by a deck with echo or print."""
    pattern = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = pattern.match(line)
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        continue
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return values
