"""Transparent-write bench of the plain DICE latch."""

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wardix import transparent, write
from wardix.characterise import spice
from wardix.characterise.bench import NetlistError
from wardix.characterise.corners import Corner
from wardix.characterise.measure import MeasureError
from wardix.seu import netlist

VDD = 1.2
TIME = np.linspace(0, 41e-9, 4101)
CELL = Path("cells/wdx_dicelat_1.spice")
TT = Corner("tt", "tt", 1.2, 25.0, "wardix_typ_1p20V_25C")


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


# second simulation: a deck written here, timed by ngspice's own measures at a 1 ps step

def hand_write_times(folder):
    """(writing 1, writing 0) in seconds: from D at mid-rail to the last of Q and the storage nodes entering
    the 10 % band about its written level."""
    root = spice.pdk_root()
    low, high = 0.12, 1.08
    lines = ["* wdx_dicelat_1 transparent write, hand deck", *spice.model_lines(TT), f".include {CELL.resolve()}",
             netlist.kit_subckts(root, ["sg13g2_buf_1", "sg13g2_inv_1"]),
             "vdd vdd 0 1.2", "vsrc src 0 pwl(0 0 1n 0 1.05n 1.2 21n 1.2 21.05n 0)", "vgate srcg 0 1.2",
             "xd d src vdd 0 sg13g2_buf_1", "xg gate srcg vdd 0 sg13g2_buf_1", "xload load q vdd 0 sg13g2_inv_1",
             "x1 d gate q vdd 0 wdx_dicelat_1",
             ".ic v(x1.va)=0 v(x1.vb)=0 v(x1.va_b)=1.2 v(x1.vb_b)=1.2", ".control", "tran 0.1p 41n 0 1p",
             "meas tran d1 when v(d)=0.6 rise=1", "meas tran d0 when v(d)=0.6 fall=1"]
    # last entry into the band: Q and va, vb rise then fall, va_b and vb_b the other way
    for net, rising_first in (("q", True), ("x1.va", True), ("x1.vb", True), ("x1.va_b", False),
                              ("x1.vb_b", False)):
        first, second = ("rise", "fall") if rising_first else ("fall", "rise")
        lines += [f"meas tran {net.replace('x1.', '')}_1 when v({net})={high if rising_first else low} {first}=1",
                  f"meas tran {net.replace('x1.', '')}_0 when v({net})={low if rising_first else high} {second}=1"]
    lines += ["print d1 d0 q_1 q_0 va_1 va_0 vb_1 vb_0 va_b_1 va_b_0 vb_b_1 vb_b_0", ".endc", ".end"]
    (folder / "hand.sp").write_text("\n".join(lines) + "\n")
    spice.write_spiceinit(folder)
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=300)
    values = {}
    for line in done.stdout.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                pass
    nets = ("q", "va", "vb", "va_b", "vb_b")
    missing = [name for name in ("d1", "d0", *(f"{net}_{value}" for net in nets for value in (0, 1)))
               if name not in values]
    assert not missing, done.stdout[-2000:]
    return tuple(max(values[f"{net}_{value}"] for net in nets) - values[f"d{value}"] for value in (1, 0))


def test_write_times_against_a_hand_deck(tmp_path, capsys):
    expected = hand_write_times(tmp_path)
    assert transparent.main(["wdx_dicelat_1", "--netlist", str(CELL), "--corner", "tt", "--out",
                             str(tmp_path / "bench")]) == 0
    found = {}
    for line in capsys.readouterr().err.splitlines():
        if "writing" in line:
            value, took = line.split("writing ")[1].split(": ")
            found[int(value)] = float(took.split()[0]) * 1e-9
    assert found[1] == pytest.approx(expected[0], rel=0.05, abs=5e-12)
    assert found[0] == pytest.approx(expected[1], rel=0.05, abs=5e-12)
