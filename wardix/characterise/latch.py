"""Tables of a high-transparent latch: delays, pin figures and leakage, and its constraint race."""

import math
from dataclasses import dataclass

import numpy as np

from wardix.characterise.bench import KEPT_LOAD, Copy, Deck, ramp
from wardix.characterise.measure import (MeasureError, charge, excursion, load_current, ramp_length, settled,
                                         transition)

SLEWS = (0.0186e-9, 0.0966e-9, 0.3294e-9, 1.263e-9, 2.5074e-9)
LOADS = (0.001e-12, 0.0234e-12, 0.0648e-12, 0.18e-12, 0.3e-12)
CONSTRAINT_SLEWS = (0.0186e-9, 0.6408e-9)

START = 50e-12
LEAST_STEP = 0.5e-12
STEPS_PER_SLEW = 20
BREAKPOINT_SHARE = 0.9
INTRINSIC_LOAD = 5e-15


@dataclass(frozen=True)
class Latch:
    """One side of a cell: its data, enable and output. A duplexed cell has two, each with the other side's
    pins as followers that switch with its own, and the other side's output loaded alike."""
    name: str
    data: str
    enable: str
    output: str
    storage: dict          # stored level -> {storage net: level}
    followers: tuple = ()  # (pin, leader)
    others: tuple = ()     # outputs of the other side

    @property
    def inputs(self):
        return [self.data, self.enable]

    @property
    def outputs(self):
        return [self.output, *self.others]

    def deck(self, netlist, corner, copies, grid=False, models=None):
        return Deck(self.name, netlist, corner, self.inputs, self.outputs, copies, grid, dict(self.followers),
                    models=models)


class Task:
    """Runs and CPU of one table, for the printout. sides are all the sides of the cell, for a table that serves
    them from the same runs."""

    def __init__(self, name, cell, corner, sides=None):
        self.name, self.cell, self.corner = name, cell, corner
        self.sides = tuple(sides or (cell,))
        self.runs = 0
        self.point = "set-up"

    def where(self, detail):
        return f"{self.cell.name} at {self.corner.name}, {self.name}, {detail}"


# delay and slew tables

def _estimate(previous, load):
    """(delay, slew) expected at a load from the nearest smaller load of the row."""
    if previous is None:
        return 0.5e-9, 30e-12
    (delay, slew), last_load = previous
    scale = (load + INTRINSIC_LOAD) / (last_load + INTRINSIC_LOAD)
    return delay + 0.6 * slew * (scale - 1), slew * scale


def largest_step(time, start, end):
    """The longest solver step that touches the interval from start to end."""
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    last = min(int(np.searchsorted(time, end)) + 1, len(time))
    return float(np.max(np.diff(time[first:last])))


def fine_step(slew):
    return max(LEAST_STEP, slew / STEPS_PER_SLEW)


def fine_edges(time, edges, window):
    """(accepted, coarse) of one run's output edges, each a (50 % time, slew). A run is accepted when every edge
    lies inside the fine window and no step that touches it is longer than its own fine step. coarse: an edge
    lay inside the window and still took a longer step."""
    if not edges:
        raise MeasureError("no output edges to check")
    accepted, coarse = True, False
    for time_50, slew in edges:
        covered = window[0] <= time_50 - slew and time_50 + slew <= window[1]
        fine = largest_step(time, time_50 - slew, time_50 + slew) <= fine_step(slew) * 1.0001
        accepted = accepted and covered and fine
        coarse = coarse or (covered and not fine)
    return accepted, coarse


def span_window(spans, share):
    """A fine window (start, end, step) over every (start, end, slew) span, stepped at share of the fine step of
    the fastest edge."""
    if not spans:
        raise MeasureError("no output edges to place a window on")
    return (min(start for start, _, _ in spans), max(end for _, end, _ in spans),
            share * min(fine_step(slew) for _, _, slew in spans))


def edge_window(edges, share):
    """A fine window over every (50 % time, slew) edge found."""
    spans = [(time_50 - 1.5 * slew - 10e-12, time_50 + 1.5 * slew + 10e-12, slew) for time_50, slew in edges]
    return span_window(spans, share)


