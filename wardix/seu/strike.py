"""Strikes on every net of one cell at one corner, in hold and before each closing edge."""

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from wardix.characterise import spice
from wardix.characterise.bench import NetlistError
from wardix.characterise.measure import crossings
from wardix.seu import netlist as reader, pulse
from wardix.seu.search import RATIO, LogSearch

# timeline, seconds
HOLD_STRIKE = 0.5e-9
EDGE_AT = 1.5e-9
CLOCK_RAMP = 50e-12
READ_AFTER = 3e-9
EDGE_OFFSETS = (100e-12, 300e-12)
MAX_STEP = 100e-12
# late data: the source's mid-point, and how long the runs with the clock held open last after it
DATA_AT = 0.5e-9
OPEN_RUN = 2.5e-9

# a struck net must move this far at the ceiling, volts
LEAST_MOVE = 0.1
# a storage node this far from both rails, as a share of vdd, is undecided
UNDECIDED = (0.2, 0.8)

OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16"
DRIVERS = ("sg13g2_buf_1", "sg13g2_inv_1")


class RefusedRun(RuntimeError):
    """A run whose result cannot be trusted, so the bench stops."""


def read_state(volts, vdd, level):
    """(wrong, undecided) of a storage node that should be at level. An undecided node counts as wrong."""
    share = volts / vdd
    undecided = UNDECIDED[0] < share < UNDECIDED[1]
    return undecided or (share > 0.5) != bool(level), undecided


def check_moved(excursion, what):
    if not excursion >= LEAST_MOVE:
        raise RefusedRun(f"{what} moved the struck net only {excursion * 1e3:.1f} mV, so the charge went elsewhere")


def grid_lines(times, rise, fall):
    """Breakpoints on an unconnected source, so that every strike's rise and fall take short steps. Without them
    the solver strides over the tail, and a 5 ps, 50 ps pulse into a capacitor delivers 9 % too much charge."""
    points = set()
    for start in times:
        points.update(np.arange(start, start + 5 * rise, rise / 4))
        points.update(np.arange(start + 5 * rise, start + 2 * fall, fall / 10))
        points.update(np.arange(start + 2 * fall, start + 6 * fall, fall / 5))
    if not points:
        return []
    ordered = sorted({round(time, 14) for time in points})
    pairs = " ".join(f"{time:.6e} {1e-3 * (index % 2):g}" for index, time in enumerate(ordered))
    return [f"vgrid grid 0 pwl(0 0 {pairs})", "rgrid grid 0 1e6"]


class Exponential:
    """The double exponential of the specification."""

    def __init__(self, rise, fall):
        self.rise, self.fall = rise, fall

    def line(self, name, node, charge, start, sign):
        return pulse.exp_line(name, node, charge, self.rise, self.fall, start, sign)

    def alter(self, name, charge, start, sign):
        values = pulse.exp_values(charge, self.rise, self.fall, start, sign)
        return f"alter @{name}[exp] = [ {' '.join(f'{value:.6e}' for value in values)} ]"

    def grid(self, times):
        return grid_lines(times, self.rise, self.fall)


class Rectangle:
    """A flat pulse of the same charge, the second method for the critical charge."""

    def __init__(self, width):
        self.width = width

    def line(self, name, node, charge, start, sign):
        return pulse.rectangle_line(name, node, charge, self.width, start, sign)

    def alter(self, name, charge, start, sign):
        points = pulse.rectangle_points(charge, self.width, start, sign)
        return f"alter @{name}[pwl] = [ {' '.join(f'{time:.6e} {value:.6e}' for time, value in points)} ]"

    def grid(self, times):
        return grid_lines(times, self.width / 5, self.width * 5)


@dataclass(frozen=True)
class Condition:
    kind: str              # hold, edge or late
    clock: int             # hold: the static clock level; edge and late: the level before the edge
    data: int              # late: the value written
    stored: int
    before: float = 0.0    # edge: strike time ahead of the edge
    after: float = 0.0     # late: strike time after the data's arrival at the pins
    setup: float = None    # late: closing edge this long after the data's arrival; None holds the clock open

    def label(self, cell):
        clock, data = "=".join(cell.clock_pins), "=".join(cell.data_pins)
        if self.kind == "hold":
            return f"hold {clock}={self.clock} stored={self.stored} {data}={self.data}"
        if self.kind == "late":
            words = f"{self.after * 1e12:.0f} ps after {data} arrive at {self.data}"
            if self.setup is None:
                return f"{words}, {clock} held open"
            return f"{words}, {clock} closing {self.setup * 1e12:.0f} ps after the arrival"
        sense = "falls" if self.clock else "rises"
        return f"{self.before * 1e12:.0f} ps before {clock} {sense}, {data}={self.data}"

    @property
    def base(self):
        """The same condition without its strike time, which the control run shares."""
        return replace(self, before=0.0, after=0.0)


