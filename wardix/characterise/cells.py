"""The cells that the characteriser knows, and where their views are found."""

import re
from pathlib import Path

from wardix.characterise.latch import Latch
from wardix.dice import DICE


CELLS = {"wdx_dicelat_1": Latch("wdx_dicelat_1", "D", "GATE", "Q", DICE)}

# each side of a duplexed cell with the other side's pins following its own
SIDES = {
    "wdx_duplat_1": (
        Latch("wdx_duplat_1", "DA", "GATEA", "QA", DICE, (("DB", "DA"), ("GATEB", "GATEA")), ("QB",)),
        Latch("wdx_duplat_1", "DB", "GATEB", "QB", DICE, (("DA", "DB"), ("GATEA", "GATEB")), ("QA",)),
    ),
}
CELLS.update({name: sides[0] for name, sides in SIDES.items()})

# kit cells that the report sets beside ours, characterised the same way
REFERENCE = {"sg13g2_dlhq_1": Latch("sg13g2_dlhq_1", "D", "GATE", "Q",
                                    {1: {"qint": 1, "qint_b": 0}, 0: {"qint": 0, "qint_b": 1}})}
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
