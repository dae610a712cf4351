"""Drawing helpers in microns on a klayout.db cell."""

import klayout.db as kdb

from wardix import tech
from wardix.tech import dbu


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on {spec}: ({x0}, {y0}) to ({x1}, {y1})")
        self.cell.shapes(self.layer(spec)).insert(kdb.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))

    def hbar(self, spec, x0, x1, yc, width):
        self.box(spec, min(x0, x1), yc - width / 2, max(x0, x1), yc + width / 2)

    def vbar(self, spec, xc, y0, y1, width):
        self.box(spec, xc - width / 2, min(y0, y1), xc + width / 2, max(y0, y1))

    def text(self, spec, name, x, y):
        self.cell.shapes(self.layer(spec)).insert(kdb.Text(name, dbu(x), dbu(y)))

    def contact(self, xc, yc):
        half = tech.CONT_SIZE / 2
        self.box(tech.CONT, xc - half, yc - half, xc + half, yc + half)

    def poly_contact(self, xc, yc, metal="h"):
        """Poly landing pad with one contact and its Metal1 cover."""
        half = tech.CONT_SIZE / 2 + tech.POLY_ENCLOSE_CONT
        self.box(tech.GATPOLY, xc - half, yc - half, xc + half, yc + half)
        self.contact(xc, yc)
        self.metal_cover(xc, yc, metal)

    def metal_cover(self, xc, yc, direction="h"):
        """Metal1 over one contact, with the end-cap enclosure along `direction`."""
        half = tech.CONT_SIZE / 2
        end = half + tech.METAL1_END
        if direction == "h":
            self.box(tech.METAL1, xc - end, yc - half, xc + end, yc + half)
        else:
            self.box(tech.METAL1, xc - half, yc - end, xc + half, yc + end)

    def via1(self, xc, yc):
        """Via1 with Metal1 and Metal2 landings large enough on every side."""
        half = tech.VIA1_SIZE / 2
        self.box(tech.VIA1, xc - half, yc - half, xc + half, yc + half)
        land = half + tech.METAL1_END
        # one size larger on Metal1 so that a lone landing still meets the Metal1 area rule
        metal = max(land, 0.155)
        self.box(tech.METAL1, xc - metal, yc - metal, xc + metal, yc + metal)
        self.box(tech.METAL2, xc - land, yc - land, xc + land, yc + land)

    def pin(self, name, x0, y0, x1, y1):
        self.box(tech.METAL1, x0, y0, x1, y1)
        self.box(tech.METAL1_PIN, x0, y0, x1, y1)
        self.text(tech.METAL1_TEXT, name, (x0 + x1) / 2, (y0 + y1) / 2)
