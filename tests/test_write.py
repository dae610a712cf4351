"""Write-path bench: the droop figure, the searches, the Liberty setup and the bad inputs."""

import os
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from wardix import write
from wardix.characterise import spice
from wardix.characterise.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "write"
SCHEMATIC = ROOT / "cells" / "wdx_duplat_1.spice"

needs_kit = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the kit is needed")
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                                   reason="ngspice and the kit are needed")


def row_limit(name, bound):
    rows = tomllib.loads((ROOT / "signoff" / "wardix.limits.toml").read_text())["spec"]
    return next(row[bound] for row in rows if row["name"] == name)


# droop

def dipped(stored, share, vdd=1.2):
    """va and vb at the rails of the stored value, va pulled toward the other rail by share of vdd."""
    time = np.linspace(0, 5e-9, 501)
    rail = vdd if stored else 0.0
    toward = -1 if stored else 1
    va = rail + toward * share * vdd * np.exp(-((time - 1e-9) / 0.2e-9) ** 2)
    return time, {"va": va, "vb": np.full_like(time, rail)}


@pytest.mark.parametrize("stored", [1, 0])
def test_droop_just_past_the_row_fails_it(stored):
    limit = row_limit("duplat_read_droop", "max")
    below = write.read_droop_pct(*dipped(stored, 0.249), 1.2, stored)
    above = write.read_droop_pct(*dipped(stored, 0.251), 1.2, stored)
    assert below == pytest.approx(24.9, abs=1e-6)
    assert above == pytest.approx(25.1, abs=1e-6)
    assert below <= limit < above


def test_droop_is_taken_on_both_read_nodes():
    time, waves = dipped(1, 0.1)
    waves["vb"] = waves["vb"] - 0.2 * 1.2 * (time > 2e-9)
    assert write.read_droop_pct(time, waves, 1.2, 1) == pytest.approx(20.0)


def test_droop_of_a_nan_wave_is_not_measured():
    time, waves = dipped(1, 0.1)
    waves["va"][40] = np.nan
    with pytest.raises(MeasureError):
        write.read_droop_pct(time, waves, 1.2, 1)


def test_droop_with_no_samples_in_its_window_is_not_measured():
    time, waves = dipped(1, 0.1)
    with pytest.raises(MeasureError):
        write.read_droop_pct(time, waves, 1.2, 1, after=6e-9)


# verdicts

def levels(stored, vdd=1.2, **changes):
    values = {net: level * vdd for net, level in write.DICE[stored].items()}
    values.update(qa=stored * vdd, qb=stored * vdd)
    values.update(changes)
    return values


def test_one_sided_write_that_leaves_a_node_undecided_changes_the_state():
    quiet = {"QA": 0.001, "QB": 0.001}
    assert write.one_sided_problems(levels(1), 1.2, 1, quiet) == []
    assert write.one_sided_problems(levels(1, va=0.7), 1.2, 1, quiet)
    assert write.one_sided_problems(levels(1, va_b=0.3), 1.2, 1, quiet)


def test_one_sided_write_that_moves_an_output_counts():
    assert write.one_sided_problems(levels(0), 1.2, 0, {"QA": 0.099, "QB": 0.0}) == []
    assert write.one_sided_problems(levels(0), 1.2, 0, {"QA": 0.0, "QB": 0.101})
    assert write.one_sided_problems(levels(0), 1.2, 0, {"QA": float("nan"), "QB": 0.0})


def test_write_is_complete_only_past_ninety_per_cent():
    assert write.write_problems(levels(1, vb=1.09), 1.2, 1) == []
    assert write.write_problems(levels(1, vb=1.07), 1.2, 1)
    assert write.write_problems(levels(0, qb=0.13), 1.2, 0)


def test_a_nan_at_the_read_time_is_not_a_verdict():
    with pytest.raises(MeasureError):
        write.write_problems(levels(1, va=float("nan")), 1.2, 1)


def test_a_value_read_after_the_run_is_refused():
    with pytest.raises(MeasureError):
        write.at(np.array([0.0, 1e-9]), np.array([0.0, 1.2]), 2e-9, "va")


# skew search

def judge_of(later, earlier, tried=None):
    """A judge that passes a skew of B after A up to later ps, and B before A up to earlier ps."""

    def judge(skews):
        if tried is not None:
            tried.append(list(skews))
        return {skew: later(skew) if skew >= 0 else earlier(-skew) for skew in skews}

    return judge


def test_skew_search_takes_the_largest_passing_skew():
    tried = []
    found = write.tolerated_skew(judge_of(lambda s: s <= 120, lambda s: s <= 120, tried))
    assert found == 120
    assert all(value % 5 == 0 for skews in tried for value in skews)
    assert len(tried) <= 8


@pytest.mark.parametrize("later, earlier", [(120, 80), (80, 120)])
def test_skew_search_takes_the_worse_order(later, earlier):
    found = write.tolerated_skew(judge_of(lambda s: s <= later, lambda s: s <= earlier))
    assert found == 80


