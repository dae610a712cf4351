"""Strikes on every net of one cell at one corner, in hold and before each closing edge."""

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from wardix.characterise import spice
from wardix.characterise.bench import NetlistError
from wardix.characterise.measure import crossings
from wardix.seu import netlist as reader, pulse
from wardix.seu.search import RATIO, LogSearch

# Timeline of one slot, seconds from its start. A copy runs its slots one after another, each with one strike.
HOLD_STRIKE = 0.5e-9
READ_AFTER = 3e-9
CLOCK_RAMP = 50e-12
# Edge slots: the clock goes back to its level before the edge at the start, the data takes its new value, and
# the closing edge's source crosses mid-rail at EDGE_AT. The 2 ns between them let even the plain latch's slow
# write of a falling D (1.14 ns at tt) finish before the earlier strike.
DATA_SWITCH = 0.3e-9
EDGE_AT = 2.3e-9
EDGE_OFFSETS = (100e-12, 300e-12)
MAX_STEP = 100e-12
# Runs that time a write take a shorter step. A struck write of wdx_duplat_1 at ss ended 7 ps early at 100 ps against
# a run at 1 ps and reltol 1e-4, and 2 ps early at 20 ps, and the solver's points lay 7 ps apart at the crossing in
# both, so the error is in the waveform and not in reading it.
WRITE_STEP = 20e-12
# late data: the data's source crosses mid-rail at DATA_AT, and a slot with the clock held open lasts OPEN_RUN more;
# writes from the opening edge (the first stage's, and a flip-flop's slave): the data moves at DATA_SWITCH with the
# stage closed, and the opening clock edge comes at OPENING_AT
DATA_AT = 0.5e-9
OPENING_AT = 1.5e-9
OPEN_RUN = 2.5e-9
SLOT_GAP = 0.1e-9
# A flip-flop's slave is closed while late data is written into the master with the clock held open. After each
# such slot the clock pulses shut for FLUSH so the slave takes the value too, and the next slot starts with every
# stage at its stored value, as its one-slot control does.
FLUSH = (0.1e-9, 0.8e-9)
FLUSH_TAIL = 1.0e-9

# a struck net must move this far at the ceiling, volts
LEAST_MOVE = 0.1
# a storage node this far from both rails, as a share of vdd, is undecided
UNDECIDED = (0.2, 0.8)
# At each read every storage node must be this close to its rail, as a share of vdd, before the next slot's strike
# counts; otherwise the slots after it run again in copies of their own.
RECOVERED = 0.1

OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16"
# the kinds of condition that write a new value, timed from the data's arrival or the opening edge
WRITES = ("late", "open", "slave")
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
    """Breakpoints on an unconnected source, so that every strike's rise and fall take short enough steps. Without
    them the solver strides over the tail, and a 5 ps, 50 ps pulse into a capacitor delivers 9 % too much charge.
    These steps are the coarsest that keep the charge into 10 fF within pulse.CHARGE_SHORT and CHARGE_OVER of Q for
    both pulse shapes (a ninth coarser puts the 5 ps, 50 ps pulse 1.1 % over)."""
    points = set()
    for start in times:
        points.update(np.arange(start, start + 5 * rise, 2 * rise))
        points.update(np.arange(start + 5 * rise, start + 2 * fall, 0.8 * fall))
        points.update(np.arange(start + 2 * fall, start + 6 * fall, 1.6 * fall))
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
    kind: str              # hold, edge, late (data arriving late), open (the first stage's write from its opening
                           # edge, the data settled) or slave (the slave's write after the rising edge)
    clock: int             # hold: the static clock level; edge: the level before the edge; late, open, slave: the
                           # level at which the written stage is open
    data: int              # late, open, slave: the value written
    stored: int
    before: float = 0.0    # edge: strike time ahead of the edge
    after: float = 0.0     # late, open, slave: strike time after the data's arrival or the opening edge
    setup: float = None    # late, open, slave: closing edge this long after the arrival or the opening edge; None
                           # holds the clock open

    def label(self, cell):
        clock, data = "=".join(cell.clock_pins), "=".join(cell.data_pins)
        if self.kind == "hold":
            return f"hold {clock}={self.clock} stored={self.stored} {data}={self.data}"
        if self.kind in WRITES:
            if self.kind == "late":
                words = f"{self.after * 1e12:.0f} ps after {data} arrive at {self.data}"
            elif self.kind == "open":
                words = (f"{self.after * 1e12:.0f} ps after {clock} {'rise' if self.clock else 'fall'}, writing "
                         f"{self.data} settled")
            else:
                words = f"{self.after * 1e12:.0f} ps after {clock} rise, writing {self.data} into the slave"
            if self.setup is None:
                return f"{words}, {clock} held open"
            return f"{words}, {clock} closing {self.setup * 1e12:.0f} ps after the " + (
                "arrival" if self.kind == "late" else "opening edge")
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
    """Storage levels at the start of a slot, set by .ic on a copy's first slot."""
    if condition.kind == "hold":
        return cell.levels(cell.values(condition.clock, condition.stored, condition.data))
    return cell.levels({stage.name: condition.stored for stage in cell.stages})


