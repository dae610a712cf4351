"""Figures and per-net tables of a strike run."""

import csv
from pathlib import Path

from wardix.seu.late import missed_nets
from wardix.seu.search import least

# the figure that each write search gives
HARDENED = {"late": "hardened_setup_ps", "open": "hardened_open_ps", "slave": "hardened_high_ps"}

COLUMNS = ["net", "condition", "strike_ps", "corner", "critical_fc", "excursion_v", "level_v"]
LATE_COLUMNS = ["net", "written", "after_ps", "strike_ps", "corner", "open_write_ps", "searched_write_ps",
                "at_setup", "excursion_v", "level_v"]


def critical_text(strike, ceiling):
    charge = strike.search.critical()
    if charge is None:
        return f"no upset up to {ceiling:g} fC"
    if strike.search.at_floor:
        return f"at or below {charge:g} fC"
    return f"{charge:.3g}"


def rows(result, cell, ceiling):
    found = []
    for strike in result.strikes:
        condition = strike.condition.label(cell)
        if strike.undecided:
            condition += " (undecided at the ceiling)"
        found.append({"net": strike.net, "condition": condition, "strike_ps": f"{strike.time * 1e12:.1f}",
                      "corner": result.corner, "critical_fc": critical_text(strike, ceiling),
                      "excursion_v": f"{strike.excursion:.3f}", "level_v": f"{strike.level:.3f}"})
    return found


def late_rows(late, corner):
    """One row for each late or slave-write strike: the write's time with the clock open, and its fate where it was
    placed at the hardened time."""
    found = []
    for strike in late.strikes:
        fate = "not placed" if strike.lost is None else "lost" if strike.lost else "kept"
        if strike.undecided:
            fate += " (undecided)"
        found.append({"net": strike.net, "written": strike.condition.data,
                      "after_ps": f"{strike.condition.after * 1e12:.0f}", "strike_ps": f"{strike.time * 1e12:.1f}",
                      "corner": corner, "open_write_ps": f"{strike.completion * 1e12:.1f}",
                      "searched_write_ps": "" if strike.searched is None else f"{strike.searched * 1e12:.1f}",
                      "at_setup": fate,
                      "excursion_v": f"{strike.excursion:.3f}", "level_v": f"{strike.level:.3f}"})
    return found


def write(path, table, columns=COLUMNS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        writer.writerows(table)


def figures(result, cell, named):
    """Counts that the specification bounds, from the strikes that were run. named: the conditions in which
    every net must be struck. A duplexed cell must also have every net of each search's set struck at each of its
    instants and confirmed by a placed strike for each written value."""
    storage = set(net.lower() for net in cell.storage_nets())
    hold = [strike for strike in result.strikes if strike.condition.kind == "hold"]
    edge = [strike for strike in result.strikes if strike.condition.kind == "edge"]
    on_storage = [strike for strike in hold if strike.net in storage]

    def upset(strikes):
        return sum(1 for strike in strikes if strike.search.upsets)

    struck = {}
    for strike in result.strikes:
        struck.setdefault(strike.condition, set()).add(strike.net)
    unstruck = {net for condition in named for net in result.nets if net not in struck.get(condition, set())}
    found = {"storage_upsets": upset(on_storage), "storage_strikes": len(on_storage),
             "hold_upsets": upset(hold), "hold_strikes": len(hold),
             "edge_upsets": upset(edge), "edge_strikes": len(edge)}
    if not cell.duplexed:
        return {**found, "upsets": upset(hold) + upset(edge), "unstruck_nets": len(unstruck), "runs": result.runs}

    searches = {"late": result.late, "open": result.open}
    if cell.slave_writes:
        searches["slave"] = result.slave
    losses = 0
    for kind, written in searches.items():
        if written is None or written.setup is None:
            raise ValueError(f"{cell.name}: the {kind} strikes did not run")
        unstruck |= missed_nets(written, cell, result.nets)
        placed = [strike for strike in written.strikes if strike.lost is not None]
        lost = sum(1 for strike in placed if strike.lost)
        losses += lost
        found.update({f"{kind}_strikes": len(placed), f"{kind}_losses": lost,
                      HARDENED[kind]: round(written.setup * 1e12)})
    return {**found, "upsets": upset(hold) + upset(edge) + losses, "unstruck_nets": len(unstruck),
            "runs": result.runs, "reruns": result.reruns}


def least_by_net(result, kind):
    """{net: (condition, charge)} of the least critical charge of each net among the strikes of one kind."""
    found = {}
    for net in result.nets:
        charges = {strike.condition: strike.search.critical() for strike in result.strikes
                   if strike.net == net and strike.condition.kind == kind}
        if charges:
            found[net] = least(charges)
    return found
