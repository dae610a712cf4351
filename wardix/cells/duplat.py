"""wdx_duplat_1: the write-duplexed DICE latch, one write path on each half of a mirrored floor plan."""

from dataclasses import dataclass

from wardix import tech
from wardix.cells.common import (METAL1_ENCLOSE_VIA1, CellPlan, MirroredHalf, join_data_b, poly_bar, stack_params,
                                 track_via)
from wardix.pcells import GEOMETRY

NAME = "wdx_duplat_1"
SITES = 29
PINS = {"DA": "INPUT", "DB": "INPUT", "GATEA": "INPUT", "GATEB": "INPUT", "QA": "OUTPUT", "QB": "OUTPUT"}
STORAGE = ("va", "va_b", "vb", "vb_b")

# Each half is drawn in its own x, called u, which runs from the cell edge to
# the middle: enable inverter and write stack, the stage pair (written node,
# then read node), the first read inverter on the read stage's supply
# diffusion, and half of the output stack. Half B is half A mirrored.
HALF_NETS = {
    "A": {"data": "DA", "enable": "GATEA", "output": "QA", "written": "va_b", "read": "va"},
    "B": {"data": "DB", "enable": "GATEB", "output": "QB", "written": "vb_b", "read": "vb"},
}

# Enable inverter and write stack. The enable nMOS (0.70 um) and the write
# strip (0.42 um) share a VSS diffusion, where the Activ steps down.
ENABLE_WN = 0.70
WRITE_WN = 0.42
WRITE_WP = 1.00
WRITE_N_OFFSET = 0.23
WRITE_P_OFFSET = 0.01
ENABLE_REGIONS = ((0.44, "l"), (0.34, "c"))
WRITE_N_REGIONS = ((0.41, "-"), (0.38, "c"), (0.38, "c"), (0.38, "c"), (0.34, "c"))
WRITE_P_REGIONS = ((0.44, "l"), (0.41, "l"), (0.38, "c"), (0.38, "c"), (0.38, "c"), (0.34, "c"))

GATE_BUS_Y = 0.285
GATE_B_BUS_Y = 3.495
TOP_PAD_Y = tech.HEIGHT - tech.RAIL_WIDTH / 2 - tech.METAL1_SPACE - tech.CONT_SIZE / 2
WRITE_P_CUTS = 2
WRITTEN_LINK_Y = 1.31
DATA_BAR_Y = 1.60
DATA_PIN_Y = 1.72
ENABLE_PIN_Y = 1.74
PIN_HEIGHT = 0.30

# Stage pair. The nMOS sit at the bottom of their window and the pMOS at the
# top, 1.80 um apart, so two nodes of opposite level need only 0.90 um in x to keep
# their n+ and p+ diffusions 2.0 um apart. The two nodes of one level are in
# different halves.
CORE_WN = 0.42
CORE_WP = 0.60
CORE_N_OFFSET = 0.0
CORE_P_OFFSET = 0.64
SEPARATION = 0.90
LABEL_Y = 1.00
LINK_CONTACT_SETBACK = 0.27

# read inverter on the read stage's supply diffusion, then the output stack
READ_REGIONS = ((0.41, "-"), (0.34, "c"))
OUTPUT_WN = 0.74
OUTPUT_WP = 1.12
OUTPUT_N_OFFSET = 0.0
OUTPUT_P_OFFSET = 0.12
OUTPUT_REGIONS = ((0.34, "c"), (0.38, "c"), (0.34, "c"))
READ_BAR_Y = 1.70
OUTPUT_PIN_BOTTOM = 2.85
OUTPUT_PIN_TOP = 3.25
# Wider than the Activ space, so that each output pin holds a site grid line well inside it.
OUTPUT_GAP = 0.37

# Metal2 tracks, one for each ring link between the halves. A track ends on
# the node wall of one half and on a stage gate of the other, so the two
# halves place their channel contacts at different heights.
TRACKS = (1.20, 1.61, 2.02, 2.43)
TRACK_ENDS = (("gate_n", "read_wall"), ("read_wall", "gate_n"), ("written_wall", "gate_p"), ("gate_p", "written_wall"))


# heights in the gate channel, per half
@dataclass(frozen=True)
class Channel:
    link: float
    gate_n: float
    gate_p: float
    feedback: float
    read: float
    written_wall: float
    read_wall: float


CHANNELS = {
    "A": Channel(link=1.62, gate_n=TRACKS[0], read_wall=TRACKS[1], written_wall=TRACKS[2], gate_p=TRACKS[3],
                 feedback=2.20, read=1.80),
    "B": Channel(link=1.18, read_wall=TRACKS[0], gate_n=TRACKS[1], gate_p=TRACKS[2], written_wall=TRACKS[3],
                 feedback=2.20, read=TRACKS[0]),
}


