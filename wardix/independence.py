"""Independence of the A and B sides of every duplexed cell in a routed block: shared fan-in and A-to-B skew."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from wardix.characterise import corners as specification
from wardix.seu.netlist import NetlistError as SubcktError, read_subckt
from wardix.verilog import Library, LibertyError

CONFIG = Path("signoff/wardix.toml")
WORK_HOME = Path("build/block")
PLATFORM = "ihp-sg13g2"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
RC_RULES = "platforms/ihp-sg13g2/rcx_patterns.rules"
DUPLEXED = "wdx_dup"
STA_SECONDS = 1800


@dataclass(frozen=True)
class Kind:
    a: tuple
    b: tuple
    timing: tuple                     # the A and B clock or enable pins
    edges: tuple                      # their transitions that open or close a write


KINDS = {
    "wdx_duplat_1": Kind(("DA", "GATEA"), ("DB", "GATEB"), ("GATEA", "GATEB"), ("rise", "fall")),
    "wdx_dupdff_1": Kind(("DA", "CLKA"), ("DB", "CLKB"), ("CLKA", "CLKB"), ("rise",)),
}


class IndependenceError(RuntimeError):
    pass


class NetlistError(IndependenceError):
    pass


class TimingError(IndependenceError):
    pass


# liberty

@dataclass(frozen=True)
class CellView:
    pins: dict
    sequential: bool


def read_cells(paths):
    """Pin directions and storage of every cell in the Liberty files; a cell named twice is refused."""
    cells, origin = {}, {}
    for path in paths:
        try:
            library = Library(path, ["*"])
        except LibertyError as error:
            raise IndependenceError(str(error)) from None
        for name, group in library.cells.items():
            if name in cells:
                raise IndependenceError(f"cell {name} is in both {origin[name]} and {path}")
            pins = {}
            for pin in group.children("pin"):
                direction = pin.attributes.get("direction")
                if direction not in ("input", "output", "inout", "internal"):
                    raise IndependenceError(f"{path}:{pin.line}: pin {pin.title()} of {name} has direction "
                                            f"{direction!r}")
                for pin_name in pin.args:
                    pins[pin_name] = direction
            for kind in ("bus", "bundle"):
                if group.children(kind):
                    raise IndependenceError(f"{path}:{group.line}: {name} has {kind} groups, which are not read")
            # The kit's clock gates give their latch as a statetable, so they count as combinational and the trace
            # goes on through their GATE; that can only add to what is shared.
            storage = any(group.children(kind) for kind in ("ff", "latch", "ff_bank", "latch_bank"))
            cells[name] = CellView(pins, storage or name.startswith("wdx_"))
            origin[name] = path
    return cells


# verilog netlist

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<literal>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<mark>[()\[\]{},;.:=#])
    """,
    re.S | re.X,
)
DECLARATIONS = ("input", "output", "inout", "wire", "tri")


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                        # pin -> net, a literal constant, or None when left open
    line: int


@dataclass
class Netlist:
    path: str
    module: str
    ports: dict = field(default_factory=dict)
    buses: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


@dataclass(frozen=True)
class Constant:
    text: str


class Tokens:
    def __init__(self, path, text):
        self.path = path
        self.items = []
        position, line = 0, 1
        while position < len(text):
            match = TOKEN.match(text, position)
            if match is None:
                raise NetlistError(f"{path}:{line}: unexpected character {text[position]!r}")
            kind = match.lastgroup
            if kind not in ("space", "comment", "attribute"):
                value = match.group()
                if kind == "escaped":
                    kind, value = "name", value[1:]
                elif kind == "literal":
                    value = re.sub(r"\s", "", value)
                self.items.append((kind, value, line))
            line += match.group().count("\n")
            position = match.end()
        self.position = 0

    def fail(self, message):
        line = self.items[min(self.position, len(self.items) - 1)][2] if self.items else 1
        return NetlistError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None, None)

    def take(self, kind=None, value=None):
        if self.position >= len(self.items):
            raise self.fail("the file ends inside a statement")
        token = self.items[self.position]
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = repr(value) if value else f"a {kind}"
            raise self.fail(f"expected {wanted}, found {token[1]!r}")
        self.position += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "mark":
            self.position += 1
            return True
        return False


