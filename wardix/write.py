"""Write-path bench of the duplexed latch and flip-flop: one-sided writes, read droop and the A-to-B enable or clock
skew."""

import argparse
import csv
import json
import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wardix.characterise import corners as specification, spice
from wardix.characterise.bench import NetlistError
from wardix.characterise.measure import MeasureError, Search, crossings, excursion, transition
from wardix.dice import DICE
from wardix.seu import netlist as reader


@dataclass(frozen=True)
class Kind:
    """Pins and storage of a duplexed cell."""
    sides: dict                       # side -> (data pin, enable or clock pin)
    cores: tuple                      # storage net prefix of each DICE core, the master first
    closing: str                      # the enable or clock edge that ends a write: "falling" or "rising"

    @property
    def inputs(self):
        return tuple(pin for pins in zip(*self.sides.values()) for pin in pins)

    @property
    def storage(self):
        return tuple(prefix + net for prefix in self.cores for net in DICE[1])

    @property
    def watched(self):
        return (*self.inputs, *OUTPUTS, *self.storage)

    def levels(self, stored):
        """Every storage node's level, every core holding the stored value."""
        return {prefix + net: level for prefix in self.cores for net, level in DICE[stored].items()}


OUTPUTS = ("QA", "QB")
READ_NODES = ("va", "vb")
LATCH = Kind({"A": ("DA", "GATEA"), "B": ("DB", "GATEB")}, ("",), "falling")
FLIP_FLOP = Kind({"A": ("DA", "CLKA"), "B": ("DB", "CLKB")}, ("m_", "s_"), "rising")
DRIVERS = ("sg13g2_buf_1", "sg13g2_inv_1")
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16"
CONFIG = Path("signoff/wardix.toml")
SIGNOFF_INPUTS = ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
ENVIRONMENT = [*SIGNOFF_INPUTS, "SIGNOFF_TEMP"]
FAILURES = (OSError, ValueError, NetlistError, MeasureError, spice.SimulationError)

# sources and solver, seconds
RAMP = 50e-12
MAX_STEP = 250e-12

# timeline at the cell's pins, seconds
READ_AFTER = 3e-9
ONE_SIDED_DATA = 0.3e-9
ONE_SIDED_OPEN = 0.5e-9
ONE_SIDED_WIDTH = 2.1e-9
LEAST_WIDTH = 2e-9
WRITE_OPEN = 0.2e-9
WRITE_WIDTH = 1e-9
OPEN_BEFORE_DATA = 0.3e-9
LEAD_MARGIN = 50e-12
SKEW_REACH = 200e-12

# flip-flop timeline, seconds
ONE_SIDED_RISE = 1.3e-9
ONE_SIDED_RETURN = 4.4e-9
WRITE_RISE = 1e-9
WRITE_HIGH = 1e-9

# judging, shares of vdd
UNDECIDED = (0.2, 0.8)
OUTPUT_SHARE = 0.1
SWING = 0.9

# searches: skews in ps; the setup search tries 240 ps and then 80 ps or 400 ps, and five halvings of the
# 160 ps bracket end at 5 ps
SKEW_GRID_PS = (0, 50, 100, 150, 200)
RESOLUTION_PS = 5
SETUP_GUESS = 160e-12
SETUP_WIDTH = 160e-12
SETUP_HALVINGS = 5
SETUP_WIDEN = 3

# A driven pin's edge must land this close to where the bench placed it, seconds. The drivers are timed on the
# one-sided writes, and an enable edge that meets its data's edge at the pass gates moves by a few ps at ss.
PLACEMENT = 10e-12

COLUMNS = ["group", "run", "case", "stored", "written", "skew_ps", "lead_a_ps", "lead_b_ps", "measured_skew_ps",
           "measured_lead_a_ps", "measured_lead_b_ps", "droop_pct", "qa_pct", "qb_pct", "outcome", "detail"]


class RefusedRun(RuntimeError):
    """A run whose waveforms do not show the case that the bench meant to simulate."""


class LibertyError(ValueError):
    """A Liberty file that is missing, or that does not give the setup arcs the bench asks it for."""


# judging

def finite(volts, what):
    volts = np.asarray(volts, float)
    if volts.size == 0 or not np.isfinite(volts).all():
        raise MeasureError(f"{what} holds no samples or a nan")
    return volts


def at(time, volts, moment, what):
    """The wave's value at a moment inside the run."""
    time = finite(time, "time")
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{what}: {moment * 1e9:.3f} ns lies outside the run")
    return float(np.interp(moment, time, finite(volts, what)))


