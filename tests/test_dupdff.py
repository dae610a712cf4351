import klayout.db as kdb

from wardix import tech
from wardix.cells import dupdff

UM = 1000
# the router's Via1 pad on a pin, and the Metal2 space it keeps to our tracks
ROUTER_REACH = round((tech.VIA1_SIZE / 2 + tech.METAL2_END + tech.METAL2_SPACE) * UM)


def build():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, dupdff.build(layout)


def shapes(layout, cell, spec):
    return kdb.Region(cell.shapes(layout.layer(*spec))).merged()


def labels(layout, cell):
    return {text.string: text for text in kdb.Texts(cell.shapes(layout.layer(*tech.METAL1_TEXT))).each()}


def pin_box(layout, cell, name):
    found = labels(layout, cell)
    pins = shapes(layout, cell, tech.METAL1_PIN)
    (pin,) = list(pins.interacting(kdb.Region(kdb.Box(found[name].bbox()).enlarged(1, 1))).each())
    return pin.bbox()


def test_storage_labels_are_not_pins():
    layout, cell = build()
    found = labels(layout, cell)
    pins = shapes(layout, cell, tech.METAL1_PIN)
    metal = shapes(layout, cell, tech.METAL1)
    for name in dupdff.STORAGE:
        point = kdb.Box(found[name].bbox()).enlarged(1, 1)
        assert not metal.interacting(kdb.Region(point)).is_empty(), name
        assert pins.interacting(kdb.Region(point)).is_empty(), name


def test_signal_pins_one_site_wide_and_clear_of_metal2():
    layout, cell = build()
    metal2 = shapes(layout, cell, tech.METAL2)
    for name in dupdff.PINS:
        pin = pin_box(layout, cell, name)
        assert pin.width() >= round(tech.SITE * UM), name
        assert metal2.interacting(kdb.Region(pin)).is_empty(), name


def test_signal_pins_reachable_from_above_or_below():
    layout, cell = build()
    metal2 = shapes(layout, cell, tech.METAL2)
    height = round(tech.HEIGHT * UM)
    for name in dupdff.PINS:
        pin = pin_box(layout, cell, name)
        grid = [x for x in range(0, cell.bbox().right, round(tech.SITE * UM)) if pin.left < x < pin.right]
        assert grid, name
        middle = pin.center().y
        free = []
        for x in grid:
            for y0, y1 in ((middle, height), (0, middle)):
                lane = kdb.Box(x - ROUTER_REACH, y0, x + ROUTER_REACH, y1)
                free.append(metal2.interacting(kdb.Region(lane)).is_empty())
        assert any(free), name


def test_whole_sites_and_flat():
    layout, cell = build()
    assert cell.child_cells() == 0
    assert cell.bbox().width() >= dupdff.SITES * 480
    boundary = shapes(layout, cell, tech.BOUNDARY).bbox()
    assert boundary.width() == dupdff.SITES * 480


def test_device_layers_mirror():
    layout, cell = build()
    mirror = kdb.Trans(kdb.Trans.M90, dupdff.SITES * 480, 0)
    for spec in (tech.ACTIV, tech.NWELL, tech.PSD):
        region = shapes(layout, cell, spec)
        assert (region ^ region.transformed(mirror)).is_empty(), spec


def test_each_side_keeps_its_own_pins_and_core():
    layout, cell = build()
    middle = dupdff.SITES * 480 // 2
    for name in ("DA", "CLKA", "QA"):
        assert pin_box(layout, cell, name).right < middle, name
    for name in ("DB", "CLKB", "QB"):
        assert pin_box(layout, cell, name).left > middle, name
    found = labels(layout, cell)
    for name in dupdff.STORAGE:
        side = found[name].bbox().center().x < middle
        assert side == name.startswith("m_"), name


def test_metal2_stays_inside_the_cell():
    layout, cell = build()
    metal2 = shapes(layout, cell, tech.METAL2).bbox()
    half_space = round(tech.METAL2_SPACE * UM / 2)
    assert metal2.left >= half_space and metal2.right <= dupdff.SITES * 480 - half_space
    assert metal2.bottom >= half_space and metal2.top <= round(tech.HEIGHT * UM) - half_space
