import klayout.db as kdb

from wardix import tech
from wardix.cells import dicelat


def build():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, dicelat.build(layout)


def shapes(layout, cell, spec):
    return kdb.Region(cell.shapes(layout.layer(*spec))).merged()


def labels(layout, cell):
    return {text.string: text for text in kdb.Texts(cell.shapes(layout.layer(*tech.METAL1_TEXT))).each()}


def test_storage_labels_are_not_pins():
    layout, cell = build()
    found = labels(layout, cell)
    pins = shapes(layout, cell, tech.METAL1_PIN)
    metal = shapes(layout, cell, tech.METAL1)
    for name in dicelat.STORAGE:
        point = kdb.Box(found[name].bbox()).enlarged(1, 1)
        assert not metal.interacting(kdb.Region(point)).is_empty(), name
        assert pins.interacting(kdb.Region(point)).is_empty(), name


def test_signal_pins_one_site_wide():
    layout, cell = build()
    found = labels(layout, cell)
    pins = shapes(layout, cell, tech.METAL1_PIN)
    for name in dicelat.PINS:
        box = kdb.Box(found[name].bbox()).enlarged(1, 1)
        (pin,) = list(pins.interacting(kdb.Region(box)).each())
        assert pin.bbox().width() >= round(tech.SITE * 1000), name


def test_whole_sites_and_flat():
    layout, cell = build()
    assert cell.child_cells() == 0
    assert cell.bbox().width() >= dicelat.SITES * 480
    boundary = shapes(layout, cell, tech.BOUNDARY).bbox()
    assert boundary.width() == dicelat.SITES * 480