def read_droop_pct(time, waves, vdd, stored, after=-math.inf, core=""):
    """Largest departure of a core's va and vb from the rails of the stored value, per cent of vdd."""
    worst = 0.0
    for net in READ_NODES:
        volts = finite(waves[core + net], core + net)
        worst = max(worst, excursion(finite(time, "time"), volts, vdd, DICE[stored][net], after))
    return 100.0 * worst


def fraction_at(values, net, vdd):
    fraction = values[net] / vdd
    if not math.isfinite(fraction):
        raise MeasureError(f"{net} is not a number at the read time")
    return fraction


def one_sided_problems(values, vdd, levels, outputs):
    """What a one-sided write changed: a storage node on the wrong side of mid-rail or undecided at the read
    time, against levels {net: level}, or an output that left its rail by more than the output share at any
    time."""
    problems = []
    for net, level in levels.items():
        fraction = fraction_at(values, net, vdd)
        if UNDECIDED[0] < fraction < UNDECIDED[1] or (fraction > 0.5) != bool(level):
            problems.append(f"{net} at {values[net]:.3f} V")
    for pin, share in outputs.items():
        if not share <= OUTPUT_SHARE:
            problems.append(f"{pin} left its rail by {100 * share:.1f} %")
    return problems


def write_problems(values, vdd, written, kind=LATCH):
    """What keeps a write from being complete at the read time: a storage node of any core short of 90 % of
    the swing, or an output more than the output share from the new value's rail."""
    problems = []
    storage = kind.levels(written)
    for net, level in dict(storage, qa=written, qb=written).items():
        fraction = fraction_at(values, net, vdd)
        share = SWING if net in storage else 1 - OUTPUT_SHARE
        if not (fraction >= share if level else fraction <= 1 - share):
            problems.append(f"{net} at {values[net]:.3f} V")
    return problems


# searches

class Bisection:
    """Narrows a passing and a failing value to the resolution, trying multiples of the resolution."""

    def __init__(self, good, bad, resolution=RESOLUTION_PS):
        self.good, self.bad, self.resolution = good, bad, resolution

    @property
    def done(self):
        return abs(self.good - self.bad) <= self.resolution * 1.0001

    def next(self):
        low, high = sorted((self.good, self.bad))
        middle = self.resolution * round((low + high) / 2 / self.resolution)
        return middle if low < middle < high else (low + high) / 2

    def record(self, value, passed):
        if passed:
            self.good = value
        else:
            self.bad = value


def tolerated_skew(judge, grid=SKEW_GRID_PS, resolution=RESOLUTION_PS):
    """Largest skew, ps, at which judge passes in both orders and so does every smaller grid skew, or None when
    the least grid skew fails. The grid is tried in order up to its first failure, then bisected. judge takes
    signed skews and returns {skew: passed}."""

    def passes(magnitude):
        skews = sorted({magnitude, -magnitude})
        found = judge(skews)
        absent = [skew for skew in skews if skew not in found]
        if absent:
            raise MeasureError(f"no result for a skew of {absent[0]:g} ps")
        return all(bool(found[skew]) for skew in skews)

    good = None
    for magnitude in grid:
        if not passes(magnitude):
            break
        good = magnitude
    else:
        return grid[-1]
    if good is None:
        return None
    search = Bisection(good, magnitude, resolution)
    while not search.done:
        value = search.next()
        search.record(value, passes(value))
    return search.good


# Liberty

