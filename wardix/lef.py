"""LEF abstract for one hardened cell, read back from its GDS."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

SITE_WIDTH = 480
CELL_HEIGHT = 3780

BOUNDARY = (189, 4)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)

SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
SIGNAL_DIRECTIONS = ("INPUT", "OUTPUT")
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?")


def load_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise FileNotFoundError(f"GDS file not found: {path}")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    if abs(layout.dbu - 0.001) > 1e-9:
        raise ValueError(f"{path}: database unit is {layout.dbu} um, expected 0.001 um")
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"cell {cell_name} not found in {path}")
    return layout, cell


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def layer_texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return list(kdb.Texts(cell.begin_shapes_rec(index)).each())


def cell_width(layout, cell):
    name = cell.name
    outline = layer_region(layout, cell, BOUNDARY)
    if outline.is_empty():
        raise ValueError(f"{name}: no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]}) shape")
    if outline.count() != 1:
        raise ValueError(f"{name}: prBoundary has {outline.count()} shapes, expected one box")

    polygon = next(outline.each())
    if not polygon.is_box():
        raise ValueError(f"{name}: prBoundary is not a box")
    box = polygon.bbox()
    if box.left != 0 or box.bottom != 0 or box.top != CELL_HEIGHT:
        raise ValueError(
            f"{name}: prBoundary {um_box(box)} must run from 0 0 to W {um(CELL_HEIGHT)}"
        )
    if box.right <= 0 or box.right % SITE_WIDTH:
        raise ValueError(
            f"{name}: width {um(box.right)} um is not a whole number of "
            f"{um(SITE_WIDTH)} um sites"
        )
    return box.right


def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise ValueError(f"non-Manhattan shape near {um_box(polygon.bbox())}")
            boxes.append(part.bbox())

    # The LEF only carries these boxes, so a decomposition slip would silently change the abstract.
    if not (kdb.Region(boxes) ^ region).is_empty():
        raise ValueError(f"box decomposition does not cover the shape near {um_box(region.bbox())}")
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def find_pins(layout, cell, metal1):
    name = cell.name
    pin_shapes = list(layer_region(layout, cell, METAL1_PIN).merged().each())

    # labels on pin shapes
    shape_names = [set() for _ in pin_shapes]
    for text in layer_texts(layout, cell, METAL1_TEXT):
        point = text.position()
        hits = [number for number, shape in enumerate(pin_shapes) if shape.inside(point)]
        if not hits:
            continue
        if not PIN_NAME.fullmatch(text.string):
            raise ValueError(
                f"{name}: cannot read pin label {text.string!r} at {um(point.x)} {um(point.y)}"
            )
        for number in hits:
            shape_names[number].add(text.string)

    # ports from whole Metal1 pieces
    ports = {}
    for shape, names in zip(pin_shapes, shape_names):
        where = um_box(shape.bbox())
        if not names:
            raise ValueError(f"{name}: Metal1 pin shape {where} has no label")
        if len(names) > 1:
            raise ValueError(f"{name}: Metal1 pin shape {where} has labels {', '.join(sorted(names))}")
        pin = names.pop()
        pieces = metal1.interacting(kdb.Region(shape))
        if pieces.is_empty():
            raise ValueError(f"{name}: pin {pin} shape {where} has no Metal1 under it")
        ports.setdefault(pin, kdb.Region()).insert(pieces)

    pins = sorted(ports)
    for number, first in enumerate(pins):
        for second in pins[number + 1:]:
            if not (ports[first] & ports[second]).is_empty():
                raise ValueError(f"{name}: pins {first} and {second} share Metal1")

    missing = [supply for supply in SUPPLY_USE if supply not in ports]
    if missing:
        raise ValueError(f"{name}: no {' or '.join(missing)} pin")
    return {pin: region.merged() for pin, region in ports.items()}


def check_directions(name, pins, directions):
    signals = sorted(set(pins) - set(SUPPLY_USE))
    for pin, direction in sorted(directions.items()):
        if pin not in signals:
            raise ValueError(f"{name}: direction given for {pin}, which is not a signal pin of the cell")
        if direction not in SIGNAL_DIRECTIONS:
            raise ValueError(f"{name}: unknown direction {direction!r} for pin {pin}")
    missing = [pin for pin in signals if pin not in directions]
    if missing:
        raise ValueError(f"{name}: no direction given for pin {', '.join(missing)}")
    return signals


def um(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    return f"{sign}{whole}.{fraction:03d}"


def um_short(value):
    return um(value).rstrip("0").rstrip(".")


def um_box(box):
    return f"{um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}"


def rect_lines(region, indent):
    return [f"{indent}RECT {um_box(box)} ;" for box in rectangles(region)]


def antenna_areas(layout, cell, ports):
    """Gate and diffusion area, um2, that each pin's Metal1 reaches through one contact."""
    all_contacts = layer_region(layout, cell, CONT)
    activ = layer_region(layout, cell, ACTIV).merged()
    poly = layer_region(layout, cell, GATPOLY).merged()
    diffusion = activ - poly

    areas = {}
    for pin, port in ports.items():
        contacts = all_contacts.interacting(port)
        gates = poly.interacting(contacts.not_interacting(activ)) & activ
        drains = diffusion.interacting(contacts.interacting(activ))
        areas[pin] = (gates.area() / 1e6, drains.area() / 1e6)
    return areas


