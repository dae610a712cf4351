"""wdx_dupdff_1: the write-duplexed DICE flip-flop, a master and a slave core, each kept whole in one half."""

import math

from wardix import tech
from wardix.cells.common import (METAL1_ENCLOSE_VIA1, CellPlan, MirroredHalf, join_data_b, poly_bar, stack_params,
                                 track_via)

NAME = "wdx_dupdff_1"
PINS = {"DA": "INPUT", "DB": "INPUT", "CLKA": "INPUT", "CLKB": "INPUT", "QA": "OUTPUT", "QB": "OUTPUT"}
STORAGE = ("m_va", "m_va_b", "m_vb", "m_vb_b", "s_va", "s_va_b", "s_vb", "s_vb_b")

# Each half is drawn in its own x, called u, from the cell edge to the middle:
# the output inverters, the data strip (data inverter and master write gate),
# the clock inverters, the read strip (master read inverter and slave write
# gate) and one DICE core. Half B is half A mirrored, but the cores are not:
# the master core sits in half A and the slave core in half B, both drawn
# left to right in ring order, so that only four storage nets cross the
# middle, and the two cores meet there.
HALF_NETS = {
    "A": {"data": "DA", "clock": "CLKA", "output": "QA",
          "core": ("m_va", "m_va_b", "m_vb", "m_vb_b")},
    "B": {"data": "DB", "clock": "CLKB", "output": "QB",
          "core": ("s_va", "s_va_b", "s_vb", "s_vb_b")},
}

# strips: data or read inverter on the outer gates, write gates inside
STRIP_WN = 0.42
STRIP_WP = 1.00
STRIP_N_OFFSET = 0.23
STRIP_P_OFFSET = 0.01
STRIP_P_CUTS = 2
DATA_REGIONS = ((0.34, "c"), (0.38, "c"), (0.38, "c"), (0.38, "c"), (0.44, "l"))
READ_REGIONS = ((0.34, "c"), (0.38, "c"), (0.38, "c"), (0.38, "c"), (0.34, "c"))
NODE_REGION = 2

BOTTOM_BUS_Y = 0.285
TOP_BUS_Y = 3.495
DATA_BAR_Y = 1.60
DATA_PIN_Y = 1.72
READ_LINK_Y = 1.72
WRITTEN_LINK_Y = 1.31
PIN_HEIGHT = 0.30

# clock inverters, CLK to clk_b and clk_b to clk_bb, outputs at the ends
CLOCK_WN = 0.74
CLOCK_WP = 1.12
CLOCK_REGIONS = ((0.34, "c"), (0.56, "c"), (0.34, "c"))
# The second inverter's nMOS sits at the top of its window, from this far into the shared supply, so that the
# read strip's bus pad fits under it; the first stays low for the CLK pin above it.
CLOCK_STEP = 0.30
CLOCK_RAISED = 0.22
CLOCK_PAD_Y = 1.44
# right of the gate's middle, so that the pad's Metal1 keeps clear of the clk_b wall
CLOCK_PAD_SETBACK = 0.21
CLOCK_LINK_Y = 1.84
CLOCK_PIN = (1.34, 1.53)
# Bus pads sit in the gaps beside the clock inverters, where no Activ is under them.
BOTTOM_PAD_Y = 0.48
TOP_PAD_Y = tech.HEIGHT - tech.RAIL_WIDTH / 2 - tech.METAL1_SPACE - tech.CONT_SIZE / 2
JUMPER_Y = 3.20

# core: two stage pairs sharing their supply, 0.90 um apart
CORE_WN = 0.42
CORE_WP = 0.60
CORE_P_OFFSET = 0.64
PAIR_REGIONS = ((0.34, "c"), (0.64, "c"), (0.34, "c"))
PAIR_GAP = 0.90
GATE_PAD_SETBACK = 0.15
VIA_SETBACK = 0.11
LOW_LINK_Y = 1.12
HIGH_LINK_Y = 1.55
FAR_LOW_LINK_Y = 1.925
FAR_HIGH_LINK_Y = 2.35
GAP_PAD_SETBACK = 0.25
LABEL_Y = 2.60