def net_reference(tokens, netlist):
    """A net, a bit of a bus, or a literal; part selects and concatenations are refused."""
    kind, value, _ = tokens.peek()
    if kind == "literal":
        tokens.take()
        return Constant(value)
    if kind != "name":
        raise tokens.fail(f"expected a net, found {value!r}")
    tokens.take()
    if tokens.accept("["):
        index = tokens.take("literal")[1]
        if not index.isdigit():
            raise tokens.fail(f"bit select {index!r} is not a number")
        tokens.take("mark", "]")
        return f"{value}[{index}]"
    if value in netlist.buses:
        raise tokens.fail(f"the whole bus {value} on one connection")
    return value


def declaration(tokens, netlist, keyword):
    width = None
    if tokens.accept("["):
        high = int(tokens.take("literal")[1])
        tokens.take("mark", ":")
        low = int(tokens.take("literal")[1])
        tokens.take("mark", "]")
        width = range(min(high, low), max(high, low) + 1)
    while True:
        name = tokens.take("name")[1]
        names = [f"{name}[{bit}]" for bit in width] if width is not None else [name]
        if width is not None:
            netlist.buses.add(name)
        if keyword in ("input", "output", "inout"):
            for net in names:
                netlist.ports[net] = keyword
        if tokens.accept(";"):
            return
        tokens.take("mark", ",")


def instance(tokens, netlist, cell):
    name, line = tokens.take("name")[1:]
    if tokens.peek()[1] == "[":
        raise tokens.fail(f"instance array {name}")
    tokens.take("mark", "(")
    pins = {}
    if not tokens.accept(")"):
        while True:
            if tokens.peek()[1] != ".":
                raise tokens.fail(f"connection by position on {name}")
            tokens.take("mark", ".")
            pin = tokens.take("name")[1]
            if pin in pins:
                raise tokens.fail(f"pin {pin} of {name} connected twice")
            tokens.take("mark", "(")
            pins[pin] = None if tokens.peek()[1] == ")" else net_reference(tokens, netlist)
            tokens.take("mark", ")")
            if tokens.accept(")"):
                break
            tokens.take("mark", ",")
    tokens.take("mark", ";")
    netlist.instances.append(Instance(name, cell, pins, line))


