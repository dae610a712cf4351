"""Storage-spacing QA: the KLayout deck on one cell, and its table read back for sign-off."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from wardix.dice import DICE

DECK = Path(__file__).resolve().parent.parent / "qa" / "storage_spacing.lvs"
LIMIT_UM = 2.0
KINDS = ("n+", "p+")
STORED = (1, 0)

def core(prefix=""):
    """One DICE core's storage levels while it holds 1, its nets named with the prefix (m_, s_ for master and
    slave)."""
    return {f"{prefix}{net}": level for net, level in DICE[1].items()}


STORAGE = {
    "wdx_dicelat_1": [core()],
    "wdx_duplat_1": [core()],
    "wdx_dupdff_1": [core("m_"), core("s_")],
}


class QaError(RuntimeError):
    pass


class TableError(QaError):
    pass


@dataclass(frozen=True)
class Measurement:
    first: str
    second: str
    stored: int
    kinds: tuple
    um: float

    def __str__(self):
        return f"{self.first} {self.second} {self.stored} {self.kinds[0]} {self.kinds[1]} {self.um:.3f}"


@dataclass
class Table:
    measurements: list
    errors: list
    violations: int

    def least(self):
        return min(self.measurements, key=lambda item: item.um, default=None)

    def least_pairs(self):
        """Every measurement at the least distance; a symmetric core ties several."""
        least = self.least()
        return [item for item in self.measurements if least and item.um == least.um]

    def short(self, limit=LIMIT_UM):
        return [item for item in self.measurements if item.um < limit]


def expected_count(cores):
    return sum(len(list(combinations(levels, 2))) * len(STORED) for levels in cores)


def storage_argument(cores):
    return ";".join(",".join(f"{net}:{level}" for net, level in levels.items()) for levels in cores)


# table

def parse_count(path, number, text, key):
    try:
        value = int(text)
    except ValueError:
        raise TableError(f"{path}:{number}: {key} is not a whole number ({text!r})") from None
    if value < 0:
        raise TableError(f"{path}:{number}: {key} is negative")
    return value


def parse_measurement(path, number, fields):
    if len(fields) != 6:
        raise TableError(f"{path}:{number}: a measurement has six fields, this line has {len(fields)}")
    first, second, stored, kind_a, kind_b, um = fields
    if stored not in ("0", "1"):
        raise TableError(f"{path}:{number}: stored value {stored!r} is not 0 or 1")
    if kind_a not in KINDS or kind_b not in KINDS:
        raise TableError(f"{path}:{number}: diffusion kinds {kind_a!r} {kind_b!r} are not n+ or p+")
    try:
        distance = float(um)
    except ValueError:
        raise TableError(f"{path}:{number}: distance {um!r} is not a number") from None
    if not math.isfinite(distance) or distance < 0:
        raise TableError(f"{path}:{number}: distance {um} is not a length")
    return Measurement(first, second, int(stored), (kind_a, kind_b), distance)


def read_table(path):
    """The deck's table. Anything out of shape raises TableError, so that no half-read table passes."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table at {path}")
    measurements, errors, summary, summary_line = [], [], None, 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if summary is not None:
            raise TableError(f"{path}:{number}: a line after the summary")
        if not fields:
            raise TableError(f"{path}:{number}: an empty line")
        if fields[0] == "error":
            errors.append(line.split(None, 1)[1] if len(fields) > 1 else "(no text)")
        elif fields[0] == "summary":
            summary, summary_line = {}, number
            for field in fields[1:]:
                key, _, value = field.partition("=")
                if not value:
                    raise TableError(f"{path}:{number}: summary field {field!r} is not key=value")
                summary[key] = value
            for key in ("measurements", "min", "violations", "errors"):
                if key not in summary:
                    raise TableError(f"{path}:{number}: the summary has no {key}")
        else:
            measurements.append(parse_measurement(path, number, fields))
    if summary is None:
        raise TableError(f"{path}: no summary line")

    # the summary against the lines above it
    counts = {key: parse_count(path, summary_line, summary[key], key) for key in ("measurements", "violations", "errors")}
    if counts["measurements"] != len(measurements):
        raise TableError(f"{path}: the summary gives {counts['measurements']} measurements, "
                         f"the table holds {len(measurements)}")
    if counts["errors"] != len(errors):
        raise TableError(f"{path}: the summary gives {counts['errors']} errors, the table holds {len(errors)}")
    table = Table(measurements, errors, counts["violations"])
    if counts["violations"] != len(table.short()):
        raise TableError(f"{path}: the summary gives {counts['violations']} violations, "
                         f"{len(table.short())} lines are below {LIMIT_UM} um")
    least = table.least()
    if summary["min"] != (f"{least.um:.3f}" if least else "none"):
        raise TableError(f"{path}: the summary minimum {summary['min']} is not the least line")
    return table


