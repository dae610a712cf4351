"""Independence bench: shared fan-in of the A and B sides, untraced cells, the worst A-to-B skew and bad inputs."""

import os
import shutil
import tomllib
from pathlib import Path

import pytest

from printed import figures
from wardix import independence

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "independence"
TINY = CASES / "tiny.lib"

needs_sta = pytest.mark.skipif(shutil.which("sta") is None or not os.environ.get("PDK_ROOT"),
                               reason="sta and the kit are needed")


def row_limit(name, bound):
    rows = tomllib.loads((ROOT / "signoff" / "wardix.limits.toml").read_text())["spec"]
    return next(row[bound] for row in rows if row["name"] == name)


@pytest.fixture
def bench(monkeypatch, capsys):
    """Runs the bench on a case netlist and a saved arrival table; gives (exit code, figures, stderr)."""
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)

    def run(netlist, arrivals="arrivals_ff.txt", liberty=TINY):
        code = independence.main(["--netlist", str(CASES / netlist), "--liberty", str(liberty),
                                  "--arrivals", str(CASES / arrivals)])
        captured = capsys.readouterr()
        return code, figures(captured.out), captured.err

    return run


def block(netlist):
    return independence.Block(independence.read_netlist(CASES / netlist), independence.read_cells([TINY]))


# cones

def test_disjoint_cones_pass(bench):
    code, found, _ = bench("disjoint.v", "arrivals_latch_fall.txt")
    assert code == 0
    assert found == {"shared_nets": 0, "duplexed_cells": 2, "duplexed_instances": 2, "untraced_duplexed_cells": 0,
                     "ab_skew_ps": 31.0}
    assert found["shared_nets"] <= row_limit("block_shared_cone", "max")


def test_cones_stop_at_ports_and_flops():
    traced, _ = independence.trace(block("disjoint.v"))
    flop = next(item for item in traced if item.instance.name == "pair[0].ff")
    built = block("disjoint.v")
    nets, cells = built.cone([flop.instance.pins["DA"]])
    assert nets == {"d_a", "pipe.q", "in_a[0]"}
    assert cells == {"side_a"}
    nets, cells = built.cone([flop.instance.pins["DB"]])
    assert nets == {"d_b"} | {"in_b[0]"}
    assert cells == {"side_b"}


@pytest.mark.parametrize("netlist, nets, cells", [
    ("shared_buffer.v", ["n", "q"], ["split"]),
    ("shared_net.v", ["q"], []),
    ("shared_port.v", ["clk"], []),
])
def test_one_shared_item_fails(bench, netlist, nets, cells):
    traced, untraced = independence.trace(block(netlist))
    assert not untraced
    assert (traced[0].shared_nets, traced[0].shared_cells) == (nets, cells)
    code, found, err = bench(netlist)
    assert code == 0
    assert found["shared_nets"] == len(nets) + len(cells)
    assert found["shared_nets"] > row_limit("block_shared_cone", "max")
    assert "A and B share" in err


def test_unknown_duplexed_cell_is_untraced(bench):
    code, found, err = bench("unknown_type.v")
    assert code == 0
    assert found["untraced_duplexed_cells"] == 1 > row_limit("block_untraced", "max")
    assert (found["duplexed_cells"], found["duplexed_instances"]) == (1, 1)
    assert "ffr not traced: wdx_dupdffr_1" in err


def test_open_enable_is_untraced(bench):
    code, found, err = bench("open_pin.v")
    assert code == 0
    assert found["untraced_duplexed_cells"] == 1
    assert "latch not traced: GATEB is not connected" in err


def test_cells_checked_floor():
    assert row_limit("block_cells_checked", "min") == 8
    assert len(independence.KINDS) < 8


@pytest.mark.parametrize("netlist, message", [
    ("no_driver.v", "net floating has no driver"),
    ("two_drivers.v", "net db has 2 drivers"),
    ("missing_cell.v", "cell sg13g2_mystery_1 of to_b is in no Liberty"),
    ("garbled.v", "garbled.v:9: expected ','"),
    ("truncated.v", "has no endmodule"),
    ("absent.v", "no netlist at"),
])
def test_bad_netlist_fails(bench, netlist, message):
    code, found, err = bench(netlist)
    assert code == 1
    assert found == {}
    assert message in err


def test_missing_liberty_fails(bench):
    code, found, err = bench("disjoint.v", liberty=CASES / "absent.lib")
    assert (code, found) == (1, {})
    assert "no such Liberty file" in err


def test_garbled_liberty_fails(tmp_path, bench):
    broken = tmp_path / "broken.lib"
    broken.write_text(TINY.read_text().replace("cell (inv_1) {", "cell (inv_1) ", 1))
    code, found, _ = bench("disjoint.v", liberty=broken)
    assert (code, found) == (1, {})


def test_sequential_cells():
    cells = independence.read_cells([TINY])
    assert cells["dff_1"].sequential and cells["wdx_dupdff_1"].sequential
    assert not cells["buf_1"].sequential and not cells["tiehi"].sequential
    assert cells["fill_1"].pins == {}