class Half(MirroredHalf):
    def __init__(self, plan, name, origin, sign):
        super().__init__(plan, origin, sign)
        self.nets = HALF_NETS[name]
        self.channel = CHANNELS[name]
        self.ports = {}

    def via_port(self, port, u, yc):
        track_via(self.canvas, self.x(u), yc)
        self.ports[port] = (self.x(u), yc)

    def gate_port(self, port, gate, yc):
        """Poly contact on a stage gate stub and Via1 beside it, away from the node wall."""
        contact = gate[0] + tech.CONT_SIZE / 2 + tech.POLY_ENCLOSE_CONT
        via = contact + tech.CONT_TO_GATE
        self.poly_contact(contact, yc)
        # Draw the Metal1 taller than the landing, so that contact and via together meet the Metal1 area rule.
        self.box(tech.METAL1, contact - tech.CONT_SIZE / 2, yc - 0.16,
                 via + tech.VIA1_SIZE / 2 + METAL1_ENCLOSE_VIA1, yc + 0.16)
        self.via_port(port, via, yc)


def draw_write(half):
    """Enable inverter, data inverter and transmission gate, the last two sharing the inverted-data diffusions."""
    canvas, nets = half.canvas, half.nets
    enable_n = half.pcell("MosStack", stack_params("n", ENABLE_WN, WRITE_N_OFFSET, ENABLE_REGIONS), 0.0)
    write_u = enable_n.gate_x[0][1]
    write_n = half.pcell("MosStack", stack_params("n", WRITE_WN, WRITE_N_OFFSET, WRITE_N_REGIONS), write_u)
    write_p = half.pcell("MosStack", stack_params("p", WRITE_WP, WRITE_P_OFFSET, WRITE_P_REGIONS, WRITE_P_CUTS), 0.0)
    enable_gate, data_left, pass_left, pass_right, data_right = write_p.gate_x
    n_bottom, n_top = write_n.gate_span()
    p_bottom, p_top = write_p.gate_span()
    n_row = write_n.contact_y()[0]
    p_rows = write_p.contact_y()
    enable_rows = enable_n.contact_y()

    # gates and enable bus
    half.box(tech.GATPOLY, enable_gate[0], GATE_BUS_Y - tech.GATE_LENGTH / 2, enable_gate[1], p_bottom)
    for gate in (data_left, data_right):
        half.box(tech.GATPOLY, gate[0], n_top, gate[1], p_bottom)
    poly_bar(canvas, half.x(data_left[0]), half.x(data_right[1]), DATA_BAR_Y)
    for gate in (pass_left, pass_right):
        half.box(tech.GATPOLY, gate[0], GATE_BUS_Y - tech.GATE_LENGTH / 2, gate[1], n_bottom)
        half.box(tech.GATPOLY, gate[0], p_top, gate[1], GATE_B_BUS_Y + tech.GATE_LENGTH / 2)
    poly_bar(canvas, half.x(enable_gate[0]), half.x(pass_right[1]), GATE_BUS_Y)

    # enable output to the gate_b bus
    output_u = write_p.contact_x(0)
    pad_u = enable_gate[0] - tech.POLY_SPACE - tech.CONT_SIZE / 2 - tech.POLY_ENCLOSE_CONT
    half.wall(output_u, enable_rows[0], TOP_PAD_Y)
    half.poly_contact(pad_u, TOP_PAD_Y, metal="h")
    poly_bar(canvas, half.x(pad_u - tech.CONT_SIZE / 2 - tech.POLY_ENCLOSE_CONT), half.x(pass_right[1]), GATE_B_BUS_Y)

    # supply straps
    supply_u = write_p.contact_x(1)
    end_u = write_p.contact_x(5)
    for u in (supply_u, end_u):
        half.wall(u, p_rows[-1], tech.HEIGHT)
    half.wall(supply_u, 0, enable_rows[0])
    half.wall(end_u, 0, n_row)

    # Wall only the left inverted-data diffusion, which leaves the channel free for the written node's link to its
    # stage.
    left_u, node_u, right_u = (write_p.contact_x(index) for index in (2, 3, 4))
    join_data_b(half, left_u, right_u, n_row, p_rows[0])

    # written node between the pass gates
    half.wall(node_u, n_row, p_rows[-1])

    # enable pin and data contact
    clear = tech.METAL1_WIDTH / 2 + tech.METAL1_SPACE
    enable_u = (enable_gate[0] + enable_gate[1]) / 2
    half.poly_contact(enable_u, ENABLE_PIN_Y)
    half.site_pin(nets["enable"], output_u + clear, left_u - clear, enable_u,
                  ENABLE_PIN_Y - PIN_HEIGHT / 2, ENABLE_PIN_Y + PIN_HEIGHT / 2)
    data_u = (data_right[0] + data_right[1]) / 2
    half.poly_contact(data_u, DATA_PIN_Y)
    return write_p.length, node_u, data_u


