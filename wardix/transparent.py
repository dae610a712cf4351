"""Transparent-write bench of the plain DICE latch: D moves while GATE is held high."""

import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wardix.characterise import spice
from wardix.characterise.bench import NetlistError
from wardix.characterise.measure import MeasureError, last_crossing
from wardix.dice import DICE
from wardix.seu import netlist as reader
from wardix.write import FAILURES, OPTIONS, cpu, library_of, signoff_inputs

CELLS = {"wdx_dicelat_1": ("D", "GATE", "Q")}
DRIVERS = ("sg13g2_buf_1", "sg13g2_inv_1")

# timeline at the source of D, seconds: the latch starts at 0, D rises and then falls, each edge followed by
# one window in which the write must complete
FIRST_EDGE = 1e-9
WINDOW = 20e-9
RAMP = 50e-12
MAX_STEP = 10e-12

# a node has settled within this share of vdd of its written level
SETTLE_SHARE = 0.1


@dataclass(frozen=True)
class Write:
    value: int
    edge: float          # source edge, seconds
    end: float           # end of the window, seconds


WRITES = (Write(1, FIRST_EDGE, FIRST_EDGE + WINDOW), Write(0, FIRST_EDGE + WINDOW, FIRST_EDGE + 2 * WINDOW))


def written_levels(value, output):
    """Level of Q and of every storage node once value is written."""
    return {output: value, **DICE[value]}


def settled_since(time, volts, level, vdd, start, end, what):
    """When the wave last entered the band about its level inside [start, end], or None if it is outside at the
    end."""
    time = np.asarray(time, float)
    volts = np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasureError(f"{what}: a wave and time of unequal length, or too few samples")
    if not np.isfinite(volts).all():
        raise MeasureError(f"{what} holds a nan")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"{what}: the window {start * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the run")
    inside = (time >= start) & (time <= end)
    window_time, window_volts = time[inside], volts[inside]
    near = np.abs(window_volts - level * vdd) <= SETTLE_SHARE * vdd
    if not near[-1]:
        return None
    away = np.flatnonzero(~near)
    return float(window_time[away[-1] + 1]) if away.size else float(window_time[0])


def judge(time, waves, vdd, output, data_pin, writes=WRITES):
    """[(value, write time in seconds or None)] for each write: the time runs from D's 50 % crossing at the pin to
    the moment that Q and the four storage nodes have all settled at the written levels, and None is a write
    that has not completed by the end of its window."""
    found = []
    for write in writes:
        start = last_crossing(time, waves[data_pin], 0.5 * vdd, write.value == 1, what=data_pin,
                              after=write.edge)
        if start > write.end:
            raise MeasureError(f"{data_pin} does not reach mid-rail inside the window of writing {write.value}")
        moments = [settled_since(time, waves[net], level, vdd, write.edge, write.end, net)
                   for net, level in written_levels(write.value, output).items()]
        done = None if None in moments else max(moments) - start
        found.append((write.value, done))
    return found


def figures(results):
    """stuck_writes and, over the writes that completed, slowest_write_ns."""
    stuck = sum(1 for _, took in results if took is None)
    done = [took for _, took in results if took is not None]
    found = {"stuck_writes": stuck}
    if done:
        found["slowest_write_ns"] = max(done) * 1e9
    return found


