import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

import post_gated
import post_resume
import resume
from measure import MeasureError

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import ring_loss  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
GATE_OPENS = [8e-6 + 5e-6 * index for index in range(10)]


def write_columns(path, time, columns):
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, data, fmt="%.12e")


def trapezoid(time, intervals, edge=1e-9):
    """Gate at VDD inside each (open, close) interval, with its mid-supply crossings at both ends."""
    value = np.zeros_like(time)
    for start, stop in intervals:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((stop - time) / edge + 0.5, 0, 1)
        value = np.maximum(value, np.minimum(rise, fall))
    return VDD * value


def ring_phase(time, intervals, freq, delays):
    """Ring phase in cycles that runs only inside the intervals and holds between them.

    After each opening but the free run's the ring waits delays[i] before running on, or jumps
    ahead by that much for a negative delay.
    """
    phase = np.zeros_like(time)
    for index, (start, stop) in enumerate(intervals):
        delay = delays[index - 1] if index else 0.0
        run = np.clip(time - start - max(delay, 0.0), 0, stop - start - max(delay, 0.0))
        jump = np.where(time >= start, max(-delay, 0.0), 0.0)
        phase += freq * (run + jump)
    return phase


def gated_run(folder, freq, delay=0.0, width=4e-6, vdd_line=True):
    """Files of a gated run whose ring loses delay at every gate opening."""
    time = np.arange(0, 58e-6, 0.5e-9)
    intervals = [(1e-6, 6e-6)] + [(start, start + width) for start in GATE_OPENS]
    phase = ring_phase(time, intervals, freq, [delay] * 10)
    # rising mid-supply crossings where the phase passes a whole cycle
    clock = VDD * (0.5 - 0.5 * np.cos(2 * math.pi * (phase - 0.25)))
    write_columns(folder / "clk.txt", time, [clock])
    write_columns(folder / "gate.txt", time, [trapezoid(time, intervals)])
    (folder / "run.log").write_text("vdd_v = 1.8\n" if vdd_line else "no figures\n")
    return folder


def worst_error(expected, continuous):
    return max(expected - math.floor(continuous), math.ceil(continuous) - expected)


def test_gated_without_loss(tmp_path):
    found = post_gated.figures(gated_run(tmp_path, 8.005e6))
    assert found["freq_mhz"] == pytest.approx(8.005, rel=1e-4)
    assert found["expected_count"] == pytest.approx(320.2, abs=0.01)
    assert found["continuous_count"] == pytest.approx(320.2, abs=0.01)
    assert found["loss_ns"] == pytest.approx(0.0, abs=0.1)
    assert found["gated_edges"] in (320, 321)
    assert found["count_error"] == pytest.approx(0.8, abs=0.01)
    assert found["gate_error_ns"] == pytest.approx(0.0, abs=0.01)


def test_gated_takes_a_gate_0p2_ns_wide(tmp_path):
    found = post_gated.figures(gated_run(tmp_path, 8.005e6, width=4.0002e-6))
    assert found["gate_error_ns"] == pytest.approx(0.2, abs=0.01)


def test_gated_loss_rounds_down(tmp_path):
    found = post_gated.figures(gated_run(tmp_path, 8.005e6, delay=10e-9))
    continuous = 320.2 - 9 * 10e-9 * 8.005e6
    assert found["loss_ns"] == pytest.approx(10.0, abs=0.1)
    assert all(found[f"loss_ns_{index}"] == pytest.approx(10.0, abs=0.1) for index in range(1, 10))
    assert found["continuous_count"] == pytest.approx(continuous, abs=0.01)
    # floor of 319.48 against 320.2
    assert found["count_error"] == pytest.approx(1.2, abs=0.01)
    assert found["count_error"] == pytest.approx(worst_error(320.2, continuous), abs=0.01)