def pin_lines(pin, region, direction, antenna=(0.0, 0.0)):
    lines = [f"  PIN {pin}"]
    if pin in SUPPLY_USE:
        lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[pin]} ;", "    SHAPE ABUTMENT ;"]
    else:
        lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
        gate_area, diffusion_area = antenna
        if gate_area > 0:
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area:.4f} LAYER Metal1 ;"]
        if diffusion_area > 0:
            lines.append(f"    ANTENNADIFFAREA {diffusion_area:.4f} LAYER Metal1 ;")

    # one PORT per connected piece
    pieces = sorted(region.each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left))
    for piece in pieces:
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += rect_lines(kdb.Region(piece), "        ")
        lines.append("    END")
    lines.append(f"  END {pin}")
    return lines


def lef_text(gds_path, cell_name, directions):
    layout, cell = load_cell(gds_path, cell_name)
    width = cell_width(layout, cell)

    metal1 = layer_region(layout, cell, METAL1).merged()
    metal2 = layer_region(layout, cell, METAL2).merged()
    slanted = (metal1 + metal2).non_rectilinear()
    if not slanted.is_empty():
        raise ValueError(f"{cell_name}: non-Manhattan metal near {um_box(slanted.bbox())}")
    if not layer_region(layout, cell, METAL2_PIN).is_empty():
        raise ValueError(f"{cell_name}: Metal2 pin shapes ({METAL2_PIN[0]}/{METAL2_PIN[1]}) are not supported")

    ports = find_pins(layout, cell, metal1)
    signals = check_directions(cell_name, ports, directions)
    pin_shapes = layer_region(layout, cell, METAL1_PIN)
    obstruction = metal1.not_interacting(pin_shapes)

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"# written by wardix.lef from {Path(gds_path).name}",
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {um_short(width)} BY {um_short(CELL_HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    antenna = antenna_areas(layout, cell, {pin: ports[pin] for pin in signals})
    for pin in signals:
        lines += pin_lines(pin, ports[pin], directions[pin], antenna[pin])
    for pin in SUPPLY_USE:
        lines += pin_lines(pin, ports[pin], None)

    if not (obstruction.is_empty() and metal2.is_empty()):
        lines.append("  OBS")
        for layer_name, region in (("Metal1", obstruction), ("Metal2", metal2)):
            if not region.is_empty():
                lines.append(f"    LAYER {layer_name} ;")
                lines += rect_lines(region, "      ")
        lines.append("  END")

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_atomic(out_path, text):
    path = Path(out_path)
    if not path.parent.is_dir():
        raise FileNotFoundError(f"output directory not found: {path.parent}")
    handle, temp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="ascii", newline="\n") as stream:
            stream.write(text)
        os.chmod(temp, 0o644)
        os.replace(temp, path)
    except BaseException:
        os.unlink(temp)
        raise


def write_lef(gds_path, cell_name, out_path, directions):
    write_atomic(out_path, lef_text(gds_path, cell_name, directions))


def parse_directions(text):
    directions = {}
    for item in filter(None, (part.strip() for part in text.split(","))):
        pin, separator, direction = item.partition("=")
        pin, direction = pin.strip(), direction.strip().upper()
        if not separator or not pin:
            raise ValueError(f"cannot read pin direction {item!r}, expected NAME=INPUT or NAME=OUTPUT")
        if direction not in SIGNAL_DIRECTIONS:
            raise ValueError(f"unknown direction {direction!r} for pin {pin}")
        if pin in directions:
            raise ValueError(f"pin {pin} given twice")
        directions[pin] = direction
    return directions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wardix.lef", description="Write a LEF MACRO for a cell GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--pins", default="", help="signal pin directions, e.g. D=INPUT,Q=OUTPUT")
    args = parser.parse_args(argv)

    try:
        write_lef(args.gds, args.cell, args.out, parse_directions(args.pins))
    except (OSError, ValueError) as error:
        print(f"wardix.lef: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