def read_netlist(path):
    """The one module of a flat gate-level netlist, as OpenROAD writes it."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    try:
        tokens = Tokens(path, path.read_text())
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not text ({error})") from None
    if not tokens.items:
        raise NetlistError(f"{path}: empty")

    tokens.take("name", "module")
    netlist = Netlist(str(path), tokens.take("name")[1])
    if tokens.accept("#"):
        raise tokens.fail("module parameters")
    if tokens.accept("("):
        if not tokens.accept(")"):
            while True:
                if tokens.peek()[1] in DECLARATIONS:
                    raise tokens.fail("a port list with directions in the header")
                tokens.take("name")
                if tokens.accept(")"):
                    break
                tokens.take("mark", ",")
    tokens.take("mark", ";")

    names = set()
    while True:
        kind, word, _ = tokens.peek()
        if kind is None:
            raise tokens.fail(f"module {netlist.module} has no endmodule")
        if kind != "name":
            raise tokens.fail(f"a statement starting with {word!r}")
        tokens.take()
        if word == "endmodule":
            break
        if word in DECLARATIONS:
            declaration(tokens, netlist, word)
        elif word == "assign":
            target = net_reference(tokens, netlist)
            if isinstance(target, Constant):
                raise tokens.fail("assign to a constant")
            tokens.take("mark", "=")
            source = net_reference(tokens, netlist)
            tokens.take("mark", ";")
            netlist.assigns.append((target, source))
        elif word in ("module", "supply0", "supply1", "parameter", "localparam", "reg", "always", "initial"):
            raise tokens.fail(f"'{word}' in a flat gate-level netlist")
        else:
            instance(tokens, netlist, word)
            if netlist.instances[-1].name in names:
                raise tokens.fail(f"second instance named {netlist.instances[-1].name}")
            names.add(netlist.instances[-1].name)
    if tokens.peek()[0] is not None:
        raise tokens.fail("more than one module, or text after endmodule")
    return netlist


# connectivity

class Block:
    """The netlist joined to its cells: one name for each electrical net, and the driver of each."""

    def __init__(self, netlist, cells):
        self.netlist = netlist
        self.cells = cells
        self.parent = {}
        for target, source in netlist.assigns:
            if not isinstance(source, Constant):
                self.join(target, source)

        self.drivers, self.loads = {}, {}
        for port, direction in netlist.ports.items():
            if direction in ("input", "inout"):
                self.drive(port, ("port", port))
            if direction in ("output", "inout"):
                self.loads.setdefault(self.net(port), []).append(("port", port))
        for target, source in netlist.assigns:
            if isinstance(source, Constant):
                self.drive(target, ("constant", source.text))

        self.by_name = {}
        for item in netlist.instances:
            view = cells.get(item.cell)
            if view is None:
                raise NetlistError(f"{netlist.path}:{item.line}: cell {item.cell} of {item.name} is in no Liberty")
            for pin, net in item.pins.items():
                direction = view.pins.get(pin)
                if direction is None or direction == "internal":
                    raise NetlistError(f"{netlist.path}:{item.line}: {item.cell} has no pin {pin} ({item.name})")
                if not isinstance(net, str):
                    continue
                if direction in ("output", "inout"):
                    self.drive(net, ("pin", item.name, pin))
                if direction in ("input", "inout"):
                    self.loads.setdefault(self.net(net), []).append(("pin", item.name, pin))
            self.by_name[item.name] = item

        for net, drivers in self.drivers.items():
            if len(drivers) > 1:
                raise NetlistError(f"{netlist.path}: net {net} has {len(drivers)} drivers: "
                                   f"{', '.join(describe(driver) for driver in drivers)}")
        for net, loads in self.loads.items():
            if net not in self.drivers:
                raise NetlistError(f"{netlist.path}: net {net} has no driver; it feeds "
                                   f"{', '.join(describe(load) for load in loads[:4])}")

    def net(self, name):
        while self.parent.get(name, name) != name:
            name = self.parent[name]
        return name

    def join(self, first, second):
        first, second = self.net(first), self.net(second)
        if first != second:
            # Keep the port's name, or else the smaller one, so that reports name the net the same way each run.
            ports = self.netlist.ports
            keep, drop = sorted((first, second), key=lambda net: (net not in ports, net))
            self.parent[drop] = keep

    def drive(self, net, driver):
        self.drivers.setdefault(self.net(net), []).append(driver)

    def cone(self, starts):
        """Nets and combinational cells behind the start nets, up to ports and sequential outputs."""
        nets, cells = set(), set()
        queue = [self.net(net) for net in starts]
        while queue:
            net = queue.pop()
            if net in nets:
                continue
            nets.add(net)
            kind, *driver = self.drivers[net][0]
            if kind != "pin":
                continue
            item = self.by_name[driver[0]]
            view = self.cells[item.cell]
            if view.sequential or item.name in cells:
                continue
            cells.add(item.name)
            for pin, direction in view.pins.items():
                if direction not in ("input", "inout"):
                    continue
                connected = item.pins.get(pin)
                if connected is None:
                    raise NetlistError(f"{self.netlist.path}:{item.line}: input {pin} of {item.name} ({item.cell}) "
                                       f"is not connected")
                if isinstance(connected, str):
                    queue.append(self.net(connected))
        return nets, cells


def describe(end):
    if end[0] == "pin":
        return f"{end[1]}/{end[2]}"
    return f"{end[0]} {end[1]}"


# cones

@dataclass
class Traced:
    instance: Instance
    shared_nets: list
    shared_cells: list

    @property
    def shared(self):
        return len(self.shared_nets) + len(self.shared_cells)


@dataclass
class Untraced:
    instance: Instance
    reason: str


def side_nets(item, pins):
    nets = []
    for pin in pins:
        if pin not in item.pins or item.pins[pin] is None:
            return None, f"{pin} is not connected"
        if isinstance(item.pins[pin], str):
            nets.append(item.pins[pin])
    return nets, None


def trace(block):
    traced, untraced = [], []
    for item in block.netlist.instances:
        if not item.cell.startswith(DUPLEXED):
            continue
        kind = KINDS.get(item.cell)
        if kind is None:
            untraced.append(Untraced(item, f"{item.cell} is not a duplexed cell that the bench knows"))
            continue
        a_nets, a_problem = side_nets(item, kind.a)
        b_nets, b_problem = side_nets(item, kind.b)
        if a_problem or b_problem:
            untraced.append(Untraced(item, a_problem or b_problem))
            continue
        a_cone, b_cone = block.cone(a_nets), block.cone(b_nets)
        traced.append(Traced(item, sorted(a_cone[0] & b_cone[0]), sorted(a_cone[1] & b_cone[1])))
    return traced, untraced


# arrival table

ARRIVAL = re.compile(r"^(?:\((?P<clock>\S+) (?P<edge>[\^v])\) )?r (?P<rise>\S+:\S+) f (?P<fall>\S+:\S+)$")


@dataclass(frozen=True)
class Arrival:
    clock: str                        # "" when no clock launches it
    rise: tuple                       # (early, late) in ps, or None
    fall: tuple


def window(text, where):
    if text == "---:---":
        return None
    early, _, late = text.partition(":")
    try:
        values = float(early), float(late)
    except ValueError:
        raise TimingError(f"{where}: arrival {text!r} is not early:late in ps") from None
    if not all(math.isfinite(value) for value in values):
        raise TimingError(f"{where}: arrival {text!r} is not finite")
    return values


def read_arrivals(path):
    """The table that the STA script writes: a units line, each pin with its report_arrival lines, an end count."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"no arrival table at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["units", "ps"]:
        raise TimingError(f"{path}:1: the table does not start with 'units ps'")
    arrivals, current, ended = {}, None, None
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if ended is not None:
            raise TimingError(f"{where}: a line after the end")
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "pin" and len(fields) == 2:
            current = fields[1]
            if current in arrivals:
                raise TimingError(f"{where}: pin {current} given twice")
            arrivals[current] = []
        elif fields[0] == "missing" and len(fields) == 2:
            raise TimingError(f"{where}: the timed design has no pin {fields[1]}")
        elif fields[0] == "end" and len(fields) == 2 and fields[1].isdigit():
            ended = int(fields[1])
        elif line.startswith("  ") and current is not None:
            match = ARRIVAL.match(line.strip())
            if match is None:
                raise TimingError(f"{where}: not an arrival line: {line.strip()!r}")
            clock = f"{match['clock']} {match['edge']}" if match["clock"] else ""
            arrivals[current].append(Arrival(clock, window(match["rise"], where), window(match["fall"], where)))
        else:
            raise TimingError(f"{where}: not read: {line!r}")
    if ended is None:
        raise TimingError(f"{path}: no end line, so the STA run stopped early")
    if ended != len(arrivals):
        raise TimingError(f"{path}: the end line gives {ended} pins, the table holds {len(arrivals)}")
    return arrivals


