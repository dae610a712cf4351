"""Setup and hold searched again at a 1 ps step, against the Liberty."""

import re
from pathlib import Path

import pytest

from wardix import constraints, write
from wardix.characterise import cells
from wardix.characterise.measure import MeasureError
from wardix.write import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "write"
NETLIST = ROOT / "build" / "extracted" / "wdx_dicelat_1.spice"
TYPICAL = ROOT / "lib" / "wardix_typ_1p20V_25C.lib"


def check(liberty_ps, measured_ps, kind="hold", taken=None):
    return constraints.Check("Q", kind, "rise", liberty_ps * 1e-12, measured_ps * 1e-12, taken)


@pytest.mark.parametrize("liberty_ps, measured_ps, agrees", [
    (100, 105, True), (100, 105.1, False), (100, 94.9, False),
    (20, 22, True), (20, 22.1, False), (20, 17.9, False),
    (-1011, -1061.5, True), (-1011, -1062.2, False)])
def test_agreement_is_five_percent_or_two_picoseconds(liberty_ps, measured_ps, agrees):
    assert check(liberty_ps, measured_ps).agrees is agrees


@pytest.mark.parametrize("first, second", [((100, 110), (200, 204)), ((200, 204), (100, 110))])
def test_the_largest_error_is_taken_in_either_order(first, second):
    found = constraints.figures([check(*first), check(*second)])
    assert found["worst_error_ps"] == pytest.approx(10)
    assert found["constraint_misses"] == 1


def test_a_setup_not_taken_is_counted():
    found = constraints.figures([check(100, 101, "setup", True), check(100, 102, "setup", False)])
    assert (found["constraint_misses"], found["setup_not_taken"]) == (0, 1)


def test_no_checks_or_an_untried_setup_fail():
    with pytest.raises(MeasureError):
        constraints.figures([])
    with pytest.raises(MeasureError):
        constraints.figures([check(100, 101, "setup", None)])


def test_the_first_grid_point_is_read_for_each_kind_and_edge():
    side = cells.SIDES["wdx_duplat_1"][0]
    found = constraints.liberty_point(CASES / "setup.lib", "wdx_duplat_1", side)
    assert found == pytest.approx({("setup", "rise"): 0.15e-9, ("setup", "fall"): 0.12e-9,
                                   ("hold", "rise"): -0.9e-9, ("hold", "fall"): -0.9e-9})


@pytest.mark.parametrize("name, cell, side", [("setup.lib", "wdx_duplat_1", 1), ("setup.lib", "wdx_duplat_2", 0),
                                              ("garbled.lib", "wdx_duplat_1", 1), ("absent.lib", "wdx_duplat_1", 0)])
def test_a_missing_arc_cell_or_file_or_a_garbled_one_fails(name, cell, side):
    with pytest.raises(LibertyError):
        constraints.liberty_point(CASES / name, cell, cells.SIDES["wdx_duplat_1"][side])


def test_the_bench_without_signoff_fails(monkeypatch, capsys):
    for name in write.SIGNOFF_INPUTS:
        monkeypatch.delenv(name, raising=False)
    assert constraints.main(["wdx_dicelat_1"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_a_liberty_off_by_more_than_five_percent_is_caught(tmp_path, capsys):
    assert NETLIST.is_file(), "build the library first (make all)"
    text = TYPICAL.read_text()
    cell = text.index("cell (wdx_dicelat_1)")
    arc = text.index("timing_type : setup_falling;", cell)
    values = text.index("fall_constraint", arc)
    first = re.compile(r'values \( \\\n"([-\d.e]+)').search(text, values)
    moved = float(first.group(1)) * 0.8
    liberty = tmp_path / "moved.lib"
    liberty.write_text(text[:first.start(1)] + f"{moved:g}" + text[first.end(1):])

    assert constraints.main(["wdx_dicelat_1", "--netlist", str(NETLIST), "--corner", "tt", "--liberty", str(liberty),
                             "--out", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["constraint_misses"]) == 1


def test_a_constraint_that_is_not_a_number_fails(tmp_path):
    text = (CASES / "setup.lib").read_text().replace('"0.15, 0.25"', '"nan, 0.25"', 1)
    (tmp_path / "nan.lib").write_text(text)
    with pytest.raises(LibertyError, match="not a number"):
        constraints.liberty_point(tmp_path / "nan.lib", "wdx_duplat_1", cells.SIDES["wdx_duplat_1"][0])
