"""Strike benches: `bench` under signoff at one corner, `report` for the critical-charge tables."""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from wardix.characterise import corners as specification, spice
from wardix.characterise.bench import NetlistError
from wardix.characterise.measure import MeasureError
from wardix.seu import cells as known, late, pairs, strike, table
from wardix.seu.search import RATIO

BENCH_ENVIRONMENT = ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                     "SIGNOFF_SEU_QMAX_FC", "SIGNOFF_SEU_RISE_PS", "SIGNOFF_SEU_FALL_PS"]
FAILURES = (OSError, ValueError, NetlistError, MeasureError, spice.SimulationError, strike.RefusedRun)


def cpu():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def number(name, text, unit=""):
    try:
        return float(text)
    except ValueError as error:
        raise ValueError(f"{name} is not a number ('{text}'{unit})") from error


def signoff_setting():
    """What the bench needs from the environment that signoff sets for one corner."""
    missing = [name for name in BENCH_ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise ValueError(f"the bench runs under signoff, and {', '.join(missing)} is not set")
    environment = os.environ
    header = Path(environment["SIGNOFF_HEADER"])
    if not header.is_file():
        raise ValueError(f"no header at {header}")
    return {"netlist": environment["SIGNOFF_NETLIST"], "corner": environment["SIGNOFF_CORNER"],
            "header": [f".include {header}"],
            "ceiling": number("SIGNOFF_SEU_QMAX_FC", environment["SIGNOFF_SEU_QMAX_FC"]),
            "rise": number("SIGNOFF_SEU_RISE_PS", environment["SIGNOFF_SEU_RISE_PS"]) * 1e-12,
            "fall": number("SIGNOFF_SEU_FALL_PS", environment["SIGNOFF_SEU_FALL_PS"]) * 1e-12,
            "vdd": number("SIGNOFF_VDD", environment["SIGNOFF_VDD"]),
            "work": Path(environment["SIGNOFF_DIR"]) / "strikes", "out": Path("build/seu")}


def local_setting(netlist, corner_name, config, work):
    """The same from the specification, for a netlist of our choosing (a schematic while the layout is drawn)."""
    found = [corner for corner in specification.read(config) if corner.name == corner_name]
    if not found:
        raise ValueError(f"{config} has no corner {corner_name}")
    corner = found[0]
    return {"netlist": str(netlist), "corner": corner.name, "header": spice.model_lines(corner),
            "ceiling": float(corner.parameter("seu_qmax_fc")), "rise": float(corner.parameter("seu_rise_ps")) * 1e-12,
            "fall": float(corner.parameter("seu_fall_ps")) * 1e-12, "vdd": corner.vdd,
            "work": Path(work) / corner.name / "strikes", "out": Path(work)}


def run_bench(cell_name, setting, ratio=RATIO):
    if cell_name not in known.CELLS:
        raise ValueError(f"no strike plan for {cell_name}")
    cell = known.CELLS[cell_name]
    corner, ceiling = setting["corner"], setting["ceiling"]

    started = cpu()
    bench = strike.Bench(cell, setting["netlist"], corner, setting["vdd"], setting["header"],
                         strike.Exponential(setting["rise"], setting["fall"]), ceiling, setting["work"], ratio=ratio)
    result = late.run(bench) if cell.duplexed else bench.run()
    figures = table.figures(result, cell, strike.conditions(cell))
    spent = cpu() - started

    folder = setting["out"] / cell_name
    table.write(folder / f"{corner}.csv", table.rows(result, cell, ceiling))
    record = {"cell": cell_name, "corner": corner, "runs": result.runs, "cpu_s": round(spent, 2)}
    searches = (("late", result.late), ("open", result.open), ("slave", result.slave))
    for kind, found in searches:
        if found:
            table.write(folder / f"{corner}-{kind}.csv", table.late_rows(found, corner), table.LATE_COLUMNS)
    for name in table.HARDENED.values():
        if name in figures:
            record[name] = figures[name]
    (folder / f"{corner}.json").write_text(json.dumps(record) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value}")
    for _, found in searches:
        if found:
            for line in late_notes(found, cell):
                print(line)
    print(f"retries = {bench.retries}")
    print(f"cpu_s = {spent:.1f}")
    return 0


def late_notes(found, cell):
    """Words on the worst strike of a write search and the run a step early."""
    worst, kind = found.worst, found.kind
    early = (found.setup - late.SETUP_STEP) * 1e12
    clocks = " and ".join(cell.clock_pins)
    if kind == "late":
        opening, closing = f"{' and '.join(cell.data_pins)} arrive", "the data"
    elif kind == "open":
        opening = f"{clocks} {'rise' if worst.condition.clock else 'fall'} on settled data"
        closing = "the opening edge"
    else:
        opening, closing = f"{clocks} rise", "the rising edge"
    lines = [f"{kind}: the longest write is struck on {worst.net}, written {worst.condition.data}, "
             f"{worst.condition.after * 1e12:.0f} ps after {opening}: "
             f"{worst.completion * 1e12:.1f} ps with the clock open, {found.setup * 1e12:.0f} ps rounded up"]
    if found.short_lost:
        lines.append(f"{kind}: with the closing edge {early:.0f} ps after {closing}, that strike loses the write")
    else:
        lines.append(f"{kind}: with the closing edge {early:.0f} ps after {closing}, that strike still leaves the "
                     f"new value written, so the figure is not shown to be the least; it stays as found")
    return lines


def report_corners(config):
    """(corner, ceiling in fC) of every corner of the specification."""
    return [(corner, float(corner.parameter("seu_qmax_fc"))) for corner in specification.read(config)]


def extracted(folder, name):
    """The extracted netlist of a cell that the bench knows."""
    if name not in known.CELLS:
        raise ValueError(f"no strike plan for {name}")
    netlist = folder / f"{name}.spice"
    if not netlist.is_file():
        raise NetlistError(f"{name}: no extracted netlist at {netlist} (run signoff extract first)")
    return netlist


def report_one(cell_name, corner, ceiling, rise, fall, netlist, folder, only):
    os.environ["PDK"] = "ihp-sg13g2"
    started = cpu()
    try:
        bench = strike.Bench(known.CELLS[cell_name], netlist, corner.name, corner.vdd, spice.model_lines(corner),
                             strike.Exponential(rise, fall), ceiling, folder, only=only)
        result = bench.run()
    except FAILURES as error:
        return None, f"{cell_name} at {corner.name}: {error}", 0.0
    return result, None, cpu() - started


def parts(cell):
    """The conditions of a cell in groups that run apart: each kind of condition at each clock level."""
    found = {}
    for condition in strike.conditions(cell):
        found.setdefault(f"{condition.kind}{condition.clock}", []).append(condition)
    return found


def run_report(args):
    from wardix.seu import report

    corners = report_corners(args.config)
    jobs = {}
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for name in args.cells:
            netlist = extracted(args.netlists, name)
            for corner, ceiling in corners:
                for part, only in parts(known.CELLS[name]).items():
                    folder = (args.work / name / corner.name / part).resolve()
                    future = pool.submit(report_one, name, corner, ceiling, args.rise * 1e-12, args.fall * 1e-12,
                                         str(netlist.resolve()), folder, only)
                    jobs.setdefault((name, corner.name), []).append((future, ceiling))
        results, failures = {}, []
        for (name, corner_name), entries in jobs.items():
            merged, spent = None, 0.0
            for future, ceiling in entries:
                result, error, seconds = future.result()
                if error:
                    failures.append(error)
                    continue
                spent += seconds
                if merged is None:
                    merged = result
                else:
                    merged.strikes += result.strikes
                    merged.runs += result.runs
            if merged is None:
                continue
            if len(merged.strikes) != len(merged.nets) * len(strike.conditions(known.CELLS[name])):
                failures.append(f"{name} at {corner_name}: the parts hold {len(merged.strikes)} strikes")
                continue
            results[(name, corner_name)] = (merged, ceiling)
            table.write(args.work / name / f"{corner_name}.csv", table.rows(merged, known.CELLS[name], ceiling))
            print(f"{name} {corner_name}: {merged.runs} runs, {spent:.1f} CPU s")
    if failures:
        for error in failures:
            print(f"wardix.seu: {error}", file=sys.stderr)
        return 1
    report.write(args.out, args.chart, results, args.rise, args.fall)
    print(f"wrote {args.out} and {args.chart} in {time.monotonic() - started:.0f} s")
    return 0


def pairs_one(cell_name, corner, ceiling, rise, fall, netlist, folder):
    os.environ["PDK"] = "ihp-sg13g2"
    started = cpu()
    try:
        bench = pairs.hold_bench(known.CELLS[cell_name], netlist, corner.name, corner.vdd, spice.model_lines(corner),
                                 strike.Exponential(rise, fall), ceiling, folder, RATIO)
        result = pairs.run(bench)
    except FAILURES as error:
        return None, f"{cell_name} at {corner.name}: {error}", 0.0
    return result, None, cpu() - started


def run_pairs(args):
    corners = report_corners(args.config)
    futures = {}
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for name in args.cells:
            netlist = extracted(args.netlists, name)
            for corner, ceiling in corners:
                futures[(name, corner.name)] = pool.submit(pairs_one, name, corner, ceiling, args.rise * 1e-12,
                                                           args.fall * 1e-12, str(netlist.resolve()),
                                                           (args.work / name / corner.name).resolve())
        results, failures = {}, []
        for (name, corner_name), future in futures.items():
            result, error, spent = future.result()
            if error:
                failures.append(error)
                continue
            results.setdefault(name, {})[corner_name] = result
            print(f"{name} {corner_name}: {len(result.strikes)} pair strikes, {result.runs} runs, {spent:.1f} CPU s")
    if failures:
        for error in failures:
            print(f"wardix.seu: {error}", file=sys.stderr)
        return 1
    text = (f".. Written by python -m wardix.seu pairs (make report): a {args.rise:g} ps rise, {args.fall:g} ps fall "
            f"strike\n   of equal charge on two storage nodes at once. Do not edit.\n\n")
    ceiling = max(ceiling for _, ceiling in corners)
    text += "\n".join(pairs.table_text(results[name], ceiling) for name in args.cells)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    status = 0
    for name in args.cells:
        for corner_name, result in results[name].items():
            for pair, stored in pairs.silent(result):
                print(f"{name} at {corner_name}: {' and '.join(pair)} with {stored} stored is in the table of pairs "
                      f"but did not flip the cell")
            for pair, stored in pairs.unlisted(result):
                print(f"wardix.seu: {name} at {corner_name}: {' and '.join(pair)} flips the cell with {stored} "
                      f"stored, and the table of pairs does not list it", file=sys.stderr)
                status = 1
    return status


def report_parser(commands, name, words, work, out):
    """A make report command: the short pulse on extracted netlists at every corner, into doc/."""
    parser = commands.add_parser(name, help=words)
    parser.add_argument("--config", type=Path, default=Path("signoff/wardix.toml"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--work", type=Path, default=Path(work))
    parser.add_argument("--rise", type=float, default=5.0, help="ps")
    parser.add_argument("--fall", type=float, default=50.0, help="ps")
    parser.add_argument("--out", type=Path, default=Path(out))
    parser.add_argument("--jobs", type=int, default=spice.usable_cores())
    parser.add_argument("cells", nargs="+")
    return parser


def main(argv=None):
    os.environ["PDK"] = "ihp-sg13g2"
    parser = argparse.ArgumentParser(prog="python -m wardix.seu")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="strike one cell at the corner that signoff sets")
    bench.add_argument("cell")
    bench.add_argument("--ratio", type=float, default=RATIO, help="the search ends once the bracket is this narrow")
    bench.add_argument("--netlist", type=Path, help="strike this netlist at --corner, outside signoff")
    bench.add_argument("--corner", help="with --netlist: a corner of --config")
    bench.add_argument("--config", type=Path, default=Path("signoff/wardix.toml"))
    bench.add_argument("--work", type=Path, default=Path("build/seu-local"))
    report = report_parser(commands, "report", "critical charge of every net, every corner, into doc/",
                           "build/seu-report", "doc/hardening_tables.rst")
    report.add_argument("--chart", type=Path, default=Path("doc/critical_charge.png"))
    report_parser(commands, "pairs", "storage nodes struck in pairs, against the table of the DICE core",
                  "build/seu-pairs", "doc/hardening_pairs.rst")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            if args.netlist is None:
                return run_bench(args.cell, signoff_setting(), args.ratio)
            if args.corner is None:
                raise ValueError("--netlist needs --corner")
            return run_bench(args.cell, local_setting(args.netlist, args.corner, args.config, args.work), args.ratio)
        if args.command == "pairs":
            return run_pairs(args)
        return run_report(args)
    except FAILURES as error:
        print(f"wardix.seu: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
