"""Strikes while a duplexed cell writes: late data at the closing edge, settled data from the opening edge, and the
slave's write in a flip-flop."""

import copy
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from wardix.characterise import spice
from wardix.characterise.bench import NetlistError
from wardix.characterise.measure import crossings
from wardix.seu.strike import (EDGE_AT, WRITE_STEP, Condition, RefusedRun, Slot, Strike, alternate, final_levels,
                               single)

# strike instants after the data's arrival or the opening edge
STEP = 50e-12
WRITTEN = (1, 0)
# The search runs at the bench's usual step, which read a struck write up to 7 ps early against a run at 1 ps and
# reltol 1e-4. Strikes whose write took within this of the longest are timed again at WRITE_STEP.
RETIME_WINDOW = 15e-12
# the hardened setup, open and high times are whole numbers of these
SETUP_STEP = 25e-12
# a storage node has switched once past this share of the swing
DONE = 0.9
# the data pins, or the clock pins, must cross this close together
PLACEMENT = 1e-12
# A closing edge must land this close to where the setup time puts it, a fifth of the setup step. The clock
# driver's delay is taken from a run with settled data, and a write in flight moves it by a picosecond or two,
# and a struck storage node reaches the enable through the write gates' overlap.
EDGE_PLACEMENT = 5e-12


@dataclass
class Late:
    kind: str                   # late: data arriving before the closing edge; open: the first stage's write from
                                # the opening edge, the data settled; slave: the slave's write
    conditions: list            # clock held open, each written value and strike instant
    strikes: list
    arrival: dict               # written value -> the data's arrival (or the opening edge) from the slot's start, s
    unstruck: dict              # written value -> time the unstruck write takes from the arrival, s
    setup: float = None         # the hardened setup time (late), open time (open) or high time (slave)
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
    """Strike times after the arrival: every STEP until the unstruck write has completed."""
    count = math.floor(round(unstruck / STEP, 6))
    return [round(index * STEP, 13) for index in range(count + 1)]


def setup_time(longest):
    """The longest write rounded up to the next SETUP_STEP, with no margin added."""
    return math.ceil(round(longest / SETUP_STEP, 6)) * SETUP_STEP


def worst(strikes):
    """The strike whose write took longest, the first of equals."""
    return max(strikes, key=lambda strike: strike.completion)


def hardened(late):
    """(hardened time, worst strike) from the open-clock writes. A write that never completed gives no figure."""
    unfinished = [strike for strike in late.strikes if strike.completion is None]
    unfinished += [None for took in late.unstruck.values() if took is None]
    if unfinished or not late.strikes:
        raise RefusedRun(f"{len(unfinished)} {late.kind} writes did not complete with the clock open, and "
                         f"{len(late.strikes)} were struck, so there is no hardened time")
    return setup_time(late.longest), worst(late.strikes)


def set_nets(cell, nets, kind):
    """The nets a search strikes, from the cell's signal nets: every net but the other side's write path (late,
    open) or but the B side's slave write path (slave)."""
    excluded = cell.other_slave if kind == "slave" else cell.other_side
    other = {net.lower() for net in excluded}
    missing = sorted(other - set(nets))
    if missing:
        raise NetlistError(f"{cell.name}: the netlist has no net {', '.join(missing)} of the path that the {kind} "
                           f"search leaves out")
    return [net for net in nets if net not in other]


def struck_nets(bench, kind):
    return set_nets(bench.cell, bench.nets, kind)


def opening(cell, kind, value):
    """The write of one value with the clock held open: the first stage for late data and from the opening edge,
    the last for the slave."""
    stage = cell.stages[-1] if kind == "slave" else cell.stages[0]
    return Condition(kind, stage.transparent, value, 1 - value)