def draw_core(half, pair_u, write_node_u, data_u):
    """Stage pair: the written node's stage, then the read node's stage, and their links."""
    channel, nets = half.channel, half.nets
    core = {"wn": CORE_WN, "wp": CORE_WP, "separation": SEPARATION, "write": False,
            "n_offset": CORE_N_OFFSET, "p_offset": CORE_P_OFFSET}
    pair = half.pcell("InterlockedPair", core, pair_u)
    stack = pair.n
    gate = stack.gate_x[0]
    node_x = stack.contact_x(0)
    supply_x = stack.contact_x(1)
    n_row = stack.contact_y()[0]
    p_row = pair.p.contact_y()[-1]
    _, n_top = pair.n.gate_span()
    p_bottom, _ = pair.p.gate_span()
    written, read = pair_u, pair_u + pair.pitch
    written_gate = (written + gate[0], written + gate[1])
    read_gate = (read + gate[0], read + gate[1])
    written_wall = written + node_x
    read_wall = read + node_x

    # data pin
    clear = tech.METAL1_WIDTH / 2 + tech.METAL1_SPACE
    half.site_pin(nets["data"], write_node_u + clear, written_wall - clear, data_u,
                  DATA_PIN_Y - PIN_HEIGHT / 2, DATA_PIN_Y + PIN_HEIGHT / 2)

    # node walls, supply straps, labels
    for origin, name in ((written, nets["written"]), (read, nets["read"])):
        half.wall(origin + node_x, n_row, p_row)
        half.wall(origin + supply_x, 0, n_row)
        half.wall(origin + supply_x, p_row, tech.HEIGHT)
        half.canvas.text(tech.METAL1_TEXT, name, half.x(origin + node_x), LABEL_Y)

    # written node from the write stack
    half.metal_row(write_node_u, written_wall, WRITTEN_LINK_Y)

    # written node to the read stage's nMOS gate
    link_u = read - LINK_CONTACT_SETBACK
    half.metal_row(written_wall, link_u, channel.link)
    half.poly_contact(link_u, channel.link)
    half.box(tech.GATPOLY, read_gate[0], n_top, read_gate[1], channel.link)
    poly_bar(half.canvas, half.x(link_u), half.x(read_gate[1]), channel.link)

    # read node to the written stage's pMOS gate
    half.box(tech.GATPOLY, written_gate[0], channel.feedback, written_gate[1], p_bottom)
    poly_bar(half.canvas, half.x(written_gate[0]), half.x(link_u), channel.feedback)
    half.poly_contact(link_u, channel.feedback)
    half.metal_row(link_u, read_wall, channel.feedback)

    # Metal2 track ends
    half.box(tech.GATPOLY, written_gate[0], n_top, written_gate[1], channel.gate_n)
    half.gate_port("gate_n", written_gate, channel.gate_n)
    half.box(tech.GATPOLY, read_gate[0], channel.gate_p, read_gate[1], p_bottom)
    half.gate_port("gate_p", read_gate, channel.gate_p)
    half.via_port("written_wall", written_wall, channel.written_wall)
    # Join the landing to the link row where the two would leave a notch under the Metal1 space.
    reach = tech.VIA1_SIZE / 2 + tech.METAL1_END + tech.METAL1_SPACE + tech.METAL1_WIDTH / 2
    if abs(channel.written_wall - channel.link) < reach:
        side = tech.VIA1_SIZE / 2 + METAL1_ENCLOSE_VIA1
        half.box(tech.METAL1, written_wall - side, min(channel.link, channel.written_wall),
                 written_wall + side, max(channel.link, channel.written_wall))
    half.via_port("read_wall", read_wall, channel.read_wall)
    return read + stack.region_x[1][0], read_wall


def draw_read(half, read_u, read_wall, output_gate):
    """First read inverter on the read stage's supply diffusion, its output to the output stack's gate."""
    channel = half.channel
    read_n = half.pcell("MosStack", stack_params("n", CORE_WN, CORE_N_OFFSET, READ_REGIONS), read_u)
    read_p = half.pcell("MosStack", stack_params("p", CORE_WP, CORE_P_OFFSET, READ_REGIONS), read_u)
    gate = (read_u + read_n.gate_x[0][0], read_u + read_n.gate_x[0][1])
    _, n_top = read_n.gate_span()
    p_bottom, _ = read_p.gate_span()
    half.box(tech.GATPOLY, gate[0], n_top, gate[1], p_bottom)

    # read node to the gate
    contact_u = gate[1] - tech.CONT_SIZE / 2 - tech.POLY_ENCLOSE_CONT
    half.poly_contact(contact_u, channel.read)
    half.metal_row(read_wall, contact_u, channel.read)

    # first read output to the output gate
    output_u = read_u + read_n.contact_x(1)
    half.wall(output_u, read_n.contact_y()[0], read_p.contact_y()[-1])
    pad_u = output_u + tech.METAL1_WIDTH
    half.poly_contact(pad_u, READ_BAR_Y)
    half.metal_row(output_u, pad_u, READ_BAR_Y)
    poly_bar(half.canvas, half.x(pad_u), half.x(output_gate[1]), READ_BAR_Y)
    return read_u + read_n.length, output_u


