"""Decks that hold several copies of a cell, each with its own supply, sources, load and start state."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wardix.characterise import spice
from wardix.characterise.measure import ramp_length


# every output's load unless a run sets its own
KEPT_LOAD = 1e-15


class NetlistError(RuntimeError):
    """An extracted netlist that is missing or lacks what the bench needs."""


def subckt_ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise NetlistError(f"{cell}: no extracted netlist at {path} (run signoff extract first)")
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.I | re.M)
    if not found:
        raise NetlistError(f"{cell}: {path} has no .subckt {cell}")
    return found.group(1).split(), text


def inner_nets(text):
    """Every net name that appears on a device line of the netlist."""
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xmrc" and not line.startswith("."):
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    return nets


def ramp(start_level, end_level, start, slew, vdd):
    """PWL points of one straight edge whose 50 % point is at start + half its length."""
    length = ramp_length(slew)
    return [(start, start_level * vdd), (start + length, end_level * vdd)]


@dataclass
class Copy:
    """One instance of the cell in a deck."""
    name: str
    levels: dict                      # pin -> level at time 0
    state: dict = field(default_factory=dict)   # inner net -> level, held in the operating point

    def node(self, pin):
        return f"{pin.lower()}_{self.name}"

    def source(self, pin):
        return f"v{pin.lower()}_{self.name}"

    def supply(self):
        return f"vdd_{self.name}"


class Deck:
    """followers: {pin: leader} of inputs that take their leader's level and edges, as the A and B pins of a
    duplexed cell do in use. ties: {pin: level} of inputs held for the whole run, such as an inactive reset.
    models: lines that bring in the device models, temperature and vdd parameter, such as signoff's header, in
    place of the corner's own."""

    def __init__(self, cell, netlist, corner, inputs, outputs, copies, grid=False, followers=None, ties=None,
                 models=None):
        self.cell, self.corner, self.inputs, self.outputs, self.grid = cell, corner, inputs, outputs, grid
        self.models = list(models) if models is not None else spice.model_lines(corner)
        self.followers = dict(followers or {})
        self.ties = dict(ties or {})
        self.copies = {copy.name: copy for copy in copies}
        self.ports, text = subckt_ports(netlist, cell)
        self.netlist = Path(netlist).resolve()
        known = {port.upper() for port in self.ports}
        named = [*inputs, *self.followers, *self.ties, *outputs, "VDD", "VSS"]
        missing = [pin for pin in named if pin.upper() not in known]
        if missing:
            raise NetlistError(f"{cell}: the netlist has no port {', '.join(missing)}")
        floating = [port for port in self.ports if port.upper() not in {pin.upper() for pin in named}]
        if floating:
            raise NetlistError(f"{cell}: port {', '.join(floating)} would float, as the bench neither drives nor loads it")
        nets = inner_nets(text)
        for copy in copies:
            absent = [net for net in copy.state if net.lower() not in nets]
            if absent:
                raise NetlistError(f"{cell}: the netlist has no storage net {', '.join(absent)}")

    def text(self):
        vdd = self.corner.vdd
        lines = [f"* {self.cell} characterisation at {self.corner.name}", *self.models,
                 f".include {self.netlist}"]
        for copy in self.copies.values():
            lines.append(f"{copy.supply()} {copy.node('vdd')} 0 {vdd:g}")
            for pin in [*self.inputs, *self.followers]:
                level = copy.levels[self.followers.get(pin, pin)] * vdd
                lines.append(f"{copy.source(pin)} {copy.node(pin)} 0 pwl(0 {level:g} 1 {level:g})")
            for pin, level in self.ties.items():
                lines.append(f"{copy.source(pin)} {copy.node(pin)} 0 {level * vdd:g}")
            for pin in self.outputs:
                lines.append(f"c{pin.lower()}_{copy.name} {copy.node(pin)} 0 {KEPT_LOAD * 1e15:g}f")
            nodes = []
            for port in self.ports:
                nodes.append("0" if port.upper() == "VSS" else copy.node(port))
            lines.append(f"x{copy.name} {' '.join(nodes)} {self.cell}")
            lines += [f".ic v(x{copy.name}.{net})={level * vdd:g}" for net, level in copy.state.items()]
        if self.grid:
            lines += ["vgrid grid 0 pwl(0 0 1 0)", "rgrid grid 0 1e6"]
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def open(self, folder, name):
        return spice.Session(folder, self.text(), name)

    def setup(self, session, waves, loads, windows=(), loaded=None):
        """alter lines for {copy: {pin: points}}, {copy: farads} on the loaded outputs (the first output unless
        named) and the fine windows [(start, end, step)].

        Each fine window is a run of breakpoints on an unconnected source, so that the solver takes no step longer
        than the window's step there and is free elsewhere."""
        lines = []
        if self.grid:
            times = sorted({round(float(t), 16) for start, end, step in windows
                            for t in np.arange(start, end + step / 2, step)} | {0.0})
            times.append(max(times) + 1.0)
            lines.append(session.alter_pwl("vgrid", [(t, 1e-3 * (index % 2)) for index, t in enumerate(times)]))
        for name, pins in waves.items():
            copy = self.copies[name]
            for pin, points in pins.items():
                level = copy.levels[pin] * self.corner.vdd
                points = [(0.0, level), *points, (points[-1][0] + 1.0, points[-1][1])]
                for driven in [pin, *(follower for follower, leader in self.followers.items() if leader == pin)]:
                    lines.append(session.alter_pwl(copy.source(driven), points))
        for name, farads in loads.items():
            for pin in loaded or self.outputs[:1]:
                lines.append(f"alter c{pin.lower()}_{name} = {farads:.6e}")
        return lines

    def vectors(self):
        """Output voltages and supply currents of every copy."""
        found = []
        for copy in self.copies.values():
            found += [f"v({copy.node(pin)})" for pin in self.outputs]
            found.append(f"i({copy.supply()})")
        return found