def output_energy(data, copy, nodes, index, load, vdd, rising):
    """Supply energy of one delay run, less the charge of the indexed output's load when it rises.

    Every output of the run carries the table's load, while the table of one output is taken with the others
    at 1 fF. Rising outputs charge their load from the supply, so we take the other outputs' extra load current
    off the supply current sample by sample. A lump of charge would be wrong, because a heavy load is still
    charging slightly at the end of the run, and the standing current taken off the whole run counts that tail
    as well."""
    amperes = -data[f"i({copy.supply()})"]
    for other, node in enumerate(nodes):
        if rising and other != index:
            amperes = amperes - load_current(data["time"], data[node], load - KEPT_LOAD)
    supplied = vdd * charge(data["time"], amperes, START)
    return supplied - (load * vdd * vdd if rising else 0.0)


def delay_table(task, decks, folder, related, start_levels, spacing=BREAKPOINT_SHARE):
    """Delay, slew and energy of the output of every side against a ramp on the related pin, for each copy in its
    own session. Gives a list with the tables of each side.

    decks maps a copy name ('rise' or 'fall', the sense of the output) to a deck holding that copy alone, and
    start_levels gives the copy's level of the related pin before its edge. Each output edge must be solved with
    no step longer than a twentieth of its own slew (at least 0.5 ps), so a run with an edge outside the fine
    window, or with a longer step on it, is run again with the window over the edges found. spacing is the share
    of the fastest edge's step between the window's breakpoints; a run whose edges lay inside the window and
    still took longer steps is run again at the usual share."""
    vdd = task.corner.vdd
    outputs = [side.output for side in task.sides]
    found = [{name: {key: np.zeros((len(SLEWS), len(LOADS))) for key in ("delay", "slew", "energy")} for name in decks}
             for _ in outputs]
    for name, deck in decks.items():
        rising = name == "rise"
        copy = deck.copies[name]
        nodes = [f"v({copy.node(output)})" for output in outputs]
        session = deck.open(folder, f"{task.name}_{name}")
        row_start = None
        try:
            for row, slew in enumerate(SLEWS):
                length = ramp_length(slew)
                middle = START + length / 2
                previous, spread = row_start or [None] * len(outputs), [0.0] * len(outputs)
                if row_start is not None:
                    # a slower input edge moves the output by about 0.7 of its own half length
                    shift = (length - ramp_length(SLEWS[row - 1])) / 2
                    previous = [((delay + 0.7 * shift, edge), load) for (delay, edge), load in row_start]
                    spread = [0.15 * shift] * len(outputs)
                for column, load in enumerate(LOADS):
                    spans = []
                    for index in range(len(outputs)):
                        delay, edge = _estimate(previous[index], load)
                        spread[index] += 0.05 * delay if column or row else 0.25 * delay
                        spans.append((middle + delay - 1.5 * edge - spread[index] - 10e-12,
                                      middle + delay + 1.5 * edge + spread[index] + 10e-12, edge))
                    window = span_window(spans, spacing)
                    stop = window[1] + 2 * max(edge for _, _, edge in spans)
                    waves = {name: {related: ramp(start_levels[name], 1 - start_levels[name], START, slew, vdd)}}
                    point = f"slew {slew * 1e9:g} ns, load {load * 1e12:g} pF, output {name}"
                    task.point = point
                    for attempt in range(4):
                        setup = deck.setup(session, waves, {name: load}, [window], outputs)
                        task.runs += 1
                        data = session.transient(stop, stop / 50, deck.vectors(), setup)
                        if not all(settled(data[node], vdd, rising) for node in nodes):
                            stop *= 2
                            continue
                        edges = [transition(data["time"], data[node], vdd, rising, START,
                                            task.where(f"{point}, {output}")) for node, output in zip(nodes, outputs)]
                        accepted, coarse = fine_edges(data["time"], edges, window)
                        if accepted:
                            break
                        window = edge_window(edges, BREAKPOINT_SHARE if coarse else spacing)
                        stop = max(stop, window[1] + 2 * max(out_slew for _, out_slew in edges))
                    else:
                        raise MeasureError(task.where(f"{point}: no settled run with fine edges within {stop * 1e9:.3g} ns"))

                    for index, (part, (time_50, out_slew)) in enumerate(zip(found, edges)):
                        part[name]["delay"][row, column] = time_50 - middle
                        part[name]["slew"][row, column] = out_slew
                        part[name]["energy"][row, column] = output_energy(data, copy, nodes, index, load, vdd, rising)
                    previous = [((time_50 - middle, out_slew), load) for time_50, out_slew in edges]
                    spread = [0.0] * len(outputs)
                    if column == 0:
                        row_start = previous
        finally:
            session.close()
    return found


