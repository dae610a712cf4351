"""Late data on a duplexed cell: strikes while a new value is written, and the hardened setup time."""

import math
from dataclasses import dataclass, replace

import numpy as np

from wardix.characterise import spice
from wardix.characterise.bench import NetlistError
from wardix.characterise.measure import crossings
from wardix.seu.strike import EDGE_AT, Condition, Copy, RefusedRun, Strike, check_moved, final_levels

# strike instants after the data's arrival
STEP = 50e-12
# the hardened setup time is a whole number of these
SETUP_STEP = 25e-12
# a storage node has switched once past this share of the swing
DONE = 0.9
# the data pins must cross this close together
PLACEMENT = 1e-12
# A closing edge must land this close to where the setup time puts it, a fifth of the setup step. The clock
# driver's delay is taken from a run with settled data, and a write in flight moves it by a picosecond or two,
# and a struck storage node reaches the enable through the write gates' overlap.
EDGE_PLACEMENT = 5e-12


@dataclass
class Late:
    conditions: list            # clock held open, each written value and strike instant
    strikes: list
    arrival: dict               # written value -> the data's arrival at the pins, s
    unstruck: dict              # written value -> time the unstruck write takes from the arrival, s
    setup: float = None
    worst: Strike = None
    short_lost: bool = None     # the worst strike with the closing edge a setup step earlier
    levels: dict = None         # condition -> {net: unstruck level at the strike instant}

    @property
    def longest(self):
        return max([*self.unstruck.values(), *(strike.completion for strike in self.strikes)])


def completion(times, waves, levels, vdd, start):
    """Time from start until every storage node stays past DONE of its swing towards its level, or None when
    one is short of it at the end. waves: {net: volts}; levels: {net: 0 or 1}."""
    found = start
    for net, level in levels.items():
        share = waves[net] / vdd if level else 1 - waves[net] / vdd
        short = np.flatnonzero(share < DONE)
        if len(short) and short[-1] == len(times) - 1:
            return None
        if not len(short) or times[short[-1] + 1] <= start:
            continue
        index = short[-1]
        crossed = times[index] + (DONE - share[index]) / (share[index + 1] - share[index]) * (
            times[index + 1] - times[index])
        found = max(found, crossed)
    return found - start


def instants(unstruck):
    """Strike times after the data's arrival: every STEP until the unstruck write has completed."""
    count = math.floor(round(unstruck / STEP, 6))
    return [round(index * STEP, 13) for index in range(count + 1)]


def setup_time(longest):
    """The longest write rounded up to the next SETUP_STEP, with no margin added."""
    return math.ceil(round(longest / SETUP_STEP, 6)) * SETUP_STEP


def worst(strikes):
    """The strike whose write took longest, the first of equals."""
    return max(strikes, key=lambda strike: strike.completion)


def late_nets(bench):
    """Every net of the netlist but the other side's write path."""
    other = {net.lower() for net in bench.cell.other_side}
    missing = sorted(other - set(bench.subckt.nets()))
    if missing:
        raise NetlistError(f"{bench.cell.name}: the netlist has no net {', '.join(missing)} of the other side's "
                           f"write path")
    return [net for net in bench.nets if net not in other]


def opening(value):
    return Condition("late", 1, value, 1 - value)


def run(bench):
    """Hold and closing-edge strikes, then the late data: the open-clock control, every strike with the clock
    open, the hardened setup time from the longest write, and the confirmation with the closing edge placed."""
    result = bench.run()
    for value in (1, 0):
        edge = Condition("edge", 1, value, 1 - value)
        if edge not in bench.edge_time:
            raise RefusedRun(f"{bench.cell.name} at {bench.corner}: no closing edge was timed with the data at "
                             f"{value}, so the late data cannot be placed")
        bench.clock_delay[value] = bench.edge_time[edge] - EDGE_AT
    late = control(bench)
    groups = []
    try:
        open_strikes(bench, late, groups)
        late.setup = setup_time(late.longest)
        late.worst = worst(late.strikes)
        for session, copies in groups:
            confirm(bench, late, session, copies)
    finally:
        for session, _ in groups:
            session.close()
    short(bench, late)
    result.late = late
    result.runs = bench.runs
    return result