# deck

def run(cell, gds, schematic, out):
    if cell not in STORAGE:
        raise QaError(f"no storage nets listed for {cell} in wardix.qa.STORAGE")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise QaError("klayout is not on PATH")
    for what, path in (("layout", gds), ("schematic", schematic)):
        if not Path(path).is_file():
            raise QaError(f"no {what} at {path}")

    out.mkdir(parents=True, exist_ok=True)
    table_path = out / "storage_spacing.txt"
    report_path = out / "storage_spacing.lyrdb"
    lvsdb_path = out / "storage_spacing.lvsdb"
    log_path = out / "klayout.log"
    # Remove the last run's outputs first, so that a crash can't leave an old table to be read.
    for path in (table_path, report_path, lvsdb_path):
        path.unlink(missing_ok=True)

    cores = STORAGE[cell]
    settings = {"gds": gds, "schematic": schematic, "cell": cell, "report": report_path, "table": table_path,
                "lvsdb": lvsdb_path, "storage": storage_argument(cores), "limit": LIMIT_UM}
    command = [klayout, "-b", "-r", str(DECK)]
    for key, value in settings.items():
        command += ["-rd", f"{key}={value}"]
    try:
        completed = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    except OSError as error:
        raise QaError(f"klayout did not start: {error}") from error
    log_path.write_text(completed.stdout + completed.stderr)

    # The deck exits 1 on an error or a crash, and 2 when its only fault is a short spacing.
    if completed.returncode not in (0, 2):
        errors = []
        if table_path.is_file():
            try:
                errors = read_table(table_path).errors
            except TableError:
                pass
        if errors:
            raise QaError("; ".join(errors))
        tail = " | ".join((completed.stderr or completed.stdout).strip().splitlines()[-3:])
        raise QaError(f"klayout exited with {completed.returncode} (log {log_path}): {tail}")

    table = read_table(table_path)
    if table.errors:
        raise QaError("; ".join(table.errors))
    if (completed.returncode == 2) != (table.violations > 0):
        raise QaError(f"klayout exited with {completed.returncode}, but the table gives {table.violations} violations")
    expected = expected_count(cores)
    if len(table.measurements) != expected:
        raise QaError(f"{len(table.measurements)} measurements, {expected} expected "
                      f"for {len(cores)} core{'s' if len(cores) > 1 else ''}")
    return table


def check_extracted(cell, netlist):
    """Every storage net of the cell is a net of the extracted netlist that the strike bench simulates."""
    from wardix.characterise.bench import NetlistError
    from wardix.seu.netlist import read_subckt

    try:
        nets = read_subckt(netlist, cell).nets()
    except NetlistError as error:
        raise QaError(str(error)) from error
    missing = [net for levels in STORAGE[cell] for net in levels if net.lower() not in nets]
    if missing:
        raise QaError(f"the extracted netlist {netlist} has no net {', '.join(missing)}, so its labels were lost")


def out_folder(cell, environment):
    """The deck's folder: signoff's own folder for this run, where it gives one, else build/qa. signoff runs the
    bench at each corner at once, and two decks writing one folder remove each other's table."""
    if environment.get("SIGNOFF_DIR"):
        return Path(environment["SIGNOFF_DIR"]) / "qa"
    return Path("build/qa") / cell


def main(argv=None):
    os.environ["PDK"] = "ihp-sg13g2"
    parser = argparse.ArgumentParser(prog="python -m wardix.qa")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--schematic", type=Path)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--netlist", type=Path, help="extracted netlist to hold the storage nets (signoff sets it)")
    args = parser.parse_args(argv)
    gds = args.gds or Path("build/gds") / f"{args.cell}.gds"
    schematic = args.schematic or Path("cells") / f"{args.cell}.spice"
    out = args.out or out_folder(args.cell, os.environ)

    try:
        table = run(args.cell, gds, schematic, out)
        if args.netlist or os.environ.get("SIGNOFF_NETLIST"):
            check_extracted(args.cell, args.netlist or Path(os.environ["SIGNOFF_NETLIST"]))
    except QaError as error:
        print(f"wardix.qa: {args.cell}: {error}", file=sys.stderr)
        return 1

    least = table.least()
    pairs = ", ".join(f"{item.first}-{item.second} at {item.stored} ({item.kinds[0]} to {item.kinds[1]})"
                      for item in table.least_pairs())
    print(f"wardix.qa: {args.cell}: least spacing {least.um:.3f} um, {pairs}", file=sys.stderr)
    for item in table.short():
        print(f"wardix.qa: {args.cell}: {item} um is below {LIMIT_UM} um", file=sys.stderr)
    print(f"spacing_min_um = {least.um:.3f}")
    print(f"measurements = {len(table.measurements)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
