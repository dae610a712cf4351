"""Our latches beside the kit's sg13g2_dlhq_1, or our flip-flops beside its sg13g2_dfrbp_1, as a
reStructuredText table for each corner."""

import argparse
import os
import re
import sys
from functools import partial
from pathlib import Path

from wardix import verilog
from wardix.characterise.cells import CELLS, sides
from wardix.characterise.flipflop import FlipFlop
from wardix.characterise.latch import Latch
from wardix.verilog import CONSTRAINT_POINT, Library, LibertyError

# power tables name their slew axis apart from the delay tables
DELAY_POINT = {**verilog.DELAY_POINT, "input_transition_time": verilog.DELAY_POINT["input_net_transition"]}
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"


def strip_quotes(text):
    return text.strip().strip('"')


def timing(library, cell, pin, related, kind):
    pins = [group for group in cell.children("pin") if group.args == [pin]]
    if len(pins) != 1:
        raise library.error(f"no single pin {pin}", cell.args[0])
    found = [group for group in pins[0].children("timing")
             if strip_quotes(group.attributes.get("related_pin", "")) == related
             and group.attributes.get("timing_type", "combinational") == kind]
    if len(found) != 1:
        raise library.error(f"pin {pin} has no single {kind} arc from {related}", cell.args[0])
    return pins[0], found[0]


def value(library, cell, group, kind, point):
    tables = group.children(kind)
    if len(tables) != 1:
        raise library.error(f"no single {kind} table", cell.args[0])
    return library.table(cell, tables[0]).at(point)


def figures(path, name, pins=("D", "GATE", "Q")):
    """{figure: value} of a latch side (data, enable and output pins), in ps, pW, fJ and um2."""
    data, enable, output = pins
    library = Library(path, [name])
    cell = library.cell(name)
    found = {"area (um2)": float(cell.attributes["area"]),
             "leakage, mean of the states (pW)": float(cell.attributes["cell_leakage_power"])}
    for related, kind, label in ((data, "combinational", "data to output"), (enable, "rising_edge", "enable to output")):
        _, arc = timing(library, cell, output, related, kind)
        for table, words in (("cell_rise", "delay rise"), ("cell_fall", "delay fall"),
                             ("rise_transition", "slew rise"), ("fall_transition", "slew fall")):
            found[f"{label} {words} (ps)"] = 1000 * value(library, cell, arc, table, DELAY_POINT)
    for kind in ("setup_falling", "hold_falling"):
        _, arc = timing(library, cell, data, enable, kind)
        for table, edge in (("rise_constraint", "data rise"), ("fall_constraint", "data fall")):
            found[f"{kind.split('_')[0]}, {edge} (ps)"] = 1000 * value(library, cell, arc, table, CONSTRAINT_POINT)
    output_pin = [group for group in cell.children("pin") if group.args == [output]][0]
    powers = [group for group in output_pin.children("internal_power")
              if strip_quotes(group.attributes.get("related_pin", "")) == data]
    if len(powers) != 1:
        raise library.error(f"{output} has no single internal_power from {data}", name)
    energies = [value(library, cell, powers[0], kind, DELAY_POINT) for kind in ("rise_power", "fall_power")]
    found["data to output internal energy, mean of rise and fall (fJ)"] = 1000 * sum(energies) / 2
    return found


def terms(library, cell, when):
    """{pin: level} of a when made of single pins joined by & or *."""
    found = {}
    for term in re.split(r"[&*]", when.replace("(", " ").replace(")", " ")):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        if not match:
            raise library.error(f"leakage when {when!r} is not a product of pins", cell.args[0])
        found[match.group(2)] = 0 if match.group(1) else 1
    return found


def mean_leakage(library, cell, held=None):
    """Mean of the leakage_power states, leaving out those that put a held pin at its other level."""
    held = held or {}
    kept = []
    for group in cell.children("leakage_power"):
        if "when" not in group.attributes:
            raise library.error("a leakage_power group has no when", cell.args[0])
        state = terms(library, cell, group.attributes["when"])
        if any(state.get(pin, level) != level for pin, level in held.items()):
            continue
        text = group.attributes.get("value", "")
        if not verilog.NUMBER.fullmatch(text):
            raise library.error(f"leakage_power value {text!r} is not a number", cell.args[0])
        kept.append(float(text))
    if not kept:
        raise library.error(f"no leakage_power state with {held or 'any input'}", cell.args[0])
    return sum(kept) / len(kept)