def final_values(cell, condition):
    """Stage values at the read."""
    if condition.kind == "hold":
        return cell.values(condition.clock, condition.stored, condition.data)
    if condition.kind == "slave":
        return {stage.name: condition.data for stage in cell.stages}
    before = cell.values(condition.clock, condition.stored, condition.data)
    if condition.kind in ("late", "open") and condition.setup is None:
        return before
    return cell.after_edge(before, condition.data, 1 - condition.clock)


def final_levels(cell, condition):
    return cell.levels(final_values(cell, condition))


@dataclass
class Strike:
    net: str
    condition: Condition
    time: float                        # from the start of its slot
    sign: int
    level: float                       # the net's voltage at the strike time, unstruck
    search: LogSearch
    excursion: float = None            # largest move of the net at the ceiling, volts
    undecided: bool = False
    partner: tuple = ()                # (net, sign, level) struck with the same charge at the same time
    completion: float = None           # late, slave: time the write takes with the clock open, from the arrival
    searched: float = None             # late, slave: the same at the search's step, where it was timed again
    lost: bool = None                  # late, slave: the write lost with the closing edge placed

    def targets(self):
        """(net, sign, level) of every net this strike hits."""
        return [(self.net, self.sign, self.level), *self.partner]


@dataclass
class Slot:
    condition: Condition
    strike: Strike = None


@dataclass
class Copy:
    """One flat copy of the cell, run through its slots one period apart."""
    index: int
    slots: list
    period: float = 0.0

    @property
    def suffix(self):
        return f"c{self.index}"

    @property
    def condition(self):
        return self.slots[0].condition

    @property
    def strike(self):
        return self.slots[0].strike

    def start(self, number):
        return number * self.period


def single(index, condition, strike=None):
    return Copy(index, [Slot(condition, strike)])


