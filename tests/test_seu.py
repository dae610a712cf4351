"""Strike bench: pulse charge, the second method, the search, the figures and the bad inputs."""

import csv
import os
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from wardix import dice
from wardix.characterise import spice
from wardix.characterise.bench import NetlistError
from wardix.characterise.corners import Corner
from wardix.characterise.measure import crossings
from wardix.seu import cells, late, netlist, pairs, pulse, strike, table
from wardix.seu.__main__ import main
from wardix.seu.search import FLOOR_FC, LogSearch, least

CASES = Path(__file__).parent / "cases" / "seu"
TT = Corner("tt", "tt", 1.2, 25.0, "wardix_typ_1p20V_25C")
LATCH = cells.CELLS["wdx_dicelat_1"]

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                                   reason="ngspice and the kit are needed")


# search

def run_search(upsets_at):
    search = LogSearch(1000.0)
    while not search.done:
        charge = search.next()
        search.record(charge, upsets_at(charge))
    return search


def test_search_reports_none_for_a_node_that_never_upsets():
    search = run_search(lambda charge: False)
    assert search.critical() is None
    assert len(search.tried) == 1


def test_search_reports_the_floor_for_a_node_that_always_upsets():
    search = run_search(lambda charge: True)
    assert search.at_floor
    assert search.critical() == FLOOR_FC


def test_search_finds_a_threshold_within_its_ratio_and_step_limit():
    search = run_search(lambda charge: charge >= 37.0)
    assert 37.0 <= search.critical() <= 37.0 * 1.05
    assert len(search.tried) <= 13


def test_search_just_above_the_floor_is_not_the_floor():
    search = run_search(lambda charge: charge >= FLOOR_FC * 1.2)
    assert not search.at_floor
    assert search.critical() > FLOOR_FC


def test_search_refuses_an_out_of_turn_charge():
    search = LogSearch(1000.0)
    with pytest.raises(ValueError):
        search.record(10.0, True)


def test_least_picks_the_smaller_charge_in_either_order():
    assert least({"a": 12.0, "b": 3.0}) == ("b", 3.0)
    assert least({"b": 3.0, "a": 12.0}) == ("b", 3.0)
    assert least({"a": None, "b": 7.0}) == ("b", 7.0)
    assert least({"a": None, "b": None}) is None


# pulse and reading rules

def test_exponential_amplitude_gives_the_charge():
    time = np.linspace(0, 5e-9, 200001)
    current = pulse.exp_current(time, 50e-15, 20e-12, 200e-12, 0.0)
    assert np.trapezoid(current, time) == pytest.approx(50e-15, rel=1e-3)


def test_rectangle_area_is_the_charge():
    points = pulse.rectangle_points(8e-15, 10e-12, 1e-9)
    times, values = zip(*points)
    assert np.trapezoid(values, times) == pytest.approx(8e-15, rel=1e-12)


def test_a_strike_shape_must_rise_before_it_falls():
    with pytest.raises(ValueError):
        pulse.double_exponential(1e-15, 200e-12, 20e-12)


def test_read_state_at_the_undecided_band():
    assert strike.read_state(0.19 * 1.2, 1.2, 0) == (False, False)
    assert strike.read_state(0.21 * 1.2, 1.2, 0) == (True, True)
    assert strike.read_state(0.81 * 1.2, 1.2, 1) == (False, False)
    assert strike.read_state(0.79 * 1.2, 1.2, 1) == (True, True)
    assert strike.read_state(0.0, 1.2, 1) == (True, False)


def test_a_net_that_barely_moved_is_refused():
    strike.check_moved(0.101, "strike")
    with pytest.raises(strike.RefusedRun):
        strike.check_moved(0.099, "strike")
    with pytest.raises(strike.RefusedRun):
        strike.check_moved(float("nan"), "strike")


# cells and conditions

def test_latch_conditions_cover_both_values_and_both_edges():
    found = strike.conditions(LATCH)
    assert len([c for c in found if c.kind == "hold"]) == 4
    assert len([c for c in found if c.kind == "edge"]) == 4
    assert {c.before for c in found if c.kind == "edge"} == {100e-12, 300e-12}


def test_flip_flop_stages_follow_the_clock():
    flop = cells.CELLS["sg13g2_dfrbp_1"]
    assert flop.values(0, stored=1, data=0) == {"master": 0, "slave": 1}
    assert flop.values(1, stored=1, data=0) == {"master": 1, "slave": 1}
    rising = strike.Condition("edge", 0, 1, 0)
    assert strike.final_levels(flop, rising) == {"net4": 1, "net6": 0, "net5": 1, "net2": 0}
    falling = strike.Condition("edge", 1, 1, 0)
    assert strike.final_levels(flop, falling) == {"net4": 1, "net6": 0, "net5": 0, "net2": 1}
    assert len(strike.conditions(flop)) == 16


def test_latch_hold_keeps_the_stored_value_and_the_edge_takes_the_data():
    hold = strike.Condition("hold", 0, data=0, stored=1)
    assert strike.final_levels(LATCH, hold) == cells.DICE[1]
    edge = strike.Condition("edge", 1, data=0, stored=1, before=100e-12)
    # the slot starts from the stored value, and the data moves 0.3 ns in
    assert strike.start_levels(LATCH, edge) == cells.DICE[1]
    assert strike.final_levels(LATCH, edge) == cells.DICE[0]


# figures

def make_result(nets, strikes):
    return strike.Result("wdx_dicelat_1", "tt", nets, strikes)


def done_search(upset):
    search = LogSearch(1000.0)
    search.record(1000.0, upset)
    return search


def test_figures_count_storage_upsets_and_unstruck_nets():
    hold = strike.Condition("hold", 0, 1, 1)
    other = strike.Condition("hold", 0, 0, 1)
    strikes = [strike.Strike("va", hold, 0.5e-9, -1, 1.2, done_search(True), 1.5),
               strike.Strike("gate", hold, 0.5e-9, 1, 0.0, done_search(True), 1.5),
               strike.Strike("va", other, 0.5e-9, -1, 1.2, done_search(False), 1.5)]
    figures = table.figures(make_result(["va", "gate"], strikes), LATCH, [hold, other])
    assert figures["storage_upsets"] == 1
    assert figures["storage_strikes"] == 2
    assert figures["upsets"] == 2
    assert figures["unstruck_nets"] == 1


def test_a_named_condition_without_strikes_leaves_every_net_unstruck():
    hold = strike.Condition("hold", 0, 1, 1)
    edge = strike.Condition("edge", 1, 1, 0, 100e-12)
    strikes = [strike.Strike(net, hold, 0.5e-9, 1, 0.0, done_search(False), 1.0) for net in ("va", "gate")]
    assert table.figures(make_result(["va", "gate"], strikes), LATCH, [hold, edge])["unstruck_nets"] == 2


def test_least_by_net_reports_the_lower_condition_in_either_order():
    first = strike.Condition("hold", 0, 1, 1)
    second = strike.Condition("hold", 0, 0, 0)
    low, high = LogSearch(1000.0), LogSearch(1000.0)
    for search, threshold in ((low, 20.0), (high, 300.0)):
        while not search.done:
            charge = search.next()
            search.record(charge, charge >= threshold)
    for order in ((low, high), (high, low)):
        strikes = [strike.Strike("va", condition, 0.5e-9, 1, 0.0, search, 1.0)
                   for condition, search in zip((first, second), order)]
        condition, charge = table.least_by_net(make_result(["va"], strikes), "hold")["va"]
        assert charge == pytest.approx(20.0, rel=0.05)
        assert condition == (first if order[0] is low else second)