def run(bench, workers=None):
    """Hold and closing-edge strikes, then the late data, the write from the opening edge and, in a flip-flop, the
    slave's write. The searches need only the closing edges of the first part, so they run side by side, one
    worker each, on the cores this process may use."""
    result = bench.run()
    kinds = ["late", "open", *(["slave"] if bench.cell.slave_writes else [])]
    workers = min(len(kinds), workers or spice.usable_cores())
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            found = {kind: pool.submit(search_apart, bench, kind) for kind in kinds}
            found = {kind: future.result() for kind, future in found.items()}
    else:
        found = {kind: search_apart(bench, kind) for kind in kinds}
    for kind, (late, (runs, reruns, retries)) in found.items():
        setattr(result, kind, late)
        bench.runs += runs
        bench.reruns += reruns
        bench.retries += retries
    result.runs, result.reruns = bench.runs, bench.reruns
    return result


def search_apart(bench, kind):
    """One search on a copy of the bench (a worker's, or this process's), and the runs, reruns and retries it
    added. Each search has run folders of its own, named after its kind."""
    bench = fresh_counts(bench)
    late = search(bench, kind)
    return late, (bench.runs, bench.reruns, bench.retries)


def fresh_counts(bench):
    """A copy of the bench whose run counts start at zero, so that a search counts only its own runs, and whose
    timings of the data and clocks are its own."""
    fresh = copy.copy(bench)
    fresh.runs = fresh.reruns = fresh.retries = 0
    fresh.arrival, fresh.clock_delay = dict(bench.arrival), dict(bench.clock_delay)
    return fresh


def search(bench, kind):
    """The open-clock control, every strike with the clock held open, the hardened time from the longest write,
    each net's worst instant for each value again with the closing edge placed, and the worst strike a step
    earlier."""
    cell = bench.cell
    for value in WRITTEN:
        edge = Condition("edge", opening(cell, kind, value).clock, value, 1 - value)
        if edge not in bench.edge_offset:
            raise RefusedRun(f"{cell.name} at {bench.corner}: no closing edge was timed with the data at {value}, "
                             f"so the {kind} strikes cannot be placed")
        bench.clock_delay[(kind, value)] = bench.edge_offset[edge] - EDGE_AT
    late = control(bench, kind)
    open_strikes(bench, late)
    late.setup, late.worst = hardened(late)
    confirm(bench, late)
    short(bench, late)
    return late


def window(data, copy, number, bench):
    """Arrays of one slot, from its start to its read."""
    start = copy.start(number)
    end = start + bench.read_time(copy.slots[number].condition)
    inside = (data["time"] >= start) & (data["time"] <= end)
    return {name: values[inside] for name, values in data.items()}


def arrival_pins(cell, kind):
    return cell.data_pins if kind == "late" else cell.clock_pins


def control(bench, kind):
    """The unstruck write of each value with the clock held open: the arrival, the time the write takes, and each
    net's level at each strike instant."""
    cell = bench.cell
    copies = [single(index, opening(cell, kind, value)) for index, value in enumerate(WRITTEN)]
    pins = arrival_pins(cell, kind)
    watched = dict.fromkeys([*bench.watched(), *(pin.lower() for pin in pins)])
    vectors = [f"v({bench.node(copy, net)})" for copy in copies for net in watched]
    data = bench.run_copies(copies, f"{kind}-control", vectors, step=WRITE_STEP)
    nets = struck_nets(bench, kind)
    arrival, unstruck, conditions, levels = {}, {}, [], {}
    for copy in copies:
        condition = copy.condition
        value, label = condition.data, condition.label(cell)
        rising = bool(value) if kind == "late" else bool(condition.clock)
        times = []
        for pin in pins:
            found = crossings(data["time"], data[f"v({bench.node(copy, pin)})"], bench.vdd / 2, rising=rising)
            if len(found) != 1:
                raise RefusedRun(f"{cell.name} at {bench.corner}: {pin} crosses mid-rail {len(found)} times in the "
                                 f"unstruck '{label}'")
            times.append(found[0])
        if max(times) - min(times) > PLACEMENT:
            raise RefusedRun(f"{cell.name} at {bench.corner}: {' and '.join(pins)} arrive "
                             f"{(max(times) - min(times)) * 1e12:.1f} ps apart")
        arrival[value] = bench.arrival[(kind, value)] = times[0]
        took = written(bench, data, copy, 0)
        upset, _ = bench.judge(data, copy)
        if took is None or upset:
            raise RefusedRun(f"{cell.name} at {bench.corner}: the unstruck write of {value} does not complete with "
                             f"the clock held open ({label})")
        unstruck[value] = took
        for after in instants(took):
            struck = replace(condition, after=after)
            conditions.append(struck)
            at = bench.strike_time(struck)
            levels[struck] = {net: float(np.interp(at, data["time"], data[f"v({bench.node(copy, net)})"]))
                              for net in nets}
    return Late(kind, conditions, [], arrival, unstruck, levels=levels)