@dataclass
class Result:
    cell: str
    corner: str
    nets: list
    strikes: list
    runs: int = 0
    late: object = None                # late.Late of a duplexed cell
    open: object = None                # late.Late of a duplexed cell's first stage written from its opening edge
    slave: object = None               # late.Late of the slave write of a duplexed flip-flop
    reruns: int = 0                    # copies run again from a slot after an upset or a slow recovery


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
        self.reruns = 0
        self.retries = 0         # runs taken again at half the step after the solver gave up
        self.edge_offset = {}    # edge condition base -> closing edge at the pins, from the slot's start
        self.arrival = {}        # (kind, written value) -> the data's arrival or the opening edge, from the start
        self.clock_delay = {}    # (kind, written value) -> closing edge at the pins less its source's mid-point

    def conditions(self):
        found = conditions(self.cell)
        return found if self.only is None else [condition for condition in found if condition in self.only]

    # timeline

    def slot_moves(self, condition, pin, start):
        """(level at the slot's start, [(time, level)] of each move in it) of one input pin, levels 0 or 1."""
        cell, kind = self.cell, condition.kind
        if pin not in cell.clock_pins and pin not in cell.data_pins:
            return cell.static[pin], []
        if kind == "hold":
            return (condition.clock if pin in cell.clock_pins else condition.data), []
        if pin in cell.data_pins:
            return condition.stored, [(start + (DATA_AT if kind == "late" else DATA_SWITCH), condition.data)]

        # clock pins
        opened, closed = condition.clock, 1 - condition.clock
        if kind == "edge":
            return opened, [(start, opened), (start + EDGE_AT, closed)]
        if kind == "late":
            moves = [(start, opened)]
            if condition.setup is None and self.flushed(condition):
                read = start + self.read_time(condition)
                return opened, moves + [(read + FLUSH[0], closed), (read + FLUSH[1], opened)]
        else:
            moves = [(start, closed), (start + OPENING_AT, opened)]
        if condition.setup is not None:
            moves.append((start + self.close_source(condition), closed))
        return (opened if kind == "late" else closed), moves

    def pin_points(self, copy, pin):
        """PWL points of one input pin over every slot: straight ramps of CLOCK_RAMP between levels."""
        ramp = CLOCK_RAMP / 2
        level, _ = self.slot_moves(copy.condition, pin, 0.0)
        points = [(0.0, level * self.vdd)]
        for number, slot in enumerate(copy.slots):
            _, moves = self.slot_moves(slot.condition, pin, copy.start(number))
            for time, new in moves:
                if new == level:
                    continue
                if time - ramp <= points[-1][0]:
                    raise RefusedRun(f"{self.cell.name}: {pin} moves twice within a ramp at {time * 1e12:.1f} ps")
                points += [(time - ramp, level * self.vdd), (time + ramp, new * self.vdd)]
                level = new
        return points

    def key(self, condition):
        return condition.kind, condition.data

    def close_source(self, condition):
        """Mid-point of the clock source's closing edge, from the slot's start, that puts the edge at the pins the
        setup (or high) time after the arrival."""
        key = self.key(condition)
        if key not in self.arrival or key not in self.clock_delay:
            raise RefusedRun(f"{self.cell.name} at {self.corner}: no control run has timed the data and the clock "
                             f"for '{condition.label(self.cell)}'")
        return self.arrival[key] + condition.setup - self.clock_delay[key]

    def strike_time(self, condition):
        """From the slot's start, on a 0.1 ps grid, so that strikes of nearly equal time share their breakpoints."""
        if condition.kind == "hold":
            return HOLD_STRIKE
        if condition.kind in WRITES:
            return round(self.arrival[self.key(condition)] + condition.after, 13)
        return round(self.edge_offset[condition.base] - condition.before, 13)

    def read_time(self, condition):
        """From the slot's start."""
        if condition.kind == "hold":
            return HOLD_STRIKE + READ_AFTER
        if condition.kind in WRITES:
            opening = DATA_AT if condition.kind == "late" else OPENING_AT
            if condition.setup is None:
                return opening + OPEN_RUN
            return self.arrival[self.key(condition)] + max(condition.setup, condition.after) + READ_AFTER
        # until the control run has found the edge, allow for the driver's delay
        return self.edge_offset.get(condition.base, EDGE_AT + 0.2e-9) + READ_AFTER

    def flushed(self, condition):
        return condition.kind == "late" and condition.setup is None and len(self.cell.stages) > 1

    def period(self, slots):
        return max(self.read_time(slot.condition) + (FLUSH_TAIL if self.flushed(slot.condition) else SLOT_GAP)
                   for slot in slots)

    def laid(self, index, slots):
        """A copy whose slots are one period apart."""
        return Copy(index, slots, self.period(slots))

    # deck

    @staticmethod
    def source(copy, slot, number):
        return f"is{number}_s{slot}_{copy.suffix}"

    @staticmethod
    def pin_source(copy, pin):
        return f"src_{pin.lower()}_{copy.suffix}"

    def node(self, copy, net):
        return reader.node_name(net, copy.suffix)

    def copy_lines(self, copy):
        struck = [slot.strike for slot in copy.slots if slot.strike]
        lines = [f"* copy {copy.index}: {copy.condition.label(self.cell)}, {len(copy.slots)} slots, "
                 f"{len(struck)} strikes"]
        connections = {"VDD": "vdd", "VSS": "0"}
        for pin in [*self.cell.inputs, *self.cell.outputs]:
            connections[pin] = self.node(copy, pin)
        for pin in self.cell.inputs:
            source = self.pin_source(copy, pin)
            points = " ".join(f"{time:.6e} {level:.6g}" for time, level in self.pin_points(copy, pin))
            lines.append(f"v{source} {source} 0 pwl({points})")
            lines.append(f"xdrv_{pin.lower()}_{copy.suffix} {connections[pin]} {source} vdd 0 sg13g2_buf_1")
        for pin in self.cell.outputs:
            lines.append(f"xload_{pin.lower()}_{copy.suffix} load_{pin.lower()}_{copy.suffix} {connections[pin]} "
                         f"vdd 0 sg13g2_inv_1")
        lines += reader.flatten(self.subckt, copy.suffix, connections)
        for net, level in start_levels(self.cell, copy.condition).items():
            lines.append(f".ic v({self.node(copy, net)})={level * self.vdd:g}")
        for number, slot in enumerate(copy.slots):
            if slot.strike:
                for target, (net, sign, _) in enumerate(slot.strike.targets()):
                    lines.append(self.shape.line(self.source(copy, number, target), self.node(copy, net),
                                                 self.ceiling * 1e-15, copy.start(number) + slot.strike.time, sign))
        return lines

    def deck(self, copies, title, vectors):
        lines = [f"* {self.cell.name} strikes at {self.corner}: {title}", *self.header, OPTIONS, self.drivers,
                 f"vsupply vdd 0 {self.vdd:g}"]
        for copy in copies:
            lines += self.copy_lines(copy)
        times = sorted({round(copy.start(number) + slot.strike.time, 13) for copy in copies
                        for number, slot in enumerate(copy.slots) if slot.strike})
        lines += self.shape.grid(times)
        # keep only what is read back, which takes a fifth off the CPU of a train
        lines += [".save " + " ".join(vectors[start:start + 8]) for start in range(0, len(vectors), 8)]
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
        return max(copy.start(len(copy.slots) - 1) + self.read_time(copy.slots[-1].condition)
                   for copy in copies) + 20e-12

    # runs

    def simulate(self, session, copies, vectors, setup=(), step=MAX_STEP):
        self.runs += 1
        for attempt in range(3):
            try:
                return session.transient(self.stop(copies), step / 2 ** attempt, vectors, setup)
            except spice.SimulationError as error:
                # Now and then the solver gives up with "timestep too small" on a slow edge taken in maximum steps
                # (one train of wdx_dicelat_1 at tt, after the grid was made coarser). The same run at half the
                # step goes through, so it is run again that way, twice at most.
                if "timestep too small" not in str(error).lower() or attempt == 2:
                    raise
                self.retries += 1

    def run_copies(self, copies, name, vectors, setup=(), step=MAX_STEP):
        session = spice.Session(self.folder / name, self.deck(copies, name, vectors), name)
        try:
            return self.simulate(session, copies, vectors, setup, step)
        finally:
            session.close()

    def judge(self, data, copy, number=0):
        """(upset, undecided) of one slot from its storage nodes at its read time."""
        condition = copy.slots[number].condition
        at = copy.start(number) + self.read_time(condition)
        upset = undecided = False
        for net, level in final_levels(self.cell, condition).items():
            volts = float(np.interp(at, data["time"], data[f"v({self.node(copy, net)})"]))
            wrong, unclear = read_state(volts, self.vdd, level)
            upset, undecided = upset or wrong, undecided or unclear
        return upset, undecided

    def recovered(self, data, copy, number):
        """Whether every storage node is within RECOVERED of its rail at the slot's read, so the next slot starts
        from a clean state."""
        condition = copy.slots[number].condition
        at = copy.start(number) + self.read_time(condition)
        for net, level in final_levels(self.cell, condition).items():
            volts = float(np.interp(at, data["time"], data[f"v({self.node(copy, net)})"]))
            if abs(volts - level * self.vdd) > RECOVERED * self.vdd:
                return False
        return True

    def watched(self):
        return list(dict.fromkeys([*self.nets, *(net.lower() for net in self.cell.storage_nets())]))

    def control(self):
        """Unstruck one-slot copies of every condition: the edge times, each net's level at each strike time and at
        the read, and a check that every copy holds what it should."""
        bases = list(dict.fromkeys(condition.base for condition in self.conditions()))
        copies = [single(index, condition) for index, condition in enumerate(bases)]
        watched = dict.fromkeys([*self.watched(), self.cell.clock_pins[0].lower()])
        vectors = [f"v({self.node(copy, net)})" for copy in copies for net in watched]
        data = self.run_copies(copies, "control", vectors)
        for copy in copies:
            if copy.condition.kind == "edge":
                clock = data[f"v({self.node(copy, self.cell.clock_pins[0])})"]
                found = crossings(data["time"], clock, self.vdd / 2, rising=not copy.condition.clock)
                if len(found) != 1:
                    raise RefusedRun(f"{self.cell.name} at {self.corner}: the unstruck {self.cell.clock_pins[0]} edge "
                                     f"of '{copy.condition.label(self.cell)}' crosses mid-rail {len(found)} times")
                self.edge_offset[copy.condition] = found[0]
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

    def run(self):
        levels = self.control()
        strikes = []
        for condition in self.conditions():
            for net in self.nets:
                level = levels[condition][net]
                strikes.append(Strike(net, condition, self.strike_time(condition), self.sign(level), level,
                                      LogSearch(self.ceiling, ratio=self.ratio)))
        self.strike(strikes)
        return Result(self.cell.name, self.corner, self.nets, strikes, self.runs, reruns=self.reruns)

    def sign(self, level):
        """Discharge a net at 1, charge a net at 0."""
        return -1 if level > self.vdd / 2 else 1

    def strike(self, strikes):
        """Every strike at the ceiling, slot after slot, then the search on those that upset, one deck for each
        strike time."""
        for number, slots in enumerate(trains(strikes)):
            self.ceiling_train(slots, f"ceiling{number}")
        groups = {}
        for strike in strikes:
            if not strike.search.done:
                groups.setdefault(strike.time, []).append(strike)
        for number, group in enumerate(groups.values()):
            self.bisect([single(index, strike.condition, strike) for index, strike in enumerate(group)],
                        f"search{number}")

    def ceiling_train(self, slots, name):
        """The slots one after another in one copy. An upset, or a storage node not back at its rail by the read,
        ends the copy's useful part, and the slots after it run again in copies of their own."""
        self.run_train(slots, name, self.ceiling_slot)

    def run_train(self, slots, name, judge, step=MAX_STEP):
        """judge(data, copy, slot number) records a struck slot's result and says whether the cell came through it.
        An unstruck slot, which fills a gap in the written values, must only keep its value."""
        def clean(data, copy, number):
            if copy.slots[number].strike is None:
                return not self.judge(data, copy, number)[0]
            return judge(data, copy, number)

        copy = self.laid(0, slots)
        data = self.run_copies([copy], name, self.slot_vectors([copy]), step=step)
        for number in range(len(slots)):
            if not (clean(data, copy, number) and self.recovered(data, copy, number)):
                rest = slots[number + 1:]
                break
        else:
            return
        if not rest:
            return
        self.reruns += 1
        copies = [self.laid(index, [slot]) for index, slot in enumerate(rest)]
        data = self.run_copies(copies, f"{name}-rest", self.slot_vectors(copies), step=step)
        for copy in copies:
            clean(data, copy, 0)

    def clock_vectors(self, copy):
        return [f"v({self.node(copy, self.cell.clock_pins[0])})"]

    def slot_vectors(self, copies):
        """What a slot's judgement reads: the struck nets, the storage nodes and the clock."""
        return unique(self.strike_vectors(copies) + [vector for copy in copies for vector in self.clock_vectors(copy)])

    def moved(self, data, copy, number):
        """Largest move of the struck net from the strike to the slot's read, after checking every net it hits."""
        strike = copy.slots[number].strike
        start = copy.start(number)
        times = data["time"]
        window = (times >= start + strike.time) & (times <= start + self.read_time(copy.slots[number].condition))
        moves = []
        for net, _, level in strike.targets():
            volts = data[f"v({self.node(copy, net)})"]
            moves.append(float(np.max(np.abs(volts[window] - level))))
            check_moved(moves[-1], f"{self.cell.name} at {self.corner}: a {self.ceiling:g} fC strike on "
                                   f"{net} ({strike.condition.label(self.cell)})")
        return moves[0]

    def ceiling_slot(self, data, copy, number):
        strike = copy.slots[number].strike
        strike.excursion = self.moved(data, copy, number)
        upset, strike.undecided = self.judge(data, copy, number)
        strike.search.record(self.ceiling, upset)
        return not upset and self.recovered(data, copy, number)

    def quiet_slot(self, data, copy, number):
        upset, _ = self.judge(data, copy, number)
        return not upset and self.recovered(data, copy, number)

    def strike_vectors(self, copies):
        vectors = []
        for copy in copies:
            nets = []
            for slot in copy.slots:
                if slot.strike:
                    nets += [net for net, _, _ in slot.strike.targets()]
                nets += list(final_levels(self.cell, slot.condition))
            vectors += [f"v({self.node(copy, net)})" for net in dict.fromkeys(nets)]
        return vectors

    def bisect(self, copies, name):
        session = spice.Session(self.folder / name, self.deck(copies, name, self.strike_vectors(copies)), name)
        try:
            while not all(copy.strike.search.done for copy in copies):
                setup, active = [], [copy for copy in copies if not copy.strike.search.done]
                for copy in copies:
                    strike = copy.strike
                    charge = strike.search.next() if copy in active else 0.0
                    for number, (_, sign, _) in enumerate(strike.targets()):
                        setup.append(self.shape.alter(self.source(copy, 0, number), charge * 1e-15, strike.time,
                                                      sign))
                data = self.simulate(session, copies, self.strike_vectors(copies), setup)
                for copy in active:
                    upset, _ = self.judge(data, copy)
                    copy.strike.search.record(copy.strike.search.next(), upset)
        finally:
            session.close()