# skew

@dataclass(frozen=True)
class Skew:
    instance: str
    pins: tuple
    edge: str
    late_ps: float
    early_ps: float

    @property
    def ps(self):
        return max(self.late_ps, self.early_ps)


def sta_name(instance, pin):
    escaped = instance.replace("/", "\\/")
    return f"{escaped}/{pin}"


def clocked(arrivals, pin, edge):
    """Earliest and latest clocked arrival of one transition at a pin."""
    if pin not in arrivals:
        raise TimingError(f"the arrival table has no pin {pin}")
    windows = [getattr(item, edge) for item in arrivals[pin] if item.clock and getattr(item, edge)]
    if not windows:
        raise TimingError(f"no clock reaches {pin} on a {edge}, so its arrival is not timed")
    return min(early for early, _ in windows), max(late for _, late in windows)


def skews(traced, arrivals):
    found = []
    for item in traced:
        kind = KINDS[item.instance.cell]
        names = tuple(sta_name(item.instance.name, pin) for pin in kind.timing)
        for edge in kind.edges:
            a_early, a_late = clocked(arrivals, names[0], edge)
            b_early, b_late = clocked(arrivals, names[1], edge)
            found.append(Skew(item.instance.name, kind.timing, edge, abs(a_late - b_late), abs(a_early - b_early)))
    return found


def worst(found):
    if not found:
        raise TimingError("no duplexed instance to time")
    return max(found, key=lambda skew: skew.ps)


# static timing

@dataclass(frozen=True)
class Design:
    netlist: Path
    odb: Path
    sdc: Path
    spef: Path


def find_design(results=None, work=WORK_HOME):
    """The routed block's final files, in an ORFS results folder given or the one under WORK_HOME."""
    if results is None:
        found = sorted(Path(work).glob(f"results/{PLATFORM}/*/*/6_final.v"))
        if len(found) != 1:
            listed = ", ".join(str(path) for path in found) or "none"
            raise IndependenceError(f"expected one routed block under {work}/results/{PLATFORM}, found {listed}")
        results = found[0].parent
    results = Path(results)
    design = Design(*(results / f"6_final.{suffix}" for suffix in ("v", "odb", "sdc", "spef")))
    for path in (design.netlist, design.sdc):
        if not path.is_file():
            raise IndependenceError(f"no {path}")
    return design


