import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from wardix import lef

ROOT = Path(__file__).resolve().parents[1]
DIRECTIONS = {"A": "INPUT", "Z": "OUTPUT"}


def build_cell(tmp_path, width=960, boundary=True):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hard_buf")

    def box(layer, datatype, left, bottom, right, top):
        cell.shapes(layout.layer(layer, datatype)).insert(kdb.Box(left, bottom, right, top))

    def label(text, x, y):
        cell.shapes(layout.layer(8, 25)).insert(kdb.Text(text, kdb.Trans(kdb.Point(x, y))))

    if boundary:
        box(189, 4, 0, 0, width, 3780)

    # rails
    for name, bottom in (("VSS", -150), ("VDD", 3630)):
        box(8, 0, 0, bottom, width, bottom + 300)
        box(8, 2, 0, bottom, width, bottom + 300)
        label(name, 480, bottom + 150)

    # input: L-shaped piece, pin box on one leg only
    box(8, 0, 100, 1000, 300, 2000)
    box(8, 0, 100, 1800, 500, 2000)
    box(8, 2, 100, 1400, 300, 1600)
    label("A", 200, 1500)

    # output
    box(8, 0, 700, 500, 860, 3000)
    box(8, 2, 700, 1000, 860, 2000)
    label("Z", 780, 1500)

    # storage node and Metal2 strap
    box(8, 0, 400, 600, 600, 800)
    label("va", 500, 700)
    box(10, 0, 400, 2500, 600, 3200)
    box(19, 0, 450, 2550, 550, 2650)

    path = tmp_path / "hard_buf.gds"
    layout.write(str(path))
    return path


def block(text, start, end):
    return text.split(f"\n{start}\n", 1)[1].split(f"\n{end}\n", 1)[0]


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "wardix.lef", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_macro(tmp_path):
    text = lef.lef_text(build_cell(tmp_path), "hard_buf", DIRECTIONS)

    assert text.startswith('VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n# written by wardix.lef')
    assert text.endswith("END LIBRARY\n")
    assert "  SIZE 0.96 BY 3.78 ;\n" in text

    pin_a = block(text, "  PIN A", "  END A")
    assert "DIRECTION INPUT ;" in pin_a
    assert "RECT 0.100 1.000 0.300 1.800 ;" in pin_a
    assert "RECT 0.100 1.800 0.500 2.000 ;" in pin_a

    pin_z = block(text, "  PIN Z", "  END Z")
    assert "DIRECTION OUTPUT ;" in pin_z
    assert "RECT 0.700 0.500 0.860 3.000 ;" in pin_z

    for pin, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        supply = block(text, f"  PIN {pin}", f"  END {pin}")
        assert f"USE {use} ;" in supply
        assert "SHAPE ABUTMENT ;" in supply
        assert "DIRECTION INOUT ;" in supply
    assert "RECT 0.000 -0.150 0.960 0.150 ;" in text

    assert "PIN va" not in text
    obstruction = block(text, "  OBS", "  END")
    metal1, metal2 = obstruction.split("LAYER Metal2 ;")
    assert metal1.split("LAYER Metal1 ;")[1].split() == ["RECT", "0.400", "0.600", "0.600", "0.800", ";"]
    assert "RECT 0.400 2.500 0.600 3.200 ;" in metal2


def test_width_off_grid(tmp_path):
    with pytest.raises(ValueError, match="hard_buf.*whole number"):
        lef.lef_text(build_cell(tmp_path, width=965), "hard_buf", DIRECTIONS)


def test_no_boundary(tmp_path):
    with pytest.raises(ValueError, match="hard_buf.*prBoundary"):
        lef.lef_text(build_cell(tmp_path, boundary=False), "hard_buf", DIRECTIONS)


def test_pin_without_direction(tmp_path):
    with pytest.raises(ValueError, match="no direction given for pin Z"):
        lef.lef_text(build_cell(tmp_path), "hard_buf", {"A": "INPUT"})


def test_cli_errors(tmp_path):
    gds = build_cell(tmp_path)
    out = tmp_path / "out.lef"
    cases = [
        (tmp_path / "absent.gds", "hard_buf", "A=INPUT,Z=OUTPUT"),
        (gds, "other_cell", "A=INPUT,Z=OUTPUT"),
        (gds, "hard_buf", "A=INPUT,Z=SIDEWAYS"),
    ]
    for path, cell, pins in cases:
        result = run_cli(path, "--cell", cell, "--out", out, "--pins", pins)
        assert result.returncode != 0
        assert len(result.stderr.strip().splitlines()) == 1
        assert not out.exists()


def test_repeatable(tmp_path):
    gds = build_cell(tmp_path)
    outputs = [tmp_path / "first.lef", tmp_path / "second.lef"]
    for out in outputs:
        result = run_cli(gds, "--cell", "hard_buf", "--out", out, "--pins", "A=INPUT,Z=OUTPUT")
        assert result.returncode == 0, result.stderr
    assert outputs[0].read_bytes() == outputs[1].read_bytes()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["first.lef", "hard_buf.gds", "second.lef"]


def test_antenna_areas_match_the_kit_lef():
    # the kit's own LEF is an independent source for the same figures
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    text = lef.lef_text(kit / "gds" / "sg13g2_stdcell.gds", "sg13g2_dlhq_1",
                        {"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT"})
    reference = (kit / "lef" / "sg13g2_stdcell.lef").read_text()
    macro = reference[reference.index("MACRO sg13g2_dlhq_1"):reference.index("END sg13g2_dlhq_1")]
    for pin in ("D", "GATE", "Q"):
        ours = text[text.index(f"PIN {pin}\n"):text.index(f"END {pin}\n")]
        theirs = macro[macro.index(f"PIN {pin}\n"):macro.index(f"END {pin}\n")]
        figures = re.findall(r"(ANTENNA\w+AREA) ([0-9.]+)", theirs)
        assert figures, pin
        for name, value in figures:
            assert re.search(rf"{name} {float(value):.4f} ", ours), (pin, name)
