"""The cells that the characteriser knows, and where their views are found."""

import re
from pathlib import Path

from wardix.characterise.flipflop import FlipFlop
from wardix.characterise.latch import Latch
from wardix.dice import DICE


def prefixed(prefix, storage):
    return {level: {prefix + net: value for net, value in nets.items()} for level, nets in storage.items()}


def pair(true, complement):
    return {1: {true: 1, complement: 0}, 0: {true: 0, complement: 1}}


CELLS = {"wdx_dicelat_1": Latch("wdx_dicelat_1", "D", "GATE", "Q", DICE)}

# each side of a duplexed cell with the other side's pins following its own
SIDES = {
    "wdx_duplat_1": (
        Latch("wdx_duplat_1", "DA", "GATEA", "QA", DICE, (("DB", "DA"), ("GATEB", "GATEA")), ("QB",)),
        Latch("wdx_duplat_1", "DB", "GATEB", "QB", DICE, (("DA", "DB"), ("GATEA", "GATEB")), ("QA",)),
    ),
    "wdx_dupdff_1": (
        FlipFlop("wdx_dupdff_1", "DA", "CLKA", "QA", prefixed("m_", DICE), prefixed("s_", DICE),
                 (("DB", "DA"), ("CLKB", "CLKA")), ("QB",)),
        FlipFlop("wdx_dupdff_1", "DB", "CLKB", "QB", prefixed("m_", DICE), prefixed("s_", DICE),
                 (("DA", "DB"), ("CLKA", "CLKB")), ("QA",)),
    ),
}
CELLS.update({name: sides[0] for name, sides in SIDES.items()})

# kit cells that the report sets beside ours, characterised the same way
REFERENCE = {
    "sg13g2_dlhq_1": Latch("sg13g2_dlhq_1", "D", "GATE", "Q", pair("qint", "qint_b")),
    "sg13g2_dfrbp_1": FlipFlop("sg13g2_dfrbp_1", "D", "CLK", "Q", pair("net4", "net6"), pair("net5", "net2"),
                               others=("Q_N",), ties=(("RESET_B", 1),)),
}
CELLS.update(REFERENCE)


def sides(name):
    """The sides of a cell to characterise: one for a plain latch, two for a duplexed one."""
    return SIDES.get(name, (CELLS[name],))


def lef_area(path, name):
    """Width times height of the macro's SIZE, in square microns."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{name}: no LEF at {path}")
    text = path.read_text()
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\b(.*?)^END\s+{re.escape(name)}\b", text, re.M | re.S)
    if not macro:
        raise ValueError(f"{path}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise ValueError(f"{path}: MACRO {name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))
