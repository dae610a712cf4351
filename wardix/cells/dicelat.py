"""wdx_dicelat_1: the plain DICE latch, assembled from the Wardix PCells."""

from wardix import tech
from wardix.cells.common import CellPlan, poly_bar

NAME = "wdx_dicelat_1"
SITES = 33
PINS = {"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT"}
STORAGE = ("va", "va_b", "vb", "vb_b")

# Core rows. The GATE and gate_b buses run below and above the core, so the
# devices sit in the middle of their windows and leave the gate channel
# (y = 1.13 to 2.47) two poly tracks and two Metal1 rows.
CORE_WN = 0.42
CORE_WP = 0.60
CORE_N_OFFSET = 0.23
CORE_P_OFFSET = 0.41
SEPARATION = 2.0

GATE_BUS_Y = 0.285
GATE_B_BUS_Y = 3.495
LOWER_TRACK_Y = 1.64
UPPER_TRACK_Y = 2.045
UPPER_PAD_Y = 2.17
WALL_BOTTOM = 0.79
WALL_TOP = 2.90

# Metal2 tracks for the ring closure and the two data lines
D_TRACK_Y = 1.00
WRAP_N_TRACK_Y = LOWER_TRACK_Y
WRAP_P_TRACK_Y = UPPER_PAD_Y
D_B_TRACK_Y = 2.77

# Column order along x. Each column holds one storage node with its stage and
# its write gate, so `next` is the column to the right and the ring closes
# from the last column back to the first through Metal2.
COLUMNS = (("vb", "d_buf"), ("vb_b", "d_b"), ("va", "d_buf"), ("va_b", "d_b"))
FIRST_COLUMN_X = 5.28
READ_NODE = "va_b"

INVERTER_WN = 0.70
INVERTER_WP = 1.00
INVERTER_N_OFFSET = 0.23
INVERTER_P_OFFSET = 0.01
CHANNEL_PAD_Y = 1.74
OUTPUT_WN = 0.74
OUTPUT_WP = 0.90
OUTPUT_N_OFFSET = 0.22
OUTPUT_P_OFFSET = 0.34