def written(bench, data, copy, number):
    """Time one slot's write takes from the arrival, or None.

    A struck storage node is left out. Once the other three hold the new value it returns by itself, as from any
    single upset of the core, and the run with the closing edge at the hardened time checks that it does."""
    slot = copy.slots[number]
    levels = write_levels(bench.cell, slot)
    part = window(data, copy, number, bench)
    waves = {net: part[f"v({bench.node(copy, net)})"] for net in levels}
    arrival = copy.start(number) + bench.arrival[bench.key(slot.condition)]
    return completion(part["time"], waves, levels, bench.vdd, arrival)


def write_levels(cell, slot):
    """Storage nodes whose levels mark the end of a slot's write: the nodes of the stage being written."""
    before = cell.levels({stage.name: slot.condition.stored for stage in cell.stages})
    levels = {net: level for net, level in final_levels(cell, slot.condition).items() if before[net] != level}
    if slot.strike is not None and slot.strike.net in levels:
        levels = {net: level for net, level in levels.items() if net != slot.strike.net}
    return levels


def open_strikes(bench, late):
    """Every strike at the ceiling with the clock held open, slot after slot at the usual step, then the contenders
    for the longest write timed again at WRITE_STEP."""
    for condition in late.conditions:
        for net in struck_nets(bench, late.kind):
            level = late.levels[condition][net]
            late.strikes.append(Strike(net, condition, bench.strike_time(condition), bench.sign(level), level, None))
    bench.run_train(alternate(late.strikes), f"{late.kind}-open", timing(bench))

    chosen = contenders(late.strikes)
    for strike in chosen:
        strike.searched = strike.completion
    bench.run_train(alternate(chosen), f"{late.kind}-timed", timing(bench), WRITE_STEP)


def timing(bench):
    """A train's judge that times each struck write with the clock open."""
    def judge(data, copy, number):
        strike = copy.slots[number].strike
        strike.excursion = bench.moved(data, copy, number)
        strike.completion = written(bench, data, copy, number)
        if strike.completion is None:
            raise RefusedRun(f"{bench.cell.name} at {bench.corner}: the write struck on {strike.net} "
                             f"({strike.condition.label(bench.cell)}) has not completed at the end of its "
                             f"open-clock slot")
        return not bench.judge(data, copy, number)[0]

    return judge


def contenders(strikes, window=RETIME_WINDOW):
    """The strikes whose write took within window of the longest, which can set the hardened time."""
    if not strikes:
        return []
    longest = max(ranked(strike) for strike in strikes)
    return [strike for strike in strikes if strike.completion >= longest - window]


def ranked(strike):
    """A strike's write time, which every ranking needs."""
    if strike.completion is None:
        raise RefusedRun(f"the {strike.condition.kind} write struck on {strike.net} "
                         f"({strike.condition.after * 1e12:.0f} ps) has no completion time to rank")
    return strike.completion


def placed_control(bench, late):
    """Unstruck one-slot copies of each value with the closing edge placed: where the edge lands, and that the
    plain write survives it."""
    cell = bench.cell
    copies = [single(index, replace(opening(cell, late.kind, value), setup=late.setup))
              for index, value in enumerate(WRITTEN)]
    data = bench.run_copies(copies, f"{late.kind}-placed", bench.slot_vectors(copies))
    for copy in copies:
        plain_write_kept(bench, late, data, copy)


def plain_write_kept(bench, late, data, copy):
    """An unstruck one-slot copy with the closing edge placed: the edge lands where it was put, and the write
    survives it."""
    check_edge(bench, late, data, copy, 0, always=True)
    if bench.judge(data, copy)[0]:
        raise RefusedRun(f"{bench.cell.name} at {bench.corner}: the unstruck '{copy.condition.label(bench.cell)}' "
                         f"loses the write")


