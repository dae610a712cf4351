import klayout.db as kdb
import pytest

from wardix import tech
from wardix.pcells import ParameterError, place

UM = 1000


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def region(layout, cell, spec):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def stack(kind, width, offset=0.0, regions="0.34,0.34", contacts="c,c"):
    layout, top = new_layout()
    place(layout, top, "MosStack", {"type": kind, "w": width, "regions": regions, "contacts": contacts,
                                    "offset": offset})
    return layout, top


@pytest.mark.parametrize("kind, height", [("n", 0.96), ("p", 1.24)])
def test_gate_window_edge(kind, height):
    layout, top = stack(kind, height)
    activ = region(layout, top, tech.ACTIV).bbox()
    bottom, top_edge = tech.WINDOW[kind]
    assert activ.bottom == round(bottom * UM) and activ.top == round(top_edge * UM)

    with pytest.raises(ParameterError, match="gate window"):
        stack(kind, height + 0.005)
    with pytest.raises(ParameterError, match="gate window"):
        stack(kind, 0.50, offset=height - 0.50 + 0.005)


def test_narrow_and_garbled_parameters():
    with pytest.raises(ParameterError, match="0.30 um"):
        stack("n", 0.295)
    with pytest.raises(ParameterError, match="comma-separated"):
        stack("n", 0.42, regions="0.34,wide")
    with pytest.raises(ParameterError, match="'n' or 'p'"):
        stack("x", 0.42)
    with pytest.raises(ParameterError, match="contact place"):
        stack("n", 0.42, contacts="c,q")
    with pytest.raises(ParameterError, match="at least"):
        stack("n", 0.42, regions="0.34,0.30,0.34", contacts="c,c,c")
    layout, top = new_layout()
    with pytest.raises(ParameterError, match="whole number"):
        place(layout, top, "RailTap", {"sites": 2.5})


def test_contacts_keep_gate_clearance():
    layout, top = stack("n", 0.42, regions="0.34,0.52,0.34", contacts="c,l,c")
    gates = region(layout, top, tech.GATPOLY)
    contacts = region(layout, top, tech.CONT)
    assert contacts.count() == 3
    assert gates.separation_check(contacts, round(tech.CONT_TO_GATE * UM)).is_empty()
    assert not gates.separation_check(contacts, round(tech.CONT_TO_GATE * UM) + 1).is_empty()


def test_rails_and_taps():
    sites = 5
    layout, top = new_layout()
    place(layout, top, "RailTap", {"sites": sites})
    width = sites * tech.SITE

    metal = region(layout, top, tech.METAL1)
    rails = sorted((polygon.bbox() for polygon in metal.each()), key=lambda box: box.bottom)
    assert [box.height() for box in rails] == [440, 440]
    assert rails[0].bottom == -220 and rails[1].top == 4000
    assert all(box.left == 0 and box.right == round(width * UM) for box in rails)

    lefts = sorted({contact.bbox().left for contact in region(layout, top, tech.CONT).each()})
    assert lefts == [round((0.16 + 0.48 * k) * UM) for k in range(sites)]

    nwell = region(layout, top, tech.NWELL).bbox()
    assert (nwell.left, nwell.bottom, nwell.right, nwell.top) == (-240, 1750, round(width * UM) + 240, 4170)
    implant = sorted((polygon.bbox() for polygon in region(layout, top, tech.PSD).each()), key=lambda box: box.bottom)
    assert [(box.left, box.bottom, box.right, box.top) for box in implant] == [
        (-70, -180, round(width * UM) + 70, 180), (-70, 1760, round(width * UM) + 70, 3600)]
    boundary = region(layout, top, tech.BOUNDARY).bbox()
    assert (boundary.width(), boundary.height()) == (round(width * UM), 3780)


def test_interlocked_pair_separation():
    layout, top = new_layout()
    geometry = place(layout, top, "InterlockedPair", {"wn": 0.42, "wp": 0.60, "separation": 2.0})
    activ = region(layout, top, tech.ACTIV)
    # two stages, each on its own nMOS and pMOS strip
    assert activ.count() == 4

    # storage diffusions are the Activ pieces between the write gate and the stage gate
    diffusion = activ - region(layout, top, tech.GATPOLY)
    lower = sorted((piece.bbox() for piece in diffusion.each() if piece.bbox().top < 1750), key=lambda box: box.left)
    nodes = [lower[geometry.node_region], lower[geometry.node_region + 3]]
    assert nodes[1].left - nodes[0].right == 2000

    with pytest.raises(ParameterError, match="overlap"):
        place(layout, top, "InterlockedPair", {"wn": 0.42, "wp": 0.60, "separation": 0.5})