# netlists

def test_netlist_with_continuations_flattens_with_suffixes():
    subckt = netlist.read_subckt(CASES / "continued.spice", "cut")
    assert subckt.signal_nets() == ["y", "a", "y_2"]
    lines = netlist.flatten(subckt, "c3", {"A": "a_c3", "Y": "y_c3", "VDD": "vdd", "VSS": "0"})
    assert lines[0].split()[:5] == ["X0_c3", "y_c3", "a_c3", "vdd", "vdd"]
    assert lines[2].split()[:3] == ["R1_c3", "y_c3", "y_2_c3"]
    assert lines[3].split()[:3] == ["C1_c3", "y_2_c3", "0"]


def test_missing_storage_label_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="storage net"):
        strike.Bench(LATCH, CASES / "no_storage.spice", "tt", 1.2, [], strike.Exponential(20e-12, 200e-12),
                     1000, tmp_path)


@pytest.mark.parametrize("name", ["garbled.spice", "unknown_device.spice", "absent.spice"])
def test_garbled_or_missing_netlist_fails(name, tmp_path):
    with pytest.raises(NetlistError):
        netlist.read_subckt(CASES / name, "wdx_dicelat_1")


def test_bench_command_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_SEU_QMAX_FC"):
        monkeypatch.delenv(name, raising=False)
    assert main(["bench", "wdx_dicelat_1"]) == 1
    assert "SIGNOFF_SEU_QMAX_FC" in capsys.readouterr().err