# output inverters: read inverter then output inverter, sharing a wide supply
READ_WN = 0.42
READ_WP = 0.60
OUTPUT_WN = 0.74
OUTPUT_WP = 1.12
OUTPUT_REGIONS = ((0.34, "c"), (0.64, "c"))
OUTPUT_STEP = 0.24
OUTPUT_GATE_LINK_Y = 1.10
OUTPUT_GATE_PAD_Y = 1.50
SLAVE_READ_PAD_Y = 1.775
OUTPUT_PIN = (3.10, 3.38)

# u of each block in a half
EDGE = 0.15
GAP_OUTPUT = 0.21
GAP_CLOCK = 0.36
GAP_READ = 0.23
GAP_CORE = 0.21
GAP_MIDDLE = 0.21

# Metal2 tracks
LONG_N_Y = 1.52
LONG_P_Y = 1.96
TRACK_MASTER_B = 2.78
TRACK_MASTER_VB = 2.37
TRACK_MASTER_VB_B = 2.78
TRACK_SLAVE_B = 0.955
# s_va and s_vb run low across the cores and climb over the read strip's outer half, where no track crosses,
# to run above the clock and data pins out to the output inverters.
TRACK_READ_LOW = 0.545
TRACK_READ_HIGH = 2.37
READ_CLIMB_U = 0.40


def length(regions):
    return sum(size for size, _ in regions) + (len(regions) - 1) * tech.GATE_LENGTH


STRIP_LENGTH = length(DATA_REGIONS)
CLOCK_LENGTH = length(CLOCK_REGIONS)
PAIR_LENGTH = length(PAIR_REGIONS)
CORE_LENGTH = 2 * PAIR_LENGTH + PAIR_GAP
OUTPUT_LENGTH = length(OUTPUT_REGIONS) + tech.GATE_LENGTH + 0.34

U_OUTPUT = EDGE
U_DATA = U_OUTPUT + OUTPUT_LENGTH + GAP_OUTPUT
U_CLOCK = U_DATA + STRIP_LENGTH + GAP_CLOCK
U_READ = U_CLOCK + CLOCK_LENGTH + GAP_READ
U_CORE = U_READ + length(READ_REGIONS) + GAP_CORE
SITES = math.ceil((2 * (U_CORE + CORE_LENGTH) + GAP_MIDDLE) / tech.SITE - 1e-9)


def track(canvas, x0, x1, y):
    end = tech.VIA1_SIZE / 2 + tech.METAL2_END
    canvas.hbar(tech.METAL2, min(x0, x1) - end, max(x0, x1) + end, y, tech.METAL2_WIDTH)


def rise(canvas, x, y0, y1, via=False):
    """A Metal2 step from one track to another, capped past a Via1 at its lower end."""
    bottom = y0 - tech.VIA1_SIZE / 2 - tech.METAL2_END if via else y0 - tech.METAL2_WIDTH / 2
    canvas.vbar(tech.METAL2, x, bottom, y1 + tech.METAL2_WIDTH / 2, tech.METAL2_WIDTH)


def gate_via(canvas, contact_x, via_x, y):
    """Poly contact and Via1 side by side, their Metal1 one box that meets the area rule."""
    canvas.poly_contact(contact_x, y, "v")
    track_via(canvas, via_x, y)
    landing = tech.VIA1_SIZE / 2 + tech.METAL1_END
    # Reach past the via landing until the box holds 0.09 um2.
    reach = tech.VIA1_SIZE / 2 + METAL1_ENCLOSE_VIA1 + 0.03
    if abs(via_x - contact_x) < 1e-9:
        left, right = via_x - reach - 0.025, via_x + reach + 0.025
    elif via_x > contact_x:
        left, right = contact_x - tech.CONT_SIZE / 2, via_x + reach
    else:
        left, right = via_x - reach, contact_x + tech.CONT_SIZE / 2
    canvas.box(tech.METAL1, left, y - landing, right, y + landing)