def single_decks(task, netlist, copies):
    """A deck with fine windows for each copy alone."""
    cell = task.cell
    return {copy.name: cell.deck(netlist, task.corner, [copy], grid=True) for copy in copies}


def data_delay(task, netlist, folder):
    cell = task.cell
    decks = single_decks(task, netlist, [Copy("rise", {cell.data: 0, cell.enable: 1}),
                                         Copy("fall", {cell.data: 1, cell.enable: 1})])
    return delay_table(task, decks, folder, cell.data, {"rise": 0, "fall": 1})


def enable_delay(task, netlist, folder):
    cell = task.cell
    decks = single_decks(task, netlist, [Copy("rise", {cell.data: 1, cell.enable: 0}, cell.storage[0]),
                                         Copy("fall", {cell.data: 0, cell.enable: 0}, cell.storage[1])])
    return delay_table(task, decks, folder, cell.enable, {"rise": 0, "fall": 0})


# sources of a setup or hold run

def race(cell, vdd, data_level, gap, data_slew, enable_slew):
    """Sources for a closing edge at a fixed time and a data edge gap after it (negative: before)."""
    data_length, enable_length = ramp_length(data_slew), ramp_length(enable_slew)
    closing = START + max(enable_length / 2, data_length / 2 - gap)
    data_middle = closing + gap
    return {cell.enable: ramp(1, 0, closing - enable_length / 2, enable_slew, vdd),
            cell.data: ramp(data_level, 1 - data_level, data_middle - data_length / 2, data_slew, vdd)}, closing, data_middle


# pin capacitance and the energy of edges that move no output