def test_gated_gain_rounds_up(tmp_path):
    found = post_gated.figures(gated_run(tmp_path, 8.005e6, delay=-5e-9))
    continuous = 320.2 + 9 * 5e-9 * 8.005e6
    assert found["loss_ns"] == pytest.approx(-5.0, abs=0.1)
    assert found["continuous_count"] == pytest.approx(continuous, abs=0.01)
    # ceiling of 320.56 against 320.2
    assert found["count_error"] == pytest.approx(0.8, abs=0.01)


def test_gated_reads_6p2_mhz(tmp_path):
    found = post_gated.figures(gated_run(tmp_path, 6.2e6, delay=3e-9))
    assert found["freq_mhz"] == pytest.approx(6.2, rel=1e-4)
    assert found["loss_ns"] == pytest.approx(3.0, abs=0.1)
    assert found["count_error"] == pytest.approx(1.0, abs=0.01)


def test_gated_free_run_too_slow_for_its_read_fails(tmp_path):
    with pytest.raises(MeasureError):
        post_gated.figures(gated_run(tmp_path, 5.6e6))


def test_gated_refuses_a_gate_of_4p001_us(tmp_path):
    with pytest.raises(MeasureError):
        post_gated.figures(gated_run(tmp_path, 8.005e6, width=4.001e-6))


def test_gated_needs_its_files(tmp_path):
    folder = gated_run(tmp_path, 8.005e6)
    (folder / "gate.txt").unlink()
    with pytest.raises(MeasureError):
        post_gated.figures(folder)
    other = tmp_path / "other"
    other.mkdir()
    with pytest.raises(MeasureError):
        post_gated.figures(gated_run(other, 8.005e6, vdd_line=False))


STAGE_COUNT = 14


def node_volts(phase):
    """n1 to n6 and the tap of a ring at a phase in cycles; the tap rises at whole cycles."""
    def tap(shift):
        return VDD * (0.5 - 0.5 * np.cos(2 * math.pi * (phase - shift + 0.25)))
    nodes = [tap(m / STAGE_COUNT) if m % 2 == 0 else VDD - tap(m / STAGE_COUNT) for m in range(1, 7)]
    return nodes + [tap(0.0)]


class Ring:
    """A ring opened at resume.OPEN and held between closes and reopenings.

    A hold rounds the ring back to the last state boundary, like the keepers, and on reopening
    the ring waits rise_delay or fall_delay, by the edge of the node that moves first, before it
    runs on. So the next node crosses one stage delay after that wait.
    """

    def __init__(self, freq, rise_delay, fall_delay):
        self.freq = freq
        self.delays = {"rise": rise_delay, "fall": fall_delay}
        self.closes, self.opens = [], []

    def segments(self):
        """(start, phase at start, stop) of each run, with the held state and reopening before it."""
        start, phase = resume.OPEN, 0.0
        found = []
        for close, reopen in zip(self.closes, self.opens):
            found.append((start, phase, close, None))
            state = math.floor(STAGE_COUNT * (phase + self.freq * (close - start)) + 1e-9)
            held = state / STAGE_COUNT + 1e-6
            wait = self.delays[post_resume.mover(state % STAGE_COUNT)[1]]
            found.append((reopen, held, reopen + wait, "wait"))
            start, phase = reopen + wait, held
        found.append((start, phase, math.inf, None))
        return found

    def phase(self, time):
        time = np.asarray(time, dtype=float)
        phase = np.zeros_like(time)
        for start, begin, stop, kind in self.segments():
            inside = (time >= start) & (time < stop)
            phase[inside] = begin if kind else begin + self.freq * (time[inside] - start)
        # held: frozen at the close until the reopening, where the next segment takes over
        for (start, begin, stop, kind), (reopen, _, _, _) in zip(self.segments()[::2], self.segments()[1::2]):
            inside = (time >= stop) & (time < reopen)
            phase[inside] = begin + self.freq * (stop - start)
        return phase

    def next_crossing(self, edge, after):
        """First tap crossing of an edge after a time, in the run that follows the last reopening."""
        start, begin, _, _ = self.segments()[-1]
        start = max(start, after)
        phase = float(self.phase(np.array([start]))[0])
        target = math.floor(phase) + (1.0 if edge == "rise" else 0.5)
        while target <= phase:
            target += 1.0
        return start + (target - phase) / self.freq

    def hold(self, close, hold=0.4e-6):
        self.closes.append(close)
        self.opens.append(close + hold)