class Half(MirroredHalf):
    def __init__(self, plan, name, origin, sign):
        super().__init__(plan, origin, sign)
        self.name = name
        self.nets = HALF_NETS[name]


def draw_strip(half, u0, regions, walled, joined):
    """Two inverter fingers outside, two write gates inside, sharing the inverted-data diffusions."""
    n = half.pcell("MosStack", stack_params("n", STRIP_WN, STRIP_N_OFFSET, regions), u0)
    p = half.pcell("MosStack", stack_params("p", STRIP_WP, STRIP_P_OFFSET, regions, STRIP_P_CUTS), u0)
    gates = [(u0 + left, u0 + right) for left, right in n.gate_x]
    contacts = [u0 + n.contact_x(index) for index in range(len(regions))]
    n_bottom, n_top = n.gate_span()
    p_bottom, p_top = p.gate_span()
    n_row = n.contact_y()[0]
    p_rows = p.contact_y()

    # inverter gates joined, write gates to the buses
    for gate in (gates[0], gates[3]):
        half.box(tech.GATPOLY, gate[0], n_top, gate[1], p_bottom)
    for gate in (gates[1], gates[2]):
        half.box(tech.GATPOLY, gate[0], BOTTOM_BUS_Y - tech.GATE_LENGTH / 2, gate[1], n_bottom)
        half.box(tech.GATPOLY, gate[0], p_top, gate[1], TOP_BUS_Y + tech.GATE_LENGTH / 2)
    poly_bar(half.canvas, half.x(gates[0][0]), half.x(gates[3][1]), DATA_BAR_Y)

    # supply straps
    for index in (0, len(regions) - 1):
        half.wall(contacts[index], 0, n_row)
        half.wall(contacts[index], p_rows[-1], tech.HEIGHT)

    # inverted-data diffusions
    join_data_b(half, contacts[walled], contacts[joined], n_row, p_rows[0])

    # written node
    node = contacts[NODE_REGION]
    half.wall(node, n_row, p_rows[-1])
    return {"gates": gates, "node": node}


def draw_clock(half, u0):
    """Clock inverters, CLK to clk_b at the data strip side and clk_b to clk_bb at the read strip side."""
    nets = half.nets
    # the low stack's supply ends short of the second gate, which comes down past its edge
    low = (CLOCK_REGIONS[0], (CLOCK_STEP + 0.10, "c"))
    step = CLOCK_REGIONS[0][0] + tech.GATE_LENGTH + CLOCK_STEP
    raised = ((CLOCK_REGIONS[1][0] - CLOCK_STEP, "-"), CLOCK_REGIONS[2])
    n = half.pcell("MosStack", stack_params("n", CLOCK_WN, 0.0, low), u0)
    n_raised = half.pcell("MosStack", stack_params("n", CLOCK_WN, CLOCK_RAISED, raised), u0 + step)
    p = half.pcell("MosStack", stack_params("p", CLOCK_WP, 0.0, CLOCK_REGIONS, 2), u0)
    first, second = [(u0 + left, u0 + right) for left, right in p.gate_x]
    p_bottom, p_top = p.gate_span()
    clk_b, supply = (u0 + n.contact_x(index) for index in range(2))
    clk_bb = u0 + step + n_raised.contact_x(1)
    n_rows = n.contact_y()
    p_rows = p.contact_y()

    for gate, stack in ((first, n), (second, n_raised)):
        half.box(tech.GATPOLY, gate[0], stack.gate_span()[1], gate[1], p_bottom)
    # clk_b also drives the read strip's top bus, straight up from the second gate
    half.box(tech.GATPOLY, second[0], p_top, second[1], TOP_BUS_Y + tech.GATE_LENGTH / 2)

    half.wall(supply, 0, n_rows[0])
    half.wall(supply, p_rows[-1], tech.HEIGHT)
    half.wall(clk_b, BOTTOM_PAD_Y - tech.CONT_SIZE / 2, p_rows[-1])
    half.wall(clk_bb, BOTTOM_PAD_Y - tech.CONT_SIZE / 2, JUMPER_Y + tech.VIA1_SIZE / 2 + tech.METAL1_END)

    # CLK pin on the first gate
    half.poly_contact(first[0] + CLOCK_PAD_SETBACK, CLOCK_PAD_Y, "h")
    clear = tech.METAL1_WIDTH / 2 + tech.METAL1_SPACE
    half.site_pin(nets["clock"], clk_b + clear, clk_bb - clear, None, *CLOCK_PIN)

    # clk_b to the second gate
    second_pad = second[1] - GATE_PAD_SETBACK
    half.poly_contact(second_pad, CLOCK_LINK_Y, "v")
    half.metal_row(clk_b, second_pad, CLOCK_LINK_Y)
    return {"clk_b": clk_b, "clk_bb": clk_bb, "second": second}


