import klayout.db as kdb

from wardix import tech
from wardix.cells import duplat


def build():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, duplat.build(layout)


def shapes(layout, cell, spec):
    return kdb.Region(cell.shapes(layout.layer(*spec))).merged()


def labels(layout, cell):
    return {text.string: text for text in kdb.Texts(cell.shapes(layout.layer(*tech.METAL1_TEXT))).each()}


def test_storage_labels_are_not_pins():
    layout, cell = build()
    found = labels(layout, cell)
    pins = shapes(layout, cell, tech.METAL1_PIN)
    metal = shapes(layout, cell, tech.METAL1)
    for name in duplat.STORAGE:
        point = kdb.Box(found[name].bbox()).enlarged(1, 1)
        assert not metal.interacting(kdb.Region(point)).is_empty(), name
        assert pins.interacting(kdb.Region(point)).is_empty(), name


def test_signal_pins_one_site_wide_and_clear_of_metal2():
    layout, cell = build()
    found = labels(layout, cell)
    pins = shapes(layout, cell, tech.METAL1_PIN)
    metal2 = shapes(layout, cell, tech.METAL2)
    for name in duplat.PINS:
        box = kdb.Box(found[name].bbox()).enlarged(1, 1)
        (pin,) = list(pins.interacting(kdb.Region(box)).each())
        assert pin.bbox().width() >= round(tech.SITE * 1000), name
        assert metal2.interacting(kdb.Region(pin)).is_empty(), name


def test_whole_sites_and_flat():
    layout, cell = build()
    assert cell.child_cells() == 0
    assert cell.bbox().width() >= duplat.SITES * 480
    boundary = shapes(layout, cell, tech.BOUNDARY).bbox()
    assert boundary.width() == duplat.SITES * 480


def test_halves_mirror():
    layout, cell = build()
    middle = duplat.SITES * 480
    mirror = kdb.Trans(kdb.Trans.M90, middle, 0)
    for spec in (tech.ACTIV, tech.NWELL, tech.PSD):
        region = shapes(layout, cell, spec)
        assert (region ^ region.transformed(mirror)).is_empty(), spec
