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
from wardix.seu import cells as known, pairs, strike, table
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


def run_bench(cell_name, ratio=RATIO):
    missing = [name for name in BENCH_ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise ValueError(f"the bench runs under signoff, and {', '.join(missing)} is not set")
    environment = os.environ
    if cell_name not in known.CELLS:
        raise ValueError(f"no strike plan for {cell_name}")
    cell = known.CELLS[cell_name]
    corner = environment["SIGNOFF_CORNER"]
    header = Path(environment["SIGNOFF_HEADER"])
    if not header.is_file():
        raise ValueError(f"no header at {header}")
    ceiling = number("SIGNOFF_SEU_QMAX_FC", environment["SIGNOFF_SEU_QMAX_FC"])
    rise = number("SIGNOFF_SEU_RISE_PS", environment["SIGNOFF_SEU_RISE_PS"]) * 1e-12
    fall = number("SIGNOFF_SEU_FALL_PS", environment["SIGNOFF_SEU_FALL_PS"]) * 1e-12
    vdd = number("SIGNOFF_VDD", environment["SIGNOFF_VDD"])

    started = cpu()
    bench = strike.Bench(cell, environment["SIGNOFF_NETLIST"], corner, vdd, [f".include {header}"],
                         strike.Exponential(rise, fall), ceiling, Path(environment["SIGNOFF_DIR"]) / "strikes",
                         ratio=ratio)
    result = bench.run()
    spent = cpu() - started

    folder = Path("build/seu") / cell_name
    table.write(folder / f"{corner}.csv", table.rows(result, cell, ceiling))
    (folder / f"{corner}.json").write_text(json.dumps({"cell": cell_name, "corner": corner, "runs": result.runs,
                                                        "cpu_s": round(spent, 2)}) + "\n")
    for name, value in table.figures(result, cell, strike.conditions(cell)).items():
        print(f"{name} = {value}")
    print(f"cpu_s = {spent:.1f}")
    return 0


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


def main(argv=None):
    os.environ["PDK"] = "ihp-sg13g2"
    parser = argparse.ArgumentParser(prog="python -m wardix.seu")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="strike one cell at the corner that signoff sets")
    bench.add_argument("cell")
    bench.add_argument("--ratio", type=float, default=RATIO, help="the search ends once the bracket is this narrow")
    report = commands.add_parser("report", help="critical charge of every net, every corner, into doc/")
    report.add_argument("--config", type=Path, default=Path("signoff/wardix.toml"))
    report.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    report.add_argument("--work", type=Path, default=Path("build/seu-report"))
    report.add_argument("--rise", type=float, default=5.0, help="ps")
    report.add_argument("--fall", type=float, default=50.0, help="ps")
    report.add_argument("--out", type=Path, default=Path("doc/hardening_tables.rst"))
    report.add_argument("--chart", type=Path, default=Path("doc/critical_charge.png"))
    report.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    report.add_argument("cells", nargs="+")
    pair = commands.add_parser("pairs", help="storage nodes struck in pairs, against the table of the DICE core")
    pair.add_argument("--config", type=Path, default=Path("signoff/wardix.toml"))
    pair.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    pair.add_argument("--work", type=Path, default=Path("build/seu-pairs"))
    pair.add_argument("--rise", type=float, default=5.0, help="ps")
    pair.add_argument("--fall", type=float, default=50.0, help="ps")
    pair.add_argument("--out", type=Path, default=Path("doc/hardening_pairs.rst"))
    pair.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    pair.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            return run_bench(args.cell, args.ratio)
        if args.command == "pairs":
            return run_pairs(args)
        return run_report(args)
    except FAILURES as error:
        print(f"wardix.seu: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