def placed_ring(freq, rise_delay, fall_delay, error=0.0):
    """Ring whose every close lands (offset + error) stage delays after its reference crossing."""
    ring = Ring(freq, rise_delay, fall_delay)
    stage = 1 / freq / STAGE_COUNT
    after = post_resume.REFERENCE_START
    for state in post_resume.ORDER:
        reference = ring.next_crossing(post_resume.direction(state), after)
        ring.hold(reference + (post_resume.offset(state) + error) * stage)
        after = ring.opens[-1]
    return ring


def ring_data(ring, hold_current, step=0.25e-9, tail=0.2e-6, stop=None):
    """Columns of a resume run: the gate, the buffer's supply and the nodes, rounded while held."""
    time = np.arange(0, stop or ring.opens[-1] + tail, step)
    volts = node_volts(ring.phase(time))
    intervals = [(resume.OPEN, ring.closes[0])] + list(zip(ring.opens, ring.closes[1:] + [time[-1] + 1e-6]))
    gate = trapezoid(time, intervals)
    supply = np.full_like(time, 5e-6)
    for index, (close, reopen) in enumerate(zip(ring.closes, ring.opens)):
        held = (time > close + 10e-9) & (time < reopen)
        supply[held] = hold_current(index)
        for value in volts:
            value[held] = np.where(value[held] > VDD / 2, VDD, 0.0)
    names = ["gate", "supply"] + post_resume.NODES
    return {name: (time, column) for name, column in zip(names, [gate, supply] + volts)}


def by_state(current):
    """Hold current of the index-th hold in the bench's order, from a current per state."""
    return lambda index: current(post_resume.ORDER[index])


def test_held_patterns_are_the_fourteen_ring_states():
    assert post_resume.held_pattern(0) == (1, 0, 1, 0, 1, 0, 1)
    assert post_resume.held_pattern(3) == (0, 1, 0, 0, 1, 0, 1)
    assert post_resume.held_pattern(7) == (0, 1, 0, 1, 0, 1, 0)
    assert post_resume.held_pattern(6) == (0, 1, 0, 1, 0, 1, 1)
    assert post_resume.held_pattern(13) == (1, 0, 1, 0, 1, 0, 0)
    assert len({post_resume.held_pattern(state) for state in range(STAGE_COUNT)}) == STAGE_COUNT


def test_resume_figures_of_every_state():
    freq = 8e6
    stage = 1 / freq / STAGE_COUNT
    ring = placed_ring(freq, 2e-9, 6e-9)
    records = post_resume.holds(ring_data(ring, by_state(lambda state: (1.0 + 0.1 * state) * 1e-6)), VDD / 2, 1 / freq)
    found = post_resume.figures(records)
    assert found["held_states"] == STAGE_COUNT
    # even states move a falling node first, odd ones a rising node
    assert found["resume_ns_0"] == pytest.approx((6e-9 + stage) * 1e9, abs=0.05)
    assert found["resume_ns_5"] == pytest.approx((2e-9 + stage) * 1e9, abs=0.05)
    assert found["resume_ns"] == pytest.approx((6e-9 + stage) * 1e9, abs=0.05)
    # holds run in the interleaved order, figures go by state
    assert found["hold_ua_3"] == pytest.approx(1.3, abs=0.01)
    assert found["hold_ua_12"] == pytest.approx(2.2, abs=0.01)
    assert found["hold_ua"] == pytest.approx(2.3, abs=0.01)
    first = {record["state"]: (record["first_node"], record["first_edge"]) for record in records}
    assert first[0] == ("n1", "fall")
    assert first[3] == ("n4", "rise")
    assert first[6] == ("tap", "fall")
    assert first[8] == ("n2", "fall")
    assert first[13] == ("tap", "rise")
    assert all(first[state] == post_resume.mover(state) for state in range(STAGE_COUNT))
    assert all(abs(record["offset"] - post_resume.offset(record["state"])) < 0.01 for record in records)


