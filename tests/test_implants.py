"""layout/implants.py on small layouts drawn here with known enclosures, and on the drawn buffer with a planted tap bug."""

import pathlib
import shutil
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "tap_implant_enclosure.patch"
sys.path.insert(0, str(ROOT / "layout"))
import implants  # noqa: E402

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)


def write(tmp_path, shapes, name="case"):
    """shapes: (layer, x0, y0, x1, y1) in um; returns the GDS path."""
    cell = gdstk.Cell(name)
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path


def device(layer, x, top=0.125, bottom=0.125, side=0.125, active=DIFF):
    """A 1 x 0.5 um diffusion at x with its implant drawn top, bottom and side um beyond it."""
    return [(active, x, 0.0, x + 1.0, 0.5), (layer, x - side, -bottom, x + 1.0 + side, 0.5 + top)]


def test_full_enclosure_passes_and_a_hair_under_fails_on_its_own_rule(tmp_path):
    assert implants.violations(write(tmp_path, device(NSDM, 0.0))) == {"nsd.5a": [], "psd.5a": []}
    found = implants.violations(write(tmp_path, device(NSDM, 0.0, top=0.12)))
    assert found["psd.5a"] == []
    [(x, y)] = found["nsd.5a"]
    # the short side is the top edge, between the diffusion's 0.5 and the implant's 0.62
    assert x == pytest.approx(0.5) and 0.5 <= y <= 0.62


def test_p_implant_and_tap_report_psd_not_nsd(tmp_path):
    found = implants.violations(write(tmp_path, device(PSDM, 0.0, bottom=0.12, active=TAP)))
    assert found["nsd.5a"] == []
    [(x, y)] = found["psd.5a"]
    assert x == pytest.approx(0.5) and -0.12 <= y <= 0.0


def test_limit_is_neither_halved_nor_doubled(tmp_path):
    # 0.07 passes a halved limit and 0.13 fails a doubled one
    assert implants.violations(write(tmp_path, device(NSDM, 0.0, side=0.07)))["nsd.5a"]
    assert implants.violations(write(tmp_path, device(NSDM, 0.0, side=0.13)))["nsd.5a"] == []


@pytest.mark.parametrize("first, second", [(0.12, 0.10), (0.10, 0.12)])
def test_two_short_devices_in_either_order_are_both_reported(tmp_path, first, second):
    shapes = device(NSDM, 0.0, top=first) + device(NSDM, 3.0, top=second)
    found = implants.violations(write(tmp_path, shapes))
    assert sorted(round(x, 1) for x, _ in found["nsd.5a"]) == [0.5, 3.5]


def test_diffusion_reaching_out_of_its_implant_is_reported(tmp_path):
    shapes = [(DIFF, 0.0, 0.0, 1.0, 0.5), (NSDM, -0.125, -0.125, 0.6, 0.625)]
    assert implants.violations(write(tmp_path, shapes))["nsd.5a"]


def test_main_exit_codes(tmp_path, capsys):
    good = write(tmp_path, device(NSDM, 0.0), "good")
    bad = write(tmp_path, device(PSDM, 0.0, top=0.12), "bad")
    assert implants.main([str(good)]) == 0
    assert implants.main([str(good), str(bad)]) == 1
    assert implants.main([str(bad), str(good)]) == 1
    out = capsys.readouterr().out
    assert "psd.5a 1" in out and "psd.5a at (0.500," in out


def test_missing_garbled_or_empty_input_fails(tmp_path):
    with pytest.raises(implants.LayoutError):
        implants.violations(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(implants.LayoutError):
        implants.violations(garbled)
    with pytest.raises(implants.LayoutError):
        implants.violations(write(tmp_path, [(NSDM, 0.0, 0.0, 1.0, 1.0)], "nodiff"))
    with pytest.raises(implants.LayoutError):
        implants.violations(write(tmp_path, [(DIFF, 0.0, 0.0, 1.0, 1.0)], "noimplant"))
    assert implants.main([str(tmp_path / "absent.gds")]) == 2
    assert implants.main([]) == 2


@pytest.mark.parametrize("planted", [False, True])
def test_planted_tap_implant_bug_is_caught_on_the_drawn_buffer(tmp_path, planted):
    """The buffer drawn from a copy of layout/, with and without the planted tap bug."""
    for folder in ("layout", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if planted:
        subprocess.run(["git", "apply", str(PATCH)], cwd=tmp_path, check=True)
    subprocess.run([sys.executable, "layout/itd_buf.py"], cwd=tmp_path, check=True, capture_output=True)
    found = implants.violations(tmp_path / "build" / "gds" / "itd_buf.gds")
    if planted:
        # the substrate tap's psdm, 0.120 um above the tap's top edge at y = 0.400
        assert found["nsd.5a"] == [] and len(found["psd.5a"]) == 1
        assert 0.4 <= found["psd.5a"][0][1] <= 0.52
    else:
        assert found == {"nsd.5a": [], "psd.5a": []}