class Bench:
    def __init__(self, cell, netlist, corner, vdd, header, folder):
        if cell not in CELLS:
            raise ValueError(f"no transparent-write bench for {cell}")
        self.cell = cell
        self.data, self.gate, self.output = CELLS[cell]
        self.corner = corner
        self.vdd = vdd
        self.header = header
        self.folder = Path(folder)
        self.subckt = reader.read_subckt(netlist, cell)
        nets = self.subckt.nets()
        missing = [net for net in DICE[1] if net not in nets]
        if missing:
            raise NetlistError(f"{cell}: the netlist has no storage net {', '.join(missing)} (the labels are lost)")
        ports = {port.lower() for port in self.subckt.ports}
        absent = [pin for pin in (self.data, self.gate, self.output, "VDD", "VSS") if pin.lower() not in ports]
        if absent:
            raise NetlistError(f"{cell}: the netlist has no port {', '.join(absent)}")
        self.drivers = reader.kit_subckts(spice.pdk_root(), DRIVERS)

    def node(self, net):
        return reader.node_name(net, "dut")

    def data_points(self):
        points, level = [(0.0, 0.0)], 0
        for write in WRITES:
            points += [(write.edge, level * self.vdd), (write.edge + RAMP, write.value * self.vdd)]
            level = write.value
        return " ".join(f"{moment:.6e} {volts:.6g}" for moment, volts in points)

    def deck(self):
        connections = {"VDD": "vdd", "VSS": "0"}
        for pin in (self.data, self.gate, self.output):
            connections[pin] = self.node(pin)
        lines = [f"* {self.cell} transparent write at {self.corner}", *self.header, OPTIONS, self.drivers,
                 f"vsupply vdd 0 {self.vdd:g}",
                 f"vsrc_data src_data 0 pwl({self.data_points()})",
                 f"vsrc_gate src_gate 0 {self.vdd:g}",
                 f"xdrv_data {connections[self.data]} src_data vdd 0 sg13g2_buf_1",
                 f"xdrv_gate {connections[self.gate]} src_gate vdd 0 sg13g2_buf_1",
                 f"xload_output load_output {connections[self.output]} vdd 0 sg13g2_inv_1",
                 *reader.flatten(self.subckt, "dut", connections)]
        lines += [f".ic v({self.node(net)})={level * self.vdd:g}" for net, level in DICE[0].items()]
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def run(self):
        nets = [self.data, self.output, *DICE[1]]
        vectors = [f"v({self.node(net)})" for net in nets]
        session = spice.Session(self.folder, self.deck(), "transparent")
        try:
            waves = session.transient(WRITES[-1].end, MAX_STEP, vectors)
        finally:
            session.close()
        named = {net: waves[vector] for net, vector in zip(nets, vectors)}
        return judge(waves["time"], named, self.vdd, self.output, self.data)


def record_name(corner, seed):
    return f"{corner}-{seed}.json" if seed else f"{corner}.json"


def from_signoff(cell):
    header, netlist, corner, vdd, folder = signoff_inputs()
    return Bench(cell, netlist, corner, vdd, [f".include {header}"], folder / "transparent")


def standalone(cell, netlist, corner_name, out):
    corner, _ = library_of(corner_name)
    return Bench(cell, netlist, corner_name, corner.vdd, spice.model_lines(corner),
                 (out / cell / corner_name).resolve())


def main(argv=None):
    os.environ["PDK"] = "ihp-sg13g2"
    parser = argparse.ArgumentParser(prog="python -m wardix.transparent")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, help="run without signoff on this netlist, nominal models")
    parser.add_argument("--corner", help="with --netlist: a corner of signoff/wardix.toml")
    parser.add_argument("--out", type=Path, default=Path("build/transparent"))
    args = parser.parse_args(argv)
    try:
        if args.netlist is not None:
            if not args.corner:
                raise ValueError("--netlist needs --corner")
            bench = standalone(args.cell, args.netlist, args.corner, args.out)
        else:
            bench = from_signoff(args.cell)
        started = cpu()
        results = bench.run()
        spent = cpu() - started
    except FAILURES as error:
        print(f"wardix.transparent: {error}", file=sys.stderr)
        return 1
    for value, took in results:
        detail = "not completed" if took is None else f"{took * 1e9:.3f} ns"
        print(f"wardix.transparent: {bench.cell} at {bench.corner}, writing {value}: {detail}", file=sys.stderr)
    seed = os.environ.get("SIGNOFF_SEED", "")
    folder = args.out / args.cell
    folder.mkdir(parents=True, exist_ok=True)
    (folder / record_name(bench.corner, seed)).write_text(json.dumps(
        {"cell": args.cell, "corner": bench.corner, "seed": seed, "results": [
            {"written": value, "write_ns": None if took is None else round(took * 1e9, 4)}
            for value, took in results], "cpu_s": round(spent, 2)}) + "\n")
    for name, value in figures(results).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spent:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
