"""Tables of a rising-edge flip-flop: clock to output, pin figures and leakage, and its constraint race."""

from dataclasses import dataclass

import numpy as np

from wardix.characterise.bench import Copy, Deck, ramp
from wardix.characterise.latch import SLEWS, START, delay_table, leakage_power, leakage_run, single_decks
from wardix.characterise.measure import MeasureError, charge, excursion, ramp_length, settled


@dataclass(frozen=True)
class FlipFlop:
    """One side of a flip-flop: its data, clock and output, and the storage nets of its master and slave. A
    duplexed cell has two, each with the other side's pins as followers that switch with its own."""
    name: str
    data: str
    clock: str
    output: str
    master: dict           # stored level -> {storage net: level}
    slave: dict
    followers: tuple = ()  # (pin, leader)
    others: tuple = ()     # outputs of the other side, or an inverted output
    ties: tuple = ()       # (pin, level)

    @property
    def inputs(self):
        return [self.data, self.clock]

    @property
    def outputs(self):
        return [self.output, *self.others]

    def state(self, master, slave):
        """Storage net levels for the values held by the master and the slave."""
        return {**self.master[master], **self.slave[slave]}

    def deck(self, netlist, corner, copies, grid=False, models=None):
        return Deck(self.name, netlist, corner, self.inputs, self.outputs, copies, grid, dict(self.followers),
                    dict(self.ties), models)


# After each breakpoint ngspice cuts its step to a tenth of the interval and at most doubles it from there, so no
# step is longer than about 0.55 of the interval. Breakpoints 1.6 fine steps apart keep every step within one, and
# each run's longest step is still checked; at 1.8 some runs already fail that check and are run again.
BREAKPOINT_SHARE = 1.6


# clock to output

def clock_delay(task, netlist, folder):
    cell = task.cell
    decks = single_decks(task, netlist, [Copy("rise", {cell.data: 1, cell.clock: 0}, cell.state(1, 0)),
                                         Copy("fall", {cell.data: 0, cell.clock: 0}, cell.state(0, 1))])
    return delay_table(task, decks, folder, cell.clock, {"rise": 0, "fall": 0}, BREAKPOINT_SHARE)


# sources of a setup or hold run

def race(cell, vdd, data_level, gap, data_slew, clock_slew):
    """Sources for a rising clock edge at a fixed time and a data edge gap after it (negative: before), and the
    time of the clock edge."""
    data_length, clock_length = ramp_length(data_slew), ramp_length(clock_slew)
    edge = START + max(clock_length / 2, data_length / 2 - gap)
    data_middle = edge + gap
    return {cell.clock: ramp(0, 1, edge - clock_length / 2, clock_slew, vdd),
            cell.data: ramp(data_level, 1 - data_level, data_middle - data_length / 2, data_slew, vdd)}, edge


# pin capacitance and the energy of edges that move no output

def pin_table(task, netlist, folder):
    """Per input slew, the energy of data edges at either clock level and of clock edges with the data at the
    stored value, none of which moves an output, for every side from the same runs.

    Capacitance is the charge over swing of every edge at the first slew, with clock edges that store a new
    value among them."""
    cell, vdd, sides = task.cell, task.corner.vdd, task.sides
    quiet, capturing, ends, moved = [], [], {}, {}

    def add(group, copy, kind, end):
        group.append(copy)
        moved[copy.name], ends[copy.name] = kind, end

    for stored in (0, 1):
        for clock in (0, 1):
            for level in (0, 1):
                # an open master follows the data
                add(quiet, Copy(f"data{clock}{stored}{level}", {cell.data: level, cell.clock: clock},
                                cell.state(stored if clock else level, stored)), "data", stored)
        add(quiet, Copy(f"clockrise{stored}", {cell.data: stored, cell.clock: 0}, cell.state(stored, stored)),
            "clock", stored)
        add(quiet, Copy(f"clockfall{stored}", {cell.data: stored, cell.clock: 1}, cell.state(stored, stored)),
            "clock", stored)
    for level in (0, 1):
        add(capturing, Copy(f"capture{level}", {cell.data: level, cell.clock: 0}, cell.state(level, 1 - level)),
            "clock", level)
    found = [{"data": np.zeros((2, 2, len(SLEWS))), "clock": np.zeros((2, len(SLEWS))),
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
        data = session.transient(stop, stop / 50, vectors, deck.setup(session, waves, {}))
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

    # quiet edges, every slew
    deck = cell.deck(netlist, task.corner, quiet)
    session = deck.open(folder, f"{task.name}_quiet")
    try:
        for index, slew in enumerate(SLEWS):
            task.point = f"quiet edges at slew {slew * 1e9:g} ns"
            energy = run(session, deck, quiet, slew, 1e-9)
            for side in found:
                for clock in (0, 1):
                    side["data"][clock, :, index] = [np.mean([energy[f"data{clock}{stored}{level}"] for stored in (0, 1)])
                                                     for level in (0, 1)]
                side["clock"][:, index] = [np.mean([energy[f"clock{edge}{stored}"] for stored in (0, 1)])
                                           for edge in ("rise", "fall")]
    finally:
        session.close()

    # clock edges that store a new value, for the capacitance only
    deck = cell.deck(netlist, task.corner, capturing)
    session = deck.open(folder, f"{task.name}_capture")
    try:
        task.point = f"capturing clock edges at slew {SLEWS[0] * 1e9:g} ns"
        run(session, deck, capturing, SLEWS[0], 1e-9)
    finally:
        session.close()
    return found


# leakage in every state

def leakage_table(task, netlist, folder):
    """{(data, clock, stored): watts} from the supply current once the state has settled."""
    cell, vdd, sides = task.cell, task.corner.vdd, task.sides
    states = [(data, clock, stored) for data in (0, 1) for clock in (0, 1) for stored in (0, 1)]
    copies = [Copy(f"s{data}{clock}{stored}", {cell.data: data, cell.clock: clock},
                   cell.state(stored if clock else data, stored)) for data, clock, stored in states]
    data = leakage_run(task, netlist, folder, copies, "all eight states")
    found = {}
    for (level, clock, stored), copy in zip(states, copies):
        for side in sides:
            if not settled(data[f"v({copy.node(side.output)})"], vdd, stored):
                raise MeasureError(task.where(f"state {copy.name} lost its stored value at {side.output}"))
        found[(level, clock, stored)] = leakage_power(task, data, copy)
    return found