def braced(text, start):
    """The text between the brace that opens at or after start and its partner."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise LibertyError("unbalanced braces")


def group(text, kind, name):
    found = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    return None if found is None else braced(text, found.start())


def numbers(text, key, where):
    """Rows of numbers of a complex attribute: key ("1, 2", "3, 4");"""
    found = re.search(rf"\b{key}\s*\(([^)]*)\)", text)
    if not found or not re.fullmatch(r'(\s|\\|,|"[^"]*")*', found.group(1)) or '"' not in found.group(1):
        raise LibertyError(f"{where} has no {key}")
    rows = []
    for row in re.findall(r'"([^"]*)"', found.group(1)):
        try:
            rows.append([float(word) for word in row.replace(",", " ").split()])
        except ValueError as error:
            raise LibertyError(f"{where}: {key} holds '{row}'") from error
    return rows


def axis(index, x):
    """(lower, upper, weight of the upper) of x along a rising index, reaching past its ends linearly."""
    if len(index) == 1:
        return 0, 0, 0.0
    upper = next((position for position in range(1, len(index)) if index[position] >= x), len(index) - 1)
    return upper - 1, upper, (x - index[upper - 1]) / (index[upper] - index[upper - 1])


def table_value(index_1, index_2, values, first, second):
    row_low, row_high, row_weight = axis(index_1, first)
    column_low, column_high, column_weight = axis(index_2, second)

    def along(row):
        return values[row][column_low] * (1 - column_weight) + values[row][column_high] * column_weight

    return along(row_low) * (1 - row_weight) + along(row_high) * row_weight


def constraint(arc, kind, first, second, where):
    found = re.search(rf"\b{kind}\s*\([^)]*\)\s*\{{", arc)
    if found is None:
        raise LibertyError(f"{where} has no {kind}")
    body = braced(arc, found.start())
    index_1 = numbers(body, "index_1", f"{where} {kind}")[0]
    index_2 = numbers(body, "index_2", f"{where} {kind}")[0]
    values = numbers(body, "values", f"{where} {kind}")
    for index in (index_1, index_2):
        if not index or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where} {kind}: an index does not rise")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{where} {kind}: the values do not fit the indexes")
    return table_value(index_1, index_2, values, first, second)


def time_scale(text):
    found = re.search(r'\btime_unit\s*:\s*"?\s*(1|10|100)\s*(ns|ps)\s*"?\s*;', text)
    if not found:
        raise LibertyError("the library has no time_unit")
    return int(found.group(1)) * (1e-9 if found.group(2) == "ns" else 1e-12)


def liberty_setup(path, cell, slews, kind=LATCH):
    """{side: setup time} of each side's data-to-closing-edge arc, the larger of its rise and fall constraints
    at the pins' slews {(pin, rising): seconds}, or None when the file does not hold the cell."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty at {path}")
    text = path.read_text()
    body = group(text, "cell", cell)
    if body is None:
        return None
    scale = time_scale(text)
    arc_type = f"setup_{kind.closing}"
    found = {}
    for side, (data, clock) in kind.sides.items():
        pin = group(body, "pin", data)
        if pin is None:
            raise LibertyError(f"{path.name}: {cell} has no pin {data}")
        where = f"{path.name}: {cell} {data} to {clock}"
        arc = timing_arc(pin, clock, arc_type, where)
        clock_slew = slews[(clock, kind.closing == "rising")] / scale
        found[side] = max(arc_value(arc, table, slews[(data, rising)] / scale, clock_slew, where) * scale
                          for rising, table in ((True, "rise_constraint"), (False, "fall_constraint")))
    return found


def timing_arc(pin, clock, arc_type, where):
    """The one timing group of a pin's body with this related pin and timing type."""
    arcs = []
    for start in (match.start() for match in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin)):
        arc = braced(pin, start)
        if (re.search(rf'\brelated_pin\s*:\s*"?{clock}"?\s*;', arc)
                and re.search(rf"\btiming_type\s*:\s*{arc_type}\s*;", arc)):
            arcs.append(arc)
    if len(arcs) != 1:
        raise LibertyError(f"{where}: {len(arcs)} {arc_type} arcs")
    return arcs[0]


def arc_value(arc, table, first, second, where):
    """A constraint table's value at two slews in the library's time unit, which must be a finite number."""
    value = constraint(arc, table, first, second, where)
    if not math.isfinite(value):
        raise LibertyError(f"{where} {table} is not a number")
    return value


# bench

@dataclass
class Copy:
    label: str
    group: str
    stored: int
    start: dict                       # pin -> level at time 0
    edges: dict                       # pin -> [(time of the 50 % point at the pin, new level)]
    case: dict = field(default_factory=dict)


def skewed_copy(group, written, skew, leads, start, edges):
    label = (f"write {written}, B {skew * 1e12:+.0f} ps, leads A {leads['A'] * 1e12:.0f} ps "
             f"B {leads['B'] * 1e12:.0f} ps")
    return Copy(label, group, 1 - written, start, edges,
                {"written": written, "skew_ps": skew * 1e12, "lead_a_ps": leads["A"] * 1e12,
                 "lead_b_ps": leads["B"] * 1e12})


def pin_edges(time, volts, vdd):
    """(time, rising) of every mid-rail crossing, in order."""
    found = [(moment, True) for moment in crossings(time, volts, vdd / 2, True)]
    found += [(moment, False) for moment in crossings(time, volts, vdd / 2, False)]
    return sorted(found)


