import importlib.util
import pathlib

import pytest

import curves_run
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)


def write(root, bench, run, text, log="command.log"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)
    return folder / log


def trim_log(codes, best):
    lines = [f"code_{code}_mhz = {mhz}" for code, mhz in codes.items()]
    return "\n".join(lines + [f"best_code = {best}", f"best_mhz = {codes[best]}"]) + "\n"


def sweep(offset_mhz, extra=None):
    """A straight trim law through 8 MHz at code 12 plus offset, with the codes in extra added."""
    codes = {code: 8.0 + offset_mhz + 0.12 * (code - 12) for code in curves_run.SWEEP_CODES}
    codes.update(extra or {})
    return codes


# figures of a command

def test_read_figures_reads_every_line(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("best_code = 12\nbest_mhz = 8.00596\n\n")
    assert curves.read_figures(path) == {"best_code": 12, "best_mhz": pytest.approx(8.00596)}


@pytest.mark.parametrize("text", ["best_mhz = 8.0x\n", "best_mhz = nan\n", "Error: no convergence\n",
                                  "best_mhz = 8\nbest_mhz = 9\n", ""])
def test_read_figures_rejects_garbled_logs(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        curves.read_figures(path)


def test_read_figures_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        curves.read_figures(tmp_path / "command.log")


# trim

def test_trim_reads_codes_and_best_of_each_corner(tmp_path):
    typical = sweep(0.0, {11: 7.88})
    slow = sweep(-0.9, {19: 7.968, 20: 8.065})
    write(tmp_path, "trim_curve", "typical_temp_27.0_vdd_1.8", trim_log(typical, 12))
    write(tmp_path, "trim_curve", "slow_cold_temp_27.0_vdd_1.8", trim_log(slow, 19))
    found = curves.read_trim(tmp_path, ["typical", "slow_cold"])
    assert found["typical"]["best"] == 12
    assert found["typical"]["codes"][11] == pytest.approx(7.88)
    assert found["slow_cold"]["best"] == 19
    assert found["slow_cold"]["codes"][19] == pytest.approx(7.968)
    assert list(found["slow_cold"]["codes"]) == sorted(found["slow_cold"]["codes"])


@pytest.mark.parametrize("low, high, best", [(7.95, 8.03, 20), (7.97, 8.05, 19)])
def test_trim_best_code_must_be_nearest_8_mhz_either_way(tmp_path, low, high, best):
    codes = sweep(-0.9, {19: low, 20: high})
    write(tmp_path, "trim_curve", "slow_cold_temp_27.0_vdd_1.8", trim_log(codes, best))
    assert curves.read_trim(tmp_path, ["slow_cold"])["slow_cold"]["best"] == best
    other = 39 - best
    write(tmp_path, "trim_curve", "slow_cold_temp_27.0_vdd_1.8", trim_log(codes, other))
    with pytest.raises(MeasureError):
        curves.read_trim(tmp_path, ["slow_cold"])


def test_trim_missing_sweep_code_or_corner_fails(tmp_path):
    codes = sweep(0.0)
    del codes[28]
    write(tmp_path, "trim_curve", "typical_temp_27.0_vdd_1.8", trim_log(codes, 12))
    with pytest.raises(MeasureError):
        curves.read_trim(tmp_path, ["typical"])
    with pytest.raises(MeasureError):
        curves.read_trim(tmp_path, ["fast_hot"])


def test_run_folder_keeps_fast_hot_apart_from_its_crossing(tmp_path):
    write(tmp_path, "trim_curve", "fast_hot_temp_27.0_vdd_1.8", "best_code = 7\n")
    write(tmp_path, "trim_curve", "fast_hot_low_temp_27.0_vdd_1.8", "best_code = 8\n")
    assert curves.run_folder(tmp_path, "trim_curve", "fast_hot").name == "fast_hot_temp_27.0_vdd_1.8"
    write(tmp_path, "trim_curve", "fast_hot", "best_code = 7\n")
    with pytest.raises(MeasureError):
        curves.run_folder(tmp_path, "trim_curve", "fast_hot")


# drift

def drift_log(code, trimmed, points):
    lines = [f"best_code = {code}", f"trimmed_mhz = {trimmed}"]
    lines += [f"{curves_run.point_name(supply, temp)} = {mhz}" for (supply, temp), mhz in points.items()]
    return "\n".join(lines) + "\n"


def grid(trimmed, changes):
    points = {(supply, temp): trimmed for supply in curves_run.SUPPLIES for temp in curves_run.TEMPERATURES
              if (supply, temp) != (1.8, 27.0)}
    points.update(changes)
    return points


def test_point_names():
    assert curves_run.point_name(1.62, -20.0) == "point_1620mv_m20c_mhz"
    assert curves_run.point_name(1.98, 85.0) == "point_1980mv_85c_mhz"
    assert curves_run.count_name(5e3, -95e-6) == "count_5khz_m95us"
    assert curves_run.count_name(1e3, 480e-6) == "count_1khz_480us"


def test_drift_percent_and_worst_either_order(tmp_path):
    write(tmp_path, "drift_curve", "typical_temp_27.0_vdd_1.8",
          drift_log(12, 8.0, grid(8.0, {(1.98, 85.0): 8.8, (1.62, -20.0): 7.6})))
    write(tmp_path, "drift_curve", "fast_hot_temp_27.0_vdd_1.8",
          drift_log(7, 8.0, grid(8.0, {(1.62, 85.0): 6.8})))
    found = curves.read_drift(tmp_path, ["typical", "fast_hot"])
    pct = curves.drift_pct(found["typical"])
    assert pct[(1.98, 85.0)] == pytest.approx(10.0)
    assert pct[(1.62, -20.0)] == pytest.approx(-5.0)
    assert pct[(1.8, 27.0)] == 0
    assert curves.worst_drift(found) == ("fast_hot", 1.62, 85.0, pytest.approx(-15.0))
    reversed_order = {"fast_hot": found["fast_hot"], "typical": found["typical"]}
    assert curves.worst_drift(reversed_order) == ("fast_hot", 1.62, 85.0, pytest.approx(-15.0))
    found["typical"]["points"][(1.98, 85.0)] = 9.6
    assert curves.worst_drift(found)[:3] == ("typical", 1.98, 85.0)


def test_drift_missing_point_fails(tmp_path):
    points = grid(8.0, {})
    del points[(1.98, -20.0)]
    write(tmp_path, "drift_curve", "typical_temp_27.0_vdd_1.8", drift_log(12, 8.0, points))
    with pytest.raises(MeasureError):
        curves.read_drift(tmp_path, ["typical"])


# skew

def write_skew(root, values, sigma):
    for index, value in enumerate(values, 1):
        write(root, "skew", f"typical_sample_{index}",
              f"skew_s              =  {value * 1e-6:e} targ=  1.37e-05 trig=  1.37e-05\nskew_us = {value}\n",
              "run.log")
    (root / "spec" / "values.csv").write_text(
        f'row,where,value,unit,netlist\nskew,"typical, sigma of {len(values)} samples",{sigma},us,schematic\n')


def test_skew_sigma_of_samples(tmp_path):
    values = [0.5, -0.5, 1.5, -1.5]
    write_skew(tmp_path, values, (5 / 3) ** 0.5)
    read, sigma = curves.read_skew(tmp_path, samples=4)
    assert read == values
    assert sigma == pytest.approx((5 / 3) ** 0.5)


def test_skew_disagreeing_with_signoff_fails(tmp_path):
    write_skew(tmp_path, [0.5, -0.5, 1.5, -1.5], 2 * (5 / 3) ** 0.5)
    with pytest.raises(MeasureError):
        curves.read_skew(tmp_path, samples=4)


def test_skew_missing_or_garbled_sample_fails(tmp_path):
    write_skew(tmp_path, [0.5, -0.5, 1.5, -1.5], (5 / 3) ** 0.5)
    with pytest.raises(MeasureError):
        curves.read_skew(tmp_path, samples=5)
    (tmp_path / "spec" / "skew" / "typical_sample_3" / "run.log").write_text("skew_us = 0.4.1\n")
    with pytest.raises(MeasureError):
        curves.read_skew(tmp_path, samples=4)
    (tmp_path / "spec" / "skew" / "typical_sample_3" / "run.log").write_text("Error: measure skew_s failed\n")
    with pytest.raises(MeasureError):
        curves.read_skew(tmp_path, samples=4)


# count

def count_log(counts):
    lines = []
    for tone, itds in curves_run.COUNT_SWEEPS:
        for itd in itds:
            count, overflow = counts(tone, itd)
            name = curves_run.count_name(tone, itd)
            lines += [f"{name} = {count}", f"{name.replace('count_', 'overflow_')} = {overflow}"]
    return "\n".join(lines) + "\n"


def ideal(tone, itd):
    count = round(16e6 * itd)
    if count > 2047 or count < -2048:
        return max(-2048, min(2047, count)), 1
    return count, 0


def test_count_reads_both_sweeps_with_overflow(tmp_path):
    write(tmp_path, "count_curve", "typical", count_log(ideal))
    found = curves.read_count(tmp_path)
    five = dict((round(itd * 1e6), (count, overflow)) for itd, count, overflow in found[5e3])
    one = dict((round(itd * 1e6), (count, overflow)) for itd, count, overflow in found[1e3])
    assert five[20] == (320, False) and five[-95] == (-1520, False)
    assert one[120] == (1920, False) and one[140] == (2047, True) and one[-480] == (-2048, True)


def test_count_garbled_or_out_of_range_fails(tmp_path):
    write(tmp_path, "count_curve", "typical", count_log(ideal).replace("count_5khz_m20us = -320", "count_5khz_m20us = -320.5"))
    with pytest.raises(MeasureError):
        curves.read_count(tmp_path)
    write(tmp_path, "count_curve", "typical", count_log(lambda tone, itd: (4096, 0)))
    with pytest.raises(MeasureError):
        curves.read_count(tmp_path)


def test_model_events_must_match_the_itds_asked_for():
    text = "event 0 itd_ns = -20000.000 count = -320 overflow = 0\nevent 1 itd_ns = 20000.000 count = 320 overflow = 0\nevents = 2\n"
    assert curves_run.parse_events(text, [-20e-6, 20e-6]) == [(-320, False), (320, False)]
    with pytest.raises(MeasureError):
        curves_run.parse_events(text, [20e-6, -20e-6])
    with pytest.raises(MeasureError):
        curves_run.parse_events(text.replace("events = 2", ""), [-20e-6, 20e-6])
    with pytest.raises(MeasureError):
        curves_run.parse_events(text.replace("count = 320", "count = x"), [-20e-6, 20e-6])


# drawing

def test_curves_are_drawn_small(tmp_path):
    codes = sweep(0.0, {11: 7.88})
    write(tmp_path, "trim_curve", "typical_temp_27.0_vdd_1.8", trim_log(codes, 12))
    path = tmp_path / "curve_trim.png"
    curves.draw_trim(curves.read_trim(tmp_path, ["typical"]), path, "test")
    assert 0 < path.stat().st_size < 100_000
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