def test_resume_refuses_a_hold_off_its_state():
    # a whole stage delay late, every hold holds the state after its own
    ring = placed_ring(8e6, 2e-9, 2e-9, error=1.0)
    records = post_resume.holds(ring_data(ring, lambda index: 1e-6), VDD / 2, 1 / 8e6)
    assert all(record["held"] == (record["state"] + 1) % STAGE_COUNT for record in records)
    assert not any(post_resume.placed(record) for record in records)
    with pytest.raises(MeasureError):
        post_resume.figures(records)


def first_run_of(freq, rise_delay, fall_delay):
    """Synthetic first run of the bench: free run and its unplaced holds, and the Timing it gives."""
    ring = Ring(freq, rise_delay, fall_delay)
    closes, opens = resume.unplaced_holds()
    for close, reopen in zip(closes, opens):
        ring.hold(close, reopen - close)
    data = ring_data(ring, lambda index: 1e-6, step=0.2e-9)
    return resume.first_run(data, VDD / 2, closes, opens)


def run_plan(timing, freq, rise_delay, fall_delay, states):
    ring = Ring(freq, rise_delay, fall_delay)
    for close, reopen in zip(*timing.plan(states)):
        ring.hold(close, reopen - close)
    return post_resume.holds(ring_data(ring, lambda index: 1e-6), VDD / 2, 1 / freq, order=states,
                             places=timing.places)


def test_first_run_reads_period_spacing_and_resumption():
    freq = 7.5e6
    stage = 1 / freq / STAGE_COUNT
    timing, records = first_run_of(freq, 1e-9, 4e-9)
    assert timing.period == pytest.approx(1 / freq, rel=1e-4)
    assert timing.references["rise"] == pytest.approx(resume.OPEN + 6 / freq, abs=0.05e-9)
    assert timing.references["fall"] == pytest.approx(resume.OPEN + 5.5 / freq, abs=0.05e-9)
    assert np.allclose(timing.spacings["rise"], [m * stage for m in range(1, 8)], atol=0.05e-9)
    assert timing.places[0] == pytest.approx(0.5, abs=0.01)
    assert timing.places[12] == pytest.approx(5.5, abs=0.01)
    assert {record["held"] % 2 for record in records} == {0, 1}
    assert timing.resumption("rise") == pytest.approx(1e-9 + stage, abs=0.05e-9)
    assert timing.resumption("fall") == pytest.approx(4e-9 + stage, abs=0.05e-9)
    assert timing.resumption("fall", tap=True) == pytest.approx(4e-9 + stage, abs=0.05e-9)
    assert timing.gate_delays["fall"] == pytest.approx(0.0, abs=0.01e-9)


def test_plan_from_the_first_run_holds_every_state():
    freq, rise_delay, fall_delay = 7.5e6, 1e-9, 4e-9
    timing, _ = first_run_of(freq, rise_delay, fall_delay)
    records = run_plan(timing, freq, rise_delay, fall_delay, post_resume.ORDER)
    assert all(post_resume.placed(record) for record in records)
    assert all(abs(record["offset"] - record["place"]) < 0.02 for record in records)
    assert post_resume.figures(records)["held_states"] == STAGE_COUNT


def test_plan_with_only_the_falling_edge_measured_holds_every_state():
    freq, rise_delay, fall_delay = 6.2e6, 1e-9, 5e-9
    timing, _ = first_run_of(freq, rise_delay, fall_delay)
    timing.samples["rise"] = []
    timing.seen = {}
    records = run_plan(timing, freq, rise_delay, fall_delay, post_resume.ORDER)
    assert all(post_resume.placed(record) for record in records)


