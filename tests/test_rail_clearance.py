import pathlib
import subprocess
import sys

import pytest

from layout.clearance import ClearanceError, violations

ROOT = pathlib.Path(__file__).resolve().parents[1]


def cell(*shapes, size="SIZE 3.840 BY 3.780 ;"):
    body = "\n".join(f"    LAYER {layer} ;\n      RECT 1.000 {y0} 1.500 {y1} ;" for layer, y0, y1 in shapes)
    return f"VERSION 5.7 ;\nMACRO gefacmp_case\n  {size}\n  OBS\n{body}\n  END\nEND gefacmp_case\nEND LIBRARY\n"


def run(*paths):
    return subprocess.run([sys.executable, "-m", "layout.clearance", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("layer,low,high", [("Metal2", 0.355, 3.425), ("Metal3", 0.31, 3.47),
                                            ("Metal4", 0.355, 3.425), ("Metal5", 0.31, 3.47)])
def test_each_layer_at_its_limit_passes_and_just_past_it_fails(layer, low, high):
    assert violations(cell((layer, low, high))) == []
    below = violations(cell((layer, round(low - 0.005, 3), high)))
    above = violations(cell((layer, low, round(high + 0.005, 3))))
    assert len(below) == 1 and "VSS rail" in below[0]
    assert len(above) == 1 and "VDD rail" in above[0]


def test_a_rectangle_given_top_first_is_judged_the_same():
    assert len(violations(cell(("Metal2", 1.0, 0.30)))) == 1


def test_metal1_and_poly_may_reach_the_rails():
    assert violations(cell(("Metal1", -0.22, 0.22), ("GatPoly", 0.30, 3.48))) == []


def test_a_grid_layer_in_a_cell_fails():
    found = violations(cell(("TopMetal1", 1.0, 2.0)))
    assert len(found) == 1 and "TopMetal1" in found[0]


def test_every_cell_of_a_file_is_read():
    text = cell(("Metal2", 1.0, 2.0)) + cell(("Metal2", 0.2, 2.0)).replace("VERSION 5.7 ;\n", "")
    assert len(violations(text)) == 1


def test_the_committed_views_pass():
    result = run(*sorted((ROOT / "lef").glob("*.lef")))
    assert result.returncode == 0, result.stderr


def test_the_cpl_adder_with_its_joins_over_the_rail_fails():
    result = run(ROOT / "tests" / "cases" / "layout" / "cpl_metal2_over_rail.lef")
    assert result.returncode == 1
    assert "gefacmp_fa_cpl_1: Metal2 reaches y = 0.105" in result.stderr


@pytest.mark.parametrize("text,message", [
    (cell(("Metal2", 1.0, 2.0)).replace("RECT 1.000 1.0 1.500 2.0 ;", "RECT 1.000 1.0 1.500 ;"), "cannot read the rectangle"),
    (cell(("Metal2", 1.0, 2.0), size="SIZE 3.840 3.780 ;"), "cannot read the size"),
    (cell(("Metal2", 1.0, 2.0)).replace("  SIZE 3.840 BY 3.780 ;\n", ""), "before its SIZE"),
    (cell(("Metal2", 1.0, 2.0)).replace("END gefacmp_case\n", ""), "has no END"),
    ("VERSION 5.7 ;\nEND LIBRARY\n", "no MACRO"),
])
def test_garbled_input_fails(text, message):
    with pytest.raises(ClearanceError, match=message):
        violations(text)


def test_a_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.lef")
    assert result.returncode == 1
    assert "absent.lef" in result.stderr