def unique(vectors):
    return list(dict.fromkeys(vectors))


def trains(strikes):
    """Strikes in the order they run, one list of slots per copy. Hold strikes of one condition share a copy. Edge
    strikes of one edge and offset share a copy with the data going 1, 0, 1, ..., so that each slot starts from
    the value the slot before it wrote."""
    groups = {}
    for strike in strikes:
        condition = strike.condition
        if condition.kind == "hold":
            key = condition
        else:
            key = (condition.kind, condition.clock, condition.before)
        groups.setdefault(key, []).append(strike)
    found = []
    for group in groups.values():
        if group[0].condition.kind == "hold":
            found.append([Slot(strike.condition, strike) for strike in group])
        else:
            found.append(alternate(group))
    return found


def alternate(strikes):
    """Slots with the written value going 1, 0, 1, ...; an unstruck slot fills a gap where one value runs out."""
    by_value = {1: [strike for strike in strikes if strike.condition.data == 1],
                0: [strike for strike in strikes if strike.condition.data == 0]}
    slots, value = [], 1
    while by_value[1] or by_value[0]:
        if by_value[value]:
            strike = by_value[value].pop(0)
            slots.append(Slot(strike.condition, strike))
        else:
            other = by_value[1 - value][0].condition
            slots.append(Slot(replace(other, data=value, stored=1 - value, before=0.0, after=0.0)))
        value = 1 - value
    return slots