def control(bench):
    """The unstruck write of each value with the clock held open: the arrival, the time the write takes and
    each net's level at each strike instant."""
    cell = bench.cell
    copies = [Copy(index, opening(value)) for index, value in enumerate((1, 0))]
    watched = dict.fromkeys([*bench.nets, *(net.lower() for net in cell.storage_nets()),
                             *(pin.lower() for pin in cell.data_pins)])
    vectors = [f"v({bench.node(copy, net)})" for copy in copies for net in watched]
    session = spice.Session(bench.folder / "late-control", bench.deck(copies, "late control"), "late-control")
    try:
        data = bench.simulate(session, copies, vectors)
    finally:
        session.close()
    nets = late_nets(bench)
    arrival, unstruck, conditions, levels = {}, {}, [], {}
    for copy in copies:
        value, label = copy.condition.data, copy.condition.label(cell)
        times = []
        for pin in cell.data_pins:
            found = crossings(data["time"], data[f"v({bench.node(copy, pin)})"], bench.vdd / 2, rising=bool(value))
            if len(found) != 1:
                raise RefusedRun(f"{cell.name} at {bench.corner}: {pin} crosses mid-rail {len(found)} times in the "
                                 f"unstruck '{label}'")
            times.append(found[0])
        if max(times) - min(times) > PLACEMENT:
            raise RefusedRun(f"{cell.name} at {bench.corner}: {' and '.join(cell.data_pins)} arrive "
                             f"{(max(times) - min(times)) * 1e12:.1f} ps apart")
        arrival[value] = bench.arrival[value] = times[0]
        took = written(bench, data, copy, times[0])
        upset, _ = bench.judge(data, copy)
        if took is None or upset:
            raise RefusedRun(f"{cell.name} at {bench.corner}: the unstruck write of {value} does not complete with "
                             f"the clock held open")
        unstruck[value] = took
        for after in instants(took):
            condition = replace(copy.condition, after=after)
            conditions.append(condition)
            at = bench.strike_time(condition)
            levels[condition] = {net: float(np.interp(at, data["time"], data[f"v({bench.node(copy, net)})"]))
                                 for net in nets}
    return Late(conditions, [], arrival, unstruck, levels=levels)


def written(bench, data, copy, arrival):
    """Time the write of one copy takes from the data's arrival, or None.

    A struck storage node is left out. Once the other three hold the new value it returns by itself, as from any
    single upset of the core, and the confirmation run with the closing edge at the hardened setup time checks
    that it does."""
    levels = write_levels(bench.cell, copy)
    waves = {net: data[f"v({bench.node(copy, net)})"] for net in levels}
    return completion(data["time"], waves, levels, bench.vdd, arrival)


def write_levels(cell, copy):
    """Storage nodes whose levels mark the end of a copy's write."""
    levels = final_levels(cell, copy.condition)
    if copy.strike is not None and copy.strike.net in levels:
        levels = {net: level for net, level in levels.items() if net != copy.strike.net}
    return levels


def moved(bench, data, copy):
    strike = copy.strike
    window = data["time"] >= strike.time
    excursion = float(np.max(np.abs(data[f"v({bench.node(copy, strike.net)})"][window] - strike.level)))
    check_moved(excursion, f"{bench.cell.name} at {bench.corner}: a {bench.ceiling:g} fC strike on {strike.net} "
                           f"({copy.condition.label(bench.cell)})")
    return excursion


def open_strikes(bench, late, groups):
    """Every late strike at the ceiling with the clock held open, one deck for each strike time: the time each
    write takes. Each deck's session stays open in groups for the confirmation."""
    nets = late_nets(bench)
    for condition in late.conditions:
        for net in nets:
            level = late.levels[condition][net]
            late.strikes.append(Strike(net, condition, bench.strike_time(condition), bench.sign(level), level, None))
    by_time = {}
    for strike in late.strikes:
        by_time.setdefault(strike.time, []).append(strike)
    for number, strikes in enumerate(by_time.values()):
        name = f"late{number}"
        copies = [Copy(index, strike.condition, strike) for index, strike in enumerate(strikes)]
        session = spice.Session(bench.folder / name, bench.deck(copies, name), name)
        groups.append((session, copies))
        data = bench.simulate(session, copies, bench.strike_vectors(copies))
        for copy in copies:
            strike = copy.strike
            strike.excursion = moved(bench, data, copy)
            strike.completion = written(bench, data, copy, late.arrival[strike.condition.data])
            if strike.completion is None:
                raise RefusedRun(f"{bench.cell.name} at {bench.corner}: the write struck on {strike.net} "
                                 f"({strike.condition.label(bench.cell)}) has not completed at the end of the "
                                 f"open-clock run")


