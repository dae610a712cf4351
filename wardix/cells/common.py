"""Shared steps of the cell generators."""

from dataclasses import dataclass

from wardix import tech
from wardix.draw import Canvas
from wardix.pcells import place

METAL1_ENCLOSE_VIA1 = 0.01
# The inverted-data links run more than 1 um beside the rails, so they keep the 0.22 um space of M1.e.
DATA_B_LOW_Y = tech.RAIL_WIDTH / 2 + 0.22 + tech.METAL1_WIDTH / 2
DATA_B_HIGH_Y = tech.HEIGHT - DATA_B_LOW_Y


def stack_params(kind, width, offset, regions, cuts=0):
    return {"type": kind, "w": width, "offset": offset, "cuts": cuts,
            "regions": ",".join(f"{size:g}" for size, _ in regions),
            "contacts": ",".join(contact for _, contact in regions)}


def poly_bar(canvas, x0, x1, yc):
    canvas.hbar(tech.GATPOLY, x0, x1, yc, tech.GATE_LENGTH)


def track_via(canvas, x, y):
    """Via1 on a Metal2 track, its Metal1 landing only as wide as the Via1 enclosure needs."""
    half = tech.VIA1_SIZE / 2
    canvas.box(tech.VIA1, x - half, y - half, x + half, y + half)
    canvas.box(tech.METAL1, x - half - METAL1_ENCLOSE_VIA1, y - half - tech.METAL1_END,
               x + half + METAL1_ENCLOSE_VIA1, y + half + tech.METAL1_END)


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


class MirroredHalf:
    """One half of a cell whose other half is its mirror image, drawn in its own x, called u, which runs from
    `origin` in the direction of `sign`."""

    def __init__(self, plan, origin, sign):
        self.plan = plan
        self.canvas = plan.canvas
        self.origin = origin
        self.sign = sign

    def x(self, u):
        return self.origin + self.sign * u

    def pcell(self, name, params, u):
        return self.plan.pcell(name, params, self.x(u), mirror=self.sign < 0)

    def box(self, spec, u0, y0, u1, y1):
        left, right = sorted((self.x(u0), self.x(u1)))
        self.canvas.box(spec, left, y0, right, y1)

    def hbar(self, spec, u0, u1, yc, width):
        self.canvas.hbar(spec, self.x(u0), self.x(u1), yc, width)

    def wall(self, u, y0, y1):
        self.canvas.vbar(tech.METAL1, self.x(u), y0, y1, tech.METAL1_WIDTH)

    def metal_row(self, u0, u1, yc):
        self.hbar(tech.METAL1, u0, u1, yc, tech.METAL1_WIDTH)

    def poly_contact(self, u, yc, metal="v"):
        self.canvas.poly_contact(self.x(u), yc, metal)

    def site_pin(self, name, low_u, high_u, anchor_u, y0, y1):
        """One site wide pin between low_u and high_u, placed so that a site grid line lies furthest inside it,
        and joined by a Metal1 row to anchor_u unless that is None."""
        low, high = sorted((self.x(low_u), self.x(high_u)))
        best = None
        for line in range(int(low / tech.SITE), int(high / tech.SITE) + 2):
            grid = line * tech.SITE
            left = min(max(grid - tech.SITE / 2, low), high - tech.SITE)
            margin = min(grid - left, left + tech.SITE - grid)
            if best is None or margin > best[0]:
                best = (margin, left)
        margin, left = best
        if margin < tech.VIA1_SIZE / 2 + METAL1_ENCLOSE_VIA1:
            raise ValueError(f"{self.plan.cell.name}: pin {name} holds no site grid line between x = {low:.3f} "
                             f"and {high:.3f}")
        self.canvas.pin(name, left, y0, left + tech.SITE, y1)
        if anchor_u is not None:
            self.canvas.hbar(tech.METAL1, self.x(anchor_u), left + tech.SITE / 2, (y0 + y1) / 2,
                             tech.METAL1_WIDTH)


def join_data_b(half, walled_u, joined_u, n_row, p_row):
    """Wall one inverted-data diffusion of a write stack and join the other to it below and above the rows,
    which leaves the channel on the joined side free for links."""
    half.wall(walled_u, DATA_B_LOW_Y, DATA_B_HIGH_Y)
    half.wall(joined_u, DATA_B_LOW_Y, n_row)
    half.wall(joined_u, p_row, DATA_B_HIGH_Y)
    low, high = sorted((walled_u, joined_u))
    for yc in (DATA_B_LOW_Y, DATA_B_HIGH_Y):
        half.metal_row(low - tech.METAL1_WIDTH / 2, high + tech.METAL1_WIDTH / 2, yc)