def bus_pad(half, u, yc, wall_u=None):
    half.poly_contact(u, yc, "h")
    if wall_u is not None:
        half.metal_row(u, wall_u, yc)


def draw_output(half, u0):
    """Read inverter from the slave core and the output inverter, the second stepped in on the shared supply.
    The output inverter lies at the cell edge, so the block is drawn mirrored in its own half."""
    nets = half.nets
    edge = u0
    half = Half(half.plan, half.name, half.x(u0 + OUTPUT_LENGTH), -half.sign)
    u0 = 0.0
    read_n = half.pcell("MosStack", stack_params("n", READ_WN, 0.0, OUTPUT_REGIONS), u0)
    read_p = half.pcell("MosStack", stack_params("p", READ_WP, 0.0, OUTPUT_REGIONS), u0)
    step = read_n.region_x[1][0] + OUTPUT_STEP
    out_regions = ((read_n.region_x[1][1] - step, "-"), (0.34, "c"))
    out_n = half.pcell("MosStack", stack_params("n", OUTPUT_WN, 0.0, out_regions), u0 + step)
    half.pcell("MosStack", stack_params("p", OUTPUT_WP, 0.0, out_regions, 2), u0 + step)
    read_gate = (u0 + read_n.gate_x[0][0], u0 + read_n.gate_x[0][1])
    out_gate = (u0 + step + out_n.gate_x[0][0], u0 + step + out_n.gate_x[0][1])
    read_wall = u0 + read_n.contact_x(0)
    supply = u0 + read_n.contact_x(1)
    out_wall = u0 + step + out_n.contact_x(1)
    _, read_top = read_n.gate_span()
    _, out_top = out_n.gate_span()
    p_bottom, _ = read_p.gate_span()

    half.box(tech.GATPOLY, read_gate[0], read_top, read_gate[1], p_bottom)
    half.box(tech.GATPOLY, out_gate[0], out_top, out_gate[1], p_bottom)
    half.wall(supply, 0, read_n.contact_y()[0])
    half.wall(supply, read_p.contact_y()[-1], tech.HEIGHT)
    half.wall(read_wall, read_n.contact_y()[0], read_p.contact_y()[-1])
    half.wall(out_wall, out_n.contact_y()[0], OUTPUT_PIN[1])

    # read output to the output gate, below the read gate's own contact
    pad = out_gate[1] - GATE_PAD_SETBACK
    half.poly_contact(pad, OUTPUT_GATE_PAD_Y, "v")
    corner = tech.METAL1_WIDTH / 2
    half.metal_row(read_wall, pad + corner, OUTPUT_GATE_LINK_Y)
    half.wall(pad, OUTPUT_GATE_LINK_Y - corner, OUTPUT_GATE_PAD_Y)

    # output pin at the cell edge, where no Metal2 runs
    clear = tech.METAL1_WIDTH / 2 + tech.METAL1_SPACE
    half.site_pin(nets["output"], supply + clear, OUTPUT_LENGTH + edge - tech.METAL1_SPACE / 2, None, *OUTPUT_PIN)
    pad = read_gate[0] + GATE_PAD_SETBACK
    return {"read_gate": (half.x(read_gate[0]), half.x(read_gate[1])), "pad": half.x(pad),
            "via": half.x(pad + VIA_SETBACK)}


