"""The duplexed cells' conditions of use, as stated in the cell document, against the bench results and a block's SDC."""

import argparse
import json
import re
import sys
from pathlib import Path

from wardix.seu.cells import CELLS

TABLE = "Conditions of use of the duplexed cells"
COLUMNS = ["Cell", "Hardened setup, tt (ps)", "Hardened setup, ss (ps)", "Hardened open, tt (ps)",
           "Hardened open, ss (ps)", "Hardened high, tt (ps)", "Hardened high, ss (ps)", "A and B skew (ps)"]
FIGURES = {"Hardened setup": "hardened_setup_ps", "Hardened open": "hardened_open_ps",
           "Hardened high": "hardened_high_ps"}
SDC_NAMES = ("ab_setup_uncertainty", "ab_hold_uncertainty", "hardened_setup", "hardened_high", "hardened_open_latch",
             "hardened_open_flop")
# SDC number: (figure, the kind of cell whose largest figure at ss it must be; None for every cell)
SDC_FIGURES = {"hardened_setup": ("hardened_setup_ps", None),
               "hardened_high": ("hardened_high_ps", "flip-flop"),
               "hardened_open_latch": ("hardened_open_ps", "latch"),
               "hardened_open_flop": ("hardened_open_ps", "flip-flop")}
# minimum pulse widths that the SDC must set from its numbers: (sense, number)
PULSES = (("-high", "hardened_open_latch"), ("-low", "hardened_open_flop"), ("-high", "hardened_high"))


class ConditionsError(ValueError):
    """A table, SDC or record that is missing, can't be read, or disagrees."""


def number(text, where):
    try:
        return float(text)
    except ValueError as error:
        raise ConditionsError(f"{where}: '{text}' is not a number") from error


def list_table(text, title):
    """Rows of an rst list-table, as lists of cell texts, the header first."""
    found = re.search(rf"^\.\. list-table:: {re.escape(title)}\s*$", text, re.M)
    if not found:
        raise ConditionsError(f"no list-table '{title}'")
    rows = []
    for line in text[found.end():].splitlines()[1:]:
        if not line.strip() or line.startswith("   :"):
            continue
        if line.startswith("   * -"):
            rows.append([line[len("   * -"):].strip()])
        elif line.startswith("     -") and rows:
            rows[-1].append(line[len("     -"):].strip())
        elif line.startswith(" "):
            raise ConditionsError(f"'{title}': unreadable line '{line.strip()}'")
        else:
            break
    return rows


def stated(path):
    """{cell: {figure: {corner: ps}, "skew_ps": ps}} from the cell document's table."""
    path = Path(path)
    if not path.is_file():
        raise ConditionsError(f"no cell document at {path}")
    rows = list_table(path.read_text(), TABLE)
    if not rows or rows[0] != COLUMNS:
        raise ConditionsError(f"{path}: the table's columns are {rows[0] if rows else 'missing'}, not {COLUMNS}")
    found = {}
    for row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise ConditionsError(f"{path}: the row of {row[0]} has {len(row)} cells")
        entry = {}
        for heading, text in zip(COLUMNS[1:], row[1:]):
            if heading.startswith("A and B"):
                entry["skew_ps"] = number(text, f"{path}, {row[0]}")
                continue
            label, corner = heading.split(" (")[0].split(", ")
            if text:
                entry.setdefault(FIGURES[label], {})[corner] = number(text, f"{path}, {row[0]}")
        found[row[0]] = entry
    return found


def sdc_values(path):
    """The SDC's named numbers (set NAME VALUE), in ns, and under "pulses" the (sense, number) of each
    set_min_pulse_width that takes one of them."""
    path = Path(path)
    if not path.is_file():
        raise ConditionsError(f"no SDC at {path}")
    found, pulses = {}, set()
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "set" and words[1] in SDC_NAMES:
            found[words[1]] = number(words[2], f"{path}, {words[1]}")
        elif words[:1] == ["set_min_pulse_width"]:
            if len(words) < 4 or words[1] not in ("-high", "-low") or not words[2].startswith("$"):
                raise ConditionsError(f"{path}: unreadable pulse width '{line.strip()}'")
            pulses.add((words[1], words[2][1:]))
    missing = [name for name in SDC_NAMES if name not in found]
    if missing:
        raise ConditionsError(f"{path} sets no {', '.join(missing)}")
    found["pulses"] = pulses
    return found