def clock_energy(library, cell, clock):
    """rise_power plus fall_power of the clock pin's internal_power group that has no when."""
    pins = [group for group in cell.children("pin") if group.args == [clock]]
    if len(pins) != 1:
        raise library.error(f"no single pin {clock}", cell.args[0])
    powers = [group for group in pins[0].children("internal_power") if "when" not in group.attributes]
    if len(powers) != 1:
        raise library.error(f"{clock} has no single internal_power without when", cell.args[0])
    return sum(value(library, cell, powers[0], kind, DELAY_POINT) for kind in ("rise_power", "fall_power"))


def flip_flop_figures(path, name, pins=("D", "CLK", "Q"), held=None):
    """{figure: value} of a flip-flop side (data, clock and output pins), in ps, pW, fJ and um2. held: {pin:
    level} of inputs that the figures keep at a level, such as an inactive reset."""
    data, clock, output = pins
    library = Library(path, [name])
    cell = library.cell(name)
    found = {"area (um2)": float(cell.attributes["area"]),
             "leakage, mean of the states (pW)": mean_leakage(library, cell, held)}
    _, arc = timing(library, cell, output, clock, "rising_edge")
    for table, words in (("cell_rise", "delay rise"), ("cell_fall", "delay fall"),
                         ("rise_transition", "slew rise"), ("fall_transition", "slew fall")):
        found[f"clock to output {words} (ps)"] = 1000 * value(library, cell, arc, table, DELAY_POINT)
    for kind in ("setup_rising", "hold_rising"):
        _, arc = timing(library, cell, data, clock, kind)
        for table, edge in (("rise_constraint", "data rise"), ("fall_constraint", "data fall")):
            found[f"{kind.split('_')[0]}, {edge} (ps)"] = 1000 * value(library, cell, arc, table, CONSTRAINT_POINT)
    found["clock internal energy, rise plus fall (fJ)"] = 1000 * clock_energy(library, cell, clock)
    return found


# the kit's cell set beside each kind of ours, the reader of our cells and of the kit's, and the kit cell's state
KIT_CELLS = {
    Latch: ("sg13g2_dlhq_1", figures, figures, ""),
    FlipFlop: ("sg13g2_dfrbp_1", flip_flop_figures, partial(flip_flop_figures, held={"RESET_B": 1}), ", RESET_B high"),
}


def table(title, columns):
    """columns: [(heading, {figure: value})], all with the same figures."""
    names = list(columns[0][1])
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {heading}" for heading, _ in columns]
    for name in names:
        lines.append(f"   * - {name}")
        for _, values in columns:
            number = values[name]
            lines.append(f"     - {number:.4g}" if "area" not in name else f"     - {number:.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    os.environ["PDK"] = "ihp-sg13g2"
    parser = argparse.ArgumentParser(prog="python -m wardix.characterise.compare")
    parser.add_argument("--ours", type=Path, default=Path("lib"))
    parser.add_argument("--reference", type=Path, default=Path("build/lib-reference"))
    parser.add_argument("cells", nargs="*", default=["wdx_dicelat_1", "wdx_duplat_1"])
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    kinds = {type(sides(name)[0]) for name in args.cells if name in CELLS}
    if unknown or len(kinds) != 1:
        problem = f"no plan for {', '.join(unknown)}" if unknown else "the cells must be all latches or all flip-flops"
        print(f"wardix.characterise.compare: {problem}", file=sys.stderr)
        return 1
    kit_cell, ours_read, kit_read, state = KIT_CELLS[kinds.pop()]
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT
    corners = (("tt", "wardix_typ_1p20V_25C", "sg13g2_stdcell_typ_1p20V_25C"),
               ("ss", "wardix_slow_1p08V_125C", "sg13g2_stdcell_slow_1p08V_125C"))
    tables = []
    try:
        for corner, ours, kits in corners:
            columns = []
            for name in args.cells:
                side = sides(name)[0]
                pins = (side.data, side.clock if isinstance(side, FlipFlop) else side.enable, side.output)
                heading = name if len(sides(name)) == 1 else f"{name}, {' '.join(pins)}"
                columns.append((heading, ours_read(args.ours / f"{ours}.lib", name, pins)))
            columns += [(f"{kit_cell}, our runs", kit_read(args.reference / f"{ours}.lib", kit_cell)),
                        (f"{kit_cell}, kit Liberty", kit_read(kit / f"{kits}.lib", kit_cell))]
            tables.append(table(f"{corner}: slew 0.0966 ns and load 0.0234 pF, constraints at 0.0186 ns{state}", columns))
    except (LibertyError, KeyError, ValueError) as error:
        print(f"wardix.characterise.compare: {error}", file=sys.stderr)
        return 1
    print(f".. Written by python -m wardix.characterise.compare (make report) from {args.ours.as_posix()}/, the same "
          f"characterisation of\n   the kit's {kit_cell} in {args.reference.as_posix()}/, and the kit's own Liberty. "
          "Do not edit.\n")
    for text in tables:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