class Bench:
    """wdx_duplat_1, whose sides write while their enables are high, and what the flip-flop shares with it:
    decks, runs, edge checks, records and the searches."""

    kind = LATCH
    width = WRITE_WIDTH

    def __init__(self, cell, netlist, corner, vdd, header, folder, library=None, liberty_given=False):
        self.cell, self.corner, self.vdd, self.header = cell, corner, vdd, header
        self.folder, self.library = Path(folder), library
        if library is not None and not Path(library).is_file():
            raise LibertyError(f"no Liberty at {library}")
        if liberty_given and group(Path(library).read_text(), "cell", cell) is None:
            raise LibertyError(f"{Path(library).name} has no cell {cell}")
        self.subckt = reader.read_subckt(netlist, cell)
        nets = self.subckt.nets()
        missing = [net for net in self.kind.storage if net not in nets]
        if missing:
            raise NetlistError(f"{cell}: the netlist has no storage net {', '.join(missing)} (the labels are lost)")
        ports = {port.lower() for port in self.subckt.ports}
        absent = [pin for pin in [*self.kind.inputs, *OUTPUTS, "VDD", "VSS"] if pin.lower() not in ports]
        if absent:
            raise NetlistError(f"{cell}: the netlist has no port {', '.join(absent)}")
        self.drivers = reader.kit_subckts(spice.pdk_root(), DRIVERS)
        self.delay, self.slew = {}, {}
        self.runs = 0
        self.misplaced = 0.0
        self.rows = []
        self.setups, self.setup_library = {}, None
        self.sessions = {}

    # deck

    @staticmethod
    def node(copy_index, net):
        return reader.node_name(net, f"c{copy_index}")

    def source_points(self, copy, pin):
        level = copy.start[pin]
        points = [(0.0, level * self.vdd)]
        for moment, new in copy.edges.get(pin, []):
            middle = moment - self.delay.get((pin, new > level), 0.0)
            if middle - RAMP / 2 <= points[-1][0]:
                raise ValueError(f"{copy.label}: the edges of {pin} come too close together or before the start")
            points += [(middle - RAMP / 2, level * self.vdd), (middle + RAMP / 2, new * self.vdd)]
            level = new
        return points

    def copy_lines(self, index, copy):
        lines = [f"* copy {index}: {copy.label}"]
        connections = {"VDD": "vdd", "VSS": "0"}
        for pin in [*self.kind.inputs, *OUTPUTS]:
            connections[pin] = self.node(index, pin)
        for pin in self.kind.inputs:
            source = f"src_{pin.lower()}_c{index}"
            points = " ".join(f"{moment:.6e} {level:.6g}" for moment, level in self.source_points(copy, pin))
            lines.append(f"v{source} {source} 0 pwl({points})")
            lines.append(f"xdrv_{pin.lower()}_c{index} {connections[pin]} {source} vdd 0 sg13g2_buf_1")
        for pin in OUTPUTS:
            lines.append(f"xload_{pin.lower()}_c{index} load_{pin.lower()}_c{index} {connections[pin]} vdd 0 "
                         f"sg13g2_inv_1")
        lines += reader.flatten(self.subckt, f"c{index}", connections)
        lines += [f".ic v({self.node(index, net)})={level * self.vdd:g}"
                  for net, level in self.kind.levels(copy.stored).items()]
        return lines

    def deck(self, copies, title):
        lines = [f"* {self.cell} write bench at {self.corner}: {title}", *self.header, OPTIONS, self.drivers,
                 f"vsupply vdd 0 {self.vdd:g}"]
        for index, copy in enumerate(copies):
            lines += self.copy_lines(index, copy)
        lines.append(".end")
        names = [line.split()[0].lower() for line in lines if line[:1] and line[0].lower() in "cmrvx"]
        if len(names) != len(set(names)):
            raise NetlistError(f"{self.cell}: two elements of the {title} deck share a name")
        return "\n".join(lines) + "\n"

    def vectors(self, copies):
        return [f"v({self.node(index, net)})" for index in range(len(copies)) for net in self.kind.watched]

    # runs

    def simulate(self, name, copies, stop):
        """One transient of the copies in the group's ngspice process. A group keeps its process while its copies
        keep their count and start states, and then only the sources change."""
        shape = [copy.stored for copy in copies]
        entry = self.sessions.get(name)
        setup = []
        if entry is None or entry[1] != shape or entry[2] != stop:
            if entry is not None:
                entry[0].close()
            session = spice.Session(self.folder / name, self.deck(copies, name), name)
            self.sessions[name] = (session, shape, stop)
        else:
            session = entry[0]
            for index, copy in enumerate(copies):
                for pin in self.kind.inputs:
                    setup.append(session.alter_pwl(f"vsrc_{pin.lower()}_c{index}", self.source_points(copy, pin)))
        self.runs += 1
        data = session.transient(stop, MAX_STEP, self.vectors(copies), setup)
        found = {}
        for index in range(len(copies)):
            found[index] = {net.lower(): data[f"v({self.node(index, net)})"] for net in self.kind.watched}
            found[index]["time"] = data["time"]
        return found

    def close(self):
        for session, _, _ in self.sessions.values():
            session.close()
        self.sessions = {}

    def edges_at_pins(self, waves, copy):
        """{pin: [(measured time, rising)]}, refused unless every pin shows exactly the edges that it was given."""
        found = {}
        for pin in self.kind.inputs:
            edges = pin_edges(waves["time"], waves[pin.lower()], self.vdd)
            level, expected = copy.start[pin], []
            for _, new in copy.edges.get(pin, []):
                expected.append(new > level)
                level = new
            if [rising for _, rising in edges] != expected:
                raise RefusedRun(f"{self.cell} at {self.corner}: {pin} of '{copy.label}' crosses mid-rail "
                                 f"{len(edges)} times, and the bench drove {len(expected)} edges")
            found[pin] = edges
        return found

    def check_placement(self, waves, copy):
        measured = self.edges_at_pins(waves, copy)
        for pin, edges in copy.edges.items():
            for (wanted, _), (moment, _) in zip(edges, measured[pin]):
                self.misplaced = max(self.misplaced, abs(moment - wanted))
                if abs(moment - wanted) > PLACEMENT:
                    raise RefusedRun(f"{self.cell} at {self.corner}: {pin} of '{copy.label}' reaches mid-rail "
                                     f"{(moment - wanted) * 1e12:+.1f} ps from its place")
        return measured

    def values_at(self, waves, moment, copy):
        return {net: at(waves["time"], waves[net], moment, f"{net} of '{copy.label}'")
                for net in [*self.kind.storage, "qa", "qb"]}

    def row(self, copy, outcome, detail="", **figures):
        entry = {"group": copy.group, "run": self.runs, "case": copy.label, "stored": copy.stored,
                 "written": copy.case.get("written", ""), "outcome": outcome, "detail": detail}
        for key, value in copy.case.items():
            if key in COLUMNS and key != "written":
                entry[key] = f"{value:.1f}" if isinstance(value, float) else value
        for key, value in figures.items():
            entry[key] = f"{value:.2f}"
        self.rows.append(entry)

    # one-sided writes

    def one_sided_copies(self):
        """Each stored value, each side alone: its data turns opposite to the state 0.2 ns before its enable rises
        for 2.1 ns. The other side's enable stays low, and its data either holds the stored value or turns
        opposite together with the writing side's data."""
        copies = []
        sides = self.kind.sides
        for stored in (1, 0):
            for side, (data, enable) in sides.items():
                other_data, other_enable = sides["B" if side == "A" else "A"]
                for other in ("held", "opposite"):
                    edges = {data: [(ONE_SIDED_DATA, 1 - stored)],
                             enable: [(ONE_SIDED_OPEN, 1), (ONE_SIDED_OPEN + ONE_SIDED_WIDTH, 0)]}
                    if other == "opposite":
                        edges[other_data] = [(ONE_SIDED_DATA, 1 - stored)]
                    copies.append(Copy(f"stored {stored}, {side} alone writes {1 - stored}, {other_data} {other}",
                                       "one-sided", stored, {data: stored, other_data: stored, enable: 0,
                                                             other_enable: 0}, edges, {"enable": enable}))
        return copies

    def one_sided(self):
        """The one-sided writes, and the drivers' delays and slews from their edges: (flips, droop per cent,
        cases)."""
        copies = self.one_sided_copies()
        results = self.simulate("one-sided", copies, self.one_sided_stop())
        self.close()
        delays, slews, flips, droop = {}, {}, 0, 0.0
        for index, copy in enumerate(copies):
            waves = results[index]
            measured = self.edges_at_pins(waves, copy)
            for pin, edges in copy.edges.items():
                for (wanted, _), (moment, rising) in zip(edges, measured[pin]):
                    delays.setdefault((pin, rising), []).append(moment - wanted)
                    _, slew = transition(waves["time"], waves[pin.lower()], self.vdd, rising, wanted - RAMP, pin)
                    slews.setdefault((pin, rising), []).append(slew)
            outputs = {pin: excursion(waves["time"], finite(waves[pin.lower()], pin), self.vdd, copy.stored)
                       for pin in OUTPUTS}
            problems, case_droop = self.one_sided_verdict(waves, measured, copy, outputs)
            flips += bool(problems)
            droop = max(droop, case_droop)
            self.row(copy, "changed" if problems else "kept", "; ".join(problems), droop_pct=case_droop,
                     qa_pct=100 * outputs["QA"], qb_pct=100 * outputs["QB"])
        self.delay = {key: float(np.mean(values)) for key, values in delays.items()}
        self.slew = {key: float(np.mean(values)) for key, values in slews.items()}
        missing = [f"{pin} {'rising' if rising else 'falling'}" for pin in self.kind.inputs
                   for rising in (True, False) if (pin, rising) not in self.delay]
        if missing:
            raise RefusedRun(f"the one-sided writes drove no {', '.join(missing)} edge to time the drivers by")
        return flips, droop, len(copies)

    def pulse_width(self, measured, copy, clock):
        (opened, _), (closed, _) = measured[clock]
        if closed - opened < LEAST_WIDTH:
            raise RefusedRun(f"{self.cell} at {self.corner}: {clock} of '{copy.label}' is high only "
                             f"{(closed - opened) * 1e12:.0f} ps")
        return opened, closed

    def one_sided_stop(self):
        return ONE_SIDED_OPEN + ONE_SIDED_WIDTH + 0.2e-9 + READ_AFTER

    def one_sided_verdict(self, waves, measured, copy, outputs):
        """(problems, droop per cent) of one copy: the state read 3 ns after the enable closes, the droop of va
        and vb from the data's edge on."""
        _, closed = self.pulse_width(measured, copy, copy.case["enable"])
        droop = read_droop_pct(waves["time"], waves, self.vdd, copy.stored, ONE_SIDED_DATA)
        problems = one_sided_problems(self.values_at(waves, closed + READ_AFTER, copy), self.vdd,
                                      self.kind.levels(copy.stored), outputs)
        return problems, droop

    # paired writes

    def write_copy(self, group, written, skew, leads):
        """Both sides write; B's enable edges and its data come skew later than A's, each side's data leads its
        own closing edge by its lead. The earlier side starts first in either order, so that a skew and its
        negative put their edges at the same times and share the solver's steps."""
        stored = 1 - written
        start = {"DA": stored, "DB": stored, "GATEA": 0, "GATEB": 0}
        edges = {}
        for side, shift in (("A", max(0.0, -skew)), ("B", max(0.0, skew))):
            data, enable = self.kind.sides[side]
            opened, closed = WRITE_OPEN + shift, WRITE_OPEN + self.width + shift
            if leads[side] > self.width - 4 * RAMP:
                raise MeasureError(f"a data lead of {leads[side] * 1e12:.0f} ps does not fit inside the "
                                   f"{self.width * 1e12:.0f} ps enable pulse")
            edges[enable] = [(opened, 1), (closed, 0)]
            edges[data] = [(closed - leads[side], written)]
        return skewed_copy(group, written, skew, leads, start, edges)

    def write_stop(self):
        return WRITE_OPEN + SKEW_REACH + self.width + READ_AFTER + 0.1e-9

    def closing_edge(self, edges):
        rising = self.kind.closing == "rising"
        return next(moment for moment, sense in edges if sense == rising)

    def writes(self, copies):
        """{copy index: completed} of paired writes, judged 3 ns after the later last edge of the enables or
        clocks. Each count of copies has its own ngspice process."""
        results = self.simulate(f"paired{len(copies)}", copies, self.write_stop())
        found = {}
        for index, copy in enumerate(copies):
            waves = results[index]
            measured = self.check_placement(waves, copy)
            closed = {side: self.closing_edge(measured[clock]) for side, (_, clock) in self.kind.sides.items()}
            leads = {side: closed[side] - measured[data][-1][0] for side, (data, _) in self.kind.sides.items()}
            read = max(measured[clock][-1][0] for _, clock in self.kind.sides.values()) + READ_AFTER
            problems = write_problems(self.values_at(waves, read, copy), self.vdd, copy.case["written"], self.kind)
            found[index] = not problems
            self.row(copy, "complete" if not problems else "incomplete", "; ".join(problems),
                     measured_skew_ps=1e12 * (closed["B"] - closed["A"]), measured_lead_a_ps=1e12 * leads["A"],
                     measured_lead_b_ps=1e12 * leads["B"])
        return found

    def measured_setup(self):
        """Least lead at which the paired write of either value completes without skew, seconds."""
        search = Search(SETUP_GUESS, SETUP_WIDTH, RESOLUTION_PS * 1e-12, SETUP_HALVINGS, SETUP_WIDEN)
        while (lead := search.next()) is not None:
            done = self.writes([self.write_copy("setup", written, 0.0, dict.fromkeys(self.kind.sides, lead))
                                for written in (1, 0)])
            search.record(lead, all(done.values()))
        return search.result()

    def setup_times(self):
        """({side: setup time}, the Liberty file it was read from or None when the bench measured it)."""
        if self.library is not None:
            found = liberty_setup(self.library, self.cell, self.slew, self.kind)
            if found is not None:
                return found, Path(self.library)
        return dict.fromkeys(self.kind.sides, self.measured_setup()), None

    def skew(self, setups):
        leads = {side: setups[side] + LEAD_MARGIN for side in self.kind.sides}
        self.make_room(leads)

        def judge(skews):
            done = self.writes([self.write_copy("skew", written, skew * 1e-12, leads)
                                for skew in skews for written in (1, 0)])
            return {skew: done[2 * index] and done[2 * index + 1] for index, skew in enumerate(skews)}

        return tolerated_skew(judge)

    def make_room(self, leads):
        self.width = max(WRITE_WIDTH, max(leads.values()) + OPEN_BEFORE_DATA)

    def run(self):
        """Figures of the bench, by name."""
        try:
            flips, droop, cases = self.one_sided()
            setups, library = self.setup_times()
            skew = self.skew(setups)
        finally:
            self.close()
        self.setups, self.setup_library = setups, library
        return {"single_path_flips": flips, "single_path_cases": cases, "read_droop_pct": droop,
                "tolerated_skew_ps": skew, "setup_ps": 1e12 * max(setups.values()),
                "setup_from_liberty": int(library is not None), "placement_error_ps": 1e12 * float(self.misplaced),
                "runs": self.runs}


