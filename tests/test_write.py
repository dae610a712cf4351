"""Write-path bench of the latch and the flip-flop: the droop figure, the verdicts, the searches, the Liberty setup
and the bad inputs."""

import csv
import os
import re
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
FLIP_FLOP = ROOT / "cells" / "wdx_dupdff_1.spice"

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
    assert write.one_sided_problems(levels(1), 1.2, write.DICE[1], quiet) == []
    assert write.one_sided_problems(levels(1, va=0.7), 1.2, write.DICE[1], quiet)
    assert write.one_sided_problems(levels(1, va_b=0.3), 1.2, write.DICE[1], quiet)


def test_one_sided_write_that_moves_an_output_counts():
    assert write.one_sided_problems(levels(0), 1.2, write.DICE[0], {"QA": 0.099, "QB": 0.0}) == []
    assert write.one_sided_problems(levels(0), 1.2, write.DICE[0], {"QA": 0.0, "QB": 0.101})
    assert write.one_sided_problems(levels(0), 1.2, write.DICE[0], {"QA": float("nan"), "QB": 0.0})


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


def test_liberty_without_the_cell_gives_none():
    assert write.liberty_setup(CASES / "setup.lib", "wdx_duplat_2", slews()) is None


def test_missing_liberty_fails():
    with pytest.raises(write.LibertyError):
        write.liberty_setup(CASES / "absent.lib", "wdx_duplat_1", slews())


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


CELLS = {"wdx_duplat_1": SCHEMATIC, "wdx_dupdff_1": FLIP_FLOP}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("name", write.ENVIRONMENT)
def test_bench_without_a_signoff_variable_fails(monkeypatch, capsys, tmp_path, name, cell):
    signoff_environment(monkeypatch, tmp_path, CELLS[cell])
    monkeypatch.delenv(name)
    assert write.main([cell, "--out", str(tmp_path / "out")]) == 1
    assert name in capsys.readouterr().err


@pytest.mark.parametrize("cell", CELLS)
def test_missing_netlist_fails(monkeypatch, capsys, tmp_path, cell):
    signoff_environment(monkeypatch, tmp_path, tmp_path / "absent.spice")
    assert write.main([cell, "--out", str(tmp_path / "out")]) == 1
    assert "no netlist" in capsys.readouterr().err


@pytest.mark.parametrize("cell, netlist", [("wdx_duplat_1", "no_storage.spice"),
                                           ("wdx_dupdff_1", "dupdff_no_storage.spice")])
def test_netlist_without_storage_labels_fails(monkeypatch, capsys, tmp_path, cell, netlist):
    signoff_environment(monkeypatch, tmp_path, CASES / netlist)
    assert write.main([cell, "--out", str(tmp_path / "out")]) == 1
    assert "no storage net" in capsys.readouterr().err


