import math
import os
from pathlib import Path

import numpy as np
import pytest

from wardix.characterise import bench, cells, corners, latch, liberty, measure, spice
from wardix.characterise.bench import Copy, Deck, NetlistError
from wardix.characterise.measure import MeasureError, Search

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "wdx_dicelat_1.spice"
CASES = ROOT / "tests" / "cases" / "characterise"
TT = corners.Corner("tt", "tt", 1.2, 25.0, "wardix_typ_1p20V_25C")


def edge(start, slew, vdd=1.2, rising=True, stop=2e-9, points=4001):
    """A straight edge of the given 20 to 80 % slew, sampled finely."""
    time = np.linspace(0, stop, points)
    share = np.clip((time - start) / measure.ramp_length(slew), 0, 1)
    return time, vdd * (share if rising else 1 - share)


# thresholds and edges

def test_level_just_past_each_threshold():
    time = np.linspace(0, 1e-9, 1001)
    for share in (0.2, 0.5, 0.8):
        peak = np.interp(time, [0, 0.5e-9, 1e-9], [0, (share + 0.01) * 1.2, (share + 0.01) * 1.2])
        assert measure.crossings(time, peak, share * 1.2, True)
        short = np.interp(time, [0, 0.5e-9, 1e-9], [0, (share - 0.01) * 1.2, (share - 0.01) * 1.2])
        assert not measure.crossings(time, short, share * 1.2, True)


def test_transition_misses_an_edge_that_stops_short():
    time = np.linspace(0, 1e-9, 1001)
    volts = np.interp(time, [0, 0.5e-9, 1e-9], [0, 0.79 * 1.2, 0.79 * 1.2])
    with pytest.raises(MeasureError):
        measure.transition(time, volts, 1.2, True)