def draw_core(plan, x0, names):
    """Four DICE stages in ring order, two pairs 0.90 um apart; each stage's nMOS gate takes the next node and
    its pMOS gate the previous one."""
    canvas = plan.canvas
    walls, gates = [], []
    for origin in (x0, x0 + PAIR_LENGTH + PAIR_GAP):
        n = plan.pcell("MosStack", stack_params("n", CORE_WN, 0.0, PAIR_REGIONS), origin)
        p = plan.pcell("MosStack", stack_params("p", CORE_WP, CORE_P_OFFSET, PAIR_REGIONS), origin)
        walls += [origin + n.contact_x(0), origin + n.contact_x(2)]
        gates += [(origin + left, origin + right) for left, right in n.gate_x]
        supply = origin + n.contact_x(1)
        canvas.vbar(tech.METAL1, supply, 0, n.contact_y()[0], tech.METAL1_WIDTH)
        canvas.vbar(tech.METAL1, supply, p.contact_y()[-1], tech.HEIGHT, tech.METAL1_WIDTH)
    n_row, p_row = n.contact_y()[0], p.contact_y()[-1]
    _, n_top = n.gate_span()
    p_bottom, _ = p.gate_span()
    for wall, name in zip(walls, names):
        canvas.vbar(tech.METAL1, wall, n_row, p_row, tech.METAL1_WIDTH)
        canvas.text(tech.METAL1_TEXT, name, wall, LABEL_Y)

    # pads on the supply side of each gate
    left_pad = [gates[0][0] + GATE_PAD_SETBACK, gates[2][0] + GATE_PAD_SETBACK]
    right_pad = [gates[1][1] - GATE_PAD_SETBACK, gates[3][1] - GATE_PAD_SETBACK]

    def stub(gate, y0, y1):
        canvas.box(tech.GATPOLY, gate[0], min(y0, y1), gate[1], max(y0, y1))

    # within each pair: stage 0 nMOS from node 1 and stage 1 pMOS from node 0, then stages 2 and 3 likewise
    for pair, (low_y, high_y) in enumerate(((LOW_LINK_Y, HIGH_LINK_Y), (FAR_LOW_LINK_Y, FAR_HIGH_LINK_Y))):
        first, second = 2 * pair, 2 * pair + 1
        stub(gates[first], n_top, low_y)
        canvas.poly_contact(left_pad[pair], low_y, "v")
        canvas.hbar(tech.METAL1, left_pad[pair], walls[second], low_y, tech.METAL1_WIDTH)
        stub(gates[second], high_y, p_bottom)
        canvas.poly_contact(right_pad[pair], high_y, "v")
        canvas.hbar(tech.METAL1, walls[first], right_pad[pair], high_y, tech.METAL1_WIDTH)

    # across the gap: stage 1 nMOS from node 2 and stage 2 pMOS from node 1, each on a poly bar under a wall
    pad_reach = tech.CONT_SIZE / 2 + tech.METAL1_END
    low_pad = walls[2] - GAP_PAD_SETBACK
    stub(gates[1], n_top, LOW_LINK_Y)
    poly_bar(canvas, gates[1][0], low_pad, LOW_LINK_Y)
    canvas.poly_contact(low_pad, LOW_LINK_Y, "v")
    canvas.box(tech.METAL1, low_pad, LOW_LINK_Y - pad_reach, walls[2], LOW_LINK_Y + pad_reach)
    high_pad = walls[1] + GAP_PAD_SETBACK
    stub(gates[2], FAR_HIGH_LINK_Y, p_bottom)
    poly_bar(canvas, high_pad, gates[2][1], FAR_HIGH_LINK_Y)
    canvas.poly_contact(high_pad, FAR_HIGH_LINK_Y, "v")
    canvas.box(tech.METAL1, walls[1], FAR_HIGH_LINK_Y - pad_reach, high_pad, FAR_HIGH_LINK_Y + pad_reach)

    # ends of the ring on Metal2: stage 0 pMOS from node 3, stage 3 nMOS from node 0
    stub(gates[0], LONG_P_Y, p_bottom)
    gate_via(canvas, left_pad[0], left_pad[0] + VIA_SETBACK, LONG_P_Y)
    track_via(canvas, walls[3], LONG_P_Y)
    track(canvas, left_pad[0] + VIA_SETBACK, walls[3], LONG_P_Y)
    stub(gates[3], n_top, LONG_N_Y)
    gate_via(canvas, right_pad[1], right_pad[1] - VIA_SETBACK, LONG_N_Y)
    track_via(canvas, walls[0], LONG_N_Y)
    track(canvas, walls[0], right_pad[1] - VIA_SETBACK, LONG_N_Y)
    return {"walls": walls, "n_row": n_row}


