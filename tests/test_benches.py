import numpy as np
import pytest

import main_run
import trim_search
from measure import MeasureError
from test_measure import bits_of, square


def write_columns(path, time, columns):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {column[index]:.9e}" for column in columns) + "\n")


def main_folder(tmp_path, count_a, count_b, freq=8e6, supply=12e-6, itd=20e-6):
    for name, count in (("a_leads", count_a), ("b_leads", count_b)):
        run = tmp_path / name
        run.mkdir(parents=True)
        lines = [f"itd = {itd}", "tone = 5000", "strobe = 215e-6", "vdd_v = 1.8"]
        lines += [f"q{11 - index} = {volts}" for index, volts in enumerate(bits_of(count))]
        (run / "run.log").write_text("\n".join(lines) + "\n")
        # supply steps up for the first half of the counted period only
        time = np.linspace(0, 220e-6, 2201)
        current = np.where(time < 115e-6, 2 * supply, 0.0)
        write_columns(run / "supply.txt", time, [current])
    reference = tmp_path / "reference"
    reference.mkdir()
    (reference / "run.log").write_text("vdd_v = 1.8\n")
    time, clock = square(freq, 8e-6, step=1e-9)
    write_columns(reference / "clk_reference.txt", time, [clock])
    return tmp_path


def test_main_figures_from_a_known_run(tmp_path):
    found = main_run.figures(main_folder(tmp_path, 321, -318))
    assert found["count_a_leads"] == 321
    assert found["count_b_leads"] == -318
    assert found["freq_mhz"] == pytest.approx(8.0, rel=1e-3)
    assert found["count_error"] == pytest.approx(2.0, abs=0.05)
    assert found["supply_ua"] == pytest.approx(12.0, rel=1e-3)


