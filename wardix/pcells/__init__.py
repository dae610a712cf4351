"""The Wardix PCell library: MOS stacks, interlocked DICE stage pairs and the row's rails and taps."""

import math

import klayout.db as kdb

from wardix import tech
from wardix.draw import Canvas

LIBRARY_NAME = "Wardix"
CONTACT_PLACES = ("c", "l", "r", "-")
EPSILON = 1e-6


class ParameterError(ValueError):
    pass


def parse_list(pcell, name, text, convert):
    items = [item.strip() for item in str(text).split(",")]
    try:
        return [convert(item) for item in items]
    except ValueError:
        raise ParameterError(f"{pcell}: {name} must be a comma-separated list, got {text!r}") from None


def contact_rows(width):
    """How many contacts fit across a device of this width."""
    room = width - 2 * tech.ACTIV_ENCLOSE_CONT
    return int(math.floor((room + tech.CONT_SPACE) / (tech.CONT_SIZE + tech.CONT_SPACE) + EPSILON))


class StackGeometry:
    """Where the regions, gates and contacts of one MosStack fall, in its own x."""

    def __init__(self, kind, width, regions, contacts, offset=0.0, cuts=0):
        if kind not in tech.WINDOW:
            raise ParameterError(f"MosStack: type must be 'n' or 'p', got {kind!r}")
        regions = parse_list("MosStack", "regions", regions, float) if isinstance(regions, str) else list(regions)
        contacts = parse_list("MosStack", "contacts", contacts, str) if isinstance(contacts, str) else list(contacts)

        bottom, top = tech.WINDOW[kind]
        if width < 2 * tech.ACTIV_ENCLOSE_CONT + tech.CONT_SIZE - EPSILON:
            raise ParameterError(f"MosStack: width {width} um is below 0.30 um, the least that holds a contact")
        if offset < -EPSILON:
            raise ParameterError(f"MosStack: offset {offset} um puts the gate below the {kind}MOS window")
        if bottom + offset + width > top + EPSILON:
            raise ParameterError(
                f"MosStack: width {width} um at offset {offset} um leaves the {kind}MOS gate window "
                f"(y = {bottom} to {top} um)")
        if len(regions) < 2:
            raise ParameterError("MosStack: at least two regions (one gate) are needed")
        if len(contacts) != len(regions):
            raise ParameterError(f"MosStack: {len(regions)} regions but {len(contacts)} contact places")
        for place in contacts:
            if place not in CONTACT_PLACES:
                raise ParameterError(f"MosStack: contact place {place!r} is not one of {', '.join(CONTACT_PLACES)}")

        last = len(regions) - 1
        for index, (size, place) in enumerate(zip(regions, contacts)):
            end = index in (0, last)
            if place != "-":
                need = tech.ACTIV_ENCLOSE_CONT + tech.CONT_SIZE + tech.CONT_TO_GATE if end else \
                    tech.CONT_SIZE + 2 * tech.CONT_TO_GATE
            else:
                need = tech.SOURCE_DRAIN_EXTENSION if end else tech.POLY_SPACE
            if size < need - EPSILON:
                raise ParameterError(f"MosStack: region {index} is {size} um wide, at least {need:.2f} um is needed")

        self.kind = kind
        self.width = width
        self.regions = regions
        self.contacts = contacts
        self.y0 = bottom + offset
        self.y1 = self.y0 + width
        most = contact_rows(width)
        if cuts < 0 or cuts > most:
            raise ParameterError(f"MosStack: {cuts} contacts do not fit a {width} um device (at most {most})")
        self.cuts = cuts or most

        self.region_x = []
        self.gate_x = []
        x = 0.0
        for index, size in enumerate(regions):
            self.region_x.append((x, x + size))
            x += size
            if index < last:
                self.gate_x.append((x, x + tech.GATE_LENGTH))
                x += tech.GATE_LENGTH
        self.length = x

    def contact_x(self, index):
        """Centre of the contacts in region `index`, or None."""
        place = self.contacts[index]
        if place == "-":
            return None
        left, right = self.region_x[index]
        half = tech.CONT_SIZE / 2
        low = left + (tech.ACTIV_ENCLOSE_CONT if index == 0 else tech.CONT_TO_GATE) + half
        high = right - (tech.ACTIV_ENCLOSE_CONT if index == len(self.regions) - 1 else tech.CONT_TO_GATE) - half
        return {"c": (low + high) / 2, "l": low, "r": high}[place]

    def contact_y(self):
        pitch = tech.CONT_SIZE + tech.CONT_SPACE
        middle = (self.y0 + self.y1) / 2
        return [middle + (row - (self.cuts - 1) / 2) * pitch for row in range(self.cuts)]

    def gate_span(self):
        return self.y0 - tech.END_CAP, self.y1 + tech.END_CAP


