"""Characterise the library's cells at every corner and write Liberty."""

import argparse
import json
import math
import os
import resource
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from wardix.characterise import cells as known, constraint, corners as specification, flipflop, latch, liberty, spice
from wardix.characterise.bench import NetlistError
from wardix.characterise.flipflop import FlipFlop
from wardix.characterise.latch import Latch
from wardix.characterise.measure import MeasureError
from wardix.characterise.spice import SimulationError

# each table serves every side of the cell from the same runs, or the first side alone (a property of the cell)
TABLES = {
    Latch: {
        "data_delay": (latch.data_delay, "shared"),
        "enable_delay": (latch.enable_delay, "shared"),
        "setup": (constraint.setup_table, "shared"),
        "hold": (constraint.hold_table, "shared"),
        "pins": (latch.pin_table, "shared"),
        "leakage": (latch.leakage_table, "first"),
    },
    FlipFlop: {
        "clock_delay": (flipflop.clock_delay, "shared"),
        "setup": (constraint.setup_table, "shared"),
        "hold": (constraint.hold_table, "shared"),
        "pins": (flipflop.pin_table, "shared"),
        "leakage": (flipflop.leakage_table, "first"),
    },
}

# longest tables first, so that the pool ends evenly
ORDER = ["setup", "clock_delay", "data_delay", "enable_delay", "hold", "pins", "leakage"]

# characterisation and benches together, CPU seconds of one cell at both corners
CELL_LIMIT_S = 360


def _cpu(usage):
    return usage.ru_utime + usage.ru_stime


def plan(name):
    return TABLES[type(known.sides(name)[0])]


def jobs(names, corners):
    """(cell, corner, table) of every run of tables, in the pool's order."""
    return [(name, corner, table) for table in ORDER for name in names if table in plan(name) for corner in corners]


def run_table(cell_name, corner, table, netlist, folder):
    """One table in a worker: (results, runs, CPU seconds of ngspice and of this process). A shared table gives a
    list with the results of each side."""
    os.environ["PDK"] = "ihp-sg13g2"
    own = _cpu(resource.getrusage(resource.RUSAGE_SELF))
    children = _cpu(resource.getrusage(resource.RUSAGE_CHILDREN))
    sides = known.sides(cell_name)
    task = latch.Task(table, sides[0], corner, sides)
    try:
        results = plan(cell_name)[table][0](task, netlist, folder)
    except SimulationError as error:
        return None, task.runs, 0.0, 0.0, f"{cell_name} at {corner.name}, table {table}, {task.point}: {error}"
    except (MeasureError, NetlistError, OSError) as error:
        return None, task.runs, 0.0, 0.0, f"{cell_name} at {corner.name}, table {table}: {error}"
    except Exception:
        return None, task.runs, 0.0, 0.0, f"{cell_name} at {corner.name}, table {table}: {traceback.format_exc()}"
    spent_children = _cpu(resource.getrusage(resource.RUSAGE_CHILDREN)) - children
    spent_own = _cpu(resource.getrusage(resource.RUSAGE_SELF)) - own
    return results, task.runs, spent_children, spent_own, None


def assignments(items, option, cells, kind):
    """{cell: value} of NAME=VALUE arguments, for cells that are being characterised."""
    found = {}
    for item in items:
        name, sign, value = item.partition("=")
        if not sign or not value:
            raise ValueError(f"{option} {item!r} is not CELL=VALUE")
        if name not in cells:
            raise ValueError(f"{option} names {name}, which is not being characterised")
        try:
            found[name] = kind(value)
        except ValueError as error:
            raise ValueError(f"{option} {item!r}: {error}") from error
        if kind is float and not (math.isfinite(found[name]) and found[name] > 0):
            raise ValueError(f"{option} {item!r}: an area must be positive")
    return found


