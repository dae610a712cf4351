"""Setup and hold at the first grid point, searched again at a 1 ps step and set against the Liberty."""

import argparse
import csv
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from wardix.characterise import cells as known, spice
from wardix.characterise.constraint import EDGES, Trials, closing_pin, constraint_copy
from wardix.characterise.flipflop import FlipFlop
from wardix.characterise.latch import CONSTRAINT_SLEWS, Task
from wardix.characterise.measure import MeasureError, shared_search
from wardix.write import (FAILURES, LibertyError, arc_value, cpu, group, library_of, signoff_inputs, time_scale,
                          timing_arc)

STEP = 1e-12
RESOLUTION = 1e-12
SHARE = 0.05
FLOOR = 2e-12
COLUMNS = ["output", "kind", "edge", "liberty_ps", "measured_ps", "allowed_ps", "agrees", "taken"]
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}


def allowance(value):
    """How far a measured constraint may lie from the Liberty's: 5 % of it, or 2 ps where that is more."""
    return max(SHARE * abs(value), FLOOR)


@dataclass
class Check:
    output: str
    kind: str                 # setup or hold
    edge: str                 # rise or fall of the data
    liberty: float            # seconds
    measured: float           # seconds
    taken: bool = None        # setup only: the new value is taken with the data at the Liberty's setup

    @property
    def agrees(self):
        return abs(self.measured - self.liberty) <= allowance(self.liberty)

    def row(self):
        return {"output": self.output, "kind": self.kind, "edge": self.edge,
                "liberty_ps": f"{self.liberty * 1e12:.1f}", "measured_ps": f"{self.measured * 1e12:.1f}",
                "allowed_ps": f"{allowance(self.liberty) * 1e12:.1f}", "agrees": int(self.agrees),
                "taken": "" if self.taken is None else int(self.taken)}


def figures(checks):
    """constraint_misses, setup_not_taken and the largest error in ps."""
    if not checks:
        raise MeasureError("no constraint was checked")
    setups = [check for check in checks if check.kind == "setup"]
    if any(check.taken is None for check in setups):
        raise MeasureError("a setup was not tried at its Liberty value")
    return {"constraint_misses": sum(not check.agrees for check in checks),
            "setup_not_taken": sum(not check.taken for check in setups),
            "worst_error_ps": max(abs(check.measured - check.liberty) for check in checks) * 1e12}


def liberty_point(path, cell, side):
    """{(kind, edge): seconds} of a side's data pin against its closing edge, at the first grid point."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty at {path}")
    text = path.read_text()
    body = group(text, "cell", cell)
    if body is None:
        raise LibertyError(f"{path.name} has no cell {cell}")
    scale = time_scale(text)
    closing = "rising" if isinstance(side, FlipFlop) else "falling"
    clock = closing_pin(side)
    pin = group(body, "pin", side.data)
    if pin is None:
        raise LibertyError(f"{path.name}: {cell} has no pin {side.data}")
    slew = CONSTRAINT_SLEWS[0] / scale
    found = {}
    for kind in ("setup", "hold"):
        where = f"{path.name}: {cell} {side.data} {kind} to {clock}"
        arc = timing_arc(pin, clock, f"{kind}_{closing}", where)
        for edge, table in TABLES.items():
            found[(kind, edge)] = arc_value(arc, table, slew, slew, where) * scale
    return found


def search_width(values):
    """Bracket of a search about the first value: the allowance each way of the widest."""
    return 2 * max(allowance(value) for value in values)


class Bench:
    def __init__(self, cell, netlist, corner, library, folder, models=None):
        if cell not in known.CELLS:
            raise ValueError(f"no constraint bench for {cell}")
        self.cell, self.netlist, self.corner, self.folder = cell, Path(netlist), corner, Path(folder)
        self.models = models
        self.sides = known.sides(cell)
        self.liberty = [liberty_point(library, cell, side) for side in self.sides]
        self.task = Task("constraints", self.sides[0], corner, self.sides)

    def run(self):
        checks = []
        slew = CONSTRAINT_SLEWS[0]
        outputs = [side.output for side in self.sides]
        for name, level in EDGES:
            copy = constraint_copy(self.sides[0], name, level)
            deck = self.sides[0].deck(self.netlist, self.corner, [copy], models=self.models)
            session = deck.open(self.folder, f"constraints_{name}")
            try:
                trials = Trials(self.task, deck, session, copy, level, slew, slew, STEP)
                for kind in ("setup", "hold"):
                    values = [liberty[(kind, name)] for liberty in self.liberty]
                    try:
                        found = shared_search(values[0], outputs, getattr(trials, kind), search_width(values),
                                              RESOLUTION)
                    except MeasureError as error:
                        raise MeasureError(self.task.where(f"{kind} of {trials.point}: {error}")) from error
                    for index, (output, value, measured) in enumerate(zip(outputs, values, found)):
                        taken = trials.taken(value)[index] if kind == "setup" else None
                        checks.append(Check(output, kind, name, value, measured, taken))
            finally:
                session.close()
        return checks


def from_signoff(cell):
    header, netlist, name, vdd, folder = signoff_inputs()
    corner, library = library_of(name)
    if abs(vdd - corner.vdd) > 1e-9:
        raise ValueError(f"signoff's vdd {vdd:g} V is not corner {corner.name}'s {corner.vdd:g} V")
    return Bench(cell, netlist, corner, library, folder / "constraints",
                 [f".include {header}", f".option {spice.OPTIONS}"])


def standalone(cell, netlist, corner_name, out, liberty=None):
    corner, library = library_of(corner_name)
    return Bench(cell, netlist, corner, liberty or library, (out / cell / corner_name).resolve())


def write_records(folder, cell, corner, checks, runs, seconds):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / f"{corner}.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(check.row() for check in checks)
    (folder / f"{corner}.json").write_text(json.dumps({"cell": cell, "corner": corner, "runs": runs,
                                                       "cpu_s": round(seconds, 2)}) + "\n")


def main(argv=None):
    os.environ["PDK"] = "ihp-sg13g2"
    parser = argparse.ArgumentParser(prog="python -m wardix.constraints")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, help="run without signoff on this netlist, with the corner's models")
    parser.add_argument("--corner", help="with --netlist: a corner of signoff/wardix.toml")
    parser.add_argument("--liberty", type=Path, help="with --netlist: this Liberty in place of the corner's")
    parser.add_argument("--out", type=Path, default=Path("build/constraints"))
    args = parser.parse_args(argv)
    try:
        if args.netlist is not None:
            if not args.corner:
                raise ValueError("--netlist needs --corner")
            bench = standalone(args.cell, args.netlist, args.corner, args.out, args.liberty)
        else:
            bench = from_signoff(args.cell)
        started = cpu()
        checks = bench.run()
        spent = cpu() - started
        found = figures(checks)
    except FAILURES as error:
        print(f"wardix.constraints: {error}", file=sys.stderr)
        return 1
    for check in checks:
        verdict = "agrees" if check.agrees else "MISSES"
        taken = "" if check.taken is None else (", new value taken at the Liberty's setup" if check.taken
                                                 else ", new value NOT taken at the Liberty's setup")
        print(f"wardix.constraints: {args.cell} at {bench.corner.name}, {check.output} {check.kind} {check.edge}: "
              f"{check.measured * 1e12:.1f} ps against {check.liberty * 1e12:.1f} ps, {verdict}{taken}",
              file=sys.stderr)
    write_records(args.out / args.cell, args.cell, bench.corner.name, checks, bench.task.runs, spent)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spent:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