def test_skew_search_stops_below_a_failing_grid_skew():
    found = write.tolerated_skew(judge_of(lambda s: s != 100, lambda s: True))
    assert 50 <= found < 100


def test_skew_search_says_at_least_the_reach_when_all_pass():
    assert write.tolerated_skew(judge_of(lambda s: True, lambda s: True)) == 200


def test_skew_search_has_no_answer_when_no_skew_passes():
    assert write.tolerated_skew(judge_of(lambda s: s > 0, lambda s: True)) is None


def test_skew_search_refuses_a_judge_that_skips_a_skew():
    with pytest.raises(MeasureError):
        write.tolerated_skew(lambda skews: {skew: True for skew in skews if skew >= 0})


# Liberty

def slews(data=0.0186e-9, enable=0.0186e-9):
    return {("DA", True): data, ("DA", False): data, ("DB", True): data, ("DB", False): data,
            ("GATEA", False): enable, ("GATEB", False): enable}


def test_liberty_setup_is_each_sides_larger_constraint():
    found = write.liberty_setup(CASES / "setup.lib", "wdx_duplat_1", slews())
    assert found["A"] == pytest.approx(0.15e-9)
    assert found["B"] == pytest.approx(0.18e-9)


def test_liberty_setup_interpolates_between_slews():
    found = write.liberty_setup(CASES / "setup.lib", "wdx_duplat_1", slews(0.3297e-9, 0.3297e-9))
    assert found["A"] == pytest.approx(0.30e-9)


def test_liberty_without_the_cell_or_the_file_gives_none():
    assert write.liberty_setup(CASES / "setup.lib", "wdx_duplat_2", slews()) is None
    assert write.liberty_setup(CASES / "absent.lib", "wdx_duplat_1", slews()) is None


def test_garbled_liberty_fails():
    with pytest.raises(write.LibertyError):
        write.liberty_setup(CASES / "garbled.lib", "wdx_duplat_1", slews())


# inputs and runs

def signoff_environment(monkeypatch, tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    values = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(ROOT)


@pytest.mark.parametrize("name", write.ENVIRONMENT)
def test_bench_without_a_signoff_variable_fails(monkeypatch, capsys, tmp_path, name):
    signoff_environment(monkeypatch, tmp_path, SCHEMATIC)
    monkeypatch.delenv(name)
    assert write.main(["wdx_duplat_1", "--out", str(tmp_path / "out")]) == 1
    assert name in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, capsys, tmp_path):
    signoff_environment(monkeypatch, tmp_path, tmp_path / "absent.spice")
    assert write.main(["wdx_duplat_1", "--out", str(tmp_path / "out")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_netlist_without_storage_labels_fails(monkeypatch, capsys, tmp_path):
    signoff_environment(monkeypatch, tmp_path, CASES / "no_storage.spice")
    assert write.main(["wdx_duplat_1", "--out", str(tmp_path / "out")]) == 1
    assert "no storage net" in capsys.readouterr().err


def test_garbled_supply_fails(monkeypatch, capsys, tmp_path):
    signoff_environment(monkeypatch, tmp_path, SCHEMATIC)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    assert write.main(["wdx_duplat_1", "--out", str(tmp_path / "out")]) == 1
    assert "not a number" in capsys.readouterr().err


class GarbledSession:
    """Stands in for ngspice: every transient returns the garbled data file."""

    def __init__(self, folder, deck, name="session"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def alter_pwl(self, source, points):
        return f"alter @{source}[pwl]"

    def transient(self, stop, step, vectors, setup=()):
        copy = self.folder / "run.txt"
        shutil.copy(CASES / "garbled_wrdata.txt", copy)
        return spice.read_wrdata(copy, vectors, stop)

    def close(self):
        pass


class FlatSession(GarbledSession):
    """Stands in for ngspice: every net stays at 0 V, so no driven pin shows its edges."""

    def transient(self, stop, step, vectors, setup=()):
        time = np.linspace(0, stop, 50)
        return {"time": time, **{vector: np.zeros_like(time) for vector in vectors}}


@needs_kit
@pytest.mark.parametrize("session", [GarbledSession, FlatSession])
def test_garbled_run_fails_the_bench(monkeypatch, capsys, tmp_path, session):
    signoff_environment(monkeypatch, tmp_path, SCHEMATIC)
    monkeypatch.setattr(write.spice, "Session", session)
    assert write.main(["wdx_duplat_1", "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().out == ""
    assert not (tmp_path / "out").exists()


@needs_ngspice
def test_ngspice_error_fails_the_bench(monkeypatch, capsys, tmp_path):
    signoff_environment(monkeypatch, tmp_path, CASES / "unknown_model.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_of_tt(tmp_path)))
    assert write.main(["wdx_duplat_1", "--out", str(tmp_path / "out")]) == 1
    assert "ngspice" in capsys.readouterr().err


def header_of_tt(tmp_path):
    corner, _ = write.library_of("tt", ROOT / "signoff" / "wardix.toml")
    header = tmp_path / "tt.spice"
    header.write_text("\n".join(spice.model_lines(corner)) + "\n")
    return header
