"""CPU time of each cell's own runs, characterisation and benches, beside the per-cell limit."""

import argparse
import json
import sys
from pathlib import Path

from wardix.characterise.__main__ import CELL_LIMIT_S


class BudgetError(RuntimeError):
    """A record of CPU time that is missing or can't be read."""


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no CPU record at {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: unreadable ({error})") from error


def seconds(entry, path):
    try:
        value = float(entry["cpu_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"{path}: an entry has no cpu_s") from error
    if not value >= 0:
        raise BudgetError(f"{path}: cpu_s is {value}")
    return value


# the benches that write a CPU record for each cell, by name and folder under build/
BENCHES = {
    "wdx_dicelat_1": {"strikes": "seu", "transparent write": "transparent", "constraints": "constraints"},
    "wdx_duplat_1": {"strikes": "seu", "write path": "write", "constraints": "constraints"},
    "wdx_dupdff_1": {"strikes": "seu", "write path": "write", "constraints": "constraints"},
}


# folders of benches that signoff runs once for each mismatch sample, each run writing CORNER-SEED.json
SAMPLED = {"transparent"}


def corner_seconds(folder, corner, sampled):
    if not sampled:
        path = Path(folder) / f"{corner}.json"
        return seconds(read_json(path), path)
    paths = sorted(Path(folder).glob(f"{corner}-*.json"))
    if not paths:
        raise BudgetError(f"no CPU record of any {corner} sample in {folder}")
    return sum(seconds(read_json(path), path) for path in paths)


def spent(cell, characterisation, benches, corners, sampled=()):
    """{part: CPU seconds} of one cell. benches: {name: folder of the cell's records}; sampled: the names whose
    records are one a sample."""
    entries = [entry for entry in read_json(characterisation) if entry.get("cell") == cell]
    if not entries:
        raise BudgetError(f"{characterisation} holds no tables of {cell}")
    found = {"characterisation": sum(seconds(entry, characterisation) for entry in entries)}
    for name, bench in benches.items():
        for corner in corners:
            found[f"{name} {corner}"] = corner_seconds(bench, corner, name in sampled)
    return found


def line(cell, parts, limit=CELL_LIMIT_S):
    total = sum(parts.values())
    verdict = "within" if total <= limit else "OVER"
    detail = ", ".join(f"{name} {value:.1f}" for name, value in parts.items())
    return f"{cell}: {total:.1f} CPU s ({detail}), {verdict} the per-cell limit of {limit} CPU s"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wardix.budget")
    parser.add_argument("--characterisation", type=Path, default=Path("build/characterise/cpu.json"))
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            if cell not in BENCHES:
                raise BudgetError(f"no list of benches for {cell}")
            folders = {name: args.build / folder / cell for name, folder in BENCHES[cell].items()}
            sampled = {name for name, folder in BENCHES[cell].items() if folder in SAMPLED}
            print(line(cell, spent(cell, args.characterisation, folders, args.corners.split(","), sampled)))
    except BudgetError as error:
        print(f"wardix.budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