def build(layout, separation=SEPARATION):
    plan = CellPlan(layout, NAME, SITES)
    canvas = plan.canvas

    core = {"wn": CORE_WN, "wp": CORE_WP, "separation": separation, "write": True,
            "n_offset": CORE_N_OFFSET, "p_offset": CORE_P_OFFSET}
    pair = plan.pcell("InterlockedPair", core, FIRST_COLUMN_X)
    plan.pcell("InterlockedPair", core, FIRST_COLUMN_X + 2 * pair.pitch)
    stack = pair.n
    write_gate, stage_gate = stack.gate_x
    data_x = stack.contact_x(0)
    node_x = stack.contact_x(1)
    supply_x = stack.contact_x(2)
    origins = [FIRST_COLUMN_X + index * pair.pitch for index in range(4)]
    gate_n_bottom, _ = pair.n.gate_span()
    _, gate_p_top = pair.p.gate_span()

    # walls, supply straps and write gates of every column
    for origin, (node, _) in zip(origins, COLUMNS):
        for x in (data_x, node_x):
            canvas.vbar(tech.METAL1, origin + x, WALL_BOTTOM, WALL_TOP, tech.METAL1_WIDTH)
        canvas.vbar(tech.METAL1, origin + supply_x, 0, stack.contact_y()[0], tech.METAL1_WIDTH)
        canvas.vbar(tech.METAL1, origin + supply_x, pair.p.contact_y()[-1], tech.HEIGHT, tech.METAL1_WIDTH)
        canvas.box(tech.GATPOLY, origin + write_gate[0], GATE_BUS_Y - tech.GATE_LENGTH / 2,
                   origin + write_gate[1], gate_n_bottom)
        canvas.box(tech.GATPOLY, origin + write_gate[0], gate_p_top,
                   origin + write_gate[1], GATE_B_BUS_Y + tech.GATE_LENGTH / 2)
        canvas.text(tech.METAL1_TEXT, node, origin + node_x, 1.25)

    # stage gate stubs into the channel
    _, gate_n_top = pair.n.gate_span()
    gate_p_bottom, _ = pair.p.gate_span()
    for origin in origins:
        canvas.box(tech.GATPOLY, origin + stage_gate[0], gate_n_top,
                   origin + stage_gate[1], LOWER_TRACK_Y + tech.GATE_LENGTH / 2)
        canvas.box(tech.GATPOLY, origin + stage_gate[0], UPPER_TRACK_Y - tech.GATE_LENGTH / 2,
                   origin + stage_gate[1], gate_p_bottom)

    # nMOS stage gate to the next node: lower poly track under the next data wall
    for left, right in zip(origins, origins[1:]):
        poly_bar(canvas, left + stage_gate[0], right + node_x, LOWER_TRACK_Y)
        canvas.poly_contact(right + node_x, LOWER_TRACK_Y, metal="v")

    # pMOS stage gate to the previous node: upper poly track, then Metal1 over the stage gate
    landing = stage_gate[1] + tech.POLY_SPACE + tech.CONT_SIZE / 2 + tech.POLY_ENCLOSE_CONT
    for left, right in zip(origins, origins[1:]):
        poly_bar(canvas, left + landing, right + stage_gate[1], UPPER_TRACK_Y)
        canvas.poly_contact(left + landing, UPPER_PAD_Y)
        canvas.hbar(tech.METAL1, left + node_x, left + landing, UPPER_PAD_Y, tech.METAL1_WIDTH)

    # ring closure through Metal2
    first, last = origins[0], origins[-1]
    wrap_n_x = last + stage_gate[0] + tech.CONT_SIZE / 2 + tech.POLY_ENCLOSE_CONT
    canvas.poly_contact(wrap_n_x, WRAP_N_TRACK_Y)
    canvas.via1(wrap_n_x, WRAP_N_TRACK_Y)
    canvas.via1(first + node_x, WRAP_N_TRACK_Y)
    canvas.hbar(tech.METAL2, first + node_x, wrap_n_x, WRAP_N_TRACK_Y, tech.METAL2_WIDTH)

    wrap_p_x = first - 0.30
    poly_bar(canvas, wrap_p_x, first + stage_gate[1], UPPER_TRACK_Y)
    canvas.poly_contact(wrap_p_x, UPPER_PAD_Y)
    canvas.via1(wrap_p_x, WRAP_P_TRACK_Y)
    canvas.via1(last + node_x, WRAP_P_TRACK_Y)
    canvas.hbar(tech.METAL2, wrap_p_x, last + node_x, WRAP_P_TRACK_Y, tech.METAL2_WIDTH)

    # enable inverter, GATE pin and both buses
    gate_inverter = plan.inverter(0.12, [0.34, 0.44], ["c", "r"], INVERTER_WN, INVERTER_WP,
                                  INVERTER_N_OFFSET, INVERTER_P_OFFSET)
    enable_gate = gate_inverter.gate
    canvas.box(tech.GATPOLY, enable_gate[0], GATE_BUS_Y - tech.GATE_LENGTH / 2, enable_gate[1],
               gate_inverter.n.y0 - tech.END_CAP)
    poly_bar(canvas, enable_gate[0], last + write_gate[1], GATE_BUS_Y)
    enable_center = (enable_gate[0] + enable_gate[1]) / 2
    canvas.poly_contact(enable_center, CHANNEL_PAD_Y, metal="v")
    canvas.pin("GATE", enable_center + 0.085 - 0.48, CHANNEL_PAD_Y - 0.15, enable_center + 0.085,
               CHANNEL_PAD_Y + 0.15)

    gate_b_x = gate_inverter.output_x
    top_pad_x = gate_b_x + 0.08
    top_pad_y = tech.HEIGHT - tech.RAIL_WIDTH / 2 - tech.METAL1_SPACE - tech.CONT_SIZE / 2
    canvas.vbar(tech.METAL1, gate_b_x, gate_inverter.wall[0], top_pad_y, tech.METAL1_WIDTH)
    canvas.poly_contact(top_pad_x, top_pad_y)
    canvas.box(tech.METAL1, gate_b_x - tech.METAL1_WIDTH / 2, top_pad_y - tech.CONT_SIZE / 2,
               top_pad_x + tech.CONT_SIZE / 2 + tech.METAL1_END, top_pad_y + tech.CONT_SIZE / 2)
    poly_bar(canvas, top_pad_x - tech.CONT_SIZE / 2 - tech.POLY_ENCLOSE_CONT, last + write_gate[1], GATE_B_BUS_Y)

    # data buffer: D drives d_b and, through its own inverter, d_n, which feeds d_buf
    data_inverter = plan.inverter(1.24, [0.34, 0.44], ["c", "r"], INVERTER_WN, INVERTER_WP,
                                  INVERTER_N_OFFSET, INVERTER_P_OFFSET)
    data_center = (data_inverter.gate[0] + data_inverter.gate[1]) / 2
    canvas.poly_contact(data_center, CHANNEL_PAD_Y, metal="v")
    canvas.pin("D", data_center + 0.08 - 0.48, CHANNEL_PAD_Y - 0.15, data_center + 0.08,
               CHANNEL_PAD_Y + 0.15)
    data_b_x = data_inverter.output_x
    canvas.vbar(tech.METAL1, data_b_x, data_inverter.wall[0], data_inverter.wall[1], tech.METAL1_WIDTH)

    split_inverter = plan.inverter(2.36, [0.34, 0.44], ["c", "r"], INVERTER_WN, INVERTER_WP,
                                   INVERTER_N_OFFSET, INVERTER_P_OFFSET)
    poly_bar(canvas, data_inverter.gate[0], split_inverter.gate[1], CHANNEL_PAD_Y)
    data_n_x = split_inverter.output_x
    canvas.vbar(tech.METAL1, data_n_x, split_inverter.wall[0], split_inverter.wall[1], tech.METAL1_WIDTH)

    true_inverter = plan.inverter(3.48, [0.34, 0.44], ["c", "r"], INVERTER_WN, INVERTER_WP,
                                  INVERTER_N_OFFSET, INVERTER_P_OFFSET)
    true_center = (true_inverter.gate[0] + true_inverter.gate[1]) / 2
    canvas.poly_contact(true_center, CHANNEL_PAD_Y, metal="v")
    canvas.hbar(tech.METAL1, data_n_x, true_center, CHANNEL_PAD_Y, tech.METAL1_WIDTH)
    data_x_true = true_inverter.output_x
    canvas.vbar(tech.METAL1, data_x_true, true_inverter.wall[0], true_inverter.wall[1], tech.METAL1_WIDTH)

    # data lines on Metal2
    canvas.via1(data_x_true, D_TRACK_Y)
    canvas.via1(data_b_x, D_B_TRACK_Y)
    d_columns = [origin + data_x for origin, (_, data) in zip(origins, COLUMNS) if data == "d_buf"]
    d_b_columns = [origin + data_x for origin, (_, data) in zip(origins, COLUMNS) if data == "d_b"]
    for x in d_columns:
        canvas.via1(x, D_TRACK_Y)
    for x in d_b_columns:
        canvas.via1(x, D_B_TRACK_Y)
    canvas.hbar(tech.METAL2, data_x_true, max(d_columns), D_TRACK_Y, tech.METAL2_WIDTH)
    canvas.hbar(tech.METAL2, data_b_x, max(d_b_columns), D_B_TRACK_Y, tech.METAL2_WIDTH)

    # output inverter reading va_b
    read_origin = origins[[node for node, _ in COLUMNS].index(READ_NODE)]
    output = plan.inverter(last + stack.length + tech.ACTIV_SPACE, [0.34, 0.50], ["c", "r"], OUTPUT_WN, OUTPUT_WP,
                           OUTPUT_N_OFFSET, OUTPUT_P_OFFSET)
    output_center = (output.gate[0] + output.gate[1]) / 2
    canvas.poly_contact(output_center, UPPER_PAD_Y)
    canvas.hbar(tech.METAL1, read_origin + node_x, output_center, UPPER_PAD_Y, tech.METAL1_WIDTH)
    q_x = output.output_x
    canvas.vbar(tech.METAL1, q_x, output.wall[0], output.wall[1], tech.METAL1_WIDTH)
    canvas.pin("Q", q_x - 0.16, UPPER_PAD_Y + tech.METAL1_WIDTH / 2 + tech.METAL1_SPACE + 0.02, q_x + 0.32,
               output.wall[1])

    return plan.finish()