def test_repair_reruns_the_order_when_most_states_are_missing():
    freq, rise_delay, fall_delay = 8e6, 1e-9, 9e-9
    timing, _ = first_run_of(freq, rise_delay, fall_delay)
    # as if the first run measured nothing: both edges taken to resume at once
    timing.samples = {"rise": [(False, 0.0)], "fall": [(False, 0.0)]}
    timing.seen = {}
    records = run_plan(timing, freq, rise_delay, fall_delay, post_resume.ORDER)
    timing.samples = {"rise": [], "fall": []}
    timing.learn(records)
    missing = [record["state"] for record in records if not post_resume.placed(record)]
    assert 2 * len(missing) > STAGE_COUNT
    assert timing.repair(missing) == post_resume.ORDER
    repaired = run_plan(timing, freq, rise_delay, fall_delay, post_resume.ORDER)
    assert all(post_resume.placed(record) for record in repaired)


def test_repair_holds_a_missing_state_after_a_known_even_one():
    freq, rise_delay, fall_delay = 7.5e6, 1e-9, 4e-9
    timing, _ = first_run_of(freq, rise_delay, fall_delay)
    timing.learn(run_plan(timing, freq, rise_delay, fall_delay, post_resume.ORDER))
    states = timing.repair([5, 12])
    assert states[1::2] == [5, 12]
    assert all(before % 2 == 0 for before in states[::2])
    assert all((before, post_resume.direction(after)) in timing.seen for before, after in zip(states[::2], [5, 12]))
    repaired = run_plan(timing, freq, rise_delay, fall_delay, states)
    assert all(post_resume.placed(record) for record in repaired)


def test_following_a_state_to_a_crossing_of_its_own_edge_takes_a_half_period_more():
    freq = 7.5e6
    stage = 1 / freq / STAGE_COUNT
    timing, _ = first_run_of(freq, 1e-9, 4e-9)
    timing.seen = {}
    # state 2: n3 falls first, then n4 to the tap follow at a stage delay each
    assert timing.following(2, "fall") == pytest.approx(4e-9 + stage + 4 * stage, abs=0.05e-9)
    assert timing.following(2, "rise") == pytest.approx(4e-9 + 5 * stage + 7 * stage, abs=0.05e-9)


def test_resume_period_read_at_6p2_mhz_and_too_slow():
    time = np.arange(0, resume.PERIOD_END + 0.2e-6, 0.25e-9)
    for freq in (6.2e6, 8.5e6):
        tap = node_volts(freq * np.clip(time - resume.OPEN, 0, None))[-1]
        period, reference = resume.free_run({"tap": (time, tap)}, VDD / 2)
        assert 1 / period == pytest.approx(freq, rel=1e-4)
        assert post_resume.REFERENCE_START < reference <= post_resume.REFERENCE_START + 1 / freq
    tap = node_volts(4.5e6 * np.clip(time - resume.OPEN, 0, None))[-1]
    with pytest.raises(MeasureError):
        resume.free_run({"tap": (time, tap)}, VDD / 2)


def test_resume_needs_fourteen_holds_and_its_file(tmp_path):
    ring = placed_ring(8e6, 2e-9, 2e-9)
    data = ring_data(ring, lambda index: 1e-6)
    time, gate = data["gate"]
    short = dict(data, gate=(time[time < ring.opens[-2]], gate[time < ring.opens[-2]]))
    with pytest.raises(MeasureError):
        post_resume.holds(short, VDD / 2, 1 / 8e6)
    with pytest.raises(MeasureError):
        post_resume.read_run(tmp_path / "missing.txt")


RING_FREQ = ROOT / "benches" / "blocks" / "ring_freq.sp"


