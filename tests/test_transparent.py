"""Transparent-write bench of the plain DICE latch."""

from pathlib import Path

import numpy as np
import pytest

from wardix import transparent, write
from wardix.characterise.bench import NetlistError
from wardix.characterise.measure import MeasureError

VDD = 1.2
TIME = np.linspace(0, 41e-9, 4101)
CELL = Path("cells/wdx_dicelat_1.spice")


def step(at, first, second):
    """A wave from level first to level second, a straight 50 ps ramp starting at `at`."""
    share = np.clip((TIME - at) / 50e-12, 0, 1)
    return VDD * (first + (second - first) * share)


def waves(rise_ps=300, fall_ps=400, q_end_share=0.0):
    """D rises at 1 ns and falls at 21 ns. Q and the storage nodes follow after the given times, and Q ends the
    second write q_end_share of vdd above 0."""
    d = np.where(TIME < 21e-9, step(1e-9, 0, 1), step(21e-9, 1, 0))
    found = {"D": d}
    rise, fall = 1e-9 + rise_ps * 1e-12, 21e-9 + fall_ps * 1e-12
    for net, level in {"Q": 1, "va": 1, "vb": 1, "va_b": 0, "vb_b": 0}.items():
        found[net] = np.where(TIME < 21e-9, step(rise, 1 - level, level), step(fall, level, 1 - level))
    found["Q"] = np.where(TIME > 30e-9, np.maximum(found["Q"], q_end_share * VDD), found["Q"])
    return found


def test_both_writes_are_timed_from_the_data_pin():
    (rise, took_rise), (fall, took_fall) = transparent.judge(TIME, waves(300, 400), VDD, "Q", "D")
    assert (rise, fall) == (1, 0)
    assert took_rise == pytest.approx(300e-12 + 50e-12 - 25e-12, abs=11e-12)
    assert took_fall == pytest.approx(400e-12 + 50e-12 - 25e-12, abs=11e-12)


@pytest.mark.parametrize("share, stuck", [(0.099, 0), (0.101, 1)])
def test_a_write_ending_just_outside_the_band_never_completed(share, stuck):
    found = transparent.figures(transparent.judge(TIME, waves(q_end_share=share), VDD, "Q", "D"))
    assert found["stuck_writes"] == stuck


@pytest.mark.parametrize("rise_ps, fall_ps", [(300, 900), (900, 300)])
def test_the_slowest_write_is_taken_in_either_order(rise_ps, fall_ps):
    found = transparent.figures(transparent.judge(TIME, waves(rise_ps, fall_ps), VDD, "Q", "D"))
    assert found["slowest_write_ns"] == pytest.approx(0.925, abs=0.011)
    assert found["stuck_writes"] == 0


def test_a_stuck_write_is_left_out_of_the_slowest():
    found = transparent.figures([(1, 0.3e-9), (0, None)])
    assert found == {"stuck_writes": 1, "slowest_write_ns": pytest.approx(0.3)}


def test_data_that_never_moves_fails():
    flat = dict(waves(), D=np.zeros_like(TIME))
    with pytest.raises(MeasureError):
        transparent.judge(TIME, flat, VDD, "Q", "D")


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_a_garbled_wave_fails(garble):
    broken = waves()
    broken["va"] = np.full_like(TIME, np.nan) if garble == "nan" else broken["va"][:10]
    with pytest.raises(MeasureError):
        transparent.judge(TIME, broken, VDD, "Q", "D")


def test_a_netlist_without_storage_labels_is_refused(tmp_path):
    text = CELL.read_text().replace("vb_b", "other")
    (tmp_path / "cell.spice").write_text(text)
    with pytest.raises(NetlistError, match="vb_b"):
        transparent.standalone("wdx_dicelat_1", tmp_path / "cell.spice", "tt", tmp_path)


def test_the_bench_without_signoff_fails(monkeypatch, capsys):
    for name in write.SIGNOFF_INPUTS:
        monkeypatch.delenv(name, raising=False)
    assert transparent.main(["wdx_dicelat_1"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_an_unknown_cell_fails(tmp_path, capsys):
    assert transparent.main(["wdx_duplat_1", "--netlist", str(CELL), "--corner", "tt", "--out",
                             str(tmp_path)]) == 1
    assert "no transparent-write bench" in capsys.readouterr().err


def test_the_schematic_writes_both_values_at_tt(tmp_path, capsys):
    assert transparent.main(["wdx_dicelat_1", "--netlist", str(CELL), "--corner", "tt", "--out",
                             str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["stuck_writes"]) == 0
    assert 0.1 < float(printed["slowest_write_ns"]) < 2
