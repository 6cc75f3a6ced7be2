"""restria_feed: the PMOS rail current source, its drains shared inward to keep the rail light."""
import gdstk

from common import M2, RAIL_STRAP, VIA1, WIRE, Transistor, box, ground_strap, label, via, wire_transistor

# sizes
SOURCE_DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
SOURCE_FINGER_W = 30.0
SOURCE_FINGERS = 10
SOURCE_L = 0.5

NAME = "restria_feed"
DEVICES = [
    ("feed_source", SOURCE_DEVICE, {"w": SOURCE_FINGER_W, "l": SOURCE_L, "nf": SOURCE_FINGERS}),
]


def draw(devices):
    cell = gdstk.Cell("restria_feed")
    fet = Transistor(devices["feed_source"])
    # An even finger count puts sources on both outer strips, so every drain strip is
    # shared by two fingers and the rail carries half the drain diffusion.
    assert SOURCE_FINGERS % 2 == 0

    x = -fet.ring_x0
    gate_x, drain_x = fet.drains()[0], fet.drains()[-1]
    cell.add(gdstk.Reference(fet.cell, (x, 0)))
    drain_y, gate_y, source_top = wire_transistor(cell, fet, x, 0, gate_x, drain_x)

    # sources and n-well tap down to the vdd strap
    strap = ground_strap(cell, fet, x + fet.ring_x0, x + fet.ring_x1, 0)
    box(cell, M2, x + fet.strips[0][0] - 0.05, strap[1] - 0.1, x + fet.strips[-1][2] + 0.05, source_top)

    # Rail bar widened downwards, clear of the gate wire above it, with a second via on every
    # drain, because the top code at ss hot brings nearly 3 mA out of one end. The two via
    # pads abut exactly, as any gap between them on the narrow strip is a met1 notch.
    second_y = drain_y - 0.32
    bar_y0 = second_y - 0.2
    for strip in fet.drains():
        via(cell, VIA1, x + strip, second_y)
    box(cell, M2, x + fet.drains()[0] - 0.2, bar_y0, x + fet.drains()[-1] + 0.2, drain_y + 0.2)

    # rail out to the right, a short wide pad past the guard ring
    rail_x0 = x + fet.ring_x1 + 0.5
    rail_x1 = rail_x0 + RAIL_STRAP
    box(cell, M2, x + drain_x, bar_y0, rail_x1, drain_y + 0.2)
    box(cell, M2, rail_x0, bar_y0 - 1.0, rail_x1, drain_y + 0.2)

    # gate out to the left
    gate_end = x + fet.ring_x0 - 0.5
    box(cell, M2, gate_end, gate_y - WIRE / 2, x + gate_x + WIRE / 2, gate_y + WIRE / 2)

    # ports
    label(cell, M2, "vdd", x, (strap[0] + strap[1]) / 2)
    label(cell, M2, "pgate", gate_end + 0.2, gate_y)
    label(cell, M2, "rail", (rail_x0 + rail_x1) / 2, bar_y0 - 0.5)
    return cell