def pin_table(task, netlist, folder):
    """Per input slew, the energy of data edges while closed and of enable edges with the data at the stored value,
    for every side from the same runs.

    Capacitance is the charge over swing of every edge at the first slew, closed and open."""
    cell, vdd, sides = task.cell, task.corner.vdd, task.sides
    quiet, ends = [], {}
    for stored in (0, 1):
        for level in (0, 1):
            quiet.append(Copy(f"data{stored}{level}", {cell.data: level, cell.enable: 0}, cell.storage[stored]))
            ends[quiet[-1].name] = stored
        quiet.append(Copy(f"gaterise{stored}", {cell.data: stored, cell.enable: 0}, cell.storage[stored]))
        quiet.append(Copy(f"gatefall{stored}", {cell.data: stored, cell.enable: 1}))
        ends[f"gaterise{stored}"] = ends[f"gatefall{stored}"] = stored
    opening = [Copy(f"open{level}", {cell.data: level, cell.enable: 1}) for level in (0, 1)]
    ends.update({f"open{level}": 1 - level for level in (0, 1)})
    moved = {copy.name: ("enable" if copy.name.startswith("gate") else "data") for copy in quiet + opening}
    found = [{"data": np.zeros((2, len(SLEWS))), "enable": np.zeros((2, len(SLEWS))),
              "capacitance": {pin: {"rise": [], "fall": []} for pin in side.inputs}} for side in sides]

    def run(session, deck, copies, slew, settle):
        waves = {}
        for copy in copies:
            pin = getattr(cell, moved[copy.name])
            waves[copy.name] = {pin: ramp(copy.levels[pin], 1 - copy.levels[pin], START, slew, vdd)}
        stop = START + ramp_length(slew) + settle
        vectors = []
        for copy in copies:
            vectors += [f"v({copy.node(side.output)})" for side in sides] + [f"i({copy.supply()})"]
            vectors += [f"i({copy.source(getattr(side, moved[copy.name]))})" for side in sides]
        task.runs += 1
        data = session.transient(stop, stop / 50, vectors, deck.setup(session, waves, {copy.name: LOADS[0] for copy in copies}))
        energy = {}
        for copy in copies:
            where = f"copy {copy.name} at slew {slew * 1e9:g} ns"
            for side in sides:
                volts = data[f"v({copy.node(side.output)})"]
                if not settled(volts, vdd, ends[copy.name]):
                    raise MeasureError(task.where(f"{where} ends with {side.output} wrong"))
                if copy in quiet and excursion(data["time"], volts, vdd, ends[copy.name], START) > 0.5:
                    raise MeasureError(task.where(f"{where} moved {side.output}"))
            energy[copy.name] = vdd * charge(data["time"], -data[f"i({copy.supply()})"], START)
            if slew == SLEWS[0]:
                edge = "fall" if copy.levels[getattr(cell, moved[copy.name])] else "rise"
                for index, side in enumerate(sides):
                    pin = getattr(side, moved[copy.name])
                    pulled = abs(charge(data["time"], -data[f"i({copy.source(pin)})"], START)) / vdd
                    found[index]["capacitance"][pin][edge].append(pulled)
        return energy

    # closed and quiet edges, every slew
    deck = cell.deck(netlist, task.corner, quiet)
    session = deck.open(folder, f"{task.name}_quiet")
    try:
        for index, slew in enumerate(SLEWS):
            task.point = f"closed edges at slew {slew * 1e9:g} ns"
            energy = run(session, deck, quiet, slew, 1e-9)
            for side in found:
                side["data"][:, index] = [np.mean([energy[f"data{stored}{level}"] for stored in (0, 1)])
                                          for level in (0, 1)]
                side["enable"][:, index] = [np.mean([energy[f"gate{edge}{stored}"] for stored in (0, 1)])
                                            for edge in ("rise", "fall")]
    finally:
        session.close()

    # data edges while open, for the capacitance only
    deck = cell.deck(netlist, task.corner, opening)
    session = deck.open(folder, f"{task.name}_open")
    try:
        task.point = f"open data edges at slew {SLEWS[0] * 1e9:g} ns"
        run(session, deck, opening, SLEWS[0], 3e-9)
    finally:
        session.close()
    return found


# leakage in every state

LEAKAGE_STOP = 4e-9


def leakage_run(task, netlist, folder, copies, point):
    """One run of a copy in each state, long enough for every state to settle."""
    deck = task.cell.deck(netlist, task.corner, copies)
    session = deck.open(folder, task.name)
    task.point = point
    try:
        task.runs += 1
        return session.transient(LEAKAGE_STOP, 20e-12, deck.vectors(), [])
    finally:
        session.close()


def leakage_power(task, data, copy):
    """Supply power of a copy over the last quarter of the leakage run."""
    amperes = -data[f"i({copy.supply()})"][data["time"] >= 0.75 * LEAKAGE_STOP]
    watts = task.corner.vdd * float(np.mean(amperes))
    if not math.isfinite(watts) or watts <= 0:
        raise MeasureError(task.where(f"state {copy.name} draws {watts:.3g} W from the supply"))
    return watts


def leakage_table(task, netlist, folder):
    """{(data, enable, stored): watts} from the supply current once the state has settled."""
    cell, vdd = task.cell, task.corner.vdd
    states = [(0, 1, 0), (1, 1, 1), (0, 0, 0), (0, 0, 1), (1, 0, 0), (1, 0, 1)]
    copies = [Copy(f"s{data}{enable}{stored}", {cell.data: data, cell.enable: enable},
                   cell.storage[stored] if not enable else {}) for data, enable, stored in states]
    data = leakage_run(task, netlist, folder, copies, "all six states")
    found = {}
    for (level, enable, stored), copy in zip(states, copies):
        if not settled(data[f"v({copy.node(cell.output)})"], vdd, stored):
            raise MeasureError(task.where(f"state {copy.name} lost its stored value"))
        found[(level, enable, stored)] = leakage_power(task, data, copy)
    return found