def test_unequal_edges_keep_their_sense():
    rise_time, rise = edge(0.2e-9, 20e-12)
    fall_time, fall = edge(0.2e-9, 60e-12, rising=False)
    middle, slew = measure.transition(rise_time, rise, 1.2, True)
    assert slew == pytest.approx(20e-12, rel=1e-3)
    assert middle == pytest.approx(0.2e-9 + measure.ramp_length(20e-12) / 2, rel=1e-4)
    middle, slew = measure.transition(fall_time, fall, 1.2, False)
    assert slew == pytest.approx(60e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.transition(rise_time, rise, 1.2, False)


def test_largest_departure_in_both_orders():
    time = np.linspace(0, 1e-9, 11)
    for bumps in ((0.05, 0.2), (0.2, 0.05)):
        volts = np.zeros(11)
        volts[3], volts[7] = (share * 1.2 for share in bumps)
        assert measure.excursion(time, volts, 1.2, 0) == pytest.approx(0.2)


def test_largest_step_in_both_orders():
    for steps in ((1e-12, 3e-12, 2e-12), (2e-12, 3e-12, 1e-12)):
        time = np.concatenate([[0], np.cumsum(steps)])
        assert latch.largest_step(time, 0.5e-12, time[-1] - 0.5e-12) == pytest.approx(3e-12)


# fine windows of one or more output edges

def uniform(step, stop=2e-9):
    return np.arange(0, stop + step / 2, step)


@pytest.mark.parametrize("shift, accepted", [(-0.1e-12, True), (0.1e-12, False)])
def test_edge_just_past_the_window_start_is_run_again(shift, accepted):
    time_50, slew = 1e-9, 20e-12
    window = (time_50 - slew + shift, time_50 + 3 * slew, 0.5e-12)
    assert latch.fine_edges(uniform(0.1e-12), [(time_50, slew)], window) == (accepted, False)


@pytest.mark.parametrize("shift, accepted", [(0.1e-12, True), (-0.1e-12, False)])
def test_edge_just_past_the_window_end_is_run_again(shift, accepted):
    time_50, slew = 1e-9, 20e-12
    window = (time_50 - 3 * slew, time_50 + slew + shift, 0.5e-12)
    assert latch.fine_edges(uniform(0.1e-12), [(time_50, slew)], window) == (accepted, False)


@pytest.mark.parametrize("share, accepted", [(0.9999, True), (1.0002, False)])
def test_step_just_past_the_fine_step_is_run_again(share, accepted):
    time_50, slew = 1e-9, 40e-12
    step = share * latch.fine_step(slew)
    time = np.concatenate([uniform(0.1e-12, time_50), time_50 + step + uniform(0.1e-12, 1e-9)])
    window = (0.5e-9, 1.5e-9, 1e-12)
    assert latch.fine_edges(time, [(time_50, slew)], window) == (accepted, not accepted)


def test_least_step_holds_for_a_fast_edge():
    assert latch.fine_step(5e-12) == latch.LEAST_STEP
    assert latch.fine_step(16.2e-12) == pytest.approx(0.81e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_every_edge_must_be_fine(order):
    # a 1 ps step is fine for the 40 ps edge and too long for the 16 ps one
    time = np.concatenate([uniform(0.1e-12, 0.6e-9), 0.6e-9 + uniform(1e-12, 1.4e-9)])
    fast, slow = (0.5e-9, 16e-12), (1.0e-9, 40e-12)
    window = (0.4e-9, 1.2e-9, 0.5e-12)
    assert latch.fine_edges(time, [slow], window) == (True, False)
    assert latch.fine_edges(time, [fast, slow][::order], window) == (True, False)
    late = (1.05e-9, 16e-12)
    assert latch.fine_edges(time, [late, slow][::order], window) == (False, True)


@pytest.mark.parametrize("order", [1, -1])
def test_every_edge_must_lie_in_the_window(order):
    inside, outside = (0.8e-9, 20e-12), (1.4e-9, 20e-12)
    window = (0.7e-9, 1.0e-9, 0.5e-12)
    assert latch.fine_edges(uniform(0.1e-12), [inside, outside][::order], window) == (False, False)


def test_fine_check_without_edges_fails():
    with pytest.raises(MeasureError):
        latch.fine_edges(uniform(0.1e-12), [], (0.0, 1e-9, 1e-12))
    with pytest.raises(MeasureError):
        latch.edge_window([], latch.BREAKPOINT_SHARE)


@pytest.mark.parametrize("order", [1, -1])
def test_window_covers_every_edge_at_the_fastest_step(order):
    early, late = (0.5e-9, 60e-12), (0.7e-9, 20e-12)
    start, end, step = latch.edge_window([early, late][::order], 0.9)
    assert start == pytest.approx(0.5e-9 - 90e-12 - 10e-12)
    assert end == pytest.approx(0.7e-9 + 30e-12 + 10e-12)
    assert step == pytest.approx(0.9 * 1e-12)
    start, end, step = latch.span_window([(0.1e-9, 0.4e-9, 200e-12), (0.2e-9, 0.3e-9, 30e-12)][::order], 1.6)
    assert (start, end) == (0.1e-9, 0.4e-9)
    assert step == pytest.approx(1.6 * 1.5e-12)


def test_one_edge_window_is_as_before():
    assert latch.edge_window([(1e-9, 20e-12)], 0.9) == (1e-9 - 1.5 * 20e-12 - 10e-12, 1e-9 + 1.5 * 20e-12 + 10e-12,
                                                        0.9 * latch.fine_step(20e-12))


# energy of a run with every output loaded

def loaded_run(rising, loads, stop=4e-9, points=40001):
    """A supply that charges each rising output's load by a 50 ps ramp, plus 1 fC of internal charge."""
    time = np.linspace(0, stop, points)
    data = {"time": time}
    amperes = np.where((time > 1e-9) & (time < 1.1e-9), 1e-15 / 0.1e-9, 0.0)
    for index, load in enumerate(loads):
        share = np.clip((time - 1e-9 - 0.1e-9 * index) / 50e-12, 0, 1)
        data[f"v(q{index}_rise)"] = 1.2 * (share if rising else 1 - share)
        if rising:
            amperes = amperes + np.where((share > 0) & (share < 1), load * 1.2 / 50e-12, 0.0)
    data["i(vdd_rise)"] = -amperes
    return data


@pytest.mark.parametrize("index", [0, 1])
def test_energy_takes_off_only_the_extra_load_of_the_other_output(index):
    load = 0.3e-12
    data = loaded_run(True, [load, load])
    nodes = ["v(q0_rise)", "v(q1_rise)"]
    energy = latch.output_energy(data, Copy("rise", {}), nodes, index, load, 1.2, True)
    # internal charge and the other output's 1 fF
    assert energy == pytest.approx(1.2 * 1e-15 + bench.KEPT_LOAD * 1.2 ** 2, rel=2e-3)


@pytest.mark.parametrize("index", [0, 1])
def test_energy_matches_a_run_with_the_other_output_at_1ff(index):
    # the run stops while the second output is still charging
    load, stop = 0.3e-12, 1.13e-9
    loads = [bench.KEPT_LOAD, bench.KEPT_LOAD]
    loads[index] = load
    alone = loaded_run(True, loads, stop)
    expected = 1.2 * measure.charge(alone["time"], -alone["i(vdd_rise)"], latch.START) - load * 1.2 ** 2
    both = loaded_run(True, [load, load], stop)
    energy = latch.output_energy(both, Copy("rise", {}), ["v(q0_rise)", "v(q1_rise)"], index, load, 1.2, True)
    assert energy == pytest.approx(expected, rel=1e-3)


def test_energy_of_one_output_is_as_before():
    load = 0.18e-12
    data = loaded_run(True, [load])
    found = latch.output_energy(data, Copy("rise", {}), ["v(q0_rise)"], 0, load, 1.2, True)
    assert found == 1.2 * measure.charge(data["time"], -data["i(vdd_rise)"], latch.START) - load * 1.2 ** 2


def test_falling_outputs_draw_no_load_charge():
    data = loaded_run(False, [0.3e-12, 0.3e-12])
    energy = latch.output_energy(data, Copy("rise", {}), ["v(q0_rise)", "v(q1_rise)"], 0, 0.3e-12, 1.2, False)
    assert energy == pytest.approx(1.2 * 1e-15, rel=2e-3)


def test_load_current_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    volts = np.clip((time - 0.2e-9) / 0.5e-9, 0, 1) * 1.2
    amperes = measure.load_current(time, volts, 1e-13)
    assert amperes[500] == pytest.approx(1e-13 * 1.2 / 0.5e-9)
    assert amperes[100] == 0.0


@pytest.mark.parametrize("time, volts", [([0, 1e-9, 1e-9, 2e-9], [0, 0.5, 1, 1.2]), ([0, 1e-9], [0, 0.6, 1.2]),
                                         ([0], [0])])
def test_garbled_wave_for_load_current_fails(time, volts):
    with pytest.raises(MeasureError):
        measure.load_current(time, volts, 1e-13)


def test_charge_of_a_known_current():
    time = np.linspace(0, 1e-9, 1001)
    amperes = np.where(time < 0.5e-9, 1e-3, 0.0) + 1e-6
    assert measure.charge(time, amperes) == pytest.approx(0.5e-12, rel=1e-2)


# pass and fail rules

def test_setup_rule_at_ten_percent_push_out():
    assert measure.setup_passes(1.099e-9, 1e-9, True)
    assert not measure.setup_passes(1.101e-9, 1e-9, True)
    assert not measure.setup_passes(1.0e-9, 1e-9, False)
    assert not measure.setup_passes(None, 1e-9, True)


def test_hold_rule_at_ten_percent_excursion():
    assert measure.hold_passes(0.099, True)
    assert not measure.hold_passes(0.101, True)
    assert not measure.hold_passes(0.0, False)


def search_for(threshold, guess):
    search = Search(guess)
    while (value := search.next()) is not None:
        search.record(value, value >= threshold)
    return search


@pytest.mark.parametrize("threshold, guess", [(137.3e-12, 0.0), (-412.6e-12, 100e-12), (20e-12, 20e-12)])
def test_search_finds_least_passing_time(threshold, guess):
    search = search_for(threshold, guess)
    assert threshold <= search.result() <= threshold + 1e-12
    assert search.bisections <= 8


def test_search_keeps_least_pass_and_greatest_fail_in_any_order():
    for trials in ([(300e-12, True), (100e-12, True), (-50e-12, False), (20e-12, False)],
                   [(20e-12, False), (-50e-12, False), (100e-12, True), (300e-12, True)]):
        search = Search(0.0)
        for value, passed in trials:
            search.record(value, passed)
        assert (search.failing, search.passing) == (20e-12, 100e-12)


def test_search_refuses_a_pass_below_a_fail():
    search = Search(0.0)
    search.record(100e-12, False)
    with pytest.raises(MeasureError):
        search.record(50e-12, True)


def test_search_without_bracket_fails():
    search = Search(0.0, widen=3)
    with pytest.raises(MeasureError):
        while (value := search.next()) is not None:
            search.record(value, False)
    with pytest.raises(MeasureError):
        search.result()


# ngspice output

def test_missing_data_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "run1.txt", ["v(q)"], 1e-9)


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "run1.txt"
    path.write_text((CASES / "garbled_wrdata.txt").read_text())
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["v(q)"], 1e-9)


