"""Test layouts for the storage-spacing deck: four inverters in a chain, a -> va -> va_b -> vb -> vb_b, and two
such chains for the two cores of a flip-flop."""

import argparse
from pathlib import Path

import klayout.db as kdb

from wardix.tech import ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, NWELL, PSD

CELL = "qa_chain"
NODES = ("va", "va_b", "vb", "vb_b")

# stage geometry in um, x from the stage origin
SOURCE_X = (0.0, 0.34)
GATE_X = (0.34, 0.47)
DRAIN_X = (0.47, 0.81)
N_ACTIV_Y = (0.60, 1.02)
P_ACTIV_Y = (3.42, 4.02)
WELL_EDGE_Y = 3.00
VDD_Y = 4.62
INPUT_Y = 2.20
SOURCE_CONTACT_X = 0.15
DRAIN_CONTACT_X = 0.66
INPUT_CONTACT_X = 0.18
LABEL_Y = {"own": 1.30, "moved": 1.60}

# Stage origins of each case. The collecting diffusions are the drains, so a
# same-kind pair i, j is x[j] - x[i] - 0.34 apart, and an n+ to p+ pair is
# that distance across and 3.42 - 1.02 = 2.40 up.
CASES = {
    "spacing_199": {"origins": (0.0, 1.16, 2.33, 4.83)},
    "spacing_201": {"origins": (0.0, 1.16, 2.35, 4.85)},
    "across": {"origins": (0.0, 2.14, 4.64, 7.14)},
    "va_vb_closer": {"origins": (0.0, 1.20, 2.64, 4.14)},
    "va_b_vb_b_closer": {"origins": (0.0, 1.50, 2.94, 4.14)},
    "label_moved": {"origins": (0.0, 1.16, 2.35, 4.85), "labels": {"va": 1}},
    "label_missing": {"origins": (0.0, 1.16, 2.35, 4.85), "labels": {"vb_b": None}},
}


