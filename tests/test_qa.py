"""Storage-spacing deck and driver, on drawn inverter chains and on the latch."""

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from itertools import combinations
from pathlib import Path

import pytest

from printed import figures
from wardix import qa

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "qa"
LATCH = "wdx_dicelat_1"
FLIP_FLOP = "wdx_dupdff_1"

needs_klayout = pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout is needed")


def load_draw():
    spec = importlib.util.spec_from_file_location("qa_draw", CASES / "draw.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


draw = load_draw()


@pytest.fixture
def chain(tmp_path, monkeypatch, capsys):
    """Draws a case, runs the driver on it, gives (exit code, figures, stderr, table or None)."""
    monkeypatch.setitem(qa.STORAGE, draw.CELL, [qa.core()])

    def run(case, schematic="chain.spice", gds=None):
        if gds is None:
            gds = draw.draw(tmp_path / f"{case}.gds", **draw.CASES[case])
        out = tmp_path / case
        code = qa.main([draw.CELL, "--gds", str(gds), "--schematic", str(CASES / schematic), "--out", str(out)])
        captured = capsys.readouterr()
        table_path = out / "storage_spacing.txt"
        table = qa.read_table(table_path) if code == 0 else None
        return code, figures(captured.out), captured.err, table

    return run


@pytest.fixture
def two_chains(tmp_path, monkeypatch, capsys):
    """The same as chain, for a cell with a master and a slave core."""
    monkeypatch.setitem(qa.STORAGE, draw.TWO_CORE_CELL, [qa.core("m_"), qa.core("s_")])

    def run(case):
        gds = draw.draw_two(tmp_path / f"{case}.gds", **draw.TWO_CORE_CASES[case])
        out = tmp_path / case
        code = qa.main([draw.TWO_CORE_CELL, "--gds", str(gds), "--schematic", str(CASES / "chain_two.spice"),
                        "--out", str(out)])
        captured = capsys.readouterr()
        table = qa.read_table(out / "storage_spacing.txt") if code == 0 else None
        return code, figures(captured.out), captured.err, table

    return run


def prefix(net):
    return net.split("_", 1)[0]


def line(table, first, second, stored):
    return next(item for item in table.measurements
                if (item.first, item.second, item.stored) == (first, second, stored))


# the 2.0 um rule

@needs_klayout
def test_spacing_of_1_99_is_reported_below_the_limit(chain, tmp_path):
    code, found, err, table = chain("spacing_199")
    assert code == 0
    assert found == {"spacing_min_um": 1.99, "measurements": 12}
    assert "va vb 1 n+ n+ 1.990 um is below 2.0 um" in err
    assert "va vb 0 p+ p+ 1.990 um is below 2.0 um" in err
    assert table.violations == 2
    report = (tmp_path / "spacing_199" / "storage_spacing.lyrdb").read_text()
    assert "va n+ to vb n+, stored 1: 1.990 um, below 2.0 um" in report


@needs_klayout
def test_spacing_of_2_01_passes(chain):
    code, found, err, table = chain("spacing_201")
    assert code == 0
    assert found == {"spacing_min_um": 2.01, "measurements": 12}
    assert "below" not in err
    assert table.violations == 0


@needs_klayout
def test_n_to_p_across_the_well_edge_by_hand(chain):
    # va n+ drain: x 0.47 to 0.81, y 0.60 to 1.02 (nMOS, below the well edge at y = 3.00)
    # va_b p+ drain: x 2.14 + 0.47 = 2.61 to 2.95, y 3.42 to 4.02 (pMOS, in the well)
    # nearest corners (0.81, 1.02) and (2.61, 3.42): dx = 1.80, dy = 2.40, sqrt(3.24 + 5.76) = 3.00 um
    by_hand = math.hypot(2.61 - 0.81, 3.42 - 1.02)
    code, found, _, table = chain("across")
    assert code == 0
    assert by_hand == pytest.approx(3.0)
    assert found["spacing_min_um"] == pytest.approx(by_hand)
    assert line(table, "va", "va_b", 1).kinds == ("n+", "p+")
    assert line(table, "va", "va_b", 0).kinds == ("p+", "n+")
    assert {(item.first, item.second) for item in table.least_pairs()} == {("va", "va_b")}


@needs_klayout
@pytest.mark.parametrize("case, closer, farther", [
    ("va_vb_closer", ("va", "vb"), ("va_b", "vb_b")),
    ("va_b_vb_b_closer", ("va_b", "vb_b"), ("va", "vb")),
])
def test_least_pair_in_either_order(chain, case, closer, farther):
    code, found, err, table = chain(case)
    assert code == 0
    assert found["spacing_min_um"] == pytest.approx(2.30)
    assert {(item.first, item.second) for item in table.least_pairs()} == {closer}
    assert line(table, *farther, 1).um == pytest.approx(2.60)
    assert f"least spacing 2.300 um, {closer[0]}-{closer[1]} at 1" in err


# two cores

def test_two_cores_count_and_argument():
    cores = [qa.core("m_"), qa.core("s_")]
    assert qa.expected_count(cores) == 24
    assert qa.storage_argument(cores) == "m_va:1,m_va_b:0,m_vb:1,m_vb_b:0;s_va:1,s_va_b:0,s_vb:1,s_vb_b:0"


@needs_klayout
def test_two_cores_measure_each_core_alone(two_chains):
    code, found, err, table = two_chains("two_cores_201")
    assert code == 0
    assert found == {"spacing_min_um": 2.01, "measurements": 24}
    assert "below" not in err
    assert all(prefix(item.first) == prefix(item.second) for item in table.measurements)
    assert sum(prefix(item.first) == "m" for item in table.measurements) == 12
    assert {(item.first, item.second) for item in table.least_pairs()} == {("m_va", "m_vb"), ("s_va", "s_vb")}


@needs_klayout
def test_short_pair_in_the_slave_core_is_reported(two_chains):
    code, found, err, table = two_chains("two_cores_slave_199")
    assert code == 0
    assert found == {"spacing_min_um": 1.99, "measurements": 24}
    assert "s_va s_vb 1 n+ n+ 1.990 um is below 2.0 um" in err
    assert table.violations == 2
    assert line(table, "m_va", "m_vb", 1).um == pytest.approx(2.01)


@needs_klayout
def test_pairs_across_the_cores_are_not_bound(two_chains):
    # m_vb_b n+ drain: x 4.85 + 0.47 to 4.85 + 0.81 = 5.66; s_va n+ drain starts at 6.20 + 0.47 = 6.67
    across = (6.20 + draw.DRAIN_X[0]) - (draw.MASTER[-1] + draw.DRAIN_X[1])
    assert across < qa.LIMIT_UM
    code, found, _, table = two_chains("two_cores_close")
    assert code == 0
    assert found == {"spacing_min_um": 2.01, "measurements": 24}
    assert table.violations == 0
    assert all(prefix(item.first) == prefix(item.second) for item in table.measurements)


@needs_klayout
def test_label_missing_from_the_slave_core_fails(two_chains):
    code, found, err, _ = two_chains("two_cores_label_missing")
    assert code == 1
    assert found == {}
    assert "storage net s_vb_b is missing from the layout" in err


# failures

@needs_klayout
def test_label_on_the_wrong_net_fails(chain):
    code, found, err, _ = chain("label_moved")
    assert code == 1
    assert found == {}
    assert "label va at 1.820,1.600 um sits on layout net" in err


@needs_klayout
def test_missing_gds_fails(chain, tmp_path):
    code, found, err, _ = chain("spacing_201", gds=tmp_path / "absent.gds")
    assert code == 1
    assert found == {}
    assert "no layout at" in err


@needs_klayout
def test_schematic_without_a_storage_net_fails(chain):
    code, found, err, _ = chain("spacing_201", schematic="chain_no_vb_b.spice")
    assert code == 1
    assert found == {}
    assert "storage net vb_b is missing from the schematic" in err


@needs_klayout
def test_layout_without_a_storage_label_fails(chain):
    code, found, err, _ = chain("label_missing")
    assert code == 1
    assert found == {}
    assert "storage net vb_b is missing from the layout" in err


@needs_klayout
def test_lvs_mismatch_fails(chain):
    code, found, err, _ = chain("spacing_201", schematic="chain_wide_n2.spice")
    assert code == 1
    assert found == {}
    assert "does not match the schematic" in err


@pytest.mark.parametrize("name, message", [
    ("table_garbled.txt", "distance '2.4o7' is not a number"),
    ("table_no_summary.txt", "no summary line"),
    ("table_short.txt", "the summary gives 12 measurements, the table holds 11"),
])
def test_garbled_tables_are_refused(name, message):
    with pytest.raises(qa.TableError, match=message):
        qa.read_table(CASES / name)


# driver around a stand-in klayout

def stand_in(folder, exit_code, table=None):
    """A klayout on PATH that copies a table to the deck's table path, then exits."""
    folder.mkdir()
    script = folder / "klayout"
    copy = f"shutil.copy({str(table)!r}, path)" if table else "pass"
    script.write_text(f"#!{sys.executable}\n"
                      "import shutil, sys\n"
                      "path = next(a[6:] for a in sys.argv if a.startswith('table='))\n"
                      f"{copy}\n"
                      f"sys.exit({exit_code})\n")
    script.chmod(0o755)
    return folder


@pytest.fixture
def latch_inputs(tmp_path):
    gds = tmp_path / "latch.gds"
    gds.write_bytes(b"")
    return ["--gds", str(gds), "--schematic", str(ROOT / "cells" / f"{LATCH}.spice"), "--out", str(tmp_path / "out")]


def test_driver_fails_without_klayout(tmp_path, monkeypatch, capsys, latch_inputs):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert qa.main([LATCH, *latch_inputs]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "klayout is not on PATH" in captured.err


def test_driver_fails_on_a_garbled_table(tmp_path, monkeypatch, capsys, latch_inputs):
    monkeypatch.setenv("PATH", str(stand_in(tmp_path / "bin", 0, CASES / "table_garbled.txt")))
    assert qa.main([LATCH, *latch_inputs]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "is not a number" in captured.err


@pytest.mark.parametrize("exit_code, message", [(0, "no table at"), (1, "klayout exited with 1")])
def test_driver_fails_on_a_crash_and_ignores_the_last_table(tmp_path, monkeypatch, capsys, latch_inputs,
                                                             exit_code, message):
    out = tmp_path / "out"
    out.mkdir()
    last = "".join(f"va vb {stored} {kind} {kind} 4.520\n" for stored, kind in ((1, "n+"), (0, "p+")))
    (out / "storage_spacing.txt").write_text(last + "summary measurements=2 min=4.520 violations=0 errors=0\n")
    monkeypatch.setenv("PATH", str(stand_in(tmp_path / "bin", exit_code)))
    assert qa.main([LATCH, *latch_inputs]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_each_signoff_run_has_its_own_deck_folder(tmp_path):
    """signoff runs the bench at tt and ss at once; one folder for both let one deck remove the other's table."""
    folders = [qa.out_folder(LATCH, {"SIGNOFF_DIR": str(tmp_path / corner)}) for corner in ("tt", "ss")]
    assert folders[0] != folders[1]
    assert all(folder.is_relative_to(tmp_path / corner) for folder, corner in zip(folders, ("tt", "ss")))
    assert qa.out_folder(LATCH, {}) == Path("build/qa") / LATCH
    assert qa.out_folder(LATCH, {"SIGNOFF_DIR": ""}) == Path("build/qa") / LATCH


def test_driver_refuses_one_core_for_a_flip_flop(tmp_path, monkeypatch, capsys):
    levels = qa.core()
    lines = [f"{first} {second} {stored} n+ n+ 3.000" for first, second in combinations(levels, 2) for stored in (1, 0)]
    table = tmp_path / "one_core.txt"
    table.write_text("\n".join(lines) + "\nsummary measurements=12 min=3.000 violations=0 errors=0\n")
    gds = tmp_path / "flip_flop.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("PATH", str(stand_in(tmp_path / "bin", 0, table)))
    code = qa.main([FLIP_FLOP, "--gds", str(gds), "--schematic", str(ROOT / "cells" / f"{FLIP_FLOP}.spice"),
                    "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert "12 measurements, 24 expected for 2 cores" in captured.err


# the latch, as signoff runs it

@needs_klayout
def test_latch_storage_spacing():
    environment = dict(os.environ, PDK="ihp-sg13g2")
    if not (ROOT / "build" / "gds" / f"{LATCH}.gds").is_file():
        subprocess.run([sys.executable, "-m", "wardix.build", "gds", "--out", "build/gds"], cwd=ROOT,
                       env=environment, check=True)
    completed = subprocess.run([sys.executable, "-m", "wardix.qa", LATCH], cwd=ROOT, env=environment,
                               capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    found = figures(completed.stdout)
    assert found["measurements"] == 12
    assert found["spacing_min_um"] >= qa.LIMIT_UM
    table = qa.read_table(ROOT / "build" / "qa" / LATCH / "storage_spacing.txt")
    assert all(item.um >= qa.LIMIT_UM for item in table.measurements)
    assert {item.stored for item in table.measurements} == {0, 1}
    print(completed.stderr.strip())


@needs_klayout
def test_flip_flop_storage_spacing():
    environment = dict(os.environ, PDK="ihp-sg13g2")
    if not (ROOT / "build" / "gds" / f"{FLIP_FLOP}.gds").is_file():
        subprocess.run([sys.executable, "-m", "wardix.build", "gds", "--out", "build/gds"], cwd=ROOT,
                       env=environment, check=True)
    completed = subprocess.run([sys.executable, "-m", "wardix.qa", FLIP_FLOP], cwd=ROOT, env=environment,
                               capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    found = figures(completed.stdout)
    assert found["measurements"] == 24
    assert found["spacing_min_um"] >= qa.LIMIT_UM
    table = qa.read_table(ROOT / "build" / "qa" / FLIP_FLOP / "storage_spacing.txt")
    assert all(item.um >= qa.LIMIT_UM for item in table.measurements)
    assert all(prefix(item.first) == prefix(item.second) for item in table.measurements)
    assert {(prefix(item.first), item.stored) for item in table.measurements} == {("m", 0), ("m", 1), ("s", 0), ("s", 1)}
    print(completed.stderr.strip())


# the extracted netlist that signoff simulates

def test_extracted_netlist_with_every_storage_net_passes():
    qa.check_extracted(LATCH, CASES / "extracted_storage.spice")


@pytest.mark.parametrize("netlist", [ROOT / "tests" / "cases" / "seu" / "no_storage.spice",
                                     ROOT / "tests" / "cases" / "seu" / "garbled.spice",
                                     CASES / "absent.spice"])
def test_extracted_netlist_without_the_storage_nets_fails(netlist):
    with pytest.raises(qa.QaError):
        qa.check_extracted(LATCH, netlist)


def test_extracted_flip_flop_with_both_cores_passes():
    qa.check_extracted(FLIP_FLOP, CASES / "extracted_two_cores.spice")


def test_extracted_flip_flop_without_a_slave_net_fails(tmp_path):
    text = (CASES / "extracted_two_cores.spice").read_text()
    netlist = tmp_path / "no_s_vb_b.spice"
    netlist.write_text("".join(row for row in text.splitlines(keepends=True) if "s_vb_b" not in row))
    with pytest.raises(qa.QaError, match="no net s_vb_b"):
        qa.check_extracted(FLIP_FLOP, netlist)
