import os
import stat

import pytest

import standby_run
from standby_run import StandbyError

FRONT_END_LOG = """standby_a           =  1.517610e-07 from=  4.000000e-05 to=  5.000000e-05
front_end_na = 151.761
vdd_v = 1.98
ring_mhz = 7.57346
clk_v               =  1.250000e-03 from=  4.000000e-05 to=  5.000000e-05
idle_v              =  1.979000e+00 from=  4.000000e-05 to=  5.000000e-05
cmp_a_v             =  2.000000e-06 from=  4.000000e-05 to=  5.000000e-05
cmp_b_v             =  3.000000e-06 from=  4.000000e-05 to=  5.000000e-05
window_d_v          =  4.000000e-06 from=  4.000000e-05 to=  5.000000e-05
rail_mv_n1 = 0.00133793
rail_mv_n2 = 0.00596719
rail_mv_n3 = 0.00109195
rail_mv_n4 = 0.00366229
rail_mv_n5 = 0.00210085
rail_mv_n6 = 0.00487015
rail_mv_out = 0.000574269
Total analysis time (seconds) = 95.2
"""
COUNTER_LOG = """counter_a           =  5.318781e-08 from=  2.000000e-06 to=  4.000000e-06
counter_na = 53.1878
outputs_sum         =  2.184003e-06
outputs_v = 2.184E-06
Total analysis time (seconds) = 24.1
"""


def test_supply_is_the_sum_of_both_runs():
    front_end = standby_run.read_figures(FRONT_END_LOG, standby_run.FRONT_END_FIGURES, "front end")
    counter = standby_run.read_figures(COUNTER_LOG, standby_run.COUNTER_FIGURES, "counter")
    values = standby_run.figures(front_end, counter)
    assert values["front_end_na"] == pytest.approx(151.761)
    assert values["counter_na"] == pytest.approx(53.1878)
    assert values["supply_na"] == pytest.approx(204.9488)
    assert values["ring_mhz"] == pytest.approx(7.57346)
    assert values["idle_v"] == pytest.approx(1.979)


def test_the_last_of_repeated_figures_counts_in_either_order():
    assert standby_run.read_figures("counter_na = 10\ncounter_na = 20\n", ["counter_na"], "log") == {"counter_na": 20}
    assert standby_run.read_figures("counter_na = 20\ncounter_na = 10\n", ["counter_na"], "log") == {"counter_na": 10}


@pytest.mark.parametrize("text", [
    COUNTER_LOG.replace("counter_na = 53.1878\n", ""),
    COUNTER_LOG.replace("counter_na = 53.1878", "counter_na = "),
    COUNTER_LOG.replace("counter_na = 53.1878", "counter_na = 53.18.78"),
    COUNTER_LOG.replace("counter_na = 53.1878", "counter_na = nan"),
    COUNTER_LOG.replace("outputs_v = 2.184E-06", "outputs_v = inf"),
    "",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(StandbyError):
        standby_run.read_figures(text, standby_run.COUNTER_FIGURES, "counter")


@pytest.mark.parametrize("line", [
    "Error: measure  counter_a  avg(TRIG) : out of interval",
    " meas tran counter_a avg i(vsup) from=2u to=4u failed!",
    "doAnalyses: TRAN:  Timestep too small",
    "ngspice.c: fatal error",
])
def test_ngspice_errors_fail(line):
    with pytest.raises(StandbyError):
        standby_run.check_log(COUNTER_LOG + line + "\n", "counter")


def test_clean_logs_pass():
    standby_run.check_log(FRONT_END_LOG, "front end")
    standby_run.check_log(COUNTER_LOG, "counter")


def front_end_and_counter(front_end_na=151.761, counter_na=53.1878, outputs_v=2e-6):
    front_end = standby_run.read_figures(FRONT_END_LOG, standby_run.FRONT_END_FIGURES, "front end")
    front_end["front_end_na"] = front_end_na
    return front_end, {"counter_na": counter_na, "outputs_v": outputs_v}


@pytest.mark.parametrize("front_end_na, counter_na", [(-151.761, 53.1878), (151.761, -53.1878), (151.761, 0.0)])
def test_current_out_of_the_supply_fails(front_end_na, counter_na):
    with pytest.raises(StandbyError):
        standby_run.figures(*front_end_and_counter(front_end_na, counter_na))


def test_a_high_counter_output_fails():
    with pytest.raises(StandbyError):
        standby_run.figures(*front_end_and_counter(outputs_v=1.98))


def test_counter_inputs_take_the_front_end_levels():
    front_end, _ = front_end_and_counter()
    lines = standby_run.counter_sources(front_end).splitlines()
    assert "vclk clk 0 0.00125" in lines
    assert "vidle idle 0 1.979" in lines
    assert "vwindow_d window_d 0 4e-06" in lines
    assert len(lines) == 5


def test_front_end_deck_puts_the_listed_cells_before_the_kit():
    lines = standby_run.front_end_deck("head.spice", "cells.spice", "kit.spice").splitlines()
    assert lines[0].startswith("standby:")
    assert lines[1:4] == [".include head.spice", ".include cells.spice", ".include kit.spice"]
    assert not any("$ROOT" in line for line in lines)


def fake_ngspice(folder, front_end_log, counter_log, code=0):
    """An ngspice stand-in that prints the front-end or the counter log, by the deck's title."""
    folder.mkdir()
    (folder / "front_end.log").write_text(front_end_log)
    (folder / "counter.log").write_text(counter_log)
    script = folder / "ngspice"
    script.write_text(f"""#!/bin/sh
if head -1 "$2" | grep -q "routed counter"; then cat {folder}/counter.log; else cat {folder}/front_end.log; fi
exit {code}
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    netlist = tmp_path / "itd_counter.spice"
    netlist.write_text("* counter\n")
    monkeypatch.setattr(standby_run, "COUNTER_NETLIST", netlist)

    def setup(front_end_log=FRONT_END_LOG, counter_log=COUNTER_LOG, code=0):
        fake_ngspice(tmp_path / "bin", front_end_log, counter_log, code)
        monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    return setup


def test_bench_prints_both_currents_and_their_sum(bench, capsys):
    bench()
    assert standby_run.main() == 0
    printed = standby_run.read_figures(capsys.readouterr().out, ["front_end_na", "counter_na", "supply_na"], "out")
    assert printed == pytest.approx({"front_end_na": 151.761, "counter_na": 53.1878, "supply_na": 204.949})


@pytest.mark.parametrize("logs", [
    {"code": 1},
    {"counter_log": COUNTER_LOG.replace("counter_na = 53.1878\n", "")},
    {"front_end_log": FRONT_END_LOG.replace("idle_v ", "idle ")},
    {"counter_log": "Error: no such vector i(vsup)\n" + COUNTER_LOG},
])
def test_bench_fails_on_a_failed_run_or_a_missing_figure(bench, logs, capsys):
    bench(**logs)
    assert standby_run.main() != 0
    assert "supply_na" not in capsys.readouterr().out


def test_bench_without_the_routed_counter_fails(bench, monkeypatch, tmp_path):
    bench()
    monkeypatch.setattr(standby_run, "COUNTER_NETLIST", tmp_path / "missing.spice")
    assert standby_run.main() != 0