def closing(bench, session, copy, condition):
    """Lines that give a copy's clock sources the closing edge of a condition."""
    return [session.alter_pwl(f"v{bench.pin_source(copy, pin)}", bench.pin_points(condition, pin))
            for pin in bench.cell.clock_pins]


def confirm(bench, late, session, copies):
    """One deck's strikes again, with the closing edge the hardened setup time after the data's arrival. Every
    copy's clock must have closed, and where a storage node is struck the edge must land where it was put."""
    cell = bench.cell
    placed = [Copy(copy.index, replace(copy.condition, setup=late.setup), copy.strike) for copy in copies]
    setup = [line for copy in placed for line in closing(bench, session, copy, copy.condition)]
    clock = cell.clock_pins[0]
    vectors = list(dict.fromkeys(bench.strike_vectors(placed) + [f"v({bench.node(copy, clock)})" for copy in placed]))
    data = bench.simulate(session, placed, vectors, setup)
    storage = {net.lower() for net in cell.storage_nets()}
    for copy in placed:
        edges = crossings(data["time"], data[f"v({bench.node(copy, clock)})"], bench.vdd / 2, rising=False)
        wanted = late.arrival[copy.condition.data] + late.setup
        if not len(edges) or (copy.strike.net in storage and abs(edges[-1] - wanted) > EDGE_PLACEMENT):
            raise RefusedRun(f"{cell.name} at {bench.corner}: the clock of '{copy.condition.label(cell)}', struck "
                             f"on {copy.strike.net}, does not close {late.setup * 1e12:.0f} ps after the data")
        moved(bench, data, copy)
        copy.strike.lost, copy.strike.undecided = bench.judge(data, copy)


def short(bench, late):
    """The worst strike with the closing edge a setup step early, beside unstruck copies at both setup times
    that check where the edge lands and that the plain write survives it."""
    cell, value = bench.cell, late.worst.condition.data
    early = late.setup - SETUP_STEP
    copies = [Copy(0, replace(late.worst.condition, setup=early), late.worst),
              Copy(1, replace(opening(value), setup=early)),
              *(Copy(2 + index, replace(opening(written_value), setup=late.setup))
                for index, written_value in enumerate((1, 0)))]
    vectors = []
    for copy in copies:
        nets = list(final_levels(cell, copy.condition))
        if copy.strike:
            nets = [copy.strike.net, *nets]
        else:
            nets = [cell.data_pins[0].lower(), cell.clock_pins[0].lower(), *nets]
        vectors += [f"v({bench.node(copy, net)})" for net in dict.fromkeys(nets)]
    session = spice.Session(bench.folder / "late-short", bench.deck(copies, "late short"), "late-short")
    try:
        data = bench.simulate(session, copies, vectors)
    finally:
        session.close()
    for copy in copies[1:]:
        condition = copy.condition
        label = condition.label(cell)
        edges = crossings(data["time"], data[f"v({bench.node(copy, cell.clock_pins[0])})"], bench.vdd / 2,
                          rising=False)
        if len(edges) != 1 or abs(edges[0] - late.arrival[condition.data] - condition.setup) > EDGE_PLACEMENT:
            landed = ", ".join(f"{(edge - late.arrival[condition.data]) * 1e12:.1f}" for edge in edges) or "none"
            raise RefusedRun(f"{cell.name} at {bench.corner}: the closing edge of the unstruck '{label}' does not "
                             f"land {condition.setup * 1e12:.0f} ps after the data (it lands at {landed} ps)")
        upset, _ = bench.judge(data, copy)
        if upset:
            raise RefusedRun(f"{cell.name} at {bench.corner}: the unstruck '{label}' loses the write")
    moved(bench, data, copies[0])
    late.short_lost, _ = bench.judge(data, copies[0])
