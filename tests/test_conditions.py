import json
from pathlib import Path

import pytest

from wardix import conditions

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "conditions"


def test_the_block_sdc_carries_the_stated_conditions():
    table = conditions.stated(ROOT / "doc" / "cells.rst")
    assert conditions.sdc_problems(table, conditions.sdc_values(ROOT / "block" / "constraint.sdc")) == []


def test_the_table_reads_every_stated_figure():
    table = conditions.stated(CASES / "cells.rst")
    assert table["wdx_dupdff_1"] == {"hardened_setup_ps": {"tt": 1200, "ss": 1650},
                                     "hardened_open_ps": {"tt": 1050, "ss": 1450},
                                     "hardened_high_ps": {"tt": 1250, "ss": 1650}, "skew_ps": 50}
    assert table["wdx_duplat_1"] == {"hardened_setup_ps": {"tt": 1100, "ss": 1450},
                                     "hardened_open_ps": {"tt": 900, "ss": 1300}, "skew_ps": 50}


@pytest.mark.parametrize("document", ["cells.rst", "cells_swapped.rst"])
def test_a_current_sdc_agrees_in_either_row_order(document):
    table = conditions.stated(CASES / document)
    assert conditions.sdc_problems(table, conditions.sdc_values(CASES / "constraint.sdc")) == []


@pytest.mark.parametrize("document", ["cells.rst", "cells_swapped.rst"])
def test_the_largest_setup_is_picked_whichever_row_holds_it(document, tmp_path):
    text = (CASES / document).read_text().replace("     - 1100\n     - 1450\n", "     - 1100\n     - 1700\n")
    path = tmp_path / "cells.rst"
    path.write_text(text)
    table = conditions.stated(path)
    assert conditions.largest(table, "hardened_setup_ps", "ss") == ("wdx_duplat_1", 1700)
    problems = conditions.sdc_problems(table, conditions.sdc_values(CASES / "constraint.sdc"))
    assert len(problems) == 1 and "wdx_duplat_1" in problems[0]


@pytest.mark.parametrize("sdc, name", [("stale_setup.sdc", "hardened_setup"), ("stale_high.sdc", "hardened_high"),
                                       ("stale_skew.sdc", "ab_setup_uncertainty"),
                                       ("stale_open.sdc", "hardened_open_flop"),
                                       ("no_low_pulse.sdc", "-low $hardened_open_flop")])
def test_a_stale_sdc_fails_a_step_away(sdc, name):
    table = conditions.stated(CASES / "cells.rst")
    problems = conditions.sdc_problems(table, conditions.sdc_values(CASES / sdc))
    assert len(problems) == 1 and name in problems[0]


def test_a_flip_flop_clock_low_pulse_25_ps_short_of_the_hardened_open_time_fails():
    table = conditions.stated(CASES / "cells.rst")
    assert conditions.sdc_problems(table, conditions.sdc_values(CASES / "constraint.sdc")) == []
    problems = conditions.sdc_problems(table, conditions.sdc_values(CASES / "stale_open.sdc"))
    assert problems == ["the SDC sets hardened_open_flop to 1425 ps, and the hardened open time of wdx_dupdff_1 "
                        "at ss is 1450 ps"]


@pytest.mark.parametrize("latch_ps, flop_ps", [(1500, 1450), (1300, 1550)])
def test_each_open_pulse_takes_the_largest_of_its_own_kind(latch_ps, flop_ps, tmp_path):
    """The latch's enable and the flip-flop's clock low phase each take their own kind's figure, whichever of the
    two is larger."""
    text = (CASES / "cells.rst").read_text().replace("     - 900\n     - 1300\n", f"     - 900\n     - {latch_ps}\n")
    text = text.replace("     - 1050\n     - 1450\n", f"     - 1050\n     - {flop_ps}\n")
    path = tmp_path / "cells.rst"
    path.write_text(text)
    table = conditions.stated(path)
    assert conditions.largest(table, "hardened_open_ps", "ss", "latch") == ("wdx_duplat_1", latch_ps)
    assert conditions.largest(table, "hardened_open_ps", "ss", "flip-flop") == ("wdx_dupdff_1", flop_ps)
    sdc = conditions.sdc_values(CASES / "constraint.sdc")
    sdc.update(hardened_open_latch=latch_ps / 1000, hardened_open_flop=flop_ps / 1000)
    assert conditions.sdc_problems(table, sdc) == []


