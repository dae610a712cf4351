"""Setup and hold of a data pin against the closing edge, for latches and flip-flops alike."""

import numpy as np

from wardix.characterise import flipflop, latch
from wardix.characterise.bench import Copy
from wardix.characterise.flipflop import FlipFlop
from wardix.characterise.latch import CONSTRAINT_SLEWS, START
from wardix.characterise.measure import (MeasureError, excursion, hold_passes, pass_fail_limits, ramp_length,
                                         settled, setup_passes, shared_search, transition)

PASS_FAIL_STEP = 5e-12

# grid points in search order: each after the neighbour its bracket comes from
GRID = ((0, 0), (1, 0), (0, 1), (1, 1))
EDGES = (("rise", 0), ("fall", 1))


def constraint_copy(cell, name, level):
    """A copy holding the old value: a latch open, a flip-flop with both stages and the clock low."""
    if isinstance(cell, FlipFlop):
        return Copy(name, {cell.data: level, cell.clock: 0}, cell.state(level, level))
    return Copy(name, {cell.data: level, cell.enable: 1})


def closing_pin(cell):
    return cell.clock if isinstance(cell, FlipFlop) else cell.enable


def constraint_race(cell, vdd, level, data_slew, clock_slew):
    """race(gap): the sources, the closing edge and the moment the output delay is counted from, for a data edge
    gap after the closing edge (negative: before). A latch's delay runs from its data, a flip-flop's from its
    clock."""
    if isinstance(cell, FlipFlop):
        def race(gap):
            waves, edge = flipflop.race(cell, vdd, level, gap, data_slew, clock_slew)
            return waves, edge, edge
        return race
    return lambda gap: latch.race(cell, vdd, level, gap, data_slew, clock_slew)


def output_delay(time, volts, vdd, rising, origin):
    """Delay from origin to the output's last edge of the given sense, or None if it has none."""
    try:
        time_50, _ = transition(time, volts, vdd, rising, origin, "output")
    except MeasureError:
        return None
    return time_50 - origin


def setup_outcome(time, volts, vdd, rising, origin, reference):
    """The output ends at the new value, no more than 10 % later after origin than the reference."""
    return bool(setup_passes(output_delay(time, volts, vdd, rising, origin), reference, settled(volts, vdd, rising)))


def hold_outcome(time, volts, vdd, level):
    """The output keeps the old value and never leaves its rail by more than 10 %."""
    return bool(hold_passes(excursion(time, volts, vdd, level, START), settled(volts, vdd, level)))


class Trials:
    """Pass or fail runs of one data edge at one grid point, on every side's output from the same runs.

    Every run takes solver steps of at most `step` from start to end. A slow write crawls through a nearly
    balanced state, and a longer step can cut it short and put a setup time on the failing side."""

    def __init__(self, task, deck, session, copy, level, data_slew, clock_slew, step=PASS_FAIL_STEP):
        self.task, self.deck, self.session, self.copy = task, deck, session, copy
        self.level, self.clock_slew, self.step = level, clock_slew, step
        self.vdd = task.corner.vdd
        self.rising = not level
        self.race = constraint_race(task.cell, self.vdd, level, data_slew, clock_slew)
        self.nodes = [f"v({copy.node(side.output)})" for side in task.sides]
        self.point = (f"{copy.name}, data slew {data_slew * 1e9:g} ns, {closing_pin(task.cell)} slew "
                      f"{clock_slew * 1e9:g} ns")

        # reference delays with the data long before the edge
        early = ramp_length(data_slew) + ramp_length(clock_slew) + 3e-9
        data, origin = self.run(-early, 1e-9)
        self.references = []
        for node, side in zip(self.nodes, task.sides):
            time_50, _ = transition(data["time"], data[node], self.vdd, self.rising, origin,
                                    task.where(f"reference of {side.output}, {self.point}"))
            self.references.append(time_50 - origin)
        self.settle = pass_fail_limits(self.references)

    def run(self, gap, settle):
        waves, closing, origin = self.race(gap)
        stop = closing + ramp_length(self.clock_slew) / 2 + settle
        setup = self.deck.setup(self.session, {self.copy.name: waves}, {})
        self.task.runs += 1
        return self.session.transient(stop, self.step, self.deck.vectors(), setup), origin

    def setup(self, value):
        """Each output takes the new value, no more than 10 % later than its reference."""
        data, origin = self.run(-value, self.settle)
        return [setup_outcome(data["time"], data[node], self.vdd, self.rising, origin, reference)
                for node, reference in zip(self.nodes, self.references)]

    def hold(self, value):
        """Each output keeps the old value and never leaves its rail by more than 10 %."""
        data, _ = self.run(value, self.settle)
        return [hold_outcome(data["time"], data[node], self.vdd, self.level) for node in self.nodes]

    def taken(self, value):
        """Each output ends at the new value, however late, with the data value before the edge."""
        data, _ = self.run(-value, self.settle)
        return [bool(settled(data[node], self.vdd, self.rising)) for node in self.nodes]


def constraint_table(task, netlist, folder, kind):
    """rise and fall constraint of the data pin against the closing edge, on the 2 by 2 grid, for every side.

    The sides of a duplexed cell switch together and every output keeps the deck's 1 fF, so one set of runs serves
    them all. Each data edge has its own session and searches the four grid points in turn, each from a bracket
    about its neighbour's result on the first side, and a time that an earlier search has run is not run again."""
    cell, sides = task.cell, task.sides
    found = [{edge: np.zeros((len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))) for edge, _ in EDGES} for _ in sides]
    for name, level in EDGES:
        copy = constraint_copy(cell, name, level)
        deck = cell.deck(netlist, task.corner, [copy])
        session = deck.open(folder, f"{task.name}_{name}")
        try:
            for data_index, clock_index in GRID:
                trials = Trials(task, deck, session, copy, level, CONSTRAINT_SLEWS[data_index],
                                CONSTRAINT_SLEWS[clock_index])
                task.point = trials.point
                if (data_index, clock_index) == (0, 0):
                    guess = 0.3 * trials.references[0] if kind == "setup" else 0.0
                else:
                    guess = found[0][name][(0, clock_index) if data_index else (data_index, 0)]
                try:
                    results = shared_search(guess, [side.output for side in sides], getattr(trials, kind))
                except MeasureError as error:
                    raise MeasureError(task.where(f"{trials.point}: {error}")) from error
                for part, result in zip(found, results):
                    part[name][data_index, clock_index] = result
        finally:
            session.close()
    return found


def setup_table(task, netlist, folder):
    return constraint_table(task, netlist, folder, "setup")


def hold_table(task, netlist, folder):
    return constraint_table(task, netlist, folder, "hold")