def draw_stack(canvas, geometry, x=0.0):
    g = geometry
    canvas.box(tech.ACTIV, x, g.y0, x + g.length, g.y1)

    bottom, top = g.gate_span()
    for left, right in g.gate_x:
        canvas.box(tech.GATPOLY, x + left, bottom, x + right, top)

    rows = g.contact_y()
    half = tech.CONT_SIZE / 2
    for index in range(len(g.regions)):
        xc = g.contact_x(index)
        if xc is None:
            continue
        for yc in rows:
            canvas.contact(x + xc, yc)
        canvas.vbar(tech.METAL1, x + xc, rows[0] - half - tech.METAL1_END, rows[-1] + half + tech.METAL1_END,
                    tech.METAL1_WIDTH)

    if g.kind == "p":
        canvas.box(tech.PSD, x - 0.18, g.y0 - 0.30, x + g.length + 0.18, g.y1 + 0.30)
        canvas.box(tech.NWELL, x - 0.31, g.y0 - 0.31, x + g.length + 0.31, g.y1 + 0.31)


class PairGeometry:
    """Two DICE stage columns, each an nMOS and a pMOS stack with split gates."""

    def __init__(self, wn, wp, separation, write=True, n_offset=0.0, p_offset=0.0):
        if write:
            regions, contacts = [0.34, 0.52, 0.34], ["c", "l", "c"]
        else:
            regions, contacts = [0.34, 0.34], ["c", "c"]
        self.n = StackGeometry("n", wn, regions, contacts, n_offset)
        self.p = StackGeometry("p", wp, regions, contacts, p_offset)
        node = 1 if write else 0
        left, right = self.n.region_x[node]
        if separation < tech.ACTIV_SPACE + (self.n.length - (right - left)) - EPSILON:
            raise ParameterError(f"InterlockedPair: separation {separation} um makes the two stages overlap")
        if self.p.y0 - tech.END_CAP - (self.n.y1 + tech.END_CAP) < tech.POLY_SPACE - EPSILON:
            raise ParameterError("InterlockedPair: the split gates of a stage are closer than the poly space")
        self.node_region = node
        self.separation = separation
        self.pitch = separation + (right - left)

    def column_x(self, index):
        return index * self.pitch


def draw_pair(canvas, geometry, x=0.0):
    for column in range(2):
        origin = x + geometry.column_x(column)
        draw_stack(canvas, geometry.n, origin)
        draw_stack(canvas, geometry.p, origin)


class RailGeometry:
    def __init__(self, sites):
        if int(sites) != sites or sites < 1:
            raise ParameterError(f"RailTap: sites must be a whole number of at least 1, got {sites!r}")
        self.sites = int(sites)
        self.width = self.sites * tech.SITE


def draw_rails(canvas, geometry):
    width = geometry.width
    rail = tech.RAIL_WIDTH / 2
    tap = tech.TAP_HEIGHT / 2
    half = tech.CONT_SIZE / 2

    # rails and tap strips
    for y in (0.0, tech.HEIGHT):
        canvas.box(tech.METAL1, 0, y - rail, width, y + rail)
        canvas.box(tech.ACTIV, 0, y - tap, width, y + tap)
        for site in range(geometry.sites):
            x = tech.TAP_CONTACT_X + site * tech.SITE
            canvas.box(tech.CONT, x, y - half, x + tech.CONT_SIZE, y + half)

    # supply pins on the rails
    for name, y in (("VSS", 0.0), ("VDD", tech.HEIGHT)):
        canvas.box(tech.METAL1_PIN, 0, y - rail, width, y + rail)
        canvas.text(tech.METAL1_TEXT, name, width / 2, y)

    # wells and implants
    canvas.box(tech.PSD, -tech.PSD_OVERHANG, -tech.TAP_PSD_HALF, width + tech.PSD_OVERHANG, tech.TAP_PSD_HALF)
    canvas.box(tech.PSD, -tech.PSD_OVERHANG, tech.PSD_BOTTOM, width + tech.PSD_OVERHANG, tech.PSD_TOP)
    canvas.box(tech.NWELL, -tech.NWELL_OVERHANG, tech.NWELL_BOTTOM, width + tech.NWELL_OVERHANG, tech.NWELL_TOP)
    canvas.box(tech.BOUNDARY, 0, 0, width, tech.HEIGHT)


