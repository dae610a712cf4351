"""Two storage nodes of a DICE core struck together, to check the table of pairs that flip it."""

from itertools import combinations

from wardix.dice import DICE_PAIRS
from wardix.seu.search import LogSearch
from wardix.seu.strike import Bench, Result, Strike, conditions


def hold_bench(cell, netlist, corner, vdd, header, shape, ceiling, folder, ratio):
    only = [condition for condition in conditions(cell) if condition.kind == "hold"]
    return Bench(cell, netlist, corner, vdd, header, shape, ceiling, folder, only=only, ratio=ratio)


def core_pairs(cell):
    """Every pair of storage nodes of one stage (a DICE core, or a kit latch's two nodes)."""
    return [pair for stage in cell.stages for pair in combinations(stage.nets(), 2)]


def run(bench):
    """Every pair of storage nodes of one core in every hold condition, both nodes with the same charge."""
    levels = bench.control()
    strikes = []
    for condition in bench.conditions():
        time = bench.strike_time(condition)
        for first, second in core_pairs(bench.cell):
            low, high = levels[condition][first], levels[condition][second]
            strike = Strike(first, condition, time, bench.sign(low), low, LogSearch(bench.ceiling, ratio=bench.ratio))
            strike.partner = ((second, bench.sign(high), high),)
            strikes.append(strike)
    bench.strike(strikes)
    return Result(bench.cell.name, bench.corner, bench.cell.storage_nets(), strikes, bench.runs)


def pair_of(strike):
    return frozenset([strike.net, strike.partner[0][0]])


def listed(pair, stored, table):
    """Whether the DICE table lists a pair, by its names with a core's prefix (m_ or s_) dropped."""
    return frozenset(net[2:] if net[:2] in ("m_", "s_") else net for net in pair) in table[stored]


def least_by_pair(result):
    """{(pair, stored): charge or None}, the least critical charge over the data values."""
    found = {}
    for strike in result.strikes:
        key = (pair_of(strike), strike.condition.stored)
        charge = strike.search.critical()
        if key not in found or (charge is not None and (found[key] is None or charge < found[key])):
            found[key] = charge
    return found


def unlisted(result, table=DICE_PAIRS):
    """(pair, stored) of every pair that flips the cell and that the table does not list."""
    return sorted((tuple(sorted(pair)), stored) for (pair, stored), charge in least_by_pair(result).items()
                  if charge is not None and not listed(pair, stored, table))


def silent(result, table=DICE_PAIRS):
    """(pair, stored) of every pair in the table that did not flip the cell up to the ceiling."""
    return sorted((tuple(sorted(pair)), stored) for (pair, stored), charge in least_by_pair(result).items()
                  if charge is None and listed(pair, stored, table))


def table_text(results, ceiling, table=DICE_PAIRS):
    """A list-table of pair critical charges from {corner: Result}."""
    corners = list(results)
    first = results[corners[0]]
    keys = sorted(least_by_pair(first), key=lambda key: (-key[1], sorted(key[0])))
    lines = [f".. list-table:: {first.cell}, two storage nodes struck together (fC, least of both data values)",
             "   :header-rows: 1", "", "   * - Pair", "     - Stored", "     - In the table"]
    lines += [f"     - {corner}" for corner in corners]
    for pair, stored in keys:
        lines += [f"   * - {' and '.join(sorted(pair))}", f"     - {stored}",
                  f"     - {'yes' if listed(pair, stored, table) else 'no'}"]
        for corner in corners:
            charge = least_by_pair(results[corner])[(pair, stored)]
            lines.append(f"     - {f'none up to {ceiling:g}' if charge is None else f'{charge:.3g}'}")
    return "\n".join(lines) + "\n"