def draw_half(plan, name, origin, sign, output_gate):
    half = Half(plan, name, origin, sign)
    write_length, write_node_u, data_u = draw_write(half)
    read_u, read_wall = draw_core(half, write_length + tech.ACTIV_SPACE, write_node_u, data_u)
    _, read_output_u = draw_read(half, read_u, read_wall, output_gate)
    return half, read_output_u


def output_stack_u():
    """Left edge of the shared output stack in half A's u."""
    write = GEOMETRY["MosStack"](stack_params("p", WRITE_WP, WRITE_P_OFFSET, WRITE_P_REGIONS))
    pair = GEOMETRY["InterlockedPair"]({"wn": CORE_WN, "wp": CORE_WP, "separation": SEPARATION, "write": False})
    read = GEOMETRY["MosStack"](stack_params("n", CORE_WN, CORE_N_OFFSET, READ_REGIONS))
    read_u = write.length + tech.ACTIV_SPACE + pair.pitch + pair.n.region_x[1][0]
    return read_u + read.length + OUTPUT_GAP


def build(layout):
    plan = CellPlan(layout, NAME, SITES)
    canvas = plan.canvas
    width = SITES * tech.SITE

    # shared output stack
    output_length = GEOMETRY["MosStack"](stack_params("n", OUTPUT_WN, OUTPUT_N_OFFSET, OUTPUT_REGIONS)).length
    margin = width / 2 - output_stack_u() - output_length / 2
    stack_x = margin + output_stack_u()
    output_n = plan.pcell("MosStack", stack_params("n", OUTPUT_WN, OUTPUT_N_OFFSET, OUTPUT_REGIONS), stack_x)
    output_p = plan.pcell("MosStack", stack_params("p", OUTPUT_WP, OUTPUT_P_OFFSET, OUTPUT_REGIONS), stack_x)
    _, n_top = output_n.gate_span()
    p_bottom, _ = output_p.gate_span()
    for left, right in output_n.gate_x:
        canvas.box(tech.GATPOLY, stack_x + left, n_top, stack_x + right, p_bottom)
    supply = stack_x + output_n.contact_x(1)
    canvas.vbar(tech.METAL1, supply, 0, output_n.contact_y()[0], tech.METAL1_WIDTH)
    canvas.vbar(tech.METAL1, supply, output_p.contact_y()[-1], tech.HEIGHT, tech.METAL1_WIDTH)

    halves = {}
    for name, origin, sign in (("A", margin, 1), ("B", width - margin, -1)):
        gate, output = (0, 0) if sign > 0 else (-1, len(OUTPUT_REGIONS) - 1)
        gate_u = tuple(sorted(sign * (stack_x + edge - origin) for edge in output_n.gate_x[gate]))
        half, read_output_u = draw_half(plan, name, origin, sign, gate_u)
        halves[name] = half

        # Put the output pin above the Metal2 tracks, so that the router reaches it from above.
        output_x = stack_x + output_n.contact_x(output)
        canvas.vbar(tech.METAL1, output_x, output_n.contact_y()[0], output_p.contact_y()[-1], tech.METAL1_WIDTH)
        clear = tech.METAL1_WIDTH / 2 + tech.METAL1_SPACE
        output_u = sign * (output_x - origin)
        strap_u = sign * (supply - origin)
        half.site_pin(half.nets["output"], read_output_u + clear, strap_u - clear, output_u,
                      OUTPUT_PIN_BOTTOM, OUTPUT_PIN_TOP)

    # ring links between the halves
    end = tech.VIA1_SIZE / 2 + tech.METAL2_END
    for port_a, port_b in TRACK_ENDS:
        (x_a, y_a), (x_b, y_b) = halves["A"].ports[port_a], halves["B"].ports[port_b]
        if abs(y_a - y_b) > 1e-9:
            raise ValueError(f"{NAME}: track from {port_a} at y = {y_a} meets {port_b} at y = {y_b}")
        canvas.hbar(tech.METAL2, x_a - end, x_b + end, y_a, tech.METAL2_WIDTH)

    return plan.finish()
