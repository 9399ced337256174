"""Figures of the resume bench: each held state's resumption and the buffer's current while it holds.

The keepers round every held node to a rail, so a hold leaves the ring in one of 14 states. State
j (0 to 13) holds the ring with j nodes switched since a rising tap crossing, n1 to nj for j below
7, and the tap and n1 to n(j - 7) past a falling one from 7 on. Its place is halfway between the
crossings of the last node switched and the next one, (j mod 7 + 0.5) stage delays after the tap
crossing, where a stage delay is the period over 14. A node that rises is rounded up before it
reaches mid-supply and one that falls only after, so the odd states, whose next node rises, hold
over much less than a stage delay. The holds take the states in ORDER, in which the direction
alternates, so each close follows the first tap crossing after the previous reopening, and every
odd state follows an even one.
"""

import math

import numpy as np

from measure import MeasureError, average, crossings, read_wrdata

STAGES = 7
STATES = 2 * STAGES
ORDER = [1, 8, 3, 10, 5, 12, 0, 7, 2, 9, 4, 11, 6, 13]
NODES = ["n1", "n2", "n3", "n4", "n5", "n6", "tap"]
COLUMNS = ["gate", "supply"] + NODES
# the first close is placed from the first rising tap crossing after this
REFERENCE_START = 2.0e-6
SETTLED_HOLD = 200e-9
# held levels are read this long before each reopening
PATTERN_READ = 20e-9


def direction(state):
    return "rise" if state < STAGES else "fall"


def offset(state):
    """Stage delays from the tap crossing to a state's place, at an even stage delay."""
    return state % STAGES + 0.5


def held_pattern(state):
    """Levels of n1 to n6 and the tap, 1 high, that a state holds."""
    high = state < STAGES
    switched = state % STAGES
    levels = []
    for node in range(1, STAGES):
        before = (node % 2 == 1) == high
        levels.append(int(before != (node <= switched)))
    levels.append(int(high))
    return tuple(levels)


def mover(state):
    """Node that moves first when a state is reopened, and its edge. Odd states rise."""
    return NODES[state % STAGES], "rise" if state % 2 else "fall"


def state_of(pattern):
    """The state that holds a pattern, or None for a pattern that is no ring state."""
    for state in range(STATES):
        if pattern == held_pattern(state):
            return state
    return None


def read_run(path):
    return read_wrdata(path, COLUMNS)


def gate_edges(data, level, count=STATES):
    """Closes and reopenings at the ring's gate pin, after the free run's opening."""
    time, gate = data["gate"]
    opens = crossings(time, gate, level, "rise")
    closes = crossings(time, gate, level, "fall")
    if not len(opens):
        raise MeasureError("the gate never opens")
    opens = opens[1:]
    if count is None:
        count = len(closes)
    if len(closes) != count or len(opens) != count:
        raise MeasureError(f"expected {count} holds, found {len(closes)} closes and {len(opens)} reopenings")
    if np.any(opens <= closes) or np.any(closes[1:] <= opens[:-1]):
        raise MeasureError("closes and reopenings do not alternate")
    return closes, opens


def held_levels(data, level, moment):
    """Held pattern of the nodes at a moment, or None where a node sits between 20 and 80 percent."""
    levels = []
    for node in NODES:
        time, value = data[node]
        volts = float(np.interp(moment, time, value))
        if volts > 1.6 * level:
            levels.append(1)
        elif volts < 0.4 * level:
            levels.append(0)
        else:
            return None
    return tuple(levels)


def first_move(data, level, start):
    """Earliest mid-supply crossing of any node after start: (time, node, edge)."""
    earliest = (math.inf, None, None)
    for node in NODES:
        time, value = data[node]
        for edge in ("rise", "fall"):
            found = crossings(time, value, level, edge)
            found = found[found > start]
            if len(found) and found[0] < earliest[0]:
                earliest = (found[0], node, edge)
    if earliest[1] is None:
        raise MeasureError(f"no node crosses mid-supply after {start:g} s")
    return earliest


def holds(data, level, period, order=ORDER, places=None):
    """One record a hold, in the order of the run; order None takes the holds as they come, unplaced.

    places gives each state's place in stage delays after its tap crossing, offset() by default.
    """
    stage = period / STATES
    closes, opens = gate_edges(data, level, None if order is None else len(order))
    time, tap = data["tap"]
    tap_edges = {edge: crossings(time, tap, level, edge) for edge in ("rise", "fall")}
    supply_time, supply = data["supply"]
    records = []
    for index, (close, reopen) in enumerate(zip(closes, opens)):
        state = None if order is None else order[index]
        reference = None
        if state is not None:
            after = REFERENCE_START if index == 0 else opens[index - 1]
            found = tap_edges[direction(state)]
            found = found[(found > after) & (found < close)]
            reference = found[0] if len(found) else None
        # tap crossings after the reopening, before the next close
        until = closes[index + 1] if index + 1 < len(closes) else time[-1]
        following = {}
        for edge, found in tap_edges.items():
            found = found[(found > reopen) & (found < until)]
            following[edge] = found[0] - reopen if len(found) else None
        moved, node, edge = first_move(data, level, reopen)
        pattern = held_levels(data, level, reopen - PATTERN_READ)
        records.append({
            "state": state,
            "held": state_of(pattern),
            "close": close,
            "reopen": reopen,
            "reference": reference,
            "offset": None if reference is None else (close - reference) / stage,
            "place": None if state is None else (places or {}).get(state, offset(state)),
            "pattern": pattern,
            "following": following,
            "resume": moved - reopen,
            "first_node": node,
            "first_edge": edge,
            "hold": average(supply_time, supply, close + SETTLED_HOLD, reopen),
        })
    return records


def holds_its_state(record):
    return record["pattern"] == held_pattern(record["state"])


def placed(record):
    """Whether a hold closed after its tap crossing and holds its own state."""
    return record["offset"] is not None and holds_its_state(record)


def figures(records):
    """Figures of holds of every state, one each; a hold off its state raises."""
    missed = [record["state"] for record in records if not placed(record)]
    if missed:
        raise MeasureError("states not held where placed: " + " ".join(str(state) for state in missed))
    distinct = len({record["pattern"] for record in records})
    if distinct != STATES:
        raise MeasureError(f"only {distinct} distinct held states")
    by_state = sorted(records, key=lambda record: record["state"])
    found = {f"resume_ns_{record['state']}": record["resume"] * 1e9 for record in by_state}
    found.update({f"hold_ua_{record['state']}": record["hold"] * 1e6 for record in by_state})
    found.update({
        "held_states": distinct,
        "resume_ns": max(record["resume"] for record in records) * 1e9,
        "hold_ua": max(record["hold"] for record in records) * 1e6,
    })
    return found


def describe(records):
    """One line a hold: state, place, pattern and the first node to move after the reopening."""
    lines = []
    for record in sorted(records, key=lambda record: record["state"]):
        place = "none" if record["offset"] is None else f"{record['offset']:.2f} (place {record['place']:.2f})"
        pattern = "".join(str(bit) for bit in record["pattern"]) if record["pattern"] else "unrounded"
        lines.append(f"state {record['state']:2d}: closed {place} stage delays after a {direction(record['state'])} "
                     f"tap crossing, holds n1..tap {pattern}, {record['first_node']} "
                     f"{'rises' if record['first_edge'] == 'rise' else 'falls'} first, "
                     f"{record['resume'] * 1e9:.2f} ns after the reopening"
                     + (f", run {record['run']}" if "run" in record else ""))
    return lines