class FlipFlopBench(Bench):
    """wdx_dupdff_1: the master is written while both clocks are low and the slave while both are high. A side
    whose clock is low offers its data to the master, and a side whose clock is high offers the master's value
    to the slave."""

    kind = FLIP_FLOP
    rise = WRITE_RISE

    def one_sided_copies(self):
        """Each stored value, each side, three cases. The data turn opposite to the state at 0.3 ns and go back
        1 ns after the clocks fall, and the clocks that pulse are high from 1.3 ns for 2.1 ns. With one data pin
        changed and both clocks pulsing, the master sees the new value on one side. With both data changed and
        one clock pulsing while the other stays low, the master takes the new value and the pulse offers it to
        the slave through one side. With the other clock high instead, the master sees the new value on the
        pulsing side alone, before and after the pulse."""
        copies = []
        sides = self.kind.sides
        pulse = [(ONE_SIDED_RISE, 1), (ONE_SIDED_RISE + ONE_SIDED_WIDTH, 0)]
        for stored in (1, 0):
            new = 1 - stored
            offer = [(ONE_SIDED_DATA, new), (ONE_SIDED_RETURN, stored)]
            for side, (data, clock) in sides.items():
                other_data, other_clock = sides["B" if side == "A" else "A"]
                start = {data: stored, other_data: stored, clock: 0, other_clock: 0}
                copies.append(Copy(f"stored {stored}, {data} alone offers {new}, both clocks pulse", "one-sided",
                                   stored, start, {data: offer, clock: pulse, other_clock: pulse},
                                   {"clock": clock, "core": "m_"}))
                copies.append(Copy(f"stored {stored}, both data offer {new}, {clock} pulses, {other_clock} low",
                                   "one-sided", stored, start, {data: offer, other_data: offer, clock: pulse},
                                   {"clock": clock, "core": "s_", "master": new}))
                copies.append(Copy(f"stored {stored}, both data offer {new}, {clock} pulses, {other_clock} high",
                                   "one-sided", stored, dict(start, **{other_clock: 1}),
                                   {data: offer, other_data: offer, clock: pulse}, {"clock": clock, "core": "m_"}))
        return copies

    def one_sided_stop(self):
        return ONE_SIDED_RETURN + 0.2e-9 + READ_AFTER

    def one_sided_verdict(self, waves, measured, copy, outputs):
        """(problems, droop per cent) of one copy: both cores read 3 ns after the data go back, the droop of the
        offered core's va and vb from the data's edge on. A copy that should offer the slave a new value is
        refused unless the master holds that value as the clock rises."""
        pulsing = [clock for _, clock in self.kind.sides.values() if clock in copy.edges]
        for clock in pulsing:
            self.pulse_width(measured, copy, clock)
        rise, _ = measured[copy.case["clock"]][0]
        if "master" in copy.case:
            master = {f"m_{net}": level for net, level in DICE[copy.case["master"]].items()}
            wrong = one_sided_problems(self.values_at(waves, rise, copy), self.vdd, master, {})
            if wrong:
                raise RefusedRun(f"{self.cell} at {self.corner}: the master of '{copy.label}' does not hold the "
                                 f"new value as {copy.case['clock']} rises ({'; '.join(wrong)})")
        droop = read_droop_pct(waves["time"], waves, self.vdd, copy.stored, ONE_SIDED_DATA, copy.case["core"])
        read = max(edges[-1][0] for edges in measured.values() if edges) + READ_AFTER
        problems = one_sided_problems(self.values_at(waves, read, copy), self.vdd, self.kind.levels(copy.stored),
                                      outputs)
        return problems, droop

    def write_copy(self, group, written, skew, leads):
        """Both sides write; CLKB comes skew later than CLKA, and each side's data lead its own rising edge by
        their lead. The clocks stay high for 1 ns. The earlier side starts first in either order, as in the
        latch."""
        stored = 1 - written
        start = {"DA": stored, "DB": stored, "CLKA": 0, "CLKB": 0}
        edges = {}
        for side, shift in (("A", max(0.0, -skew)), ("B", max(0.0, skew))):
            data, clock = self.kind.sides[side]
            rise = self.rise + shift
            if leads[side] > self.rise - WRITE_OPEN:
                raise MeasureError(f"a data lead of {leads[side] * 1e12:.0f} ps does not fit before the clocks "
                                   f"rise at {self.rise * 1e12:.0f} ps")
            edges[clock] = [(rise, 1), (rise + WRITE_HIGH, 0)]
            edges[data] = [(rise - leads[side], written)]
        return skewed_copy(group, written, skew, leads, start, edges)

    def write_stop(self):
        return self.rise + SKEW_REACH + WRITE_HIGH + READ_AFTER + 0.1e-9

    def make_room(self, leads):
        self.rise = max(WRITE_RISE, max(leads.values()) + WRITE_OPEN)