def test_short_run_fails(tmp_path):
    path = tmp_path / "run1.txt"
    path.write_text("0 0 0 0\n0.5e-9 0.6 0.5e-9 0.6\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["v(q)", "v(d)"], 1e-9)


def test_column_count_must_match(tmp_path):
    path = tmp_path / "run1.txt"
    path.write_text("0 0 0 0\n1e-9 0.6 1e-9 0.6\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["v(q)"], 1e-9)


def test_error_in_ngspice_is_raised(tmp_path):
    deck = f"* broken deck\n.include {tmp_path / 'absent.spice'}\n.end\n"
    with pytest.raises(spice.SimulationError):
        session = spice.Session(tmp_path, deck, "broken")
        try:
            session.transient(1e-9, 1e-12, ["v(q)"])
        finally:
            session.close()


# netlist and views

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        Deck("wdx_dicelat_1", tmp_path / "absent.spice", TT, ["D", "GATE"], ["Q"], [Copy("a", {"D": 0, "GATE": 1})])


def test_missing_storage_net_fails():
    netlist = CASES / "no_storage.spice"
    copy = Copy("a", {"D": 0, "GATE": 0}, cells.DICE[0])
    with pytest.raises(NetlistError, match="storage net"):
        Deck("wdx_dicelat_1", netlist, TT, ["D", "GATE"], ["Q"], [copy])


def test_lef_without_size_fails():
    with pytest.raises(ValueError):
        cells.lef_area(CASES / "no_size.lef", "wdx_dicelat_1")
    assert cells.lef_area(ROOT / "lef" / "wdx_dicelat_1.lef", "wdx_dicelat_1") == pytest.approx(59.8752)


def test_corner_without_library_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(ValueError):
        corners.read(config)


def test_liberty_refuses_a_nan():
    with pytest.raises(ValueError):
        liberty._number(math.nan, 1e-9)


# second simulation: one grid point against a run with a 0.2 ps step

def reference_point(tmp_path, slew, load):
    """D to Q delay and slew of the open latch from ngspice's own measures at a 0.2 ps step."""
    length = measure.ramp_length(slew)
    middle = latch.START + length / 2
    circuit = ["vdd vdd 0 1.2", "vgate gate 0 1.2", f"vd d 0 pwl(0 0 {latch.START:g} 0 {latch.START + length:g} 1.2)",
               "x1 d gate q vdd 0 wdx_dicelat_1", f"cq q 0 {load:g}"]
    time_50, out_slew = spice.fine_edge(tmp_path, TT, NETLIST, circuit, "q", 1.2e-9)
    return time_50 - middle, out_slew


def test_delay_and_slew_against_a_fine_run(tmp_path, monkeypatch):
    assert NETLIST.is_file(), "build the library first (make all)"
    slew, load = 0.0966e-9, 0.0234e-12
    monkeypatch.setattr(latch, "SLEWS", (slew,))
    monkeypatch.setattr(latch, "LOADS", (load,))
    task = latch.Task("data_delay", cells.CELLS["wdx_dicelat_1"], TT)
    (found,) = latch.data_delay(task, NETLIST, tmp_path / "characterise")
    delay, out_slew = reference_point(tmp_path, slew, load)
    assert found["rise"]["delay"][0, 0] == pytest.approx(delay, rel=0.01)
    assert found["rise"]["slew"][0, 0] == pytest.approx(out_slew, rel=0.01)


# comparison table

KIT_CUT = ROOT / "tests" / "fixtures" / "verilog" / "sg13g2_stdcell_typ_1p20V_25C_cut.lib"


def test_comparison_reads_the_reference_point():
    from wardix.characterise import compare
    found = compare.figures(KIT_CUT, "sg13g2_dlhq_1")
    assert found["area (um2)"] == pytest.approx(30.8448)
    assert found["data to output delay rise (ps)"] == pytest.approx(276.8, abs=0.1)
    assert found["data to output delay fall (ps)"] == pytest.approx(246.2, abs=0.1)
    assert found["setup, data rise (ps)"] != found["setup, data fall (ps)"]


def test_comparison_of_a_missing_cell_fails():
    from wardix.characterise import compare
    from wardix.verilog import LibertyError
    with pytest.raises(LibertyError):
        compare.figures(KIT_CUT, "wdx_dicelat_1")


# duplexed cells: followers and two sides

DUPLAT_NETLIST = ROOT / "cells" / "wdx_duplat_1.spice"


class FakeSession:
    @staticmethod
    def alter_pwl(source, points):
        return f"alter @{source}[pwl] = {points}"


def test_follower_takes_its_leader_level_and_edges():
    side = cells.SIDES["wdx_duplat_1"][0]
    copy = Copy("a", {"DA": 1, "GATEA": 0})
    deck = side.deck(DUPLAT_NETLIST, TT, [copy])
    text = deck.text()
    assert "vdb_a db_a 0 pwl(0 1.2 1 1.2)" in text
    assert "vgateb_a gateb_a 0 pwl(0 0 1 0)" in text
    lines = deck.setup(FakeSession, {"a": {"GATEA": [(1e-10, 0.0), (2e-10, 1.2)]}}, {"a": 5e-14})
    assert sum("vgatea_a" in line for line in lines) == sum("vgateb_a" in line for line in lines) == 1
    assert not any("vdb_a" in line for line in lines)


def test_only_the_measured_output_takes_the_load():
    side = cells.SIDES["wdx_duplat_1"][1]
    deck = side.deck(DUPLAT_NETLIST, TT, [Copy("a", {"DB": 0, "GATEB": 1})])
    lines = deck.setup(FakeSession, {}, {"a": 3e-13})
    assert lines == ["alter cqb_a = 3.000000e-13"]


def test_every_named_output_takes_the_load():
    side = cells.SIDES["wdx_duplat_1"][0]
    deck = side.deck(DUPLAT_NETLIST, TT, [Copy("a", {"DA": 0, "GATEA": 1})])
    lines = deck.setup(FakeSession, {}, {"a": 3e-13}, (), ["QA", "QB"])
    assert lines == ["alter cqa_a = 3.000000e-13", "alter cqb_a = 3.000000e-13"]
    assert "cqb_a qb_a 0 1f" in deck.text()


def test_follower_missing_from_the_netlist_fails():
    side = latch.Latch("wdx_dicelat_1", "D", "GATE", "Q", cells.DICE, (("DB", "D"),))
    with pytest.raises(NetlistError, match="DB"):
        side.deck(NETLIST, TT, [Copy("a", {"D": 0, "GATE": 1})])


def fake_results(scale):
    grid = np.full((len(latch.SLEWS), len(latch.LOADS)), 1e-10 * scale)
    delay = {edge: {"delay": grid, "slew": grid, "energy": grid * 1e-3} for edge in ("rise", "fall")}
    constraint = {edge: np.full((2, 2), 5e-11 * scale) for edge in ("rise", "fall")}
    return {"data_delay": delay, "enable_delay": delay, "setup": constraint, "hold": constraint,
            "pins": {"data": np.full((2, len(latch.SLEWS)), 1e-15), "enable": np.full((2, len(latch.SLEWS)), 1e-15),
                     "capacitance": {pin: {"rise": [2e-15], "fall": [2e-15]} for pin in ("DA", "DB", "GATEA", "GATEB")}},
            "leakage": {(0, 1, 0): 3e-10, (1, 0, 1): 4e-10}}


def test_duplexed_liberty_has_each_side_its_own_arcs():
    sides = cells.SIDES["wdx_duplat_1"]
    text = liberty.library("probe", TT, [(sides, 40.0, [fake_results(1), fake_results(2)])])
    assert 'enable : "GATEA & GATEB";' in text
    assert 'when : "!DA&!DB&GATEA&GATEB&!QA&!QB";' in text
    qa = text[text.index("pin (QA)"):text.index("pin (DA)")]
    assert 'related_pin : "DA";' in qa and 'related_pin : "GATEA";' in qa and '"DB"' not in qa
    qb = text[text.index("pin (QB)"):text.index("pin (DB)")]
    assert 'related_pin : "DB";' in qb and 'related_pin : "GATEB";' in qb and '"DA"' not in qb


def test_comparison_reads_the_named_side():
    from wardix.characterise import compare
    found = compare.figures(ROOT / "lib" / "wardix_typ_1p20V_25C.lib", "wdx_duplat_1", ("DB", "GATEB", "QB"))
    assert found["data to output delay rise (ps)"] > 0
    with pytest.raises(Exception, match="QB has no single combinational arc from DA"):
        compare.figures(ROOT / "lib" / "wardix_typ_1p20V_25C.lib", "wdx_duplat_1", ("DA", "GATEB", "QB"))


def test_one_pin_run_serves_both_sides(tmp_path):
    assert spice.pdk_root(), "the kit is needed"
    sides = cells.SIDES["wdx_duplat_1"]
    task = latch.Task("pins", sides[0], TT, sides)
    found = latch.pin_table(task, DUPLAT_NETLIST, tmp_path)
    assert task.runs == len(latch.SLEWS) + 1
    assert [sorted(part["capacitance"]) for part in found] == [["DA", "GATEA"], ["DB", "GATEB"]]
    for pin_a, pin_b in (("DA", "DB"), ("GATEA", "GATEB")):
        for edge in ("rise", "fall"):
            own, other = found[0]["capacitance"][pin_a][edge], found[1]["capacitance"][pin_b][edge]
            assert len(own) == len(other) > 0
            assert all(value > 0 for value in own + other)
            assert np.mean(other) == pytest.approx(np.mean(own), rel=0.2)
    assert np.array_equal(found[0]["enable"], found[1]["enable"]) and np.all(found[0]["enable"] > 0)


def test_the_worker_count_follows_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert spice.usable_cores() == 2