def frequency_read(deck):
    """The frequency read of a deck's control block, from `let half` to the end of its if."""
    lines = deck.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("let half"))
    last = next(index for index in range(first, len(lines)) if lines[index].strip() == "end")
    return lines[first:last + 1]


def ring_freq_print(tmp_path, freq):
    """What the ring_freq deck's frequency read prints for a tap at freq, run in ngspice."""
    period = 1 / freq
    deck = ["ring_freq read", "vdd vdd 0 1.8",
            f"vtap tap 0 pulse(0 1.8 0 2n 2n {period / 2 - 2e-9:.6e} {period:.6e})",
            ".tran 1n 8u", ".control", "set num_threads=1", "run"] + frequency_read(RING_FREQ) + [".endc", ".end"]
    (tmp_path / "read.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "read.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_values_text(result.stdout)


def read_values_text(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def test_ring_freq_reads_6p2_mhz(tmp_path):
    assert ring_freq_print(tmp_path, 6.2e6)["freq_mhz"] == pytest.approx(6.2, rel=1e-3)


def test_ring_freq_prints_nothing_for_a_ring_too_slow_for_its_window(tmp_path):
    assert "freq_mhz" not in ring_freq_print(tmp_path, 3.5e6)


def test_kicks_read_each_step_with_its_sign():
    time = np.arange(0, 2e-6, 1e-9)
    value = np.full_like(time, 0.5)
    value[time >= 0.5e-6] += 0.004
    value[time >= 1.5e-6] -= 0.010
    steps = ring_loss.kicks(time, value, [0.5e-6, 1.0e-6, 1.5e-6])
    assert steps == pytest.approx([0.004, 0.0, -0.010], abs=1e-6)
    with pytest.raises(MeasureError):
        ring_loss.kicks(time, value, [1.99e-6])


def test_loss_variant_adds_probes_and_capacitors():
    deck = "t\nxring gate en vbn vbp tap vdd 0 itd_ring\n.tran 1n 58u 0 50n\n.control\nsave v(clk)\nrun\n.endc\n.end\n"
    probed = ring_loss.variant(deck, 0.0)
    assert "save v(clk) v(vbn) v(vbp)" in probed
    assert "wrdata bias.txt v(vbn) v(vbp)\n.endc" in probed
    assert "cdecouple" not in probed
    decoupled = ring_loss.variant(deck, 3e-12)
    assert "cdecouple_n vbn 0 3e-12\ncdecouple_p vbp vdd 3e-12\n.tran 1n 2.85e-05 0 50n" in decoupled
    with pytest.raises(MeasureError):
        ring_loss.variant(deck.replace("save", "keep"), 0.0)


def test_excess_of_the_periods_after_each_opening():
    settled = 8e6
    opens = [1e-6, 3e-6]
    # after the first opening the periods run 2 ns long, after the second 1 ns short
    edges = np.concatenate([1.01e-6 + np.arange(6) * (1 / settled + 2e-9),
                            3.01e-6 + np.arange(6) * (1 / settled - 1e-9)])
    assert ring_loss.excess(edges, opens, settled) == pytest.approx([8e-9, -4e-9], abs=1e-12)
    with pytest.raises(MeasureError):
        ring_loss.excess(edges[:8], opens, settled)


def test_a_place_that_held_the_next_state_moves_back():
    timing, _ = first_run_of(7.5e6, 1e-9, 4e-9)
    place = timing.places[5]
    record = {"state": 5, "held": 6, "offset": place + 0.02, "place": place, "following": {},
              "first_node": "tap", "first_edge": "fall", "resume": 10e-9}
    timing.learn([record])
    assert timing.places[5] == pytest.approx(place - resume.PLACE_STEP)
    timing.learn([dict(record, held=4, place=timing.places[5], offset=timing.places[5])])
    assert timing.places[5] == pytest.approx(place)
    # a close far off its place says nothing about the place
    timing.learn([dict(record, offset=place + 0.5)])
    assert timing.places[5] == pytest.approx(place)