# skew

def skew_of(table, reverse):
    traced, _ = independence.trace(block("disjoint.v"))
    if reverse:
        traced.reverse()
    return independence.worst(independence.skews(traced, independence.read_arrivals(CASES / table)))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_skew_is_the_latch_fall(reverse):
    found = skew_of("arrivals_latch_fall.txt", reverse)
    assert (found.instance, found.pins, found.edge) == ("latch", ("GATEA", "GATEB"), "fall")
    assert (found.late_ps, found.early_ps, found.ps) == (31.0, 30.0, 31.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_skew_is_the_flop_early(reverse):
    found = skew_of("arrivals_flop_early.txt", reverse)
    assert (found.instance, found.pins, found.edge) == ("pair[0].ff", ("CLKA", "CLKB"), "rise")
    assert (found.late_ps, found.early_ps, found.ps) == (10.0, 45.0, 45.0)


def test_latch_rise_against_fall():
    traced, _ = independence.trace(block("disjoint.v"))
    arrivals = independence.read_arrivals(CASES / "arrivals_flop_early.txt")
    latch = [skew for skew in independence.skews(traced, arrivals) if skew.instance == "latch"]
    assert [(skew.edge, skew.ps) for skew in latch] == [("rise", 20.0), ("fall", 2.0)]


def test_skew_limit():
    limit = row_limit("block_ab_skew", "max")
    over = independence.Skew("x", ("CLKA", "CLKB"), "rise", limit + 0.1, 0.0)
    assert over.ps > limit


@pytest.mark.parametrize("table, message", [
    ("arrivals_unclocked.txt", "no clock reaches latch/GATEB"),
    ("arrivals_no_end.txt", "no end line"),
    ("arrivals_garbled.txt", "is not early:late in ps"),
    ("arrivals_missing_pin.txt", "has no pin latch/GATEB"),
    ("arrivals_ns.txt", "does not start with 'units ps'"),
    ("arrivals_ff.txt", "the arrival table has no pin pair[0].ff/CLKA"),
    ("absent.txt", "no arrival table"),
])
def test_bad_arrival_table_fails(bench, table, message):
    code, found, err = bench("disjoint.v", table)
    assert (code, found) == (1, {})
    assert message in err


@needs_sta
def test_sta_on_a_tiny_block(tmp_path):
    folder = CASES / "sta"
    design = independence.Design(folder / "block.v", folder / "absent.odb", folder / "block.sdc", folder / "block.spef")
    liberty = independence.corner_liberty("tt", config=ROOT / "signoff" / "wardix.toml")
    netlist = independence.read_netlist(design.netlist)
    traced, _ = independence.trace(independence.Block(netlist, independence.read_cells(liberty)))
    pins = [independence.sta_name(item.instance.name, pin) for item in traced
            for pin in independence.KINDS[item.instance.cell].timing]
    arrivals = independence.run_sta(design, liberty, pins, tmp_path, netlist.module, tool="sta")
    found = independence.skews(traced, arrivals)

    # GATEA and GATEB share one net, and CLKB is one buffer later than CLKA
    assert [skew.ps for skew in found if skew.instance == "latch"] == [0.0, 0.0]
    flop = independence.worst(found)
    assert flop.instance == "pair[0].ff"
    late_a = max(item.rise[1] for item in arrivals["pair[0].ff/CLKA"] if item.rise)
    late_b = max(item.rise[1] for item in arrivals["pair[0].ff/CLKB"] if item.rise)
    assert flop.late_ps == pytest.approx(abs(late_a - late_b))
    assert 5 < flop.ps < 200


# inputs

def test_find_design(tmp_path):
    with pytest.raises(independence.IndependenceError, match="found none"):
        independence.find_design(work=tmp_path)
    results = tmp_path / "results" / "ihp-sg13g2" / "block" / "base"
    results.mkdir(parents=True)
    for suffix in ("v", "sdc"):
        (results / f"6_final.{suffix}").write_text("")
    assert independence.find_design(work=tmp_path).netlist == results / "6_final.v"
    other = tmp_path / "results" / "ihp-sg13g2" / "block" / "dense"
    other.mkdir()
    (other / "6_final.v").write_text("")
    with pytest.raises(independence.IndependenceError, match="expected one routed block"):
        independence.find_design(work=tmp_path)


def test_extracted_pins(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt wdx_dupdff_1 DA DB CLKA CLKB QA QB VDD VSS\nM1 QA DA VSS VSS sg13_lv_nmos\n.ends\n")
    independence.check_extracted(netlist, "wdx_dupdff_1")
    netlist.write_text(".subckt wdx_dupdff_1 DA DB CLKA CLK QA QB VDD VSS\nM1 QA DA VSS VSS sg13_lv_nmos\n.ends\n")
    with pytest.raises(independence.IndependenceError, match="has no port CLKB"):
        independence.check_extracted(netlist, "wdx_dupdff_1")