class MosStack(kdb.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "Gate width (um)", default=0.42)
        self.param("regions", self.TypeString, "Diffusion region widths (um)", default="0.34,0.34")
        self.param("contacts", self.TypeString, "Contact place per region (c, l, r, -)", default="c,c")
        self.param("offset", self.TypeDouble, "Activ bottom above the gate window (um)", default=0.0)
        self.param("cuts", self.TypeInt, "Contacts per region (0 = as many as fit)", default=0)

    def geometry(self):
        return StackGeometry(self.type, self.w, self.regions, self.contacts, self.offset, self.cuts)

    def produce_impl(self):
        draw_stack(Canvas(self.layout, self.cell), self.geometry())


class InterlockedPair(kdb.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "nMOS width (um)", default=0.42)
        self.param("wp", self.TypeDouble, "pMOS width (um)", default=0.60)
        self.param("separation", self.TypeDouble, "Storage diffusion separation (um)", default=2.0)
        self.param("write", self.TypeBoolean, "Write gate beside each storage node", default=True)
        self.param("n_offset", self.TypeDouble, "nMOS offset in its window (um)", default=0.0)
        self.param("p_offset", self.TypeDouble, "pMOS offset in its window (um)", default=0.0)

    def geometry(self):
        return PairGeometry(self.wn, self.wp, self.separation, self.write, self.n_offset, self.p_offset)

    def produce_impl(self):
        draw_pair(Canvas(self.layout, self.cell), self.geometry())


class RailTap(kdb.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)

    def produce_impl(self):
        draw_rails(Canvas(self.layout, self.cell), RailGeometry(self.sites))


GEOMETRY = {
    "MosStack": lambda p: StackGeometry(p["type"], p["w"], p["regions"], p["contacts"], p.get("offset", 0.0),
                                        p.get("cuts", 0)),
    "InterlockedPair": lambda p: PairGeometry(p["wn"], p["wp"], p["separation"], p.get("write", True),
                                              p.get("n_offset", 0.0), p.get("p_offset", 0.0)),
    "RailTap": lambda p: RailGeometry(p["sites"]),
}


class WardixLibrary(kdb.Library):
    def __init__(self):
        super().__init__()
        self.description = "Wardix upset-hardened cell primitives"
        self.layout().dbu = 0.001
        self.layout().register_pcell("MosStack", MosStack())
        self.layout().register_pcell("InterlockedPair", InterlockedPair())
        self.layout().register_pcell("RailTap", RailTap())
        self.register(LIBRARY_NAME)


_library = None


def library():
    global _library
    if _library is None:
        _library = WardixLibrary()
    return _library


def place(layout, parent, name, params, x=0.0, y=0.0, mirror=False):
    """Instantiate a Wardix PCell, checking its parameters first so that a bad one raises here.

    With mirror, the PCell is reflected about the vertical line through x, so its own x runs leftwards.
    """
    if name not in GEOMETRY:
        raise ParameterError(f"no PCell {name!r} in the {LIBRARY_NAME} library")
    geometry = GEOMETRY[name](params)
    library()
    variant = layout.create_cell(name, LIBRARY_NAME, params)
    if variant is None:
        raise ParameterError(f"the {LIBRARY_NAME} library did not make {name}")
    rotation = kdb.Trans.M90 if mirror else kdb.Trans.R0
    parent.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans(rotation, tech.dbu(x), tech.dbu(y))))
    return geometry