def check_edge(bench, late, data, copy, number, always=False):
    """The slot's closing edge at the clock pin lands the hardened time after the arrival. Where a storage node is
    struck (or always, for an unstruck copy) it must land within EDGE_PLACEMENT; elsewhere it must only be there."""
    cell = bench.cell
    slot = copy.slots[number]
    condition = slot.condition
    part = window(data, copy, number, bench)
    arrival = copy.start(number) + bench.arrival[bench.key(condition)]
    edges = [edge for edge in crossings(part["time"], part[f"v({bench.node(copy, cell.clock_pins[0])})"],
                                        bench.vdd / 2, rising=not condition.clock) if edge > arrival]
    wanted = arrival + condition.setup
    storage = {net.lower() for net in cell.storage_nets()}
    exact = always or (slot.strike is not None and slot.strike.net in storage)
    if not edges or (exact and abs(edges[-1] - wanted) > EDGE_PLACEMENT):
        landed = ", ".join(f"{(edge - wanted + condition.setup) * 1e12:.1f}" for edge in edges) or "none"
        raise RefusedRun(f"{cell.name} at {bench.corner}: the clock of '{condition.label(cell)}'"
                         + (f", struck on {slot.strike.net}," if slot.strike else "")
                         + f" does not close {condition.setup * 1e12:.0f} ps after the arrival (it closes at "
                         f"{landed} ps)")


def worst_instants(strikes):
    """Each net's strike with the longest open-clock write for each written value, the first of equals."""
    found = {}
    for strike in strikes:
        key = (strike.net, strike.condition.data)
        if key not in found or ranked(strike) > found[key].completion:
            found[key] = strike
    return list(found.values())


def confirm(bench, late):
    """Each net's worst instant for each written value again, with the closing edge the hardened time after the
    arrival. A write that completed before the edge with the clock open is held by the core, so the other instants
    are not run a second time."""
    chosen = worst_instants(late.strikes)
    if not chosen:
        raise RefusedRun(f"{bench.cell.name} at {bench.corner}: the {late.kind} search has no instant to place")
    placed_control(bench, late)
    slots = [Slot(replace(slot.condition, setup=late.setup), slot.strike) for slot in alternate(chosen)]

    def judge(data, copy, number):
        strike = copy.slots[number].strike
        check_edge(bench, late, data, copy, number)
        bench.moved(data, copy, number)
        strike.lost, strike.undecided = bench.judge(data, copy, number)
        return not strike.lost

    bench.run_train(slots, f"{late.kind}-placed", judge)
    unjudged = [strike for strike in chosen if strike.lost is None]
    if unjudged:
        raise RefusedRun(f"{bench.cell.name} at {bench.corner}: {len(unjudged)} {late.kind} strikes were not run "
                         f"with the closing edge placed")


def missed_nets(late, cell, nets):
    """Nets of a search's set that no open strike reached at some instant, or that no placed strike confirms for
    some written value."""
    expected = set_nets(cell, nets, late.kind)
    opened, placed = {}, {}
    for strike in late.strikes:
        if strike.completion is not None:
            opened.setdefault(strike.condition, set()).add(strike.net)
        if strike.lost is not None:
            placed.setdefault(strike.condition.data, set()).add(strike.net)
    missing = {net for condition in late.conditions for net in expected
               if net not in opened.get(condition, set())}
    return missing | {net for value in WRITTEN for net in expected if net not in placed.get(value, set())}


def short(bench, late):
    """The worst strike with the closing edge a setup step early, beside an unstruck copy that checks where the
    edge lands and that the plain write survives it."""
    cell, value = bench.cell, late.worst.condition.data
    early = late.setup - SETUP_STEP
    copies = [single(0, replace(late.worst.condition, setup=early), late.worst),
              single(1, replace(opening(cell, late.kind, value), setup=early))]
    data = bench.run_copies(copies, f"{late.kind}-short", bench.slot_vectors(copies))
    plain_write_kept(bench, late, data, copies[1])
    bench.moved(data, copies[0], 0)
    late.short_lost, _ = bench.judge(data, copies[0])
