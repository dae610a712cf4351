"""Shared steps of the cell generators."""

from dataclasses import dataclass

from wardix import tech
from wardix.draw import Canvas
from wardix.pcells import place


def poly_bar(canvas, x0, x1, yc):
    canvas.hbar(tech.GATPOLY, x0, x1, yc, tech.GATE_LENGTH)


@dataclass
class Inverter:
    n: object
    p: object
    gate: tuple
    output_x: float
    wall: tuple


class CellPlan:
    def __init__(self, layout, name, sites):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.rails = self.pcell("RailTap", {"sites": sites})

    def pcell(self, name, params, x=0.0, mirror=False):
        return place(self.layout, self.cell, name, params, x, mirror=mirror)

    def inverter(self, x, regions, contacts, wn, wp, n_offset, p_offset):
        """One inverter: supply region first, joined gate, output region, supply straps drawn."""
        common = {"regions": ",".join(f"{size:g}" for size in regions), "contacts": ",".join(contacts)}
        n = self.pcell("MosStack", dict(common, type="n", w=wn, offset=n_offset), x)
        p = self.pcell("MosStack", dict(common, type="p", w=wp, offset=p_offset), x)
        gate = (x + n.gate_x[0][0], x + n.gate_x[0][1])
        bottom, _ = n.gate_span()
        _, top = p.gate_span()
        self.canvas.box(tech.GATPOLY, gate[0], bottom, gate[1], top)

        supply = x + n.contact_x(0)
        half = tech.CONT_SIZE / 2
        self.canvas.vbar(tech.METAL1, supply, 0, n.contact_y()[0], tech.METAL1_WIDTH)
        self.canvas.vbar(tech.METAL1, x + p.contact_x(0), p.contact_y()[-1], tech.HEIGHT, tech.METAL1_WIDTH)
        wall = (n.contact_y()[0] - half - tech.METAL1_END, p.contact_y()[-1] + half + tech.METAL1_END)
        return Inverter(n, p, gate, x + n.contact_x(len(regions) - 1), wall)

    def finish(self):
        # flatten so that PCell variant names never meet in a merged block GDS
        self.cell.flatten(True)
        return self.cell