# Two chains in one cell, one for each core of a flip-flop, named with the
# core prefixes. Each entry is (prefix, input, origins); the chains stand side
# by side, and a pair of nodes from different chains is not a pair of the deck.
TWO_CORE_CELL = "qa_chain_two"
MASTER = (0.0, 1.16, 2.35, 4.85)
TWO_CORE_CASES = {
    "two_cores_201": {"chains": (("m_", "a", MASTER), ("s_", "b", (6.40, 7.56, 8.75, 11.25)))},
    "two_cores_slave_199": {"chains": (("m_", "a", MASTER), ("s_", "b", (6.40, 7.56, 8.73, 11.23)))},
    "two_cores_close": {"chains": (("m_", "a", MASTER), ("s_", "b", (6.20, 7.36, 8.55, 11.05)))},
    "two_cores_label_missing": {"chains": (("m_", "a", MASTER), ("s_", "b", (6.40, 7.56, 8.75, 11.25))),
                                "labels": {"s_vb_b": None}},
}
# The second chain's input starts this far left of its first stage.
INPUT_LEAD = 0.40


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(kdb.DBox(x0, y0, x1, y1))

    def contact(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def text(self, name, x, y):
        index = self.layout.layer(*METAL1_TEXT)
        self.cell.shapes(index).insert(kdb.DText(name, x, y))


def draw_stage(drawing, x, input_from):
    n_middle = sum(N_ACTIV_Y) / 2
    p_middle = sum(P_ACTIV_Y) / 2

    # diffusion and gate
    drawing.box(ACTIV, x, N_ACTIV_Y[0], x + DRAIN_X[1], N_ACTIV_Y[1])
    drawing.box(ACTIV, x, P_ACTIV_Y[0], x + DRAIN_X[1], P_ACTIV_Y[1])
    drawing.box(GATPOLY, x + GATE_X[0], N_ACTIV_Y[0] - 0.18, x + GATE_X[1], P_ACTIV_Y[1] + 0.18)

    # sources to the rails
    for y in (n_middle, p_middle):
        drawing.contact(x + SOURCE_CONTACT_X, y)
    drawing.box(METAL1, x + 0.07, 0.0, x + 0.23, n_middle + 0.13)
    drawing.box(METAL1, x + 0.07, p_middle - 0.13, x + 0.23, VDD_Y)

    # drains joined on the output column
    for y in (n_middle, p_middle):
        drawing.contact(x + DRAIN_CONTACT_X, y)
    drawing.box(METAL1, x + DRAIN_CONTACT_X - 0.08, n_middle - 0.13, x + DRAIN_CONTACT_X + 0.08, p_middle + 0.13)

    # input: a poly tab left of the gate, Metal1 from the driving column
    drawing.box(GATPOLY, x + INPUT_CONTACT_X - 0.15, INPUT_Y - 0.15, x + GATE_X[1], INPUT_Y + 0.15)
    drawing.contact(x + INPUT_CONTACT_X, INPUT_Y)
    drawing.box(METAL1, input_from, INPUT_Y - 0.08, x + INPUT_CONTACT_X + 0.13, INPUT_Y + 0.08)


def draw(path, origins, labels=None):
    """One chain cell in a GDS file. labels maps a node to the stage that carries its text, or None for none."""
    return draw_chains(path, CELL, (("", "a", origins),), labels)


def draw_two(path, chains, labels=None):
    """Two chains in one cell, for the two cores of a flip-flop."""
    return draw_chains(path, TWO_CORE_CELL, chains, labels)


def draw_chains(path, cell_name, chains, labels=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    drawing = Drawing(layout, cell)
    left = chains[0][2][0] - 0.60
    right = chains[-1][2][-1] + DRAIN_X[1] + 0.40

    # rails, taps, well and implant
    drawing.box(METAL1, left, -0.22, right, 0.22)
    drawing.box(METAL1, left, VDD_Y - 0.22, right, VDD_Y + 0.22)
    drawing.box(ACTIV, left, -0.15, right, 0.15)
    drawing.box(ACTIV, left, VDD_Y - 0.15, right, VDD_Y + 0.15)
    drawing.box(PSD, left - 0.07, -0.25, right + 0.07, 0.25)
    drawing.box(PSD, left, P_ACTIV_Y[0] - 0.30, right, P_ACTIV_Y[1] + 0.30)
    drawing.box(NWELL, left - 0.24, WELL_EDGE_Y, right + 0.24, VDD_Y + 0.40)
    for _, _, origins in chains:
        for x in origins:
            drawing.contact(x + SOURCE_CONTACT_X, 0.0)
            drawing.contact(x + SOURCE_CONTACT_X, VDD_Y)
    drawing.text("VSS", (left + right) / 2, 0.0)
    drawing.text("VDD", (left + right) / 2, VDD_Y)

    # the chains
    for number, (prefix, input_name, origins) in enumerate(chains):
        input_from = left if number == 0 else origins[0] - INPUT_LEAD
        drawing.text(input_name, input_from + 0.10, INPUT_Y)
        for x in origins:
            draw_stage(drawing, x, input_from)
            input_from = x + DRAIN_CONTACT_X - 0.08

        places = {prefix + node: index for index, node in enumerate(NODES)}
        places.update({node: stage for node, stage in (labels or {}).items() if node in places})
        for node, stage in places.items():
            if stage is None:
                continue
            y = LABEL_Y["own"] if prefix + NODES[stage] == node else LABEL_Y["moved"]
            drawing.text(node, origins[stage] + DRAIN_CONTACT_X, y)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="draw.py")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    for name, case in CASES.items():
        print(f"wrote {draw(args.out / f'{name}.gds', case['origins'], case.get('labels'))}")
    for name, case in TWO_CORE_CASES.items():
        print(f"wrote {draw_two(args.out / f'{name}.gds', case['chains'], case.get('labels'))}")


if __name__ == "__main__":
    main()
