"""A latch set beside the kit's sg13g2_dlhq_1, as a reStructuredText table for each corner."""

import argparse
import os
import sys
from pathlib import Path

from wardix import verilog
from wardix.characterise.cells import sides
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
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT
    corners = (("tt", "wardix_typ_1p20V_25C", "sg13g2_stdcell_typ_1p20V_25C"),
               ("ss", "wardix_slow_1p08V_125C", "sg13g2_stdcell_slow_1p08V_125C"))
    print(".. Written by python -m wardix.characterise.compare (make report) from lib/, the same characterisation of\n"
          "   the kit's sg13g2_dlhq_1 in build/lib-reference/, and the kit's own Liberty. Do not edit.\n")
    try:
        for corner, ours, kits in corners:
            columns = []
            for name in args.cells:
                side = sides(name)[0]
                heading = name if len(sides(name)) == 1 else f"{name}, {side.data} {side.enable} {side.output}"
                columns.append((heading, figures(args.ours / f"{ours}.lib", name,
                                                 (side.data, side.enable, side.output))))
            columns += [("sg13g2_dlhq_1, our runs", figures(args.reference / f"{ours}.lib", "sg13g2_dlhq_1")),
                       ("sg13g2_dlhq_1, kit Liberty", figures(kit / f"{kits}.lib", "sg13g2_dlhq_1"))]
            print(table(f"{corner}: slew 0.0966 ns and load 0.0234 pF, constraints at 0.0186 ns", columns))
    except (LibertyError, KeyError, ValueError) as error:
        print(f"wardix.characterise.compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
