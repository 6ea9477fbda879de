import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pins"
SCRIPT = ROOT / "layout" / "pin_access.tcl"


def run(lefs, tmp_path):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not installed")
    environment = dict(os.environ, GEFACMP_LEFS=" ".join(str(lef) for lef in lefs))
    result = subprocess.run(
        ["openroad", "-threads", str(len(os.sched_getaffinity(0))), "-exit", "-no_init", "-log", str(tmp_path / "pins.log"), str(SCRIPT)],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=600,
    )
    return result.returncode, result.stdout + result.stderr


def test_reachable_pin_passes(tmp_path):
    status, output = run([CASES / "reachable.lef"], tmp_path)
    assert status == 0, output
    assert "pin access: PASS, every one of 28 pins" in output
    assert "gefacmp_case_1 in R0 at offsets 0 1 2 3 4 5 6" in output


def test_every_offset_is_placed_whatever_the_width(tmp_path):
    status, output = run([CASES / "six_sites.lef"], tmp_path)
    assert status == 0, output
    for orient in ["R0", "MX", "MY", "R180"]:
        assert f"gefacmp_case_1 in {orient} at offsets 0 1 2 3 4 5 6" in output


def test_covered_pin_fails(tmp_path):
    status, output = run([CASES / "covered.lef"], tmp_path)
    assert status != 0
    assert "gefacmp_case_1" in output and "/A" in output


def test_missing_lef_fails(tmp_path):
    status, output = run([CASES / "missing.lef"], tmp_path)
    assert status != 0
    assert "no LEF at" in output


def test_lef_without_gefacmp_cell_fails(tmp_path):
    status, output = run([CASES / "no_cell.lef"], tmp_path)
    assert status != 0
    assert "hold no gefacmp cell" in output