def corner_liberty(corner_name, config=CONFIG, pdk_root=None):
    """The kit's and our Liberty for a corner of the specification."""
    for corner in specification.read(config):
        if corner.name == corner_name:
            ours = Path("lib") / f"{corner.library}.lib"
            kit_name = "sg13g2_stdcell_" + corner.library.removeprefix("wardix_") + ".lib"
            root = pdk_root or os.environ.get("PDK_ROOT")
            if not root:
                raise IndependenceError("PDK_ROOT is not set")
            kit = Path(root) / KIT_LIBERTY / kit_name
            for path in (kit, ours):
                if not path.is_file():
                    raise IndependenceError(f"no Liberty at {path}")
            return [kit, ours]
    raise IndependenceError(f"{config} has no corner {corner_name}")


def tcl_list(items):
    return " ".join("{" + str(item) + "}" for item in items)


def sta_script(design, liberty, pins, table, tool, module, rules=None):
    lines = [f"read_liberty {{{path}}}" for path in liberty]
    if tool == "openroad":
        lines.append(f"read_db {{{design.odb}}}")
    else:
        lines += [f"read_verilog {{{design.netlist}}}", f"link_design {module}"]
    # ORFS writes the final SDC with ideal clocks and propagates them in each script, so this one must too.
    lines += [f"read_sdc {{{design.sdc}}}", "set_propagated_clock [all_clocks]"]
    if design.spef.is_file():
        lines.append(f"read_spef {{{design.spef}}}")
    else:
        spef = Path(table).with_name("extracted.spef")
        lines += ["define_process_corner -ext_model_index 0 X",
                  f"extract_parasitics -ext_model_file {{{rules}}}",
                  f"write_spef {{{spef}}}",
                  f"read_spef {{{spef}}}"]
    # The SDC is read in the library's ns; only the table below is written in ps.
    lines += [
        "report_parasitic_annotation",
        "set_cmd_units -time ps",
        f"set table [open {{{table}}} w]",
        "puts $table \"units [sta::unit_scale_abbrev_suffix time]\"",
        f"set pins [list {tcl_list(pins)}]",
        "foreach name $pins {",
        "  set pin [sta::find_pin $name]",
        "  if {$pin eq \"NULL\" || $pin eq \"\"} { puts $table \"missing $name\"; continue }",
        "  sta::redirect_string_begin",
        "  report_arrival -digits 3 $pin",
        "  set text [sta::redirect_string_end]",
        "  puts $table \"pin $name\"",
        "  foreach line [split [string trim $text] \"\\n\"] { puts $table \"  [string trim $line]\" }",
        "}",
        "puts $table \"end [llength $pins]\"",
        "close $table",
    ]
    return "\n".join(lines) + "\n"