def test_main_figures_scale_with_frequency(tmp_path):
    found = main_run.figures(main_folder(tmp_path, 160, -160, freq=4e6))
    assert found["freq_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert found["count_error"] == pytest.approx(0.0, abs=0.05)


def test_main_rejects_a_negative_supply_and_missing_bits(tmp_path):
    with pytest.raises(MeasureError):
        main_run.figures(main_folder(tmp_path / "negative", 320, -320, supply=-12e-6))
    folder = main_folder(tmp_path / "missing", 320, -320)
    text = (folder / "b_leads" / "run.log").read_text().replace("q0 =", "qx =")
    (folder / "b_leads" / "run.log").write_text(text)
    with pytest.raises(MeasureError):
        main_run.figures(folder)


@pytest.mark.parametrize("text, value", [("20u", 20e-6), ("5k", 5e3), ("1.5meg", 1.5e6), ("2e-5", 2e-5),
                                         ("3m", 3e-3), ("7", 7.0)])
def test_spice_number(text, value):
    assert main_run.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u20", "20q", "2..0"])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(MeasureError):
        main_run.spice_number(text)


def test_deck_sets_parameters_and_root(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("title\n.include $ROOT/cells/x.spice\n.param itd=20u tone=5k order=1\n")
    text = main_run.deck(template, "h.spice", "n.spice", "k.spice", {"itd": 3e-05, "order": -1})
    assert text.splitlines()[0] == "title"
    assert ".param itd=3e-05 tone=5k order=-1" in text
    assert str(main_run.ROOT) + "/cells/x.spice" in text
    with pytest.raises(MeasureError):
        main_run.deck(template, "h", "n", "k", {"code": 3})


def test_first_guess_is_proportional_to_the_ring_current():
    # 7.1 MHz at code 12 (60 units): 8 MHz needs 67.6 units, code 19.6
    assert trim_search.guess({12: 7.1e6}) == pytest.approx(19.61, abs=0.01)
    assert trim_search.next_codes({12: 7.1e6}) == [20]
    assert trim_search.next_codes({12: 9.0e6}) == [5]


def test_next_codes_stops_once_adjacent_codes_bracket_the_target():
    assert trim_search.next_codes({12: 7.95e6}) == [13]
    assert trim_search.next_codes({12: 7.95e6, 13: 8.08e6}) == []
    assert trim_search.next_codes({13: 8.08e6, 12: 7.95e6}) == []
    assert trim_search.next_codes({12: 8.0e6}) == []
    # 13 lies 1.0 percent above, outside the acceptance, but 12 and 13 bracket the target
    assert trim_search.next_codes({12: 7.95e6, 13: 8.08e6}) == []
    # past either end of the range
    assert trim_search.next_codes({0: 8.2e6}) == []
    assert trim_search.next_codes({31: 7.5e6}) == []


def test_next_codes_interpolates_between_the_nearest_two():
    # all three above the target: the line through codes 9 and 10 reaches 8 MHz at code 6.8
    assert trim_search.next_codes({12: 8.3e6, 10: 8.16e6, 9: 8.11e6}) == [7]
    # between codes 12 and 20 the line puts the target at 19.6, so code 19 alone decides
    assert trim_search.next_codes({12: 7.1e6, 20: 8.05e6}) == [19]


def test_next_codes_stops_at_a_code_within_half_a_percent():
    assert trim_search.next_codes({12: 7.97e6}) == []
    assert trim_search.next_codes({12: 8.035e6}) == []
    assert trim_search.next_codes({12: 8.045e6}) == [11]
    # slow_cold of the CI run of 49c855a, either order: code 19 reads 0.41 percent low
    assert trim_search.next_codes({18: 7.8687e6, 19: 7.9675e6}) == []
    assert trim_search.next_codes({19: 7.9675e6, 18: 7.8687e6}) == []
    assert trim_search.next_codes({12: 7.2679e6, 18: 7.8687e6}) == [19]


def test_next_codes_rejects_a_falling_or_missing_law():
    with pytest.raises(MeasureError):
        trim_search.next_codes({12: 8.1e6, 13: 7.9e6})
    with pytest.raises(MeasureError):
        trim_search.next_codes({})
    with pytest.raises(MeasureError):
        trim_search.next_codes({12: 0.0})


def piecewise(points):
    """A trim law through (code, MHz) points, straight between them."""
    codes = sorted(points)
    return lambda code: 1e6 * float(np.interp(code, codes, [points[c] for c in codes]))


# Frequencies at 1.8 V and 27 C read from the trim runs of the CI run of 207b8b8 (extracted ring)
@pytest.mark.parametrize("law, best, runs", [
    (piecewise({0: 6.507, 12: 7.998, 13: 8.118, 31: 10.212}), 12, 1),   # typical
    (piecewise({0: 5.998, 20: 8.050, 21: 8.147, 31: 9.093}), 20, 4),    # slow_cold
    (piecewise({0: 6.998, 7: 8.009, 8: 8.152, 31: 11.348}), 7, 2),      # fast_hot
])
def test_search_brackets_a_known_law(monkeypatch, tmp_path, law, best, runs):
    calls = []

    def fake_session(folder, name, runs_, *args):
        calls.append(name)
        return {label: law(code) * (1.05 if supply != 1.8 else 1.0) for label, code, supply, temp in runs_}

    monkeypatch.setattr(trim_search, "session", fake_session)
    found = trim_search.search(tmp_path, "header", "netlist", point=(1.98, 85.0))
    assert found["code"] == best
    assert found["codes_simulated"] == runs
    assert found["drift_pct"] == pytest.approx(5.0)
    assert calls[-1] == "point"


def test_best_code_either_order():
    assert trim_search.best_code({12: 7.95e6, 13: 8.10e6}) == 12
    assert trim_search.best_code({13: 8.03e6, 12: 7.90e6}) == 13
    with pytest.raises(MeasureError):
        trim_search.best_code({})


import counter_cases


def test_counter_cases_parse_counts_fails():
    assert counter_cases.parse("PASS a\nFAIL b\nfailures = 1\n") == 1
    assert counter_cases.parse("PASS a\nPASS b\nfailures = 0\n") == 0


@pytest.mark.parametrize("text", ["PASS a\n", "PASS a\nfailures = 1\n", "failures = 0\n",
                                  "FAIL a\nfailures = 0\n", "PASS a\nfailures = x\n"])
def test_counter_cases_parse_rejects_inconsistent_output(text):
    with pytest.raises(MeasureError):
        counter_cases.parse(text)


def windows_of(rise_a, rise_b, tone, stop):
    """Intervals in which the two tones sit on opposite sides of mid-supply, up to stop."""
    start, end = sorted((rise_a, rise_b))
    found = []
    for half in range(-4, int(stop * tone * 2) + 2):
        shift = half / (2 * tone)
        found.append((start + shift, end + shift, "rise" if half % 2 == 0 else "fall"))
    return found


@pytest.mark.parametrize("tone,itd", [(5e3, 1e-6), (5e3, 20e-6), (5e3, 63e-6), (5e3, 90e-6),
                                      (2e3, 20e-6), (2e3, 120e-6), (1e3, 45e-6), (1e3, 120e-6)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_placement_counts_one_falling_and_one_rising_window(tone, itd, sign, order):
    place = main_run.placement(sign * itd, tone, order)
    first, second = place["first_strobe"], place["second_strobe"]
    assert second - first == pytest.approx(1 / tone)
    assert place["stop"] > second + 100e-9
    # the channel that leads is A exactly when order times itd is positive
    assert (place["rise_a"] < place["rise_b"]) == (order * sign > 0)
    assert abs(place["rise_a"] - place["rise_b"]) == pytest.approx(itd)
    inside = []
    for start, end, kind in windows_of(place["rise_a"], place["rise_b"], tone, place["stop"]):
        assert not start < first < end and not start < second < end
        # the strobe that follows a window waits for its last clk edges
        assert not 0 <= first - end < 1e-6 and not 0 <= second - end < 1e-6
        if first < start and end < second:
            inside.append(kind)
    assert inside == ["fall", "rise"]


def test_placement_of_the_default_deck():
    place = main_run.placement(20e-6, 5e3, 1)
    expected = {"rise_a": -15e-6, "rise_b": 5e-6, "first_strobe": 15e-6, "second_strobe": 215e-6, "stop": 217e-6}
    assert place == pytest.approx(expected)
    swapped = main_run.placement(20e-6, 5e3, -1)
    assert (swapped["rise_a"], swapped["rise_b"]) == pytest.approx((5e-6, -15e-6))
    deck = (main_run.ROOT / "benches" / "main_order.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith(".param rise_a="))
    values = dict(item.split("=") for item in line.split()[1:])
    assert {name: main_run.spice_number(text) for name, text in values.items()} == pytest.approx(expected)


@pytest.mark.parametrize("itd,tone,order", [(99e-6, 5e3, 1), (-99e-6, 5e3, 1), (20e-6, 0.0, 1), (20e-6, 5e3, 0)])
def test_placement_refuses_what_cannot_fit(itd, tone, order):
    with pytest.raises(MeasureError):
        main_run.placement(itd, tone, order)
