"""The output buffer's layout helpers on small hand-made cells, without Magic."""

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))

import buffer  # noqa: E402
from common import LI, M1, M2, TAP, VIA1, bounds  # noqa: E402


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def shapes(cell, layer):
    return sorted(tuple(round(v, 3) for v in bounds(p)) for p in cell.get_polygons(layer=layer[0], datatype=layer[1]))


def single_finger():
    """The met1 and li of a one-finger nfet as Magic draws w = 0.42: source, drain, two gate pads, a ring."""
    cell = gdstk.Cell("single")
    rectangle(cell, M1, -0.335, -0.21, -0.105, 0.21)
    rectangle(cell, M1, 0.105, -0.21, 0.335, 0.21)
    rectangle(cell, M1, -0.145, 0.37, 0.145, 0.6)
    rectangle(cell, M1, -0.145, -0.6, 0.145, -0.37)
    rectangle(cell, LI, -0.875, 0.91, 0.875, 1.08)
    rectangle(cell, LI, -0.875, -1.08, 0.875, -0.91)
    return cell


def half_contacted():
    """Two fingers with sources contacted low and the drain high, their gate pads at both ends."""
    cell = gdstk.Cell("stage")
    rectangle(cell, M1, -0.595, -1.915, -0.365, 0.145)
    rectangle(cell, M1, -0.115, -0.145, 0.115, 1.915)
    rectangle(cell, M1, 0.365, -1.915, 0.595, 0.145)
    rectangle(cell, M1, 0.095, 2.16, 0.385, 2.39)
    rectangle(cell, M1, -0.385, -2.39, -0.095, -2.16)
    rectangle(cell, TAP, -1.0, -0.5, -0.9, 0.5)
    rectangle(cell, TAP, 0.9, -0.5, 1.0, 0.5)
    rectangle(cell, LI, -1.135, -2.87, 1.135, -2.7)
    return cell


def test_single_finger_pads():
    device = buffer.Single(single_finger())
    assert device.source == pytest.approx((-0.335, -0.21, -0.105, 0.21))
    assert device.drain == pytest.approx((0.105, -0.21, 0.335, 0.21))
    assert device.gate[1] == pytest.approx(0.37)
    assert device.bottom_gate[3] == pytest.approx(-0.37)
    assert device.ring_bottom[1] == pytest.approx(-1.08)


def test_single_finger_wiring_clears_the_pads():
    device = buffer.Single(single_finger())
    cell = gdstk.Cell("wired")
    gate_y = buffer.wire_single(cell, device, 10.0, 5.0)
    cuts = shapes(cell, VIA1)
    assert len(cuts) == 3
    # the gate's via sits on the lengthened pad, above the source and drain vias by more than
    # the met1 spacing of 0.14 um between their pads
    assert gate_y - 0.16 - (5.0 + 0.16) > 0.14
    # the drain wire reaches the jog's column
    assert max(b[2] for b in shapes(cell, M2)) == pytest.approx(10.0 + buffer.SINGLE_JOG + buffer.WIRE / 2)


def test_stage_strips_span_sources_and_drains():
    device = buffer.Stage(half_contacted())
    assert device.strip_y0 == pytest.approx(-1.915)
    assert device.strip_y1 == pytest.approx(1.915)
    assert len(device.gate_pads) == 1 and len(device.bottom_pads) == 1
    assert [round(x, 3) for x in device.drains()] == [0.0]


def test_flipped_mirrors_about_its_line():
    cell = gdstk.Cell("target")
    result = buffer.flipped(cell, 10.0, lambda scratch: rectangle(scratch, M2, 0.0, 1.0, 2.0, 3.0) or "done")
    assert result == "done"
    assert shapes(cell, M2) == [(0.0, 7.0, 2.0, 9.0)]