def draw_half(plan, name, origin, sign):
    half = Half(plan, name, origin, sign)
    nets = half.nets
    data = draw_strip(half, U_DATA, DATA_REGIONS, walled=3, joined=1)
    clock = draw_clock(half, U_CLOCK)
    read = draw_strip(half, U_READ, READ_REGIONS, walled=1, joined=3)
    output = draw_output(half, U_OUTPUT)

    # data pin on the outer data gate, clear of the read inverter's wall at the output block's inner end
    outer = data["gates"][0]
    pad_u = (outer[0] + outer[1]) / 2
    half.poly_contact(pad_u, DATA_PIN_Y)
    clear = tech.METAL1_WIDTH / 2 + tech.METAL1_SPACE
    read_wall = U_DATA - GAP_OUTPUT - (tech.ACTIV_ENCLOSE_CONT + tech.CONT_SIZE / 2)
    half.site_pin(nets["data"], read_wall + clear, data["node"] - clear, pad_u,
                  DATA_PIN_Y - PIN_HEIGHT / 2, DATA_PIN_Y + PIN_HEIGHT / 2)

    # clock buses: clk_b under the data strip, clk_bb over it through a Metal2 jumper, clk_bb under the read
    # strip, and clk_b over it from the second clock gate
    pad_reach = tech.CONT_SIZE / 2 + tech.POLY_ENCLOSE_CONT
    data_pad = U_CLOCK - tech.POLY_TO_ACTIV - pad_reach
    read_pad = clock["second"][1] + tech.POLY_SPACE + pad_reach
    bus_pad(half, data_pad, BOTTOM_PAD_Y, clock["clk_b"])
    poly_bar(plan.canvas, half.x(data["gates"][1][0]), half.x(data_pad), BOTTOM_BUS_Y)
    bus_pad(half, data_pad, TOP_PAD_Y)
    poly_bar(plan.canvas, half.x(data["gates"][1][0]), half.x(data_pad), TOP_BUS_Y)
    # One Metal1 box under pad and jumper via, large enough for the area rule; it stops 0.05 um short of the
    # clock inverter, where the clk_b wall below keeps its corner space.
    metal_reach = tech.CONT_SIZE / 2 + tech.METAL1_END
    half.box(tech.METAL1, data_pad - metal_reach, JUMPER_Y - tech.VIA1_SIZE / 2 - tech.METAL1_END,
             U_CLOCK - 0.05, TOP_PAD_Y + tech.CONT_SIZE / 2)
    track_via(plan.canvas, half.x(data_pad), JUMPER_Y)
    track_via(plan.canvas, half.x(clock["clk_bb"]), JUMPER_Y)
    track(plan.canvas, half.x(data_pad), half.x(clock["clk_bb"]), JUMPER_Y)
    bus_pad(half, read_pad, BOTTOM_PAD_Y, clock["clk_bb"])
    poly_bar(plan.canvas, half.x(read_pad), half.x(read["gates"][2][1]), BOTTOM_BUS_Y)
    poly_bar(plan.canvas, half.x(clock["second"][0]), half.x(read["gates"][2][1]), TOP_BUS_Y)
    return half, data, read, output