def test_bench_command_with_a_garbled_parameter_fails(monkeypatch, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    values = {"SIGNOFF_NETLIST": str(CASES / "no_storage.spice"), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
              "SIGNOFF_SEU_QMAX_FC": "1000fC", "SIGNOFF_SEU_RISE_PS": "20", "SIGNOFF_SEU_FALL_PS": "200"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    assert main(["bench", "wdx_dicelat_1"]) == 1
    assert "not a number" in capsys.readouterr().err


# simulations

def capacitor_step(tmp_path, shape, sign, name):
    deck = "\n".join([f"* {name}", *spice.model_lines(TT), "c1 n 0 10f", "r1 n 0 1e9",
                      shape.line("is1", "n", 5e-15, 0.5e-9, sign), *shape.grid([0.5e-9]), ".end"]) + "\n"
    session = spice.Session(tmp_path / name, deck, name)
    try:
        data = session.transient(3.5e-9, 50e-12, ["v(n)"])
    finally:
        session.close()
    return float(data["v(n)"][-1])


@needs_ngspice
@pytest.mark.parametrize("rise, fall", [(20e-12, 200e-12), (5e-12, 50e-12)])
def test_strike_into_a_capacitor_gives_charge_over_capacitance(tmp_path, rise, fall):
    shape = strike.Exponential(rise, fall)
    assert capacitor_step(tmp_path, shape, 1, "up") == pytest.approx(0.5, rel=0.02)
    assert capacitor_step(tmp_path, shape, -1, "down") == pytest.approx(-0.5, rel=0.02)


# the bench's breakpoint grid

@pytest.mark.parametrize("share, good", [(-0.0011, False), (-0.0009, True), (0.0099, True), (0.0101, False)])
def test_a_grid_is_judged_by_its_charge_into_ten_femtofarads(share, good):
    assert (pulse.grid_faults(10e-15, 10e-15 * (1 + share)) == []) == good


@pytest.mark.parametrize("shift_ps, good", [(5.1, False), (-5.1, False), (4.9, True), (-4.9, True)])
def test_a_grid_is_judged_by_a_struck_write_against_a_fine_run(shift_ps, good):
    assert (pulse.grid_faults(10e-15, 10e-15, 1.2e-9 + shift_ps * 1e-12, 1.2e-9) == []) == good


@pytest.mark.parametrize("delivered, completion, fine", [(None, None, None), (float("nan"), None, None),
                                                         (10e-15, 1.2e-9, None), (10e-15, float("nan"), 1.2e-9)])
def test_a_grid_measure_that_is_missing_or_garbled_fails(delivered, completion, fine):
    assert pulse.grid_faults(10e-15, delivered, completion, fine)


def delivered_charge(tmp_path, rise, fall, grid, name):
    """Charge of one strike into 10 fF with the bench's options and step."""
    deck = "\n".join([f"* {name}", *spice.model_lines(TT), strike.OPTIONS, "c1 n 0 10f", "r1 n 0 1e12",
                      pulse.exp_line("is1", "n", 10e-15, rise, fall, 0.5e-9, 1), *grid([0.5e-9], rise, fall),
                      ".end"]) + "\n"
    session = spice.Session(tmp_path / name, deck, name)
    try:
        data = session.transient(3.5e-9, strike.MAX_STEP, ["v(n)"])
    finally:
        session.close()
    return float(data["v(n)"][-1]) * 10e-15


@needs_ngspice
@pytest.mark.parametrize("rise, fall", [(20e-12, 200e-12), (5e-12, 50e-12)])
def test_the_bench_grid_delivers_the_charge_of_both_pulse_shapes(tmp_path, rise, fall):
    assert pulse.grid_faults(10e-15, delivered_charge(tmp_path, rise, fall, strike.grid_lines, "bench")) == []


@needs_ngspice
def test_a_grid_twice_as_coarse_delivers_too_much_charge(tmp_path):
    def coarser(times, rise, fall):
        return strike.grid_lines(times, 2 * rise, 2 * fall)

    faults = pulse.grid_faults(10e-15, delivered_charge(tmp_path, 5e-12, 50e-12, coarser, "coarser"))
    assert len(faults) == 1 and "over Q" in faults[0]


def struck_write(folder):
    """Time the write of 1 into the duplexed latch's schematic at tt takes with DA struck 100 ps after the
    arrival and the enables open, run as the late-data search runs it."""
    bench = strike.Bench(DUPLEX, SCHEMATIC, "tt", 1.2, spice.model_lines(TT), strike.Exponential(20e-12, 200e-12),
                         1000, folder)
    found = late.control(bench, "late")
    condition = next(item for item in found.conditions if item.data == 1 and round(item.after * 1e12) == 100)
    level = found.levels[condition]["da"]
    struck = strike.Strike("da", condition, bench.strike_time(condition), bench.sign(level), level, None)
    copy = bench.laid(0, [strike.Slot(condition, struck)])
    data = bench.run_copies([copy], "struck", bench.slot_vectors([copy]), step=late.WRITE_STEP)
    return late.written(bench, data, copy, 0)


@needs_ngspice
def test_a_struck_write_is_timed_as_a_fine_run_times_it(tmp_path, monkeypatch):
    timed = struck_write(tmp_path / "bench")
    monkeypatch.setattr(strike, "OPTIONS", ".option klu method=gear reltol=1e-4 chgtol=1e-16")
    monkeypatch.setattr(late, "WRITE_STEP", 1e-12)
    fine = struck_write(tmp_path / "fine")
    assert timed is not None and pulse.grid_faults(10e-15, 10e-15, timed, fine) == []


@needs_ngspice
def test_rectangle_into_a_capacitor_gives_charge_over_capacitance(tmp_path):
    assert capacitor_step(tmp_path, strike.Rectangle(10e-12), 1, "flat") == pytest.approx(0.5, rel=0.02)


@needs_ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: the 10 ps flat pulse upsets qint at 6.3 fC and the 5 ps, 50 ps "
                   "double exponential at 9.0 fC, 30 % apart, because the latch restores part of the longer pulse's "
                   "charge as it arrives")
def test_critical_charge_of_a_kit_node_by_two_pulse_shapes(tmp_path):
    source = tmp_path / "sg13g2_dlhq_1.spice"
    source.write_text(netlist.kit_subckts(spice.pdk_root(), ["sg13g2_dlhq_1"]))
    cell = cells.CELLS["sg13g2_dlhq_1"]
    condition = strike.Condition("hold", 0, data=1, stored=1)
    found = {}
    for name, shape in (("exp", strike.Exponential(5e-12, 50e-12)), ("flat", strike.Rectangle(10e-12))):
        bench = strike.Bench(cell, source, "tt", 1.2, spice.model_lines(TT), shape, 1000, tmp_path / name,
                             nets=["qint"], only=[condition], ratio=1.05)
        result = bench.run()
        found[name] = result.strikes[0].search.critical()
    assert found["exp"] is not None and found["flat"] is not None
    assert found["flat"] == pytest.approx(found["exp"], rel=0.2)


# pair strikes

def pair_strike(first, second, stored, data, threshold):
    search = LogSearch(1000.0)
    while not search.done:
        charge = search.next()
        search.record(charge, threshold is not None and charge >= threshold)
    condition = strike.Condition("hold", 0, data, stored)
    found = strike.Strike(first, condition, 0.5e-9, 1, 0.0, search, 1.0)
    found.partner = ((second, -1, 1.2),)
    return found


def test_pair_least_charge_is_taken_over_data_values_in_either_order():
    for order in ((30.0, 12.0), (12.0, 30.0)):
        strikes = [pair_strike("va", "vb", 1, data, threshold) for data, threshold in zip((1, 0), order)]
        charge = pairs.least_by_pair(make_result(["va", "vb"], strikes))[(frozenset(["va", "vb"]), 1)]
        assert charge == pytest.approx(12.0, rel=0.05)


def test_pair_that_flips_outside_the_table_is_reported():
    strikes = [pair_strike("va", "va_b", 1, 1, 40.0), pair_strike("va", "vb", 1, 1, 15.0)]
    assert pairs.unlisted(make_result(["va", "va_b", "vb"], strikes)) == [(("va", "va_b"), 1)]


def test_listed_pair_that_never_flips_is_named():
    strikes = [pair_strike("va", "vb", 0, 0, None), pair_strike("va", "vb_b", 0, 0, None)]
    result = make_result(["va", "vb", "vb_b"], strikes)
    assert pairs.silent(result) == [(("va", "vb"), 0)]
    assert pairs.unlisted(result) == []


def test_dice_pair_table_names_every_pair_once_or_twice():
    nets = ["va", "va_b", "vb", "vb_b"]
    every = {frozenset((a, b)) for index, a in enumerate(nets) for b in nets[index + 1:]}
    assert dice.DICE_PAIRS[1] | dice.DICE_PAIRS[0] == every
    assert len(dice.DICE_PAIRS[1]) == len(dice.DICE_PAIRS[0]) == 4


# duplexed latch

DUPLEX = cells.CELLS["wdx_duplat_1"]
SCHEMATIC = Path(__file__).parent.parent / "cells" / "wdx_duplat_1.spice"
LATE_NETS = ["da", "da_b", "gatea", "gatea_b", "va", "va_b", "vb", "vb_b", "qa_b", "qa", "qb_b", "qb"]


def late_strikes(table_ps, value=1):
    """Late strikes from {(net, after_ps): write_ps}, judged kept at the setup time."""
    found = []
    for (net, after), took in table_ps.items():
        condition = strike.Condition("late", 1, value, 1 - value, after=after * 1e-12)
        found.append(strike.Strike(net, condition, 0.6e-9 + after * 1e-12, 1, 0.0, None, 1.0,
                                   completion=took * 1e-12, lost=False))
    return found


@pytest.mark.parametrize("longest_after", [150, 0])
def test_late_worst_is_found_at_the_last_or_the_first_instant(longest_after):
    table_ps = {(net, after): 300.0 + after / 10 for net in ("va_b", "da") for after in (0, 50, 100, 150)}
    table_ps[("da", longest_after)] = 980.0
    found = late.Late("late", [], late_strikes(table_ps), {1: 0.6e-9}, {1: 190e-12})
    worst = late.worst(found.strikes)
    assert (worst.net, round(worst.condition.after * 1e12)) == ("da", longest_after)
    assert found.longest == pytest.approx(980e-12)
    assert late.setup_time(found.longest) == pytest.approx(1000e-12)


def test_hardened_setup_rounds_up_past_a_step_only():
    assert late.setup_time(1000.0e-12) == pytest.approx(1000e-12)
    assert late.setup_time(1000.1e-12) == pytest.approx(1025e-12)
    assert late.setup_time(1024.9e-12) == pytest.approx(1025e-12)
    assert late.setup_time(350e-12) == pytest.approx(350e-12)


def test_strike_instants_stop_at_the_unstruck_write():
    assert late.instants(199.4e-12) == pytest.approx([0, 50e-12, 100e-12, 150e-12])
    assert late.instants(200e-12) == pytest.approx([0, 50e-12, 100e-12, 150e-12, 200e-12])


def test_write_completes_when_every_node_stays_past_ninety_percent():
    times = np.linspace(0, 1e-9, 101)
    rising = np.clip((times - 0.2e-9) / 0.4e-9, 0, 1) * 1.2
    falling = 1.2 - rising
    waves = {"va": rising, "va_b": falling}
    took = late.completion(times, waves, {"va": 1, "va_b": 0}, 1.2, 0.2e-9)
    assert took == pytest.approx(0.36e-9, abs=1e-13)
    kicked = rising.copy()
    kicked[70] = 0.0
    assert late.completion(times, {"va": kicked, "va_b": falling}, {"va": 1, "va_b": 0}, 1.2, 0.2e-9) \
        == pytest.approx(0.509e-9, abs=1e-13)
    assert late.completion(times, waves, {"va": 0, "va_b": 1}, 1.2, 0.2e-9) is None
    fallen = rising.copy()
    fallen[90:] = 0.6
    assert late.completion(times, {"va": fallen, "va_b": falling}, {"va": 1, "va_b": 0}, 1.2, 0.2e-9) is None


def write_search(kind, skip=(), unplaced=(), setup=325e-12):
    """A late or opening-edge search of wdx_duplat_1 with instants 0 and 50 ps for each value. skip: (net, value,
    after_ps) left unstruck with the clock open; unplaced: (net, value) with no placed strike. The strike at 50 ps is
    each net's worst and the one placed."""
    conditions, strikes = [], []
    for value in (1, 0):
        for after in (0, 50):
            condition = strike.Condition(kind, 1, value, 1 - value, after=after * 1e-12)
            conditions.append(condition)
            for net in LATE_NETS:
                if (net, value, after) in skip:
                    continue
                placed = after == 50 and (net, value) not in unplaced
                strikes.append(strike.Strike(net, condition, 0.6e-9, 1, 0.0, None, 1.0,
                                             completion=(300 + after) * 1e-12, lost=False if placed else None))
    return late.Late(kind, conditions, strikes, {1: 0.6e-9, 0: 0.6e-9}, {1: 60e-12, 0: 60e-12}, setup=setup)


def late_search(skip=(), unplaced=(), setup=325e-12, kind="late"):
    """Both searches of wdx_duplat_1, whole, but the one of this kind, which leaves out what skip and unplaced
    name."""
    nets = LATE_NETS + [net.lower() for net in DUPLEX.other_side]
    result = strike.Result("wdx_duplat_1", "tt", nets, [])
    for name in ("late", "open"):
        chosen = {"skip": skip, "unplaced": unplaced, "setup": setup} if name == kind else {}
        setattr(result, name, write_search(name, **chosen))
    return result


def test_a_fully_struck_and_placed_search_leaves_no_net_unstruck():
    figures = table.figures(late_search(setup=350e-12), DUPLEX, [])
    assert figures["unstruck_nets"] == 0
    assert figures["late_strikes"] == figures["open_strikes"] == 2 * len(LATE_NETS)
    assert figures["hardened_setup_ps"] == 350 and figures["hardened_open_ps"] == 325
    assert figures["upsets"] == 0


@pytest.mark.parametrize("kind", ["late", "open"])
def test_a_net_left_unstruck_is_counted_once(kind):
    figures = table.figures(late_search(skip={("vb", 1, 50), ("vb", 0, 0)}, unplaced={("vb", 1)}, kind=kind),
                            DUPLEX, [])
    assert figures["unstruck_nets"] == 1


def test_a_net_missing_from_the_opening_edge_set_counts_as_unstruck():
    """qa_b is struck at no instant of the opening-edge search, and placed for neither value."""
    skip = {("qa_b", value, after) for value in (1, 0) for after in (0, 50)}
    unplaced = {("qa_b", 1), ("qa_b", 0)}
    result = late_search(skip=skip, unplaced=unplaced, kind="open")
    assert late.missed_nets(result.open, DUPLEX, result.nets) == {"qa_b"}
    assert late.missed_nets(result.late, DUPLEX, result.nets) == set()
    figures = table.figures(result, DUPLEX, [])
    assert figures["unstruck_nets"] == 1
    assert figures["open_strikes"] == 2 * len(LATE_NETS) - 2


@pytest.mark.parametrize("kind, value", [("late", 1), ("late", 0), ("open", 1), ("open", 0)])
def test_a_net_with_no_placed_strike_for_one_value_is_unstruck(kind, value):
    figures = table.figures(late_search(unplaced={("da_b", value)}, kind=kind), DUPLEX, [])
    assert figures["unstruck_nets"] == 1
    assert figures[f"{kind}_strikes"] == 2 * len(LATE_NETS) - 1


@pytest.mark.parametrize("kind", ["late", "open"])
def test_a_placed_strike_that_loses_the_write_fails_the_bench(kind):
    result = late_search()
    lost = next(item for item in getattr(result, kind).strikes if item.net == "da" and item.lost is not None)
    lost.lost = True
    figures = table.figures(result, DUPLEX, [])
    assert figures["upsets"] == 1 and figures[f"{kind}_losses"] == 1


def placed_strike(net, value, after, took):
    condition = strike.Condition("late", 1, value, 1 - value, after=after * 1e-12)
    return strike.Strike(net, condition, 0.6e-9, 1, 0.0, None, completion=took * 1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_each_net_is_placed_at_its_worst_instant_for_each_value(order):
    strikes = [placed_strike("da", 1, 0, 400), placed_strike("da", 1, 50, 900), placed_strike("da", 1, 100, 700),
               placed_strike("da", 0, 0, 800), placed_strike("da", 0, 50, 500),
               placed_strike("va", 1, 0, 600), placed_strike("va", 1, 50, 601)][::order]
    chosen = {(item.net, item.condition.data): round(item.condition.after * 1e12) for item in late.worst_instants(strikes)}
    assert chosen == {("da", 1): 50, ("da", 0): 0, ("va", 1): 50}


def test_equal_writes_place_the_first_instant():
    strikes = [placed_strike("da", 1, 100, 500), placed_strike("da", 1, 0, 500)]
    assert [round(item.condition.after * 1e12) for item in late.worst_instants(strikes)] == [100]


def test_a_strike_without_a_write_time_cannot_be_ranked():
    unfinished = strike.Strike("da", strike.Condition("late", 1, 1, 0, after=50e-12), 0.6e-9, 1, 0.0, None)
    with pytest.raises(strike.RefusedRun, match="no completion"):
        late.worst_instants([placed_strike("da", 1, 0, 400), unfinished])


@pytest.mark.parametrize("order", [1, -1])
def test_strikes_near_the_longest_write_are_timed_again(order):
    strikes = [placed_strike("da", 1, 0, 400), placed_strike("da", 1, 50, 900), placed_strike("da", 1, 100, 885.5),
               placed_strike("da", 1, 150, 884.5), placed_strike("da", 0, 0, 890), placed_strike("va", 1, 0, 600)]
    chosen = {(item.net, item.condition.data, round(item.condition.after * 1e12))
              for item in late.contenders(strikes[::order])}
    assert chosen == {("da", 1, 50), ("da", 1, 100), ("da", 0, 0)}
    assert late.contenders([]) == []


def test_a_search_with_nothing_to_place_fails():
    bench = SimpleNamespace(cell=DUPLEX, corner="tt")
    with pytest.raises(strike.RefusedRun, match="no instant to place"):
        late.confirm(bench, late.Late("late", [], [], {}, {}, setup=325e-12))


def test_the_slave_set_is_every_net_but_the_b_side_slave_path():
    nets = ["da", "db", "clka", "clkb", "da_b", "db_b", "clka_b", "clka_bb", "clkb_b", "clkb_bb", "m_va", "ma_b",
            "mb_b", "s_va", "qa"]
    assert late.set_nets(FLOP, nets, "slave") == ["da", "db", "clka", "da_b", "db_b", "clka_b", "clka_bb", "m_va",
                                                  "ma_b", "s_va", "qa"]
    assert late.set_nets(FLOP, nets, "late") == ["da", "clka", "da_b", "clka_b", "clka_bb", "m_va", "ma_b", "mb_b",
                                                 "s_va", "qa"]
    with pytest.raises(NetlistError, match="mb_b"):
        late.set_nets(FLOP, [net for net in nets if net != "mb_b"], "slave")


def test_duplexed_figures_need_the_late_data_and_the_opening_edge():
    result = strike.Result("wdx_duplat_1", "tt", LATE_NETS + [net.lower() for net in DUPLEX.other_side], [])
    with pytest.raises(ValueError, match="late"):
        table.figures(result, DUPLEX, [])
    result.late = write_search("late")
    with pytest.raises(ValueError, match="open"):
        table.figures(result, DUPLEX, [])
    result.open = write_search("open", setup=None)
    with pytest.raises(ValueError, match="open"):
        table.figures(result, DUPLEX, [])


def test_duplexed_latch_description():
    assert DUPLEX.inputs == ("DA", "DB", "GATEA", "GATEB")
    assert DUPLEX.outputs == ("QA", "QB")
    hold = [c for c in strike.conditions(DUPLEX) if c.kind == "hold"]
    assert {(c.clock, c.stored, c.data) for c in hold} == {(0, 1, 1), (0, 1, 0), (0, 0, 1), (0, 0, 0)}
    assert strike.final_levels(DUPLEX, strike.Condition("hold", 0, data=0, stored=1)) == cells.DICE[1]
    writing = strike.Condition("late", 1, data=1, stored=0, after=50e-12)
    assert strike.start_levels(DUPLEX, writing) == cells.DICE[0]
    assert strike.final_levels(DUPLEX, writing) == cells.DICE[1]
    assert not LATCH.duplexed and LATCH.inputs == ("D", "GATE")


def test_other_side_is_driven_by_the_b_pins_alone():
    """Every device with a channel end on the other side's path has its gate on that path."""
    subckt = netlist.read_subckt(SCHEMATIC, "wdx_duplat_1")
    other = {net.lower() for net in DUPLEX.other_side}
    assert other == {"db", "db_b", "gateb", "gateb_b"}
    assert other <= set(subckt.nets())
    for device in subckt.devices:
        drain, gate, source, _ = (node.lower() for node in device.nodes)
        if {drain, source} & other:
            assert gate in other, device.name


@needs_ngspice
def test_duplexed_pins_of_a_pair_are_driven_alike(tmp_path):
    bench = strike.Bench(DUPLEX, SCHEMATIC, "tt", 1.2, [], strike.Exponential(20e-12, 200e-12), 1000, tmp_path)
    bench.arrival = {("late", 1): 0.56e-9, ("late", 0): 0.56e-9}
    bench.clock_delay = {("late", 1): 62e-12, ("late", 0): 61e-12}
    for condition in [*strike.conditions(DUPLEX), strike.Condition("late", 1, 1, 0),
                      strike.Condition("late", 1, 0, 1, after=50e-12, setup=1.05e-9)]:
        copy = strike.single(0, condition)
        for first, second in (DUPLEX.data_pins, DUPLEX.clock_pins):
            assert bench.pin_points(copy, first) == bench.pin_points(copy, second)
    closing = bench.pin_points(strike.single(0, strike.Condition("late", 1, 1, 0, setup=1.05e-9)), "GATEA")
    assert closing[1][0] + strike.CLOCK_RAMP / 2 == pytest.approx(0.56e-9 + 1.05e-9 - 62e-12)


# the worst late strike of the schematic at tt, from `bench wdx_duplat_1 --netlist cells/wdx_duplat_1.spice`
WORST_NET, WORST_AFTER, HARDENED_SETUP = "DA", 100e-12, 1050e-12
DATA_SOURCE, RAMP = 0.5e-9, 50e-12


def latch_copy(name, data, gate, net, strike_at, shape):
    """One wdx_duplat_1 of a hand deck: its pins driven through the kit's buffers from the data and gate sources,
    its outputs loaded, and a 1000 fC strike discharging the net."""
    lines = []
    for pin, source in (("da", data), ("db", data), ("gatea", gate), ("gateb", gate)):
        lines += [f"v{pin}_{name} s{pin}_{name} 0 {source}",
                  f"xb{pin}_{name} {pin}_{name} s{pin}_{name} vdd 0 sg13g2_buf_1"]
    return lines + [f"xdut_{name} da_{name} db_{name} gatea_{name} gateb_{name} qa_{name} qb_{name} vdd 0 wdx_duplat_1",
                    f"xqa_{name} nqa_{name} qa_{name} vdd 0 sg13g2_inv_1",
                    f"xqb_{name} nqb_{name} qb_{name} vdd 0 sg13g2_inv_1",
                    shape.line(f"istrike_{name}", f"{net.lower()}_{name}", 1000e-15, strike_at, -1)]


def hand_deck(strike_at, closes):
    """Three latches written to 1 through the kit's buffers, each struck on DA: one with the enables held open
    and one for each closing edge, given as the mid-point of the enable source's fall."""
    lines = ["* wdx_duplat_1, the worst late strike placed by hand", *spice.model_lines(TT),
             f".include {SCHEMATIC}", netlist.kit_subckts(spice.pdk_root(), ["sg13g2_buf_1", "sg13g2_inv_1"]),
             "vsupply vdd 0 1.2"]
    shape = strike.Exponential(20e-12, 200e-12)
    for name, close in (("open", None), *zip(("setup", "early"), closes)):
        data = f"pwl(0 0 {DATA_SOURCE - RAMP / 2:.6e} 0 {DATA_SOURCE + RAMP / 2:.6e} 1.2)"
        gate = "dc 1.2" if close is None else f"pwl(0 1.2 {close - RAMP / 2:.6e} 1.2 {close + RAMP / 2:.6e} 0)"
        lines += latch_copy(name, data, gate, WORST_NET, strike_at, shape)
    return "\n".join([*lines, *shape.grid([strike_at]), ".end"]) + "\n"


def hand_run(folder, strike_at, closes):
    nets = [f"{pin}_{name}" for name in ("open", "setup", "early") for pin in ("da", "gatea")]
    nets += [f"xdut_{name}.{node}" for name in ("open", "setup", "early") for node in ("va", "va_b", "vb", "vb_b")]
    session = spice.Session(folder, hand_deck(strike_at, closes), "hand")
    try:
        return session.transient(DATA_SOURCE + HARDENED_SETUP + 3.2e-9, 100e-12, [f"v({net})" for net in nets])
    finally:
        session.close()


def crossing(data, net, rising, level=0.6):
    """The first rising or the last falling crossing."""
    found = crossings(data["time"], data[f"v({net})"], level, rising=rising)
    assert len(found) >= 1, net
    return found[0] if rising else found[-1]


@needs_ngspice
def test_worst_late_strike_by_hand_matches_the_hardened_setup_time(tmp_path):
    """Each run moves the enable sources by its error, until the enables cross mid-rail at the pins the setup time
    and a step less after DA does; the struck write itself moves the enable's edge a little. With the enables
    open the struck write must take between those two. The value must be written at the setup time, and also a
    step earlier, as the bench found: its rule gives a bound, not the edge at which the write is lost."""
    setups = (HARDENED_SETUP, HARDENED_SETUP - 25e-12)
    closes = [DATA_SOURCE + setup for setup in setups]
    strike_at = DATA_SOURCE + 0.1e-9 + WORST_AFTER
    for attempt in range(2):
        data = hand_run(tmp_path / f"place{attempt}", strike_at, closes)
        arrival = crossing(data, "da_open", rising=True)
        strike_at = arrival + WORST_AFTER
        closes = [close - (crossing(data, f"gatea_{name}", rising=False) - arrival - setup)
                  for close, name, setup in zip(closes, ("setup", "early"), setups)]
    data = hand_run(tmp_path / "placed", strike_at, closes)
    arrival = crossing(data, "da_open", rising=True)
    for name, setup in zip(("setup", "early"), setups):
        assert crossing(data, f"gatea_{name}", rising=False) - crossing(data, f"da_{name}", rising=True) \
            == pytest.approx(setup, abs=1e-12)
    last = []
    for node, rising in (("va", True), ("va_b", False), ("vb", True), ("vb_b", False)):
        level = 0.9 * 1.2 if rising else 0.1 * 1.2
        wave = data[f"v(xdut_open.{node})"]
        assert (wave[-1] > level) if rising else (wave[-1] < level), node
        last.append(crossings(data["time"], wave, level, rising=rising)[-1])
    assert setups[1] < max(last) - arrival <= setups[0]
    end = data["time"][-1]
    for name in ("setup", "early"):
        held = {node: float(np.interp(end, data["time"], data[f"v(xdut_{name}.{node})"])) for node in ("va", "va_b")}
        assert held["va"] > 0.8 * 1.2 and held["va_b"] < 0.2 * 1.2, name


# the worst opening-edge strike of the latch's schematic at ss, from
# `bench wdx_duplat_1 --netlist cells/wdx_duplat_1.spice --corner ss`
SS = Corner("ss", "ss", 1.08, 125.0, "wardix_slow_1p08V_125C")
OPEN_NET, OPEN_AFTER, HARDENED_OPEN = "DA", 200e-12, 1325e-12
GATE_SOURCE, SHORTER = 1.5e-9, 100e-12
OPEN_NAMES = ("open", "placed", "shorter")


def open_deck(strike_at, closes):
    """Three latches that hold 0 with DA and DB settled at 1, each struck on DA after the enables rise: one with the
    enables held open and one for each closing edge, given as the mid-point of the enable source's fall."""
    lines = ["* wdx_duplat_1, the worst opening-edge strike placed by hand", *spice.model_lines(SS),
             f".include {SCHEMATIC}", netlist.kit_subckts(spice.pdk_root(), ["sg13g2_buf_1", "sg13g2_inv_1"]),
             "vsupply vdd 0 1.08"]
    shape = strike.Exponential(20e-12, 200e-12)
    data = f"pwl(0 0 {0.3e-9 - RAMP / 2:.6e} 0 {0.3e-9 + RAMP / 2:.6e} 1.08)"
    for name, close in zip(OPEN_NAMES, (None, *closes)):
        gate = f"pwl(0 0 {GATE_SOURCE - RAMP / 2:.6e} 0 {GATE_SOURCE + RAMP / 2:.6e} 1.08"
        gate += ")" if close is None else f" {close - RAMP / 2:.6e} 1.08 {close + RAMP / 2:.6e} 0)"
        lines += latch_copy(name, data, gate, OPEN_NET, strike_at, shape)
        lines += [f".ic v(xdut_{name}.{node})={1.08 * level:g}" for node, level in cells.DICE[0].items()]
    return "\n".join([*lines, *shape.grid([strike_at]), ".end"]) + "\n"


def open_run(folder, strike_at, closes):
    nets = [f"gatea_{name}" for name in OPEN_NAMES]
    nets += [f"xdut_{name}.{node}" for name in OPEN_NAMES for node in ("va", "va_b", "vb", "vb_b")]
    session = spice.Session(folder, open_deck(strike_at, closes), "open")
    try:
        return session.transient(GATE_SOURCE + HARDENED_OPEN + 3.2e-9, strike.WRITE_STEP,
                                 [f"v({net})" for net in nets])
    finally:
        session.close()


@pytest.fixture(scope="module")
def open_by_hand(tmp_path_factory):
    """The deck with its edges placed: each run moves the enable sources by its error until the enables cross
    mid-rail at the pins the hardened open time, and 100 ps less, after they rose."""
    folder = tmp_path_factory.mktemp("open")
    times = (HARDENED_OPEN, HARDENED_OPEN - SHORTER)
    closes = [GATE_SOURCE + time for time in times]
    strike_at = GATE_SOURCE + 0.05e-9 + OPEN_AFTER
    for attempt in range(2):
        data = open_run(folder / f"place{attempt}", strike_at, closes)
        rise = crossing(data, "gatea_open", rising=True, level=0.54)
        strike_at = rise + OPEN_AFTER
        closes = [close - (crossing(data, f"gatea_{name}", rising=False, level=0.54) - rise - time)
                  for close, name, time in zip(closes, OPEN_NAMES[1:], times)]
    data = open_run(folder / "placed", strike_at, closes)
    rise = crossing(data, "gatea_open", rising=True, level=0.54)
    for name, time in zip(OPEN_NAMES[1:], times):
        assert crossing(data, f"gatea_{name}", rising=False, level=0.54) - rise == pytest.approx(time, abs=2e-12)
    return data, rise


def held(data, name):
    end = data["time"][-1]
    return {node: float(np.interp(end, data["time"], data[f"v(xdut_{name}.{node})"])) for node in ("va", "va_b")}


@needs_ngspice
def test_worst_open_strike_by_hand_keeps_the_value_at_the_hardened_open_time(open_by_hand):
    """A second simulation of the opening-edge search at one point, at ss on the schematic: the struck write with
    the enables held open takes between the hardened open time less a step and that time, and the latch keeps the
    new value with the enables falling at that time."""
    data, rise = open_by_hand
    last = []
    for node, rising in (("va", True), ("va_b", False), ("vb", True), ("vb_b", False)):
        level = 0.9 * 1.08 if rising else 0.1 * 1.08
        wave = data[f"v(xdut_open.{node})"]
        assert (wave[-1] > level) if rising else (wave[-1] < level), node
        last.append(crossings(data["time"], wave, level, rising=rising)[-1])
    assert HARDENED_OPEN - late.SETUP_STEP < max(last) - rise <= HARDENED_OPEN
    kept = held(data, "placed")
    assert kept["va"] > 0.8 * 1.08 and kept["va_b"] < 0.2 * 1.08


@needs_ngspice
@pytest.mark.xfail(strict=True, reason="listed miss test:open_time_least in signoff/pending: the latch keeps the "
                   "value down to an open time of 1150 ps and loses it at 1125 ps, because the core finishes the flip "
                   "by itself before all four nodes are past 90 %")
def test_worst_open_strike_by_hand_loses_the_value_100_ps_short(open_by_hand):
    """The same strike with the enables falling 100 ps before the hardened open time loses the write, so the
    figure is within 100 ps of the least open time for this strike."""
    data, _ = open_by_hand
    lost = held(data, "shorter")
    assert lost["va"] < 0.2 * 1.08 and lost["va_b"] > 0.8 * 1.08


def test_a_struck_storage_node_is_left_out_of_its_write():
    duplexed = cells.CELLS["wdx_duplat_1"]
    condition = strike.Condition("late", 1, 1, 0)
    struck = strike.Slot(condition, strike.Strike("va", condition, 1e-9, -1, 1.2, LogSearch(1000.0)))
    assert set(late.write_levels(duplexed, struck)) == {"va_b", "vb", "vb_b"}
    line = strike.Slot(condition, strike.Strike("da", condition, 1e-9, -1, 1.2, LogSearch(1000.0)))
    assert set(late.write_levels(duplexed, line)) == {"va", "va_b", "vb", "vb_b"}


# slave writes of the flip-flop

FLOP = cells.CELLS["wdx_dupdff_1"]


def written_strikes(kind, rows, opening):
    """Strikes of a write search, with the clock open at 1, from the rows of a case."""
    found = []
    for row in rows:
        condition = strike.Condition(kind, 1, int(row["written"]), 1 - int(row["written"]),
                                     after=float(row["after_ps"]) * 1e-12)
        took = float(row["write_ps"]) * 1e-12 if row["write_ps"] else None
        found.append(strike.Strike(row["net"], condition, opening + condition.after, 1, 0.0, None, 1.0,
                                   completion=took))
    return found


def write_case(name):
    with open(CASES / name) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def slave_strikes(rows):
    return written_strikes("slave", rows, 1.55e-9)


def slave_case():
    return write_case("slave_writes.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_hardened_high_time_is_the_least_that_every_struck_write_meets(order):
    rows = [row for row in slave_case() if row["write_ps"]][::order]
    found = late.Late("slave", [], slave_strikes(rows), {1: 1.55e-9, 0: 1.55e-9}, {1: 180e-12, 0: 190e-12})
    high, worst = late.hardened(found)
    assert high == pytest.approx(650e-12)
    assert (worst.net, round(worst.condition.after * 1e12)) == ("ma_b", 100)


def test_a_slave_write_that_never_completes_gives_no_high_time():
    found = late.Late("slave", [], slave_strikes(slave_case()), {1: 1.55e-9, 0: 1.55e-9}, {1: 180e-12, 0: 190e-12})
    with pytest.raises(strike.RefusedRun, match="did not complete"):
        late.hardened(found)
    with pytest.raises(strike.RefusedRun):
        late.hardened(late.Late("slave", [], [], {}, {1: 180e-12}))


def open_case():
    return write_case("open_writes.csv")


def open_strikes(rows):
    return written_strikes("open", rows, 1.56e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_hardened_open_time_is_the_latest_struck_write_rounded_up(order):
    """da_b at 50 ps (1061.3 ps) beats da at 100 ps (1060.0 ps) by 1.3 ps, whichever comes first."""
    rows = [row for row in open_case() if row["write_ps"]][::order]
    found = late.Late("open", [], open_strikes(rows), {1: 1.56e-9, 0: 1.56e-9}, {1: 420e-12, 0: 450e-12})
    opened, worst = late.hardened(found)
    assert opened == pytest.approx(1075e-12)
    assert (worst.net, worst.condition.data, round(worst.condition.after * 1e12)) == ("da_b", 0, 50)
    chosen = {(item.net, item.condition.data): round(item.condition.after * 1e12)
              for item in late.worst_instants(found.strikes)}
    assert chosen == {("da", 1): 100, ("da_b", 0): 50, ("gatea", 1): 0, ("va_b", 0): 100}


def test_an_open_write_that_never_completes_gives_no_open_time():
    found = late.Late("open", [], open_strikes(open_case()), {1: 1.56e-9, 0: 1.56e-9}, {1: 420e-12, 0: 450e-12})
    with pytest.raises(strike.RefusedRun, match="1 open writes did not complete"):
        late.hardened(found)
    unstruck_unfinished = late.Late("open", [], open_strikes(open_case()[:2]), {1: 1.56e-9}, {1: None})
    with pytest.raises(strike.RefusedRun, match="did not complete"):
        late.hardened(unstruck_unfinished)


def test_opening_edge_slots_settle_the_data_then_open_the_first_stage():
    """The latch opens its enables, the flip-flop lowers its clocks; both a step after the data have moved, and the
    placed edge closes the same stage."""
    for cell, opened in ((DUPLEX, 1), (FLOP, 0)):
        assert late.opening(cell, "open", 1) == strike.Condition("open", opened, 1, 0)
        bench = SimpleNamespace(cell=cell, arrival={("open", 1): 1.56e-9}, clock_delay={("open", 1): 60e-12},
                                key=lambda condition: (condition.kind, condition.data))
        held = strike.Condition("open", opened, 1, 0)
        level, moves = strike.Bench.slot_moves(bench, held, cell.clock_pins[0], 0.0)
        assert level == 1 - opened and moves == [(0.0, 1 - opened), (strike.OPENING_AT, opened)]
        placed = strike.replace(held, setup=1.1e-9)
        bench.close_source = lambda condition: strike.Bench.close_source(bench, condition)
        _, moves = strike.Bench.slot_moves(bench, placed, cell.clock_pins[0], 0.0)
        assert moves[-1] == (pytest.approx(1.56e-9 + 1.1e-9 - 60e-12), 1 - opened)
        _, data = strike.Bench.slot_moves(bench, held, cell.data_pins[0], 0.0)
        assert data == [(strike.DATA_SWITCH, 1)] and strike.DATA_SWITCH < strike.OPENING_AT
    master = strike.Condition("open", 0, data=1, stored=0)
    assert strike.final_levels(FLOP, master) == {**core("m_", 1), **core("s_", 0)}
    assert strike.final_levels(FLOP, strike.replace(master, setup=1.4e-9)) == {**core("m_", 1), **core("s_", 1)}
    assert set(late.write_levels(FLOP, strike.Slot(master))) == set(core("m_", 1))
    assert late.set_nets(FLOP, ["da", "db", "clkb", "clkb_b", "clkb_bb", "db_b", "mb_b"], "open") == ["da", "mb_b"]


def core(prefix, value):
    return {f"{prefix}{net}": level for net, level in cells.DICE[value].items()}


def test_flip_flop_slave_write_starts_old_and_ends_new():
    writing = strike.Condition("slave", 1, data=1, stored=0, after=50e-12)
    assert strike.start_levels(FLOP, writing)["s_va"] == 0
    assert strike.final_levels(FLOP, writing) == {**core("m_", 1),
                                                   **core("s_", 1)}
    assert set(late.write_levels(FLOP, strike.Slot(writing))) == set(core("m_", 1)) | set(
        core("s_", 1))
    master = strike.Condition("late", 0, data=1, stored=0)
    assert strike.final_levels(FLOP, master) == {**core("m_", 1),
                                                  **core("s_", 0)}
    placed = strike.replace(master, setup=1e-9)
    assert strike.final_levels(FLOP, placed) == {**core("m_", 1),
                                                  **core("s_", 1)}
    assert late.opening(FLOP, "late", 1).clock == 0 and late.opening(FLOP, "slave", 1).clock == 1


def test_edge_strikes_alternate_the_data_so_each_slot_starts_from_the_last():
    conditions = [strike.Condition("edge", 0, data, 1 - data, 100e-12) for data in (1, 0)]
    strikes = [strike.Strike(net, condition, 1.5e-9, 1, 0.0, None) for net in ("a", "b", "c")
               for condition in conditions[:1]] + [strike.Strike("a", conditions[1], 1.5e-9, 1, 0.0, None)]
    slots = strike.alternate(strikes)
    assert [slot.condition.data for slot in slots] == [1, 0, 1, 0, 1]
    assert [slot.strike.net if slot.strike else None for slot in slots] == ["a", "a", "b", None, "c"]
    for previous, slot in zip(slots, slots[1:]):
        assert slot.condition.stored == previous.condition.data


@needs_ngspice
@pytest.mark.parametrize("share, clean", [(0.09, True), (0.11, False)])
def test_a_slot_is_recovered_only_with_every_storage_node_near_its_rail(tmp_path, share, clean):
    bench = strike.Bench(DUPLEX, SCHEMATIC, "tt", 1.2, [], strike.Exponential(20e-12, 200e-12), 1000, tmp_path)
    hold = strike.Condition("hold", 0, data=1, stored=1)
    copy = bench.laid(0, [strike.Slot(hold), strike.Slot(hold)])
    times = np.array([0.0, copy.period, 2 * copy.period])
    data = {"time": times}
    for net, level in cells.DICE[1].items():
        data[f"v({bench.node(copy, net)})"] = np.full(3, 1.2 * level)
    # the second slot's read, with vb_b short of its rail by the share
    read = copy.start(1) + bench.read_time(hold)
    data["time"] = np.array([0.0, read, read + 1e-12])
    data[f"v({bench.node(copy, 'vb_b')})"] = np.array([0.0, share * 1.2, share * 1.2])
    assert bench.recovered(data, copy, 0)
    assert bench.recovered(data, copy, 1) is clean


def test_pairs_of_a_flip_flop_stay_within_a_core_and_match_the_table_by_bare_name():
    found = pairs.core_pairs(FLOP)
    assert len(found) == 12
    assert all(first[:2] == second[:2] for first, second in found)
    assert pairs.listed(frozenset(["s_va", "s_vb"]), 1, dice.DICE_PAIRS)
    assert not pairs.listed(frozenset(["s_va", "s_va_b"]), 1, dice.DICE_PAIRS)
    assert pairs.listed(frozenset(["m_va", "m_va_b"]), 0, dice.DICE_PAIRS)


@needs_ngspice
def test_a_train_judges_a_filler_slot_by_its_value_and_reruns_the_rest_after_an_upset(tmp_path, monkeypatch):
    bench = strike.Bench(DUPLEX, SCHEMATIC, "tt", 1.2, [], strike.Exponential(20e-12, 200e-12), 1000, tmp_path)
    late_data = [strike.Condition("late", 1, value, 1 - value, after=50e-12) for value in (1, 0)]
    strikes = [strike.Strike(net, late_data[0], 0.6e-9, 1, 0.0, None) for net in ("va", "vb", "da")]
    strikes.append(strike.Strike("va", late_data[1], 0.6e-9, 1, 0.0, None))
    slots = strike.alternate(strikes)
    assert [slot.strike.net if slot.strike else None for slot in slots] == ["va", "va", "vb", None, "da"]
    monkeypatch.setattr(bench, "read_time", lambda condition: 3e-9)
    runs = []
    monkeypatch.setattr(bench, "run_copies", lambda copies, name, vectors, step=None: runs.append((name, copies)) or {})
    monkeypatch.setattr(bench, "judge", lambda data, copy, number=0: (False, False))
    monkeypatch.setattr(bench, "recovered", lambda data, copy, number: True)
    judged = []

    def judge(data, copy, number):
        judged.append(copy.slots[number].strike.net)
        return copy.slots[number].strike.net != "vb"

    bench.run_train(slots, "late", judge)
    assert judged == ["va", "va", "vb", "da"]
    assert [name for name, _ in runs] == ["late", "late-rest"]
    assert [len(copy.slots) for copy in runs[1][1]] == [1, 1]
    assert bench.reruns == 1


# the worst slave-write strike of the flip-flop's schematic at tt, from
# `bench wdx_dupdff_1 --netlist cells/wdx_dupdff_1.spice --corner tt`
FLOP_SCHEMATIC = Path(__file__).parent.parent / "cells" / "wdx_dupdff_1.spice"
SLAVE_NET, SLAVE_AFTER, HARDENED_HIGH = "m_va", 0.0, 1325e-12
CLOCK_SOURCE = 1.5e-9


def reachable_schematic(folder):
    """The flip-flop's schematic with the struck inner net brought out as a last port, so that a source at the top
    level reaches it."""
    text = FLOP_SCHEMATIC.read_text()
    header = ".subckt wdx_dupdff_1 DA DB CLKA CLKB QA QB VDD VSS"
    assert header in text
    path = folder / "wdx_dupdff_1.spice"
    path.write_text(text.replace(header, f"{header} {SLAVE_NET}"))
    return path


def flop_deck(schematic, strike_at, falls):
    """Three flip-flops that hold 0 with DA and DB at 1, clocked by the kit's buffers and struck on m_va: one with
    the clocks held high and one for each falling edge, given as the mid-point of the clock source's fall."""
    lines = ["* wdx_dupdff_1, the worst slave-write strike placed by hand", *spice.model_lines(TT),
             f".include {schematic}", netlist.kit_subckts(spice.pdk_root(), ["sg13g2_buf_1", "sg13g2_inv_1"]),
             "vsupply vdd 0 1.2"]
    shape = strike.Exponential(20e-12, 200e-12)
    data = f"pwl(0 0 {0.3e-9 - RAMP / 2:.6e} 0 {0.3e-9 + RAMP / 2:.6e} 1.2)"
    for name, fall in (("open", None), *zip(("high", "early"), falls)):
        clock = f"pwl(0 0 {CLOCK_SOURCE - RAMP / 2:.6e} 0 {CLOCK_SOURCE + RAMP / 2:.6e} 1.2"
        clock += ")" if fall is None else f" {fall - RAMP / 2:.6e} 1.2 {fall + RAMP / 2:.6e} 0)"
        for pin, source in (("da", data), ("db", data), ("clka", clock), ("clkb", clock)):
            lines += [f"v{pin}_{name} s{pin}_{name} 0 {source}",
                      f"xb{pin}_{name} {pin}_{name} s{pin}_{name} vdd 0 sg13g2_buf_1"]
        struck = f"struck_{name}"
        lines += [f"xdut_{name} da_{name} db_{name} clka_{name} clkb_{name} qa_{name} qb_{name} vdd 0 {struck} "
                  f"wdx_dupdff_1",
                  f"xqa_{name} nqa_{name} qa_{name} vdd 0 sg13g2_inv_1",
                  f"xqb_{name} nqb_{name} qb_{name} vdd 0 sg13g2_inv_1",
                  shape.line(f"istrike_{name}", struck, 1000e-15, strike_at, -1)]
        for prefix in ("m_", "s_"):
            for node, level in cells.DICE[0].items():
                where = struck if f"{prefix}{node}" == SLAVE_NET else f"xdut_{name}.{prefix}{node}"
                lines.append(f".ic v({where})={1.2 * level:g}")
    return "\n".join([*lines, *shape.grid([strike_at]), ".end"]) + "\n"


def flop_run(folder, strike_at, falls):
    nets = [f"clka_{name}" for name in ("open", "high", "early")]
    nets += [f"xdut_{name}.s_{node}" for name in ("open", "high", "early") for node in ("va", "va_b", "vb", "vb_b")]
    folder.mkdir(parents=True, exist_ok=True)
    session = spice.Session(folder, flop_deck(reachable_schematic(folder), strike_at, falls), "flop")
    try:
        return session.transient(CLOCK_SOURCE + HARDENED_HIGH + 3.2e-9, 100e-12, [f"v({net})" for net in nets])
    finally:
        session.close()


@needs_ngspice
def test_worst_slave_strike_by_hand_matches_the_hardened_high_time(tmp_path):
    """A second simulation of the slave-write search at one point: the struck write with the clocks held high must
    take between the hardened high time less a step and that time, and the slave must keep the new value with the
    falling edge at the high time. The falling sources are moved by their error until the edges land."""
    highs = (HARDENED_HIGH, HARDENED_HIGH - 25e-12)
    falls = [CLOCK_SOURCE + high for high in highs]
    strike_at = CLOCK_SOURCE + 0.05e-9 + SLAVE_AFTER
    for attempt in range(2):
        data = flop_run(tmp_path / f"place{attempt}", strike_at, falls)
        rise = crossing(data, "clka_open", rising=True)
        strike_at = rise + SLAVE_AFTER
        falls = [fall - (crossing(data, f"clka_{name}", rising=False) - rise - high)
                 for fall, name, high in zip(falls, ("high", "early"), highs)]
    data = flop_run(tmp_path / "placed", strike_at, falls)
    rise = crossing(data, "clka_open", rising=True)
    for name, high in zip(("high", "early"), highs):
        assert crossing(data, f"clka_{name}", rising=False) - rise == pytest.approx(high, abs=2e-12)
    last = []
    for node, rising in (("va", True), ("va_b", False), ("vb", True), ("vb_b", False)):
        level = 0.9 * 1.2 if rising else 0.1 * 1.2
        wave = data[f"v(xdut_open.s_{node})"]
        assert (wave[-1] > level) if rising else (wave[-1] < level), node
        last.append(crossings(data["time"], wave, level, rising=rising)[-1])
    assert highs[1] < max(last) - rise <= highs[0]
    end = data["time"][-1]
    held = {node: float(np.interp(end, data["time"], data[f"v(xdut_high.s_{node})"])) for node in ("va", "va_b")}
    assert held["va"] > 0.8 * 1.2 and held["va_b"] < 0.2 * 1.2


class CountingBench:
    """Stands in for the bench of a duplexed flip-flop: its hold and edge part adds one run, and each search two."""

    def __init__(self):
        self.cell = FLOP
        self.runs = self.reruns = self.retries = 0
        self.arrival, self.clock_delay = {}, {}

    def run(self):
        self.runs += 1
        return strike.Result(FLOP.name, "tt", [], [])


def counted_search(bench, kind):
    bench.runs += 2
    bench.retries += kind == "open"
    bench.arrival[(kind, 1)] = 1e-9
    return kind


@pytest.mark.parametrize("workers", [1, 3])
def test_the_searches_side_by_side_give_what_they_give_one_after_another(workers, monkeypatch):
    monkeypatch.setattr(late, "search", counted_search)
    bench = CountingBench()
    result = late.run(bench, workers)
    assert (result.late, result.open, result.slave) == ("late", "open", "slave")
    assert (result.runs, bench.runs, bench.retries) == (7, 7, 1)
    assert bench.arrival == {}