def run_sta(design, liberty, pins, folder, module, tool=None):
    tool = tool or ("openroad" if shutil.which("openroad") else "sta" if shutil.which("sta") else None)
    if not tool or not shutil.which(tool):
        raise TimingError(f"{tool or 'neither openroad nor sta'} is not on PATH")
    rules = None
    if not design.spef.is_file():
        if tool != "openroad":
            raise TimingError(f"no {design.spef}, and extraction needs openroad")
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise TimingError(f"no {design.spef}, and FLOW_HOME is not set to find the RC rules")
        rules = Path(flow_home) / RC_RULES
        if not rules.is_file():
            raise TimingError(f"no {design.spef} and no RC rules at {rules}")
    if tool == "openroad" and not design.odb.is_file():
        raise TimingError(f"no {design.odb}")
    if tool == "sta":
        print("wardix.independence: sta times the final netlist with the SPEF, not the routed database",
              file=sys.stderr)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "arrivals.txt"
    script = folder / "arrivals.tcl"
    log = folder / "sta.log"
    table.unlink(missing_ok=True)
    design = Design(*(path.resolve() for path in (design.netlist, design.odb, design.sdc, design.spef)))
    liberty = [path.resolve() for path in liberty]
    script.write_text(sta_script(design, liberty, pins, table.resolve(), tool, module, rules))
    command = [tool, "-no_init", "-no_splash", "-exit", str(script.resolve())]
    try:
        completed = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=STA_SECONDS,
                                   env=dict(os.environ, PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        raise TimingError(f"{tool} ran past {STA_SECONDS} s (script {script})") from None
    except OSError as error:
        raise TimingError(f"{tool} did not start: {error}") from None
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        tail = " | ".join((completed.stderr or completed.stdout).strip().splitlines()[-3:])
        raise TimingError(f"{tool} exited with {completed.returncode} (log {log}): {tail}")
    return read_arrivals(table)


# extracted cell

def check_extracted(netlist, cell):
    """The extracted cell has every A and B pin that the bench traces, so a renamed pin can't slip by."""
    try:
        ports = {port.upper() for port in read_subckt(netlist, cell).ports}
    except SubcktError as error:
        raise IndependenceError(str(error)) from None
    kind = KINDS.get(cell)
    if kind is None:
        raise IndependenceError(f"{cell} is not a duplexed cell that the bench knows")
    missing = [pin for pin in kind.a + kind.b if pin not in ports]
    if missing:
        raise IndependenceError(f"{netlist}: .subckt {cell} has no port {', '.join(missing)}")


# report

def report(traced, untraced, skew=None, out=None, log=None):
    out, log = out or sys.stdout, log or sys.stderr
    for item in traced:
        if item.shared:
            listed = [f"net {net}" for net in item.shared_nets] + [f"cell {cell}" for cell in item.shared_cells]
            more = f" and {len(listed) - 8} more" if len(listed) > 8 else ""
            print(f"wardix.independence: {item.instance.name} ({item.instance.cell}): A and B share "
                  f"{', '.join(listed[:8])}{more}", file=log)
    for item in untraced:
        print(f"wardix.independence: {item.instance.name} not traced: {item.reason}", file=log)
    kinds = sorted({item.instance.cell for item in traced})
    print(f"wardix.independence: traced {len(traced)} instances of {', '.join(kinds) or 'no cell'}", file=log)
    if skew is not None:
        print(f"wardix.independence: worst skew {skew.ps:.1f} ps at {skew.instance}, {skew.pins[0]} and "
              f"{skew.pins[1]} {skew.edge} (late {skew.late_ps:.1f} ps, early {skew.early_ps:.1f} ps)", file=log)
    print(f"shared_nets = {sum(item.shared for item in traced)}", file=out)
    print(f"duplexed_cells = {len(kinds)}", file=out)
    print(f"duplexed_instances = {len(traced)}", file=out)
    print(f"untraced_duplexed_cells = {len(untraced)}", file=out)
    if skew is not None:
        print(f"ab_skew_ps = {skew.ps:.1f}", file=out)


def main(argv=None):
    os.environ["PDK"] = "ihp-sg13g2"
    parser = argparse.ArgumentParser(prog="python -m wardix.independence")
    parser.add_argument("--work", type=Path, default=WORK_HOME, help="the flow's WORK_HOME (default build/block)")
    parser.add_argument("--results", type=Path, help="the ORFS results folder that holds 6_final.*")
    parser.add_argument("--netlist", type=Path, help="gate-level netlist in place of the results' 6_final.v")
    parser.add_argument("--liberty", type=Path, action="append", help="Liberty in place of the corner's")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--arrivals", type=Path, help="an arrival table already written, in place of an STA run")
    parser.add_argument("--out", type=Path, help="working folder (default $SIGNOFF_DIR or build/independence)")
    parser.add_argument("--cell", default="wdx_dupdff_1", help="the cell of $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)

    try:
        if os.environ.get("SIGNOFF_NETLIST"):
            check_extracted(Path(os.environ["SIGNOFF_NETLIST"]), args.cell)
        design = None
        if args.netlist is None or args.arrivals is None:
            design = find_design(args.results, args.work)
        netlist_path = args.netlist or design.netlist
        if args.liberty:
            liberty = args.liberty
        elif args.corner:
            liberty = corner_liberty(args.corner)
        else:
            raise IndependenceError("no corner: set SIGNOFF_CORNER, or give --corner or --liberty")

        netlist = read_netlist(netlist_path)
        block = Block(netlist, read_cells(liberty))
        traced, untraced = trace(block)
        if not traced and not untraced:
            raise IndependenceError(f"{netlist_path} holds no duplexed cell")

        if args.arrivals:
            arrivals = read_arrivals(args.arrivals)
        else:
            default = Path("build/independence") / (args.corner or "given")
            folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or default)
            pins = [sta_name(item.instance.name, pin) for item in traced for pin in KINDS[item.instance.cell].timing]
            arrivals = run_sta(design, liberty, pins, folder, netlist.module)
        skew = worst(skews(traced, arrivals))
    except IndependenceError as error:
        print(f"wardix.independence: {error}", file=sys.stderr)
        return 1

    report(traced, untraced, skew)
    return 0


if __name__ == "__main__":
    sys.exit(main())
