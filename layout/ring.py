"""restria_ring: three NMOS inverters with res_high_po loads on one rail, and a dummy column at each end."""
import gdstk

from common import (M1, M2, M3, TRACK, TRACK_SPACE, VIA1, VIA2, WIRE, Resistor, Transistor, box, ground_strap,
                    label, resistor_device, via, via_row, wire_transistor)

# sizes
PULL_DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
PULL_FINGER_W = 8.0
PULL_FINGERS = 10
PULL_L = 0.2
LOAD_W = 5.73
LOAD_L = 10.6

NAME = "restria_ring"
DEVICES = [
    ("ring_pull", PULL_DEVICE, {"w": PULL_FINGER_W, "l": PULL_L, "nf": PULL_FINGERS}),
    ("ring_load", resistor_device(LOAD_W), {"w": LOAD_W, "l": LOAD_L, "guard": 0}),
]


def draw(devices):
    cell = gdstk.Cell("restria_ring")
    fet = Transistor(devices["ring_pull"])
    load = Resistor(devices["ring_load"])
    # Wide loads need more than the transistors' abutment pitch, so their implants clear.
    pitch = max(fet.pitch, load.x1 - load.x0 + 0.9)
    columns = [index * pitch for index in range(5)]
    # Stage k drives n_k from the gate node n_(k-1). Every column has its gate vertical on
    # the left and its drain vertical on the right, so each node pair sits side by side
    # exactly once and the three nodes see the same neighbours.
    stages = {1: ("n1", "n3"), 2: ("n2", "n1"), 3: ("n3", "n2")}
    gate_x, drain_x = -1.0, 1.0
    row_x0 = columns[0] + fet.ring_x0
    row_x1 = columns[-1] + fet.ring_x1

    # tracks, shields between and around the three nodes
    track_names = ["vss", "n3", "vss", "n2", "vss", "n1", "vss"]
    bundle_y0 = fet.y1 + 0.4
    tracks = {}
    for index, name in enumerate(track_names):
        y0 = bundle_y0 + index * (TRACK + TRACK_SPACE)
        box(cell, M3, row_x0, y0, row_x1, y0 + TRACK)
        tracks.setdefault(name, []).append(y0 + TRACK / 2)
    bundle_y1 = bundle_y0 + len(track_names) * (TRACK + TRACK_SPACE) - TRACK_SPACE

    load_y = bundle_y1 + 0.5 - load.y0
    strap = ground_strap(cell, fet, row_x0, row_x1, 0)

    for column, x in enumerate(columns):
        dummy = column not in stages
        drain_node, gate_node = ("vss", "vss") if dummy else stages[column]
        cell.add(gdstk.Reference(fet.cell, (x, 0)))
        cell.add(gdstk.Reference(load.cell, (x, load_y)))
        drain_y, gate_y, source_top = wire_transistor(cell, fet, x, 0, gate_x, drain_x)

        # source plate down to the strap
        box(cell, M2, x + fet.strips[0][0] - 0.05, strap[1] - 0.1, x + fet.strips[-1][2] + 0.05, source_top)

        # verticals through the bundle, equal in every column
        head_y = load_y + (load.bottom_head[1] + load.bottom_head[3]) / 2
        box(cell, M2, x + drain_x - WIRE / 2, drain_y, x + drain_x + WIRE / 2, head_y + 0.3)
        box(cell, M2, x + gate_x - WIRE / 2, gate_y - 0.16, x + gate_x + WIRE / 2, bundle_y1)
        via(cell, VIA1, x + drain_x, head_y)
        for y in tracks[drain_node]:
            via(cell, VIA2, x + drain_x, y)
        for y in tracks[gate_node]:
            via(cell, VIA2, x + gate_x, y)

        if dummy:
            # drain onto the source plate, and the dummy load shorted across its heads
            box(cell, M2, x + drain_x - WIRE / 2, source_top - 0.1, x + drain_x + WIRE / 2, drain_y)
            box(cell, M1, x + load.bottom_head[0], load_y + load.bottom_head[1],
                x + load.bottom_head[2], load_y + load.top_head[3])
        else:
            head = load.top_head
            for row in range(3):
                y = load_y + head[1] + (head[3] - head[1]) * (row + 1) / 4
                via_row(cell, VIA1, x + head[0] + 0.3, x + head[2] - 0.3, y, 0.5)

    # rail strap over the top heads
    head = load.top_head
    rail_y0, rail_y1 = load_y + head[1] + 0.05, load_y + head[3] - 0.05
    box(cell, M2, row_x0, rail_y0, row_x1, rail_y1)

    # ports
    label(cell, M2, "rail", columns[2], (rail_y0 + rail_y1) / 2)
    label(cell, M2, "vss", columns[2], (strap[0] + strap[1]) / 2)
    for name in ("n1", "n2", "n3"):
        label(cell, M3, name, row_x0 + 0.3, tracks[name][0])
    return cell