BENCHES = {"wdx_duplat_1": Bench, "wdx_dupdff_1": FlipFlopBench}


def bench_of(cell, *arguments, **options):
    if cell not in BENCHES:
        raise ValueError(f"no write bench for {cell}")
    return BENCHES[cell](cell, *arguments, **options)


# records

def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_records(folder, cell, corner, rows, runs, seconds):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / f"{corner}.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    (folder / f"{corner}.json").write_text(json.dumps({"cell": cell, "corner": corner, "runs": runs,
                                                       "cpu_s": round(seconds, 2)}) + "\n")


def library_of(corner_name, config=CONFIG):
    """The committed Liberty of a corner of the specification."""
    for corner in specification.read(config):
        if corner.name == corner_name:
            return corner, Path("lib") / f"{corner.library}.lib"
    raise ValueError(f"{config} has no corner {corner_name}")


def number(name, text, positive=True):
    try:
        value = float(text)
    except ValueError as error:
        raise ValueError(f"{name} is not a number ('{text}')") from error
    if not math.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} is {text}")
    return value


def signoff_inputs(names=SIGNOFF_INPUTS):
    """(header, netlist, corner name, vdd, run folder) that signoff hands a command bench. Every name must be
    set, and the header must exist."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"the bench runs under signoff, and {', '.join(missing)} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise ValueError(f"no header at {header}")
    vdd = number("SIGNOFF_VDD", os.environ["SIGNOFF_VDD"])
    return (header.resolve(), Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"], vdd,
            Path(os.environ["SIGNOFF_DIR"]).resolve())


def from_signoff(cell, liberty=None):
    """(bench, corner name) from the signoff environment."""
    header, netlist, name, vdd, folder = signoff_inputs(ENVIRONMENT)
    if not netlist.is_file():
        raise NetlistError(f"{cell}: no netlist at {netlist}")
    number("SIGNOFF_TEMP", os.environ["SIGNOFF_TEMP"], positive=False)
    _, library = library_of(name)
    return bench_of(cell, netlist, name, vdd, [f".include {header}"], folder / "write", liberty or library,
                    liberty is not None), name


def standalone(cell, netlist, corner_name, out, liberty=None):
    """(bench, corner name) on a netlist at a corner of the specification, without signoff."""
    corner, library = library_of(corner_name)
    folder = (out / cell / corner_name).resolve()
    return bench_of(cell, netlist, corner_name, corner.vdd, spice.model_lines(corner), folder, liberty or library,
                    liberty is not None), corner_name


def main(argv=None):
    os.environ["PDK"] = "ihp-sg13g2"
    parser = argparse.ArgumentParser(prog="python -m wardix.write")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, help="run without signoff on this netlist")
    parser.add_argument("--corner", help="with --netlist: a corner of signoff/wardix.toml")
    parser.add_argument("--liberty", type=Path,
                        help="read the setup times from this Liberty in place of the corner's; it must hold the cell")
    parser.add_argument("--out", type=Path, default=Path("build/write"))
    args = parser.parse_args(argv)
    try:
        if args.netlist is not None:
            if not args.corner:
                raise ValueError("--netlist needs --corner")
            bench, corner = standalone(args.cell, args.netlist, args.corner, args.out, args.liberty)
        else:
            bench, corner = from_signoff(args.cell, args.liberty)
        started = cpu()
        figures = bench.run()
        spent = cpu() - started
        write_records(args.out / args.cell, args.cell, corner, bench.rows, bench.runs, spent)
    except (*FAILURES, RefusedRun) as error:
        print(f"wardix.write: {error}", file=sys.stderr)
        return 1
    if figures["tolerated_skew_ps"] is None:
        print("wardix.write: the paired write fails even without skew", file=sys.stderr)
        figures["tolerated_skew_ps"] = 0
    source = f"read from {bench.setup_library}" if bench.setup_library else "measured in the bench"
    detail = ", ".join(f"{side} {value * 1e12:.1f} ps" for side, value in bench.setups.items())
    print(f"wardix.write: setup time {source}: {detail}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spent:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
