"""Flip-flop characterisation: pass or fail rules, shared searches, decks, Liberty, the model and the comparison."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wardix.characterise import cells, compare, constraint, corners, flipflop, latch, liberty, measure, spice
from wardix.characterise.__main__ import TABLES, assignments, jobs
from wardix.characterise.bench import Copy, Deck, NetlistError
from wardix.characterise.measure import MeasureError
from wardix.verilog import LibertyError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "wdx_dupdff_1.spice"
MODEL = ROOT / "cells" / "wdx_dupdff_1.v"
KIT_CUT = ROOT / "tests" / "fixtures" / "verilog" / "sg13g2_stdcell_typ_1p20V_25C_cut.lib"
CASES = ROOT / "tests" / "cases" / "characterise"
TT = corners.Corner("tt", "tt", 1.2, 25.0, "wardix_typ_1p20V_25C")
SIDES = cells.SIDES["wdx_dupdff_1"]


def output_edge(middle, rising=True, slew=50e-12, stop=2e-9, vdd=1.2):
    time = np.linspace(0, stop, 20001)
    length = measure.ramp_length(slew)
    share = np.clip((time - middle + length / 2) / length, 0, 1)
    return time, vdd * (share if rising else 1 - share)


# pass and fail rules

def test_setup_just_past_the_push_out():
    edge, reference = 0.3e-9, 0.4e-9
    for delay, passed in ((1.099 * reference, True), (1.101 * reference, False)):
        time, volts = output_edge(edge + delay)
        assert constraint.setup_outcome(time, volts, 1.2, True, edge, reference) is passed


def test_setup_fails_without_the_new_value():
    time = np.linspace(0, 2e-9, 2001)
    assert not constraint.setup_outcome(time, np.zeros_like(time), 1.2, True, 0.3e-9, 0.4e-9)
    time, volts = output_edge(0.6e-9)
    volts[-1] = 0.13 * 1.2
    assert not constraint.setup_outcome(time, volts, 1.2, True, 0.3e-9, 0.4e-9)


def test_clock_to_output_takes_the_last_edge_after_the_clock():
    time = np.linspace(0, 2e-9, 20001)
    edge = 0.3e-9
    for first, second in ((10e-12, 80e-12), (80e-12, 10e-12)):
        corners = [0, 0.5e-9 - first, 0.5e-9 + first, 0.7e-9, 0.8e-9, 1.2e-9 - second, 1.2e-9 + second, 2e-9]
        volts = np.interp(time, corners, [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
        assert constraint.output_delay(time, volts, 1.2, True, edge) == pytest.approx(0.9e-9, abs=1e-13)
    time, volts = output_edge(0.2e-9)
    assert constraint.output_delay(time, volts, 1.2, True, 0.5e-9) is None


def test_hold_just_past_the_excursion():
    time = np.linspace(0, 2e-9, 2001)
    for share, passed in ((0.099, True), (0.101, False)):
        volts = share * 1.2 * np.exp(-((time - 1e-9) / 0.1e-9) ** 2)
        assert constraint.hold_outcome(time, volts, 1.2, 0) is passed
    assert not constraint.hold_outcome(time, np.full_like(time, 1.2), 1.2, 0)


def test_race_places_both_edges():
    for gap in (-300e-12, 40e-12):
        waves, edge = flipflop.race(SIDES[0], 1.2, 0, gap, 0.0186e-9, 0.6408e-9)
        (clock_start, _), (clock_end, _) = waves["CLKA"]
        (data_start, low), (data_end, high) = waves["DA"]
        assert (clock_start + clock_end) / 2 == pytest.approx(edge)
        assert (data_start + data_end) / 2 == pytest.approx(edge + gap)
        assert min(clock_start, data_start) >= latch.START * 0.9999
        assert (low, high) == (0, 1.2)


# one search for every side

def count_judged(thresholds):
    judged = []

    def judge(value):
        judged.append(value)
        return [value >= threshold for threshold in thresholds]

    return measure.shared_search(20e-12, ["QA", "QB"][:len(thresholds)], judge), judged


@pytest.mark.parametrize("thresholds", [(137.3e-12, 120.6e-12), (120.6e-12, 137.3e-12)])
def test_shared_search_gives_each_output_its_own_time(thresholds):
    found, _ = count_judged(thresholds)
    for result, threshold in zip(found, thresholds):
        assert threshold <= result <= threshold + 1e-12


def test_shared_search_runs_each_time_once():
    (first, second), judged = count_judged((137.3e-12, 137.3e-12))
    (alone,), judged_alone = count_judged((137.3e-12,))
    assert first == second == alone
    assert len(judged) == len(judged_alone) == len(set(judged))


def test_shared_search_names_the_output_without_a_bracket():
    with pytest.raises(MeasureError, match="QB"):
        measure.shared_search(0.0, ["QA", "QB"], lambda value: [value >= 0, False])


@pytest.mark.parametrize("outcomes", [[True], [True, True, True], []])
def test_shared_search_needs_an_outcome_for_every_output(outcomes):
    with pytest.raises(MeasureError, match="outcomes for 2 outputs"):
        measure.shared_search(0.0, ["QA", "QB"], lambda value: outcomes)


@pytest.mark.parametrize("references", [(400e-12, 300e-12), (300e-12, 400e-12)])
def test_pass_fail_limits_take_the_slower_output(references):
    assert measure.pass_fail_limits(list(references)) == pytest.approx(2 * 400e-12 + 300e-12)


def test_pass_fail_limits_without_references_fail():
    with pytest.raises(MeasureError):
        measure.pass_fail_limits([])


# decks

def test_tied_pin_has_a_steady_source():
    side = cells.REFERENCE["sg13g2_dfrbp_1"]
    netlist = CASES / "dfrbp_ports.spice"
    deck = side.deck(netlist, TT, [Copy("a", {"D": 1, "CLK": 0}, side.state(1, 0))])
    text = deck.text()
    assert "vreset_b_a reset_b_a 0 1.2" in text
    assert "cq_n_a q_n_a 0 1f" in text
    assert ".ic v(xa.net5)=0" in text and ".ic v(xa.net4)=1.2" in text


def test_undriven_port_fails():
    with pytest.raises(NetlistError, match="RESET_B would float"):
        Deck("sg13g2_dfrbp_1", CASES / "dfrbp_ports.spice", TT, ["D", "CLK"], ["Q", "Q_N"],
             [Copy("a", {"D": 0, "CLK": 0})])


def test_duplexed_deck_drives_the_followers():
    deck = SIDES[1].deck(SCHEMATIC, TT, [Copy("a", {"DB": 1, "CLKB": 0}, SIDES[1].state(1, 0))])
    text = deck.text()
    assert "vda_a da_a 0 pwl(0 1.2 1 1.2)" in text and "vclka_a clka_a 0 pwl(0 0 1 0)" in text
    assert ".ic v(xa.m_va)=1.2" in text and ".ic v(xa.s_va)=0" in text


# command line

def test_every_table_runs_once_for_both_sides():
    found = jobs(["wdx_duplat_1", "wdx_dupdff_1"], ["tt", "ss"])
    flip_flop = sorted(table for name, corner, table in found if name == "wdx_dupdff_1" and corner == "tt")
    assert flip_flop == ["clock_delay", "hold", "leakage", "pins", "setup"]
    latch_tables = sorted(table for name, corner, table in found if name == "wdx_duplat_1" and corner == "ss")
    assert latch_tables == ["data_delay", "enable_delay", "hold", "leakage", "pins", "setup"]
    assert len(found) == len(set(found)) == 2 * (5 + 6)
    assert all(TABLES[type(cells.sides(name)[0])][table][1] in ("shared", "first") for name, _, table in found)


@pytest.mark.parametrize("item, kind", [("wdx_dupdff_1", float), ("wdx_dupdff_1=", float), ("other=3", float),
                                        ("wdx_dupdff_1=wide", float), ("wdx_dupdff_1=0", float),
                                        ("wdx_dupdff_1=nan", float)])
def test_garbled_assignment_fails(item, kind):
    with pytest.raises(ValueError):
        assignments([item], "--area", ["wdx_dupdff_1"], kind)


def test_netlist_and_area_of_a_cell_without_layout(tmp_path):
    found = assignments(["wdx_dupdff_1=cells/wdx_dupdff_1.spice"], "--netlist", ["wdx_dupdff_1"], Path)
    assert found == {"wdx_dupdff_1": Path("cells/wdx_dupdff_1.spice")}
    done = subprocess.run([sys.executable, "-m", "wardix.characterise", "--netlist",
                           f"wdx_dupdff_1={tmp_path / 'absent.spice'}", "--area", "wdx_dupdff_1=80",
                           "--out", str(tmp_path), "--work", str(tmp_path), "wdx_dupdff_1"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no netlist at" in done.stderr


# Liberty

def fake_results(scale):
    grid = np.full((len(latch.SLEWS), len(latch.LOADS)), 1e-10 * scale)
    delay = {edge: {"delay": grid, "slew": grid, "energy": grid * 1e-3} for edge in ("rise", "fall")}
    constraint = {edge: np.full((2, 2), 5e-11 * scale) for edge in ("rise", "fall")}
    leakage = {(data, clock, stored): 1e-9 + 1e-11 * (4 * data + 2 * clock + stored)
               for data in (0, 1) for clock in (0, 1) for stored in (0, 1)}
    return {"clock_delay": delay, "setup": constraint, "hold": constraint, "leakage": leakage,
            "pins": {"data": np.stack([np.full((2, len(latch.SLEWS)), 1e-14), np.full((2, len(latch.SLEWS)), 2e-15)]),
                     "clock": np.full((2, len(latch.SLEWS)), 3e-15),
                     "capacitance": {pin: {"rise": [4e-15], "fall": [5e-15]}
                                     for pin in ("DA", "DB", "CLKA", "CLKB")}}}


def test_flip_flop_liberty_has_each_side_its_own_arcs():
    text = liberty.library("probe", TT, [(SIDES, 80.0, [fake_results(1), fake_results(2)])])
    assert 'clocked_on : "CLKA & CLKB";' in text and 'next_state : "DA";' in text
    assert "latch (" not in text
    assert text.count("leakage_power ()") == 8
    assert 'when : "DA&DB&!CLKA&!CLKB&QA&QB";' in text
    qa = text[text.index("pin (QA)"):text.index("pin (DA)")]
    assert 'related_pin : "CLKA";' in qa and "timing_type : rising_edge;" in qa and '"CLKB"' not in qa
    da = text[text.index("pin (DA)"):text.index("pin (CLKA)")]
    assert da.count("timing_type : setup_rising;") == da.count("timing_type : hold_rising;") == 1
    assert 'when : "!CLKA";' in da and 'when : "CLKA";' in da
    qb = text[text.index("pin (QB)"):text.index("pin (DB)")]
    assert 'related_pin : "CLKB";' in qb and '"CLKA"' not in qb


def test_specify_of_the_flip_flop(tmp_path):
    lib = tmp_path / "probe.lib"
    lib.write_text(liberty.library("probe", TT, [(SIDES, 80.0, [fake_results(1), fake_results(2)])]))
    model = Path(shutil.copy(MODEL, tmp_path))
    done = subprocess.run([sys.executable, "-m", "wardix.verilog", "--lib", str(lib), str(model)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = model.read_text()
    assert "(posedge CLKA => (QA +: DA)) = (0.100, 0.100);" in text
    assert "(posedge CLKB => (QB +: DA)) = (0.200, 0.200);" in text
    assert "$setup(negedge DB, posedge CLKB, 0.100);" in text
    assert "$hold(posedge CLKA, posedge DA, 0.050);" in text
    assert "negedge CLK" not in text
    compile_model(tmp_path / "model.vvp", model)


# the Verilog model

def compile_model(out, *sources):
    assert shutil.which("iverilog"), "iverilog is needed to check the model"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(out), *map(str, sources)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out


BENCH = """
`timescale 1ns / 1ps
module bench;
  reg DA = 0, DB = 0, CLKA = 0, CLKB = 0;
  wire QA, QB;
  wdx_dupdff_1 dut (.QA(QA), .QB(QB), .DA(DA), .DB(DB), .CLKA(CLKA), .CLKB(CLKB));
  task show(input [8*12-1:0] label);
    $display("@ %0s %b %b", label, QA, QB);
  endtask
  initial begin
    DA = 1; DB = 1; #5;
    CLKA = 1; CLKB = 1; #5; show("both");
    DA = 0; DB = 0; #5;
    CLKA = 0; CLKB = 0; #5; show("fall");
    CLKA = 1; #5; show("clka alone");
    CLKA = 0; #5;
    CLKB = 1; #5; show("clkb alone");
    CLKB = 0; #5;
    CLKA = 1; CLKB = 1; #5; show("both again");
    CLKA = 0; CLKB = 0; DA = 1; #5;
    CLKA = 1; CLKB = 1; #5; show("disagree");
    CLKA = 0; CLKB = 0; DB = 1; #5;
    CLKA = 1; CLKB = 1; DA = 0; DB = 0; #5; show("data at edge");
    $finish;
  end
endmodule
"""


def test_model_stores_only_on_both_clocks_with_agreeing_data(tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    compiled = compile_model(tmp_path / "bench.vvp", MODEL, bench)
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("@ ")]
    found = {" ".join(words[:-2]): words[-2:] for words in lines}
    assert found == {"both": ["1", "1"], "fall": ["1", "1"], "clka alone": ["1", "1"], "clkb alone": ["1", "1"],
                     "both again": ["0", "0"], "disagree": ["x", "x"], "data at edge": ["1", "1"]}


# comparison beside sg13g2_dfrbp_1

RESET_HIGH = (652.115, 517.585, 630.512, 637.229, 638.576, 522, 649.088, 603.053)


def test_comparison_reads_the_kit_flip_flop():
    found = compare.flip_flop_figures(KIT_CUT, "sg13g2_dfrbp_1", held={"RESET_B": 1})
    assert found["area (um2)"] == pytest.approx(52.6176)
    assert found["leakage, mean of the states (pW)"] == pytest.approx(sum(RESET_HIGH) / 8)
    assert found["clock to output delay rise (ps)"] > 0
    assert found["clock to output delay rise (ps)"] != found["clock to output delay fall (ps)"]
    assert found["setup, data rise (ps)"] != found["setup, data fall (ps)"]
    assert found["clock internal energy, rise plus fall (fJ)"] > 0
    every = compare.flip_flop_figures(KIT_CUT, "sg13g2_dfrbp_1")
    assert every["leakage, mean of the states (pW)"] < found["leakage, mean of the states (pW)"]


def probe_library(tmp_path, leakage, clock_powers=1):
    """Our flip-flop's Liberty with its leakage groups replaced and the clock's energy group repeated."""
    text = liberty.library("probe", TT, [(SIDES, 80.0, [fake_results(1), fake_results(2)])])
    start = text.index("    leakage_power ()")
    end = text.index("    pin (QA)")
    text = text[:start] + "".join(f'    leakage_power () {{\n      value : {value};\n      when : "{when}";\n    }}\n'
                                  for when, value in leakage) + text[end:]
    clock = text.index("pin (CLKA)")
    group = text.index("      internal_power ()", clock)
    close = text.index("\n      }\n", group) + len("\n      }\n")
    text = text[:group] + text[group:close] * clock_powers + text[close:]
    path = tmp_path / "probe.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("leakage", [[("!DA&!CLKA&RESET_B", 100), ("DA&CLKA&!RESET_B", 900)],
                                     [("DA&CLKA&!RESET_B", 900), ("!DA&!CLKA&RESET_B", 100)]])
def test_held_pin_leaves_out_the_other_states_in_any_order(tmp_path, leakage):
    path = probe_library(tmp_path, leakage)
    found = compare.flip_flop_figures(path, "wdx_dupdff_1", ("DA", "CLKA", "QA"), held={"RESET_B": 1})
    assert found["leakage, mean of the states (pW)"] == pytest.approx(100)
    found = compare.flip_flop_figures(path, "wdx_dupdff_1", ("DA", "CLKA", "QA"))
    assert found["leakage, mean of the states (pW)"] == pytest.approx(500)


@pytest.mark.parametrize("leakage, message", [([("DA|CLKA", 100)], "not a product of pins"),
                                              ([("", 100)], "not a product of pins"),
                                              ([("!RESET_B", 100)], "no leakage_power state"),
                                              ([("DA", "many")], "is not a number")])
def test_garbled_leakage_fails(tmp_path, leakage, message):
    path = probe_library(tmp_path, leakage)
    with pytest.raises(LibertyError, match=message):
        compare.flip_flop_figures(path, "wdx_dupdff_1", ("DA", "CLKA", "QA"), held={"RESET_B": 1})


@pytest.mark.parametrize("count", [0, 2])
def test_clock_energy_needs_one_group(tmp_path, count):
    path = probe_library(tmp_path, [("DA", 100)], clock_powers=count)
    with pytest.raises(LibertyError, match="no single internal_power"):
        compare.flip_flop_figures(path, "wdx_dupdff_1", ("DA", "CLKA", "QA"))


def test_comparison_of_a_latch_as_a_flip_flop_fails():
    with pytest.raises(LibertyError, match="setup_rising arc from GATE"):
        compare.flip_flop_figures(KIT_CUT, "sg13g2_dlhq_1", ("D", "GATE", "Q"))


def test_comparison_refuses_mixed_kinds(capsys):
    assert compare.main(["wdx_duplat_1", "wdx_dupdff_1"]) == 1
    assert "all latches or all flip-flops" in capsys.readouterr().err
    assert compare.main(["wdx_nothing_1"]) == 1


# second simulation: one grid point against a run with a 0.2 ps step

def test_clock_to_both_outputs_against_fine_runs(tmp_path, monkeypatch):
    assert os.environ.get("PDK_ROOT"), "the kit is needed"
    slew, load = 0.0966e-9, 0.0234e-12
    monkeypatch.setattr(latch, "SLEWS", (slew,))
    monkeypatch.setattr(latch, "LOADS", (load,))
    task = latch.Task("clock_delay", SIDES[0], TT, SIDES)
    found = flipflop.clock_delay(task, SCHEMATIC, tmp_path / "characterise")
    assert task.runs >= 2 and len(found) == 2

    length = measure.ramp_length(slew)
    middle = latch.START + length / 2
    state = " ".join(f"v(x1.{net})={level * 1.2:g}" for net, level in SIDES[0].state(1, 0).items())
    circuit = ["vdd vdd 0 1.2", "vda da 0 1.2", "vdb db 0 1.2",
               f"vclk clk 0 pwl(0 0 {latch.START:g} 0 {latch.START + length:g} 1.2)",
               "x1 da db clk clk qa qb vdd 0 wdx_dupdff_1", f"cqa qa 0 {load:g}", f"cqb qb 0 {load:g}", f".ic {state}"]
    for part, output in zip(found, ("qa", "qb")):
        folder = tmp_path / output
        folder.mkdir()
        time_50, out_slew = spice.fine_edge(folder, TT, SCHEMATIC, circuit, output, 1.5e-9)
        assert part["rise"]["delay"][0, 0] == pytest.approx(time_50 - middle, rel=0.01)
        assert part["rise"]["slew"][0, 0] == pytest.approx(out_slew, rel=0.01)
