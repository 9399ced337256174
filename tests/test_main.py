import numpy as np
import pytest

import main_run
import typ_count
from measure import MeasureError
from test_benches import main_folder


# ring running time of the counted run: start-up window from RING_START to 5 us, then two windows
@pytest.mark.parametrize("itd, tone, running, stop", [
    (20e-6, 5e3, 3.6e-6 + 40e-6, 217e-6),
    (-30e-6, 5e3, 3.6e-6 + 60e-6, 217e-6),
    (-90e-6, 5e3, 3.6e-6 + 180e-6, 212e-6),
    (120e-6, 1e3, 3.6e-6 + 240e-6, 1017e-6),
    (1e-6, 2e3, 1e-6 + 2e-6, 517e-6),
])
@pytest.mark.parametrize("order", [1, -1])
def test_ring_running_of_known_cases(itd, tone, running, stop, order):
    found = main_run.ring_running(itd, tone, order)
    assert found == pytest.approx((running, stop), abs=1e-9)


def test_ring_running_is_the_same_for_either_sign():
    assert main_run.ring_running(-45e-6, 2e3, 1) == pytest.approx(main_run.ring_running(45e-6, 2e3, 1))


def test_estimate_grows_with_ring_running():
    short = main_run.estimate_minutes(20e-6, 5e3)
    longer = main_run.estimate_minutes(-30e-6, 5e3)
    longest = main_run.estimate_minutes(120e-6, 1e3)
    assert short < longer < longest
    # the extra 20 us of ring running costs what the per-microsecond figures say
    extra = 20 * (main_run.RUNNING_CPU_S_PER_US - main_run.HELD_CPU_S_PER_US) / 60
    assert longer - short == pytest.approx(extra, rel=1e-6)


def test_estimate_line_names_the_case_and_both_machines():
    line = typ_count.estimate_line("-30u", "5k")
    minutes = main_run.estimate_minutes(-30e-6, 5e3)
    assert "ITD=-30u F=5k" in line and "64 us of 217 us" in line
    assert f"about {int(np.ceil(minutes))} minutes" in line
    assert f"({int(np.ceil(1.5 * minutes))} on one 1.5 times slower)" in line


@pytest.mark.parametrize("itd, tone", [("99u", "5k"), ("20u", "0"), ("20x", "5k"), ("", "5k")])
def test_estimate_refuses_what_cannot_run(itd, tone):
    with pytest.raises(MeasureError):
        typ_count.estimate_line(itd, tone)


def test_a_leads_alone_reads_count_and_supply(tmp_path):
    folder = main_folder(tmp_path, -480, 480, itd=-30e-6)
    for name in ("b_leads", "reference"):
        for path in (folder / name).iterdir():
            path.unlink()
        (folder / name).rmdir()
    found = main_run.figures_a_leads(folder)
    assert found == {"count_a_leads": -480, "supply_ua": pytest.approx(12.0, rel=1e-3)}
    # the full figures need the other order and the reference
    with pytest.raises(MeasureError):
        main_run.figures(folder)


def test_a_leads_alone_fails_without_its_supply(tmp_path):
    folder = main_folder(tmp_path, 320, -320)
    (folder / "a_leads" / "supply.txt").unlink()
    with pytest.raises(MeasureError):
        main_run.figures_a_leads(folder)


def test_main_refuses_an_unknown_number_of_orders(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("SIGNOFF_ORDERS", "3")
    monkeypatch.setattr(main_run, "simulate", lambda *args: pytest.fail("simulated"))
    assert main_run.main() == 1
    assert "orders" in capsys.readouterr().err


def test_main_runs_a_leads_alone_for_one_order(monkeypatch, tmp_path, capsys):
    main_folder(tmp_path, 321, -318)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("SIGNOFF_ORDERS", "1")
    asked = []
    monkeypatch.setattr(main_run, "simulate", lambda *args: asked.append(sorted(args[-1])))
    assert main_run.main() == 0
    assert asked == [["a_leads"]]
    printed = capsys.readouterr().out
    assert "count_a_leads = 321" in printed and "count_b_leads" not in printed
