import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import tables  # noqa: E402


def test_kit_lib_names_pdk_root_when_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tables.KitError, match="PDK_ROOT is not set"):
        tables.kit_lib()


def test_kit_lib_rejects_a_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tables.KitError, match="sky130.lib.spice"):
        tables.kit_lib()


def test_kit_lib_finds_the_combined_library(monkeypatch, tmp_path):
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert tables.kit_lib() == library


def test_script_fails_before_simulating_without_pdk_root(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(ROOT / "sizing/tables.py"), "--out", str(tmp_path / "tables")],
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr
    assert not (tmp_path / "tables").exists()