def conditions(cell):
    found = [Condition("hold", clock, data, stored)
             for clock in cell.hold_clock for stored in (1, 0) for data in (1, 0)]
    found += [Condition("edge", clock, data, 1 - data, before)
              for clock in cell.closing_edges for data in (1, 0) for before in EDGE_OFFSETS]
    return found


def start_levels(cell, condition):
    if condition.kind == "late":
        return cell.levels({stage.name: condition.stored for stage in cell.stages})
    return cell.levels(cell.values(condition.clock, condition.stored, condition.data))


def final_levels(cell, condition):
    if condition.kind == "late":
        return cell.levels({stage.name: condition.data for stage in cell.stages})
    values = cell.values(condition.clock, condition.stored, condition.data)
    if condition.kind == "edge":
        values = cell.after_edge(values, condition.data, 1 - condition.clock)
    return cell.levels(values)


@dataclass
class Strike:
    net: str
    condition: Condition
    time: float
    sign: int
    level: float                       # the net's voltage at the strike time, unstruck
    search: LogSearch
    excursion: float = None            # largest move of the net at the ceiling, volts
    undecided: bool = False
    partner: tuple = ()                # (net, sign, level) struck with the same charge at the same time
    completion: float = None           # late: time the write takes with the clock open, from the data's arrival
    lost: bool = None                  # late: the write lost with the closing edge at the hardened setup time

    def targets(self):
        """(net, sign, level) of every net this strike hits."""
        return [(self.net, self.sign, self.level), *self.partner]


@dataclass
class Copy:
    index: int
    condition: Condition
    strike: Strike = None

    @property
    def suffix(self):
        return f"c{self.index}"


@dataclass
class Result:
    cell: str
    corner: str
    nets: list
    strikes: list
    runs: int = 0
    late: object = None                # late.Late of a duplexed cell