def build(layout):
    plan = CellPlan(layout, NAME, SITES)
    canvas = plan.canvas
    width = SITES * tech.SITE

    a, a_data, a_read, a_output = draw_half(plan, "A", 0.0, 1)
    b, b_data, b_read, b_output = draw_half(plan, "B", width, -1)
    master = draw_core(plan, U_CORE, HALF_NETS["A"]["core"])
    slave_x = width - U_CORE - CORE_LENGTH
    slave = draw_core(plan, slave_x, HALF_NETS["B"]["core"])
    mw, sw = master["walls"], slave["walls"]

    # m_va to the read strip's inverter gates
    read_gate = a_read["gates"][3]
    pad_u = (read_gate[0] + read_gate[1]) / 2
    a.poly_contact(pad_u, READ_LINK_Y, "h")
    canvas.hbar(tech.METAL1, a.x(pad_u), mw[0], READ_LINK_Y, tech.METAL1_WIDTH)

    # s_vb_b from the slave read strip's write node
    canvas.hbar(tech.METAL1, b.x(b_read["node"]), sw[3], WRITTEN_LINK_Y, tech.METAL1_WIDTH)

    # m_va_b: data strip A to master node 1
    track_via(canvas, a.x(a_data["node"]), TRACK_MASTER_B)
    track_via(canvas, mw[1], TRACK_MASTER_B)
    track(canvas, a.x(a_data["node"]), mw[1], TRACK_MASTER_B)
    # Widen the wall up to the landing; the node's side branch below it would otherwise leave a Metal1 notch.
    landing = tech.VIA1_SIZE / 2 + METAL1_ENCLOSE_VIA1
    canvas.box(tech.METAL1, mw[1] - landing, TRACK_MASTER_VB, mw[1] + landing, TRACK_MASTER_B)

    # m_vb: master node 2 to the slave side's read inverter gates
    sb_gate = b_read["gates"][3]
    sb_pad = b.x((sb_gate[0] + sb_gate[1]) / 2)
    gate_via(canvas, sb_pad, sb_pad, SLAVE_READ_PAD_Y)
    track_via(canvas, mw[2], TRACK_MASTER_VB)
    track(canvas, mw[2], sb_pad, TRACK_MASTER_VB)
    canvas.vbar(tech.METAL2, sb_pad, SLAVE_READ_PAD_Y - tech.VIA1_SIZE / 2 - tech.METAL2_END,
                TRACK_MASTER_VB + tech.METAL2_WIDTH / 2, tech.METAL2_WIDTH)

    # m_vb_b: data strip B to master node 3
    track_via(canvas, b.x(b_data["node"]), TRACK_MASTER_VB_B)
    track_via(canvas, mw[3], TRACK_MASTER_VB_B)
    track(canvas, mw[3], b.x(b_data["node"]), TRACK_MASTER_VB_B)

    # s_va_b: read strip A to slave node 1
    track_via(canvas, a.x(a_read["node"]), TRACK_SLAVE_B)
    track_via(canvas, sw[1], TRACK_SLAVE_B)
    track(canvas, a.x(a_read["node"]), sw[1], TRACK_SLAVE_B)

    # s_va and s_vb: slave nodes 0 and 2 to the read inverters at the cell edges
    for half, output, wall in ((a, a_output, sw[0]), (b, b_output, sw[2])):
        landing = tech.VIA1_SIZE / 2 + tech.METAL1_END
        canvas.vbar(tech.METAL1, wall, TRACK_READ_LOW - landing, slave["n_row"], tech.METAL1_WIDTH)
        track_via(canvas, wall, TRACK_READ_LOW)
        climb = half.x(U_READ + READ_CLIMB_U)
        track(canvas, wall, climb, TRACK_READ_LOW)
        rise(canvas, climb, TRACK_READ_LOW, TRACK_READ_HIGH)
        track(canvas, climb, output["via"], TRACK_READ_HIGH)
        rise(canvas, output["via"], LONG_N_Y, TRACK_READ_HIGH, via=True)
        gate_via(canvas, output["pad"], output["via"], LONG_N_Y)

    return plan.finish()
