"""restria_gm: common-source transconductor, its load, and the MIM that couples it onto the rail."""
import gdstk

from common import (M2, M3, M4, RAIL_STRAP, VIA1, VIA2, WIRE, Resistor, Transistor, bounds, box, ground_strap,
                    label, resistor_device, via_row, wire_transistor)

# sizes
AMP_DEVICE = "sky130_fd_pr__nfet_01v8"
AMP_FINGER_W = 3.0
AMP_FINGERS = 8
AMP_L = 0.15
LOAD_W = 5.73
LOAD_L = 3.4
MIM_W = 17.2
MIM_L = 17.2

NAME = "restria_gm"
DEVICES = [
    ("gm_amp", AMP_DEVICE, {"w": AMP_FINGER_W, "l": AMP_L, "nf": AMP_FINGERS}),
    ("gm_load", resistor_device(LOAD_W), {"w": LOAD_W, "l": LOAD_L, "guard": 0}),
    ("gm_inject", "sky130_fd_pr__cap_mim_m3_1", {"w": MIM_W, "l": MIM_L}),
]


def draw(devices):
    cell = gdstk.Cell("restria_gm")
    fet = Transistor(devices["gm_amp"])
    load = Resistor(devices["gm_load"])
    mim = devices["gm_inject"]
    (mim_x0, mim_y0), _ = mim.bounding_box()
    plates = sorted((bounds(p) for p in mim.get_polygons(layer=M4[0], datatype=M4[1])),
                    key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    top_plate = plates[-1]
    mim_x = -mim_x0
    rail_x0, rail_x1 = mim_x + top_plate[0], mim_x + top_plate[0] + RAIL_STRAP

    # transistor right of the rail strap, clear of it with its gate wire
    x = rail_x1 + 1.0 - fet.ring_x0
    gate_x, drain_x = fet.drains()[0], fet.drains()[-1]
    cell.add(gdstk.Reference(fet.cell, (x, 0)))
    drain_y, gate_y, source_top = wire_transistor(cell, fet, x, 0, gate_x, drain_x)
    strap = ground_strap(cell, fet, x + fet.ring_x0, x + fet.ring_x1, 0)
    box(cell, M2, x + fet.strips[0][0] - 0.05, strap[1] - 0.1, x + fet.strips[-1][2] + 0.05, source_top)
    gate_x += x
    drain_x += x

    # load beside the transistor, vdd at its bottom head, drain at its top
    load_x = x + fet.x1 + 1.0 - load.x0
    load_y = strap[0] - load.bottom_head[1]
    cell.add(gdstk.Reference(load.cell, (load_x, load_y)))
    bottom = [load_x + load.bottom_head[0], load_y + load.bottom_head[1],
              load_x + load.bottom_head[2], load_y + load.bottom_head[3]]
    top = [load_x + load.top_head[0], load_y + load.top_head[1],
           load_x + load.top_head[2], load_y + load.top_head[3]]
    for head in (bottom, top):
        for row in range(3):
            y = head[1] + (head[3] - head[1]) * (row + 1) / 4
            via_row(cell, VIA1, head[0] + 0.3, head[2] - 0.3, y, 0.5)
    box(cell, M2, bottom[0] + 0.05, bottom[1] + 0.05, bottom[2] - 0.05, bottom[3] - 0.05)
    box(cell, M2, top[0] + 0.05, top[1] + 0.05, top[2] - 0.05, top[3] - 0.05)
    box(cell, M2, drain_x - WIRE / 2, drain_y - 0.2, top[0] + 0.5, drain_y + 0.2)
    if drain_y + 0.2 > top[3] - 0.05 or drain_y - 0.2 < top[1] + 0.05:
        box(cell, M2, top[0] + 0.05, drain_y - 0.2, top[0] + 0.5, top[3] - 0.05)

    # gate out to the left
    gate_end = x + fet.ring_x0 - 0.5
    box(cell, M2, gate_end, gate_y - 0.2, gate_x + WIRE / 2, gate_y + 0.2)

    # injection capacitor above, its bottom plate reached on met3 from the load's top head
    mim_y = max(fet.y1, top[3]) + 1.0 - mim_y0
    cell.add(gdstk.Reference(mim, (mim_x, mim_y)))
    plate = [bounds(p) for p in mim.get_polygons(layer=M3[0], datatype=M3[1])][0]
    drop_x0, drop_x1 = top[0] + 0.3, top[2] - 0.3
    box(cell, M3, drop_x0, top[1] + 0.3, drop_x1, mim_y + plate[1] + 0.1)
    for row in range(3):
        y = top[1] + (top[3] - top[1]) * (row + 1) / 4
        via_row(cell, VIA2, drop_x0 + 0.3, drop_x1 - 0.3, y, 0.6)

    # rail strap on met4 down the left side, joined to the top plate
    box(cell, M4, rail_x0, strap[0], rail_x1, mim_y + top_plate[1] + 1.0)

    # ports
    label(cell, M2, "vss", x, (strap[0] + strap[1]) / 2)
    label(cell, M2, "vdd", (bottom[0] + bottom[2]) / 2, (bottom[1] + bottom[3]) / 2)
    label(cell, M2, "gate", gate_end + 0.2, gate_y)
    label(cell, M4, "rail", (rail_x0 + rail_x1) / 2, strap[0] + 0.5)
    return cell
