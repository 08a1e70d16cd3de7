# Magic build script

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "plumb" / "layout" / "build_cell.sh"


def build(tmp_path, drawing):
    if not os.environ.get("PDK_ROOT") or shutil.which("magic") is None:
        pytest.fail("Magic or PDK_ROOT is missing")
    cell_tcl = tmp_path / "cell.tcl"
    if drawing is not None:
        cell_tcl.write_text(drawing)
    result = subprocess.run([str(SCRIPT), "probe", str(cell_tcl), str(tmp_path / "probe.gds"), str(tmp_path / "probe.log")],
                            capture_output=True, text=True, timeout=120)
    print(f"magic exit {result.returncode}, GDS written: {(tmp_path / 'probe.gds').exists()}")
    return result


def strip(width_um):
    return ("drc off\nsnap internal\nload probe -silent\n"
            f"box 0um 0um {width_um}um 2um; paint metal1\nsave probe\n")


# draw met1 at its 0.14 um minimum and just under it

def test_minimum_width_passes(tmp_path):
    result = build(tmp_path, strip("0.140"))
    assert result.returncode == 0, result.stdout[-2000:]
    assert (tmp_path / "probe.gds").stat().st_size > 0


def test_width_just_under_minimum_fails(tmp_path):
    result = build(tmp_path, strip("0.135"))
    assert result.returncode != 0
    assert "magic drc: probe has" in (tmp_path / "probe.log").read_text()
    assert not (tmp_path / "probe.gds").exists()


# refuse a missing or garbled drawing

def test_missing_drawing_fails(tmp_path):
    result = build(tmp_path, None)
    assert result.returncode != 0
    assert not (tmp_path / "probe.gds").exists()


def test_garbled_drawing_fails(tmp_path):
    result = build(tmp_path, "drc off\nload probe -silent\nbox 0um 0um 1um; paint metal1 x\nsave probe\n")
    assert result.returncode != 0
    assert not (tmp_path / "probe.gds").exists()