def test_a_cell_unknown_to_the_strike_bench_has_no_kind():
    with pytest.raises(conditions.ConditionsError, match="nokit_lat"):
        conditions.kind("nokit_lat")


@pytest.mark.parametrize("sdc", ["no_high.sdc", "no_open.sdc", "garbled.sdc", "garbled_pulse.sdc", "absent.sdc"])
def test_an_sdc_without_its_numbers_fails(sdc):
    with pytest.raises(conditions.ConditionsError):
        conditions.sdc_values(CASES / sdc)


@pytest.mark.parametrize("document", ["cells_no_table.rst", "cells_short_row.rst", "cells_garbled.rst",
                                      "absent.rst"])
def test_a_missing_or_garbled_table_fails(document):
    with pytest.raises(conditions.ConditionsError):
        conditions.stated(CASES / document)


def write_records(folder, cell, figures):
    (folder / cell).mkdir(parents=True, exist_ok=True)
    for corner, record in figures.items():
        (folder / cell / f"{corner}.json").write_text(json.dumps({"cell": cell, "corner": corner, **record}))


def test_bench_records_agree_or_fail_a_step_away(tmp_path):
    table = conditions.stated(CASES / "cells.rst")
    tt = {"hardened_setup_ps": 1200, "hardened_open_ps": 1050, "hardened_high_ps": 1250}
    ss = {"hardened_setup_ps": 1650, "hardened_open_ps": 1450, "hardened_high_ps": 1650}
    write_records(tmp_path, "wdx_dupdff_1", {"tt": tt, "ss": ss})
    assert conditions.measured_problems(table, tmp_path, ["wdx_dupdff_1"]) == []
    write_records(tmp_path, "wdx_dupdff_1", {"ss": {**ss, "hardened_setup_ps": 1675}})
    problems = conditions.measured_problems(table, tmp_path, ["wdx_dupdff_1"])
    assert len(problems) == 1 and "1675" in problems[0]
    write_records(tmp_path, "wdx_dupdff_1", {"ss": {**ss, "hardened_open_ps": 1425}})
    problems = conditions.measured_problems(table, tmp_path, ["wdx_dupdff_1"])
    assert len(problems) == 1 and "hardened_open_ps 1450" in problems[0]


def test_a_missing_record_or_figure_or_row_fails(tmp_path):
    table = conditions.stated(CASES / "cells.rst")
    with pytest.raises(conditions.ConditionsError, match="no strike record"):
        conditions.measured_problems(table, tmp_path, ["wdx_duplat_1"])
    write_records(tmp_path, "wdx_duplat_1", {"tt": {"runs": 12}, "ss": {"runs": 12}})
    with pytest.raises(conditions.ConditionsError, match="hardened_setup_ps"):
        conditions.measured_problems(table, tmp_path, ["wdx_duplat_1"])
    assert conditions.measured_problems(table, tmp_path, ["wdx_dupedff_1"]) == [
        "wdx_dupedff_1 has no row in the table of conditions of use"]


def test_the_command_fails_on_a_stale_sdc(capsys):
    assert conditions.main(["--doc", str(CASES / "cells.rst"), "--sdc", str(CASES / "constraint.sdc")]) == 0
    assert conditions.main(["--doc", str(CASES / "cells.rst"), "--sdc", str(CASES / "stale_setup.sdc")]) == 1
    assert "hardened_setup" in capsys.readouterr().err


def test_the_block_clock_phases_cover_the_hardened_high_and_open_times():
    period = [line.split()[2] for line in (ROOT / "block" / "constraint.sdc").read_text().splitlines()
              if line.startswith("set clk_period ")]
    assert len(period) == 1
    sdc = conditions.sdc_values(ROOT / "block" / "constraint.sdc")
    for name in ("hardened_high", "hardened_open_latch", "hardened_open_flop"):
        assert float(period[0]) / 2 >= sdc[name], name