class Bench:
    def __init__(self, cell, netlist, corner, vdd, header, shape, ceiling_fc, folder, nets=None, only=None,
                 ratio=RATIO):
        self.ratio = ratio
        self.cell, self.corner, self.vdd = cell, corner, vdd
        self.header, self.shape, self.ceiling = header, shape, ceiling_fc
        self.folder = Path(folder)
        self.only = only
        self.subckt = reader.read_subckt(netlist, cell.name)
        nets = self.subckt.nets() if nets is None else nets
        missing = [net for net in cell.storage_nets() if net.lower() not in self.subckt.nets()]
        if missing:
            raise NetlistError(f"{cell.name}: the netlist has no storage net {', '.join(missing)} "
                               f"(the labels are lost)")
        ports = {port.lower() for port in self.subckt.ports}
        absent = [pin for pin in [*cell.inputs, *cell.outputs, "VDD", "VSS"] if pin.lower() not in ports]
        if absent:
            raise NetlistError(f"{cell.name}: the netlist has no port {', '.join(absent)}")
        self.nets = [net for net in self.subckt.signal_nets() if net in nets]
        if len(self.nets) != len([net for net in nets if net not in reader.SUPPLIES]):
            raise NetlistError(f"{cell.name}: the netlist lacks a net of {', '.join(nets)}")
        self.drivers = reader.kit_subckts(spice.pdk_root(), DRIVERS)
        self.runs = 0
        self.edge_time = {}
        self.arrival = {}        # late: written value -> the data's arrival at the pins
        self.clock_delay = {}    # late: written value -> closing edge at the pins less its source's mid-point

    def conditions(self):
        found = conditions(self.cell)
        return found if self.only is None else [condition for condition in found if condition in self.only]

    # deck

    def pin_points(self, condition, pin):
        if pin in self.cell.clock_pins:
            level = condition.clock * self.vdd
            if condition.kind == "hold" or (condition.kind == "late" and condition.setup is None):
                return [(0.0, level)]
            closed = (1 - condition.clock) * self.vdd
            edge = self.close_source(condition) if condition.kind == "late" else EDGE_AT
            return [(0.0, level), (edge - CLOCK_RAMP / 2, level), (edge + CLOCK_RAMP / 2, closed)]
        if pin in self.cell.data_pins:
            if condition.kind == "late":
                old, new = condition.stored * self.vdd, condition.data * self.vdd
                return [(0.0, old), (DATA_AT - CLOCK_RAMP / 2, old), (DATA_AT + CLOCK_RAMP / 2, new)]
            return [(0.0, condition.data * self.vdd)]
        return [(0.0, self.cell.static[pin] * self.vdd)]

    def close_source(self, condition):
        """Mid-point of the clock source's fall that puts the edge at the pins the setup time after the data."""
        if condition.data not in self.arrival or condition.data not in self.clock_delay:
            raise RefusedRun(f"{self.cell.name} at {self.corner}: no control run has timed the data and the clock "
                             f"for '{condition.label(self.cell)}'")
        return self.arrival[condition.data] + condition.setup - self.clock_delay[condition.data]

    @staticmethod
    def source(copy, number):
        return f"is{number}_{copy.suffix}"

    @staticmethod
    def pin_source(copy, pin):
        return f"src_{pin.lower()}_{copy.suffix}"

    def node(self, copy, net):
        return reader.node_name(net, copy.suffix)

    def copy_lines(self, copy):
        lines = [f"* copy {copy.index}: {copy.condition.label(self.cell)}"
                 + (f", strike on {' and '.join(net for net, _, _ in copy.strike.targets())}"
                    if copy.strike else "")]
        connections = {"VDD": "vdd", "VSS": "0"}
        for pin in [*self.cell.inputs, *self.cell.outputs]:
            connections[pin] = self.node(copy, pin)
        for pin in self.cell.inputs:
            source = self.pin_source(copy, pin)
            points = " ".join(f"{time:.6e} {level:.6g}" for time, level in self.pin_points(copy.condition, pin))
            lines.append(f"v{source} {source} 0 pwl({points})")
            lines.append(f"xdrv_{pin.lower()}_{copy.suffix} {connections[pin]} {source} vdd 0 sg13g2_buf_1")
        for pin in self.cell.outputs:
            lines.append(f"xload_{pin.lower()}_{copy.suffix} load_{pin.lower()}_{copy.suffix} {connections[pin]} "
                         f"vdd 0 sg13g2_inv_1")
        lines += reader.flatten(self.subckt, copy.suffix, connections)
        for net, level in start_levels(self.cell, copy.condition).items():
            lines.append(f".ic v({self.node(copy, net)})={level * self.vdd:g}")
        if copy.strike:
            for number, (net, sign, _) in enumerate(copy.strike.targets()):
                lines.append(self.shape.line(self.source(copy, number), self.node(copy, net), self.ceiling * 1e-15,
                                             copy.strike.time, sign))
        return lines

    def deck(self, copies, title):
        lines = [f"* {self.cell.name} strikes at {self.corner}: {title}", *self.header, OPTIONS, self.drivers,
                 f"vsupply vdd 0 {self.vdd:g}"]
        for copy in copies:
            lines += self.copy_lines(copy)
        times = sorted({copy.strike.time for copy in copies if copy.strike})
        lines += self.shape.grid(times)
        lines.append(".end")
        text = "\n".join(lines) + "\n"
        self.check_names(text)
        return text

    @staticmethod
    def check_names(text):
        seen, inside = set(), False
        for line in text.splitlines():
            word = line.split()[0].lower() if line.strip() else ""
            if word.startswith((".subckt", ".ends")):
                inside = word == ".subckt"
            if inside or not word or word[0] not in "xvicr":
                continue
            name = word
            if name in seen:
                raise NetlistError(f"two elements of the deck are named {name}")
            seen.add(name)

    def stop(self, copies):
        return max(self.read_time(copy.condition) for copy in copies) + 20e-12

    def read_time(self, condition):
        if condition.kind == "hold":
            return HOLD_STRIKE + READ_AFTER
        if condition.kind == "late":
            if condition.setup is None:
                return DATA_AT + OPEN_RUN
            return self.arrival[condition.data] + max(condition.setup, condition.after) + READ_AFTER
        # until the control run has found the edge, allow for the driver's delay
        return self.edge_time.get(condition.base, EDGE_AT + 0.2e-9) + READ_AFTER

    # runs

    def simulate(self, session, copies, vectors, setup=()):
        self.runs += 1
        return session.transient(self.stop(copies), MAX_STEP, vectors, setup)

    def judge(self, data, copy):
        """(upset, undecided) of one copy from its storage nodes at the read time."""
        at = self.read_time(copy.condition)
        upset = undecided = False
        for net, level in final_levels(self.cell, copy.condition).items():
            volts = float(np.interp(at, data["time"], data[f"v({self.node(copy, net)})"]))
            wrong, unclear = read_state(volts, self.vdd, level)
            upset, undecided = upset or wrong, undecided or unclear
        return upset, undecided

    def control(self):
        """Unstruck copies of every condition: the edge times, each net's level at each strike time, and a
        check that every copy holds what it should."""
        bases = list(dict.fromkeys(condition.base for condition in self.conditions()))
        copies = [Copy(index, condition) for index, condition in enumerate(bases)]
        watched = dict.fromkeys([*self.nets, *(net.lower() for net in self.cell.storage_nets()),
                                 self.cell.clock_pins[0].lower()])
        vectors = [f"v({self.node(copy, net)})" for copy in copies for net in watched]
        session = spice.Session(self.folder / "control", self.deck(copies, "control"), "control")
        try:
            data = self.simulate(session, copies, vectors)
        finally:
            session.close()
        for copy in copies:
            if copy.condition.kind == "edge":
                clock = data[f"v({self.node(copy, self.cell.clock_pins[0])})"]
                found = crossings(data["time"], clock, self.vdd / 2, rising=not copy.condition.clock)
                if len(found) != 1:
                    raise RefusedRun(f"{self.cell.name} at {self.corner}: the unstruck {self.cell.clock_pins[0]} edge "
                                     f"of '{copy.condition.label(self.cell)}' crosses mid-rail {len(found)} times")
                self.edge_time[copy.condition] = found[0]
        for copy in copies:
            upset, _ = self.judge(data, copy)
            if upset:
                raise RefusedRun(f"{self.cell.name} at {self.corner}: the unstruck copy of "
                                 f"'{copy.condition.label(self.cell)}' does not hold its value")
        levels = {}
        for condition in self.conditions():
            copy = next(copy for copy in copies if copy.condition == condition.base)
            at = self.strike_time(condition)
            levels[condition] = {net: float(np.interp(at, data["time"], data[f"v({self.node(copy, net)})"]))
                                 for net in self.nets}
        return levels

    def strike_time(self, condition):
        """On a 0.1 ps grid, so that strikes of nearly equal time share their breakpoints."""
        if condition.kind == "hold":
            return HOLD_STRIKE
        if condition.kind == "late":
            return round(self.arrival[condition.data] + condition.after, 13)
        return round(self.edge_time[condition.base] - condition.before, 13)

    def run(self):
        levels = self.control()
        strikes = []
        for condition in self.conditions():
            for net in self.nets:
                level = levels[condition][net]
                strikes.append(Strike(net, condition, self.strike_time(condition), self.sign(level), level,
                                      LogSearch(self.ceiling, ratio=self.ratio)))
        self.strike(strikes)
        return Result(self.cell.name, self.corner, self.nets, strikes, self.runs)

    def sign(self, level):
        """Discharge a net at 1, charge a net at 0."""
        return -1 if level > self.vdd / 2 else 1

    def strike(self, strikes):
        """Every strike at the ceiling, then the search on those that upset, one deck for each strike time."""
        groups = {}
        for strike in strikes:
            groups.setdefault(strike.time, []).append(strike)
        for number, group in enumerate(groups.values()):
            self.ceiling_run(group, f"ceiling{number}")
        for number, group in enumerate(groups.values()):
            searching = [strike for strike in group if not strike.search.done]
            if searching:
                self.bisect([Copy(index, strike.condition, strike) for index, strike in enumerate(searching)],
                            f"search{number}")

    def ceiling_run(self, strikes, name):
        copies = [Copy(index, strike.condition, strike) for index, strike in enumerate(strikes)]
        data = self.strike_run(copies, name)
        for copy in copies:
            strike = copy.strike
            times = data["time"]
            window = (times >= strike.time) & (times <= self.read_time(copy.condition))
            moves = []
            for net, _, level in strike.targets():
                volts = data[f"v({self.node(copy, net)})"]
                moves.append(float(np.max(np.abs(volts[window] - level))))
                check_moved(moves[-1], f"{self.cell.name} at {self.corner}: a {self.ceiling:g} fC strike on "
                                       f"{net} ({copy.condition.label(self.cell)})")
            strike.excursion = moves[0]
            upset, strike.undecided = self.judge(data, copy)
            strike.search.record(self.ceiling, upset)

    def strike_vectors(self, copies):
        vectors = []
        for copy in copies:
            nets = dict.fromkeys([*(net for net, _, _ in copy.strike.targets()),
                                  *final_levels(self.cell, copy.condition)])
            vectors += [f"v({self.node(copy, net)})" for net in nets]
        return vectors

    def strike_run(self, copies, name):
        session = spice.Session(self.folder / name, self.deck(copies, name), name)
        try:
            return self.simulate(session, copies, self.strike_vectors(copies))
        finally:
            session.close()

    def bisect(self, copies, name):
        session = spice.Session(self.folder / name, self.deck(copies, name), name)
        try:
            while not all(copy.strike.search.done for copy in copies):
                setup, active = [], [copy for copy in copies if not copy.strike.search.done]
                for copy in copies:
                    strike = copy.strike
                    charge = strike.search.next() if copy in active else 0.0
                    for number, (_, sign, _) in enumerate(strike.targets()):
                        setup.append(self.shape.alter(self.source(copy, number), charge * 1e-15, strike.time, sign))
                data = self.simulate(session, copies, self.strike_vectors(copies), setup)
                for copy in active:
                    upset, _ = self.judge(data, copy)
                    copy.strike.search.record(copy.strike.search.next(), upset)
        finally:
            session.close()
