"""Shapes centred between grid points keep their drawn size."""

import klayout.db as db
import pytest

from jamlay import route, tech


def shapes(cell, name):
    layout = cell.layout()
    return [shape.dbox for shape in cell.shapes(route.layer(layout, name)).each()]


@pytest.fixture
def cell():
    layout = db.Layout()
    layout.dbu = 0.001
    # the layout must outlive the test, since a cell does not hold it
    yield layout.create_cell("top")
    layout._destroy()


@pytest.mark.parametrize("x", [1.0, 1.0025, 1.0075, -0.3325])
def test_via_keeps_its_size(cell, x):
    route.via(cell, "Metal1", "Metal2", x, 0.5025)
    (cut,) = shapes(cell, "Via1")
    assert cut.width() == pytest.approx(tech.RULES["V1.a"])
    assert cut.height() == pytest.approx(tech.RULES["V1.a"])
    pad = tech.RULES["V1.a"] + 2 * tech.RULES["V1.c1"]
    for metal in ("Metal1", "Metal2"):
        (box,) = shapes(cell, metal)
        assert box.width() == pytest.approx(pad)
        assert box.left == pytest.approx(cut.left - tech.RULES["V1.c1"])
    assert abs(cut.center().x - x) <= tech.GRID / 2 + 1e-9


def test_top_via_keeps_its_size(cell):
    route.via(cell, "Metal5", "TopMetal1", 2.0025, 3.0025)
    (cut,) = shapes(cell, "TopVia1")
    assert cut.width() == pytest.approx(tech.RULES["TV1.a"])
    (upper,) = shapes(cell, "TopMetal1")
    assert upper.width() == pytest.approx(max(tech.RULES["TV1.a"] + 2 * tech.RULES["TV1.d"], tech.RULES["TM1.a"]))


@pytest.mark.parametrize("centre", [0.0025, 0.0075, 5.1175])
def test_span_and_wire_keep_the_width(cell, centre):
    low, high = route.span(centre, 0.16)
    assert high - low == pytest.approx(0.16)
    assert tech.on_grid(low) and tech.on_grid(high)
    route.wire(cell, "Metal1", centre, 0.0, centre, 2.0, 0.16)
    route.wire(cell, "Metal2", 0.0, centre, 2.0, centre, 0.2)
    (vertical,) = shapes(cell, "Metal1")
    (horizontal,) = shapes(cell, "Metal2")
    assert vertical.width() == pytest.approx(0.16)
    assert horizontal.height() == pytest.approx(0.2)


def test_stack_pads_keep_their_size(cell):
    route.stack(cell, "Metal1", "Metal4", 1.0025, 1.0025)
    boxes = shapes(cell, "Metal3")
    largest = max(boxes, key=lambda box: box.area())
    assert largest.width() == pytest.approx(largest.height())
    assert largest.area() >= tech.RULES["Mn.d"]
    assert all(largest.contains(box.center()) for box in boxes)


def test_slanted_wire_is_refused(cell):
    with pytest.raises(ValueError):
        route.wire(cell, "Metal1", 0, 0, 1, 1, 0.16)