def main(argv=None):
    os.environ["PDK"] = "ihp-sg13g2"
    parser = argparse.ArgumentParser(prog="python -m wardix.characterise")
    parser.add_argument("--config", type=Path, default=Path("signoff/wardix.toml"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="a cell's netlist from elsewhere than --netlists, such as its schematic")
    parser.add_argument("--lef", type=Path, default=Path("build/lef"), help="a folder of CELL.lef, or one LEF file")
    parser.add_argument("--area", action="append", default=[], metavar="CELL=UM2",
                        help="the area of a cell that has no layout yet, in place of its LEF")
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--work", type=Path, default=Path("build/characterise"))
    parser.add_argument("--jobs", type=int, default=spice.usable_cores())
    parser.add_argument("cells", nargs="*", default=[name for name in known.CELLS if name not in known.REFERENCE])
    args = parser.parse_args(argv)

    try:
        corners = specification.read(args.config)
        unknown = [name for name in args.cells if name not in known.CELLS]
        if unknown:
            raise ValueError(f"no characterisation plan for {', '.join(unknown)}")
        netlists = assignments(args.netlist, "--netlist", args.cells, Path)
        given = assignments(args.area, "--area", args.cells, float)
        areas = {name: given[name] if name in given else
                 known.lef_area(args.lef if args.lef.is_file() else args.lef / f"{name}.lef", name)
                 for name in args.cells}
        for name in args.cells:
            if name in netlists:
                if not netlists[name].is_file():
                    raise NetlistError(f"{name}: no netlist at {netlists[name]}")
            elif not (args.netlists / f"{name}.spice").is_file():
                raise NetlistError(f"{name}: no extracted netlist in {args.netlists} (run signoff extract first)")
            netlists.setdefault(name, args.netlists / f"{name}.spice")
    except (OSError, ValueError, NetlistError) as error:
        print(f"wardix.characterise: {error}", file=sys.stderr)
        return 1

    started = time.monotonic()
    results, failures, figures = {}, [], []
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {}
        for name, corner, table in jobs(args.cells, corners):
            folder = (args.work / name / corner.name / table).resolve()
            futures[(name, corner.name, table)] = pool.submit(
                run_table, name, corner, table, str(netlists[name].resolve()), folder)
        for (name, corner_name, table), future in futures.items():
            found, runs, children, own, error = future.result()
            if error:
                failures.append(error)
                continue
            sides = known.sides(name)
            if plan(name)[table][1] == "shared":
                if len(found) != len(sides):
                    failures.append(f"{name} at {corner_name}, table {table}: {len(found)} results for {len(sides)} sides")
                    continue
                results.update({(name, index, corner_name, table): part for index, part in enumerate(found)})
            else:
                results[(name, 0, corner_name, table)] = found
            figures.append({"cell": name, "corner": corner_name, "table": table, "runs": runs,
                            "cpu_s": round(children + own, 2)})
            print(f"{name} {corner_name:3s} {table:16s} {runs:4d} runs {children + own:7.1f} CPU s")
    if failures:
        for error in failures:
            print(f"wardix.characterise: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        entries = []
        for name in args.cells:
            parts = [{table: results[(name, side, corner.name, table)] for table in plan(name)
                      if (name, side, corner.name, table) in results} for side in range(len(known.sides(name)))]
            entries.append((known.sides(name), areas[name], parts))
        text = liberty.library(corner.library, corner, entries)
        title = f"/* {corner.library}: written by python -m wardix.characterise from the netlists of signoff extract */\n"
        if args.netlist or args.area:
            sources = ", ".join(f"{name} from {netlists[name]}" + (f" with area {areas[name]:g}" if name in given else "")
                                for name in args.cells)
            title = f"/* {corner.library}: written by python -m wardix.characterise, {sources} */\n"
        path = args.out / f"{corner.library}.lib"
        path.write_text(title + text)
        print(f"wrote {path}")

    args.work.mkdir(parents=True, exist_ok=True)
    (args.work / "cpu.json").write_text(json.dumps(figures, indent=1) + "\n")
    for name in args.cells:
        spent = sum(entry["cpu_s"] for entry in figures if entry["cell"] == name)
        runs = sum(entry["runs"] for entry in figures if entry["cell"] == name)
        verdict = "within" if spent <= CELL_LIMIT_S else "OVER"
        print(f"{name}: characterisation {runs} runs, {spent:.1f} CPU s at {' and '.join(c.name for c in corners)}, "
              f"{verdict} the per-cell limit of {CELL_LIMIT_S} CPU s for characterisation and benches")
    print(f"characterisation wall time {time.monotonic() - started:.1f} s on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