def kind(cell):
    """latch or flip-flop, from the strike bench's description of the cell."""
    if cell not in CELLS:
        raise ConditionsError(f"{cell} is not a cell that the strike bench knows")
    return "flip-flop" if len(CELLS[cell].stages) > 1 else "latch"


def largest(table, figure, corner, only=None):
    """(cell, ps) of the largest stated figure at a corner among the cells of one kind (or all), the first of
    equals."""
    values = [(cell, entry[figure][corner]) for cell, entry in table.items()
              if corner in entry.get(figure, {}) and (only is None or kind(cell) == only)]
    if not values:
        raise ConditionsError(f"no {only or 'cell'} states a {figure} at {corner}")
    return max(values, key=lambda item: item[1])


def sdc_problems(table, sdc):
    """Lines for each SDC number that differs from what the table asks for, and each pulse width it does not
    set."""
    skew = max(entry["skew_ps"] for entry in table.values())
    wanted = {"ab_setup_uncertainty": (2 * skew, "twice the A and B skew bound"),
              "ab_hold_uncertainty": (skew, "the A and B skew bound")}
    for name, (figure, only) in SDC_FIGURES.items():
        cell, value = largest(table, figure, "ss", only)
        wanted[name] = (value, f"the {figure[:-3].replace('_', ' ')} time of {cell} at ss")
    problems = []
    for name, (picoseconds, words) in wanted.items():
        if abs(sdc[name] * 1000 - picoseconds) > 1e-6:
            problems.append(f"the SDC sets {name} to {sdc[name] * 1000:g} ps, and {words} is {picoseconds:g} ps")
    for sense, name in PULSES:
        if (sense, name) not in sdc["pulses"]:
            problems.append(f"the SDC sets no minimum pulse width {sense} ${name}")
    return problems


def measured_problems(table, folder, cells, corners=("tt", "ss")):
    """Lines for each stated figure that differs from the strike bench's record of it."""
    problems = []
    for cell in cells:
        if cell not in table:
            problems.append(f"{cell} has no row in the table of conditions of use")
            continue
        for corner in corners:
            path = Path(folder) / cell / f"{corner}.json"
            if not path.is_file():
                raise ConditionsError(f"no strike record at {path}")
            try:
                record = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise ConditionsError(f"{path}: unreadable ({error})") from error
            for figure, values in table[cell].items():
                if figure == "skew_ps" or corner not in values:
                    continue
                if figure not in record:
                    raise ConditionsError(f"{path} holds no {figure}")
                if record[figure] != values[corner]:
                    problems.append(f"{cell} at {corner}: the table states {figure} {values[corner]:g}, and the "
                                    f"bench measured {record[figure]:g}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wardix.conditions")
    parser.add_argument("--doc", type=Path, default=Path("doc/cells.rst"))
    parser.add_argument("--sdc", type=Path, default=Path("block/constraint.sdc"))
    parser.add_argument("--measured", type=Path, help="folder of the strike benches' records, such as build/seu")
    parser.add_argument("cells", nargs="*", help="duplexed cells whose records must agree with the table")
    args = parser.parse_args(argv)
    try:
        table = stated(args.doc)
        problems = sdc_problems(table, sdc_values(args.sdc))
        if args.measured is not None:
            problems += measured_problems(table, args.measured, args.cells)
    except ConditionsError as error:
        print(f"wardix.conditions: {error}", file=sys.stderr)
        return 1
    for line in problems:
        print(f"wardix.conditions: {line}", file=sys.stderr)
    if problems:
        return 1
    print(f"conditions of use: {len(table)} cells, the SDC and {'the bench records' if args.measured else 'no records'}"
          f" agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