def test_garbled_flip_flop_netlist_fails(monkeypatch, capsys, tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(FLIP_FLOP.read_text().replace("XN10 m_va m_va_b VSS VSS sg13_lv_nmos", "XN10 m_va=m_va_b"))
    signoff_environment(monkeypatch, tmp_path, garbled)
    assert write.main(["wdx_dupdff_1", "--out", str(tmp_path / "out")]) == 1
    assert "unreadable instance line" in capsys.readouterr().err


def test_netlist_of_another_cell_fails(monkeypatch, capsys, tmp_path):
    signoff_environment(monkeypatch, tmp_path, SCHEMATIC)
    assert write.main(["wdx_dupdff_1", "--out", str(tmp_path / "out")]) == 1
    assert "no .subckt wdx_dupdff_1" in capsys.readouterr().err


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


class SilentSession(GarbledSession):
    """Stands in for ngspice: no transient writes its data file."""

    def transient(self, stop, step, vectors, setup=()):
        return spice.read_wrdata(self.folder / "run.txt", vectors, stop)


@needs_kit
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("session", [GarbledSession, FlatSession, SilentSession])
def test_garbled_run_fails_the_bench(monkeypatch, capsys, tmp_path, session, cell):
    signoff_environment(monkeypatch, tmp_path, CELLS[cell])
    monkeypatch.setattr(write.spice, "Session", session)
    assert write.main([cell, "--out", str(tmp_path / "out")]) == 1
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


# flip-flop: droop and verdicts

def core_waves(stored, dips, vdd=1.2):
    """Both cores' read nodes at the rails of the stored value, each net in dips pulled toward the other rail by
    its share of vdd, one after another."""
    time = np.linspace(0, 5e-9, 501)
    rail = vdd if stored else 0.0
    toward = -1 if stored else 1
    waves = {net: np.full_like(time, rail) for net in ("m_va", "m_vb", "s_va", "s_vb")}
    for order, (net, share) in enumerate(dips.items()):
        waves[net] = waves[net] + toward * share * vdd * np.exp(-((time - (1 + order) * 1e-9) / 0.2e-9) ** 2)
    return time, waves


@pytest.mark.parametrize("core", ["m_", "s_"])
@pytest.mark.parametrize("stored", [1, 0])
def test_flip_flop_droop_just_past_the_row_fails_it(stored, core):
    limit = row_limit("dupdff_read_droop", "max")
    below = write.read_droop_pct(*core_waves(stored, {f"{core}vb": 0.249}), 1.2, stored, core=core)
    above = write.read_droop_pct(*core_waves(stored, {f"{core}va": 0.251}), 1.2, stored, core=core)
    assert below == pytest.approx(24.9, abs=1e-6)
    assert above == pytest.approx(25.1, abs=1e-6)
    assert below <= limit < above


@pytest.mark.parametrize("core", ["m_", "s_"])
@pytest.mark.parametrize("va, vb", [(0.1, 0.2), (0.2, 0.1)])
def test_flip_flop_droop_takes_the_worse_read_node(core, va, vb):
    time, waves = core_waves(1, {f"{core}va": va, f"{core}vb": vb})
    assert write.read_droop_pct(time, waves, 1.2, 1, core=core) == pytest.approx(20.0)


@pytest.mark.parametrize("core, other", [("m_", "s_"), ("s_", "m_")])
def test_flip_flop_droop_is_taken_on_the_offered_core_alone(core, other):
    time, waves = core_waves(0, {f"{core}va": 0.05, f"{other}va": 0.6})
    assert write.read_droop_pct(time, waves, 1.2, 0, core=core) == pytest.approx(5.0)


def flip_flop_levels(master, slave, vdd=1.2, **changes):
    values = {f"m_{net}": level * vdd for net, level in write.DICE[master].items()}
    values.update({f"s_{net}": level * vdd for net, level in write.DICE[slave].items()})
    values.update(qa=slave * vdd, qb=slave * vdd)
    values.update(changes)
    return values


def test_flip_flop_one_sided_write_counts_either_core():
    expected = write.FLIP_FLOP.levels(1)
    quiet = {"QA": 0.0, "QB": 0.0}
    assert write.one_sided_problems(flip_flop_levels(1, 1), 1.2, expected, quiet) == []
    assert write.one_sided_problems(flip_flop_levels(1, 1, s_vb=0.1), 1.2, expected, quiet)
    assert write.one_sided_problems(flip_flop_levels(1, 1, m_va_b=0.5), 1.2, expected, quiet)


def test_flip_flop_write_is_complete_only_when_both_cores_are():
    assert write.write_problems(flip_flop_levels(1, 1, m_vb=1.09, s_vb=1.09), 1.2, 1, write.FLIP_FLOP) == []
    assert write.write_problems(flip_flop_levels(1, 1, s_vb=1.07), 1.2, 1, write.FLIP_FLOP)
    assert write.write_problems(flip_flop_levels(1, 1, m_va_b=0.13), 1.2, 1, write.FLIP_FLOP)
    assert write.write_problems(flip_flop_levels(0, 0, qa=0.13), 1.2, 0, write.FLIP_FLOP)


# flip-flop: the one-sided cases

def flip_flop_bench(tmp_path):
    return write.bench_of("wdx_dupdff_1", FLIP_FLOP, "tt", 1.2, ["* header"], tmp_path / "bench")


@needs_kit
def test_flip_flop_one_sided_cases_reach_every_phase(tmp_path):
    copies = flip_flop_bench(tmp_path).one_sided_copies()
    assert len(copies) == 12
    found = set()
    for copy in copies:
        changed = tuple(sorted(pin for pin in ("DA", "DB") if pin in copy.edges))
        pulsing = tuple(sorted(pin for pin in ("CLKA", "CLKB") if pin in copy.edges))
        held = {pin: copy.start[pin] for pin in ("CLKA", "CLKB") if pin not in copy.edges}
        for pin in changed:
            assert [level for _, level in copy.edges[pin]] == [1 - copy.stored, copy.stored]
        for pin in pulsing:
            assert copy.start[pin] == 0 and [level for _, level in copy.edges[pin]] == [1, 0]
        found.add((copy.stored, changed, pulsing, tuple(held.items()), copy.case["core"]))
    for stored in (1, 0):
        for data, clock, other in (("DA", "CLKA", "CLKB"), ("DB", "CLKB", "CLKA")):
            assert (stored, (data,), ("CLKA", "CLKB"), (), "m_") in found
            assert (stored, ("DA", "DB"), (clock,), ((other, 0),), "s_") in found
            assert (stored, ("DA", "DB"), (clock,), ((other, 1),), "m_") in found


def offered_to_slave(bench, stored):
    return next(copy for copy in bench.one_sided_copies()
                if copy.stored == stored and copy.case["core"] == "s_" and copy.case["clock"] == "CLKA")


def ideal_edges(copy):
    found = {}
    for pin in write.FLIP_FLOP.inputs:
        level, edges = copy.start[pin], []
        for moment, new in copy.edges.get(pin, []):
            edges.append((moment, new > level))
            level = new
        found[pin] = edges
    return found


def slave_case_waves(copy, master_takes=True, late=None, vdd=1.2):
    """Both cores at the stored value, the master at the new one from 0.5 ns to 4.6 ns when it takes it, the
    slave's va 10 % of vdd from its rail at 2 ns, and the nets of late at their volts from 6 ns on."""
    time = np.linspace(0, 7.8e-9, 781)
    waves = {"time": time, "qa": np.full_like(time, copy.stored * vdd), "qb": np.full_like(time, copy.stored * vdd)}
    for net, level in write.FLIP_FLOP.levels(copy.stored).items():
        waves[net] = np.full_like(time, level * vdd)
    if master_takes:
        for net, level in write.DICE[1 - copy.stored].items():
            waves[f"m_{net}"] = np.where((time > 0.5e-9) & (time < 4.6e-9), level * vdd, waves[f"m_{net}"])
    toward = -1 if copy.stored else 1
    waves["s_va"] = waves["s_va"] + toward * 0.1 * vdd * np.exp(-((time - 2e-9) / 0.2e-9) ** 2)
    for net, volts in (late or {}).items():
        waves[net] = np.where(time >= 6e-9, volts, waves[net])
    return waves


QUIET = {"QA": 0.0, "QB": 0.0}


@needs_kit
@pytest.mark.parametrize("stored", [1, 0])
def test_flip_flop_slave_case_takes_the_slave_droop_and_both_cores(tmp_path, stored):
    bench = flip_flop_bench(tmp_path)
    copy = offered_to_slave(bench, stored)
    problems, droop = bench.one_sided_verdict(slave_case_waves(copy), ideal_edges(copy), copy, QUIET)
    assert problems == []
    assert droop == pytest.approx(10.0)


@needs_kit
def test_flip_flop_slave_that_takes_a_one_sided_write_counts(tmp_path):
    bench = flip_flop_bench(tmp_path)
    copy = offered_to_slave(bench, 1)
    problems, _ = bench.one_sided_verdict(slave_case_waves(copy, late={"s_vb": 0.0, "s_vb_b": 1.2}),
                                          ideal_edges(copy), copy, QUIET)
    assert any(problem.startswith("s_vb ") for problem in problems)


@needs_kit
def test_flip_flop_slave_case_whose_master_keeps_the_old_value_is_refused(tmp_path):
    bench = flip_flop_bench(tmp_path)
    copy = offered_to_slave(bench, 0)
    with pytest.raises(write.RefusedRun, match="does not hold the new value"):
        bench.one_sided_verdict(slave_case_waves(copy, master_takes=False), ideal_edges(copy), copy, QUIET)


class SourceSession(GarbledSession):
    """Stands in for ngspice: every driven pin follows its source, and every other net keeps the level that the
    deck starts it at (an output that of its copy's va, the slave's in a flip-flop)."""

    def __init__(self, folder, deck, name="session"):
        super().__init__(folder, deck, name)
        self.sources = {}
        for line in deck.splitlines():
            if line.startswith("vsrc_"):
                words = line[line.index("pwl(") + 4:line.rindex(")")].split()
                self.sources[line.split()[0]] = [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]
        self.start = {found.group(1): float(found.group(2))
                      for found in re.finditer(r"^\.ic v\(([^)]*)\)=(\S+)$", deck, re.M)}

    def alter_pwl(self, source, points):
        self.sources[source] = list(points)
        return f"alter @{source}[pwl]"

    def transient(self, stop, step, vectors, setup=()):
        time = np.linspace(0, stop, 4001)
        found = {"time": time}
        for vector in vectors:
            node = vector[2:-1]
            pin, copy = node.rsplit("_", 1)
            if f"vsrc_{node}" in self.sources:
                moments, volts = zip(*self.sources[f"vsrc_{node}"])
                found[vector] = np.interp(time, moments, volts)
            elif pin in ("qa", "qb"):
                found[vector] = np.full_like(time, self.start.get(f"s_va_{copy}", self.start.get(f"va_{copy}")))
            else:
                found[vector] = np.full_like(time, self.start[node])
        return found


@needs_kit
@pytest.mark.parametrize("order", [(3, 8), (8, 3)])
def test_flip_flop_counts_each_changed_case_and_keeps_the_worst_droop(monkeypatch, tmp_path, order):
    monkeypatch.setattr(write.spice, "Session", SourceSession)
    bench = flip_flop_bench(tmp_path)
    labels = [copy.label for copy in bench.one_sided_copies()]
    scripted = {labels[order[0]]: ([], 12.0), labels[order[1]]: (["s_va at 0.000 V"], 21.0)}
    monkeypatch.setattr(write.FlipFlopBench, "one_sided_verdict",
                        lambda self, waves, measured, copy, outputs: scripted.get(copy.label, ([], 1.0)))
    flips, droop, cases = bench.one_sided()
    assert (flips, droop, cases) == (1, 21.0, 12)
    assert flips > row_limit("dupdff_single_path", "max")


@needs_kit
def test_flip_flop_run_whose_master_never_takes_the_value_is_refused(monkeypatch, capsys, tmp_path):
    signoff_environment(monkeypatch, tmp_path, FLIP_FLOP)
    monkeypatch.setattr(write.spice, "Session", SourceSession)
    assert write.main(["wdx_dupdff_1", "--out", str(tmp_path / "out")]) == 1
    assert "does not hold the new value" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# flip-flop: skew

@needs_kit
@pytest.mark.parametrize("setups", [(150e-12, 250e-12), (250e-12, 150e-12), (900e-12, 100e-12), (100e-12, 900e-12)])
@pytest.mark.parametrize("later, earlier", [(120, 80), (80, 120)])
def test_flip_flop_skew_takes_the_worse_clock_with_each_sides_own_lead(monkeypatch, tmp_path, later, earlier,
                                                                        setups):
    bench = flip_flop_bench(tmp_path)
    tried = []

    def writes(copies):
        tried.extend(copies)
        skews = [copy.case["skew_ps"] for copy in copies]
        return {index: skew <= later if skew >= 0 else -skew <= earlier for index, skew in enumerate(skews)}

    monkeypatch.setattr(bench, "writes", writes)
    assert bench.skew(dict(zip("AB", setups))) == 80
    for copy in tried:
        rise = {clock: copy.edges[clock][0][0] for clock in ("CLKA", "CLKB")}
        assert rise["CLKB"] - rise["CLKA"] == pytest.approx(copy.case["skew_ps"] * 1e-12)
        assert min(rise.values()) == bench.rise
        for (data, clock), setup in zip((("DA", "CLKA"), ("DB", "CLKB")), setups):
            assert rise[clock] - copy.edges[data][0][0] == pytest.approx(setup + 50e-12)
            assert copy.edges[data][0][0] >= write.WRITE_OPEN - 1e-15
            assert copy.edges[clock][1] == (rise[clock] + write.WRITE_HIGH, 0)


@needs_kit
@pytest.mark.parametrize("reach, meets", [(45, False), (50, True)])
def test_flip_flop_skew_just_short_of_the_row_fails_it(monkeypatch, tmp_path, reach, meets):
    bench = flip_flop_bench(tmp_path)
    monkeypatch.setattr(bench, "writes", lambda copies: {index: abs(copy.case["skew_ps"]) <= reach
                                                         for index, copy in enumerate(copies)})
    found = bench.skew({"A": 150e-12, "B": 150e-12})
    assert found == reach
    assert (found >= row_limit("dupdff_skew", "min")) == meets


# flip-flop: Liberty

def clock_slews(data=0.0186e-9, clock=0.0186e-9):
    return {("DA", True): data, ("DA", False): data, ("DB", True): data, ("DB", False): data,
            ("CLKA", True): clock, ("CLKB", True): clock}


def test_flip_flop_liberty_setup_is_each_sides_larger_rising_edge_constraint():
    found = write.liberty_setup(CASES / "dupdff_setup.lib", "wdx_dupdff_1", clock_slews(), write.FLIP_FLOP)
    assert found["A"] == pytest.approx(0.15e-9)
    assert found["B"] == pytest.approx(0.18e-9)


def test_flip_flop_liberty_setup_follows_the_sides(tmp_path):
    swapped = tmp_path / "swapped.lib"
    text = (CASES / "dupdff_setup.lib").read_text()
    for old, new in (("DA", "DX"), ("DB", "DA"), ("DX", "DB"), ("CLKA", "CLKX"), ("CLKB", "CLKA"), ("CLKX", "CLKB")):
        text = text.replace(old, new)
    swapped.write_text(text)
    found = write.liberty_setup(swapped, "wdx_dupdff_1", clock_slews(), write.FLIP_FLOP)
    assert found["A"] == pytest.approx(0.18e-9)
    assert found["B"] == pytest.approx(0.15e-9)


def test_flip_flop_liberty_setup_interpolates_between_slews():
    found = write.liberty_setup(CASES / "dupdff_setup.lib", "wdx_dupdff_1", clock_slews(0.3297e-9, 0.3297e-9),
                                write.FLIP_FLOP)
    assert found["A"] == pytest.approx(0.30e-9)
    assert found["B"] == pytest.approx(0.33e-9)


def test_latch_arcs_do_not_serve_the_flip_flop(tmp_path):
    renamed = tmp_path / "renamed.lib"
    renamed.write_text((CASES / "setup.lib").read_text().replace("wdx_duplat_1", "wdx_dupdff_1"))
    with pytest.raises(write.LibertyError, match="0 setup_rising arcs"):
        write.liberty_setup(renamed, "wdx_dupdff_1", clock_slews(), write.FLIP_FLOP)


def test_garbled_flip_flop_liberty_fails():
    with pytest.raises(write.LibertyError):
        write.liberty_setup(CASES / "dupdff_garbled.lib", "wdx_dupdff_1", clock_slews(), write.FLIP_FLOP)


@pytest.mark.parametrize("liberty, message", [("absent.lib", "no Liberty"), ("setup.lib", "has no cell wdx_dupdff_1")])
def test_given_liberty_that_is_missing_or_without_the_cell_fails(monkeypatch, capsys, tmp_path, liberty, message):
    signoff_environment(monkeypatch, tmp_path, FLIP_FLOP)
    assert write.main(["wdx_dupdff_1", "--liberty", str(CASES / liberty), "--out", str(tmp_path / "out")]) == 1
    assert message in capsys.readouterr().err


def quiet_one_sided(monkeypatch):
    monkeypatch.setattr(write.spice, "Session", SourceSession)
    monkeypatch.setattr(write.FlipFlopBench, "one_sided_verdict",
                        lambda self, waves, measured, copy, outputs: ([], 0.0))


@needs_kit
def test_garbled_given_liberty_fails_the_bench(monkeypatch, capsys, tmp_path):
    signoff_environment(monkeypatch, tmp_path, FLIP_FLOP)
    quiet_one_sided(monkeypatch)
    liberty = CASES / "dupdff_garbled.lib"
    assert write.main(["wdx_dupdff_1", "--liberty", str(liberty), "--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "O.48" in captured.err


@needs_kit
def test_given_liberty_sets_the_flip_flop_leads(monkeypatch, capsys, tmp_path):
    signoff_environment(monkeypatch, tmp_path, FLIP_FLOP)
    quiet_one_sided(monkeypatch)
    liberty = CASES / "dupdff_setup.lib"
    assert write.main(["wdx_dupdff_1", "--liberty", str(liberty), "--out", str(tmp_path / "out")]) == 0
    captured = capsys.readouterr()
    assert f"read from {liberty}" in captured.err
    assert "setup_from_liberty = 1" in captured.out
    rows = list(csv.DictReader((tmp_path / "out" / "wdx_dupdff_1" / "tt.csv").open()))
    assert not [row for row in rows if row["group"] == "setup"]
    setups = write.liberty_setup(liberty, "wdx_dupdff_1", clock_slews(30e-12, 30e-12), write.FLIP_FLOP)
    skewed = [row for row in rows if row["group"] == "skew"]
    assert skewed
    for row in skewed:
        assert float(row["lead_a_ps"]) == pytest.approx((setups["A"] + 50e-12) * 1e12, abs=0.1)
        assert float(row["lead_b_ps"]) == pytest.approx((setups["B"] + 50e-12) * 1e12, abs=0.1)


# flip-flop in ngspice

@needs_ngspice
def test_flip_flop_slave_that_one_clock_writes_is_caught(tmp_path):
    corner, _ = write.library_of("tt", ROOT / "signoff" / "wardix.toml")
    bench = write.bench_of("wdx_dupdff_1", CASES / "dupdff_slave_on_clkb.spice", "tt", corner.vdd,
                           spice.model_lines(corner), tmp_path / "bench")
    flips, droop, cases = bench.one_sided()
    changed = sorted(row["case"] for row in bench.rows if row["outcome"] == "changed")
    assert (flips, cases) == (2, 12)
    assert changed == ["stored 0, both data offer 1, CLKB pulses, CLKA low",
                       "stored 1, both data offer 0, CLKB pulses, CLKA low"]
