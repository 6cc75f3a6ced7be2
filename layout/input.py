"""restria_input: the 50 ohm termination and coupling MIM at rfin, and the transconductor's gate bias."""
import gdstk

from buffer import Single, flipped, grounded_single, horizontal, place, vertical, wire_single
from common import (LI, M1, M2, M3, M4, MCON, NWELL, VIA1, VIA2, VIA3, bounds, box, ground_strap, label, resistor_device,
                    snap, via, via_row)

# sizes
TERM_W = 5.0
TERM_L = 5.0
COUPLE_W = 22.2
COUPLE_L = 22.2
FEED_W = 0.35
FEED_L = 20.0
MIRROR_W = 12.0
MIRROR_L = 0.5
REPLICA_W = 0.8
SWITCH_L = 0.15
OFF_W = 0.42
ENABLE_N_W = 0.42
ENABLE_P_W = 0.84

NAME = "restria_input"
DEVICES = [
    ("input_term", "sky130_fd_pr__res_generic_po", {"w": TERM_W, "l": TERM_L, "guard": 0}),
    ("input_couple", "sky130_fd_pr__cap_mim_m3_1", {"w": COUPLE_W, "l": COUPLE_L}),
    ("input_feed", resistor_device(FEED_W), {"w": FEED_W, "l": FEED_L, "guard": 0}),
    ("input_mirror", "sky130_fd_pr__pfet_01v8_lvt", {"w": MIRROR_W, "l": MIRROR_L}),
    ("input_replica", "sky130_fd_pr__nfet_01v8", {"w": REPLICA_W, "l": SWITCH_L}),
    ("input_off", "sky130_fd_pr__nfet_01v8", {"w": OFF_W, "l": SWITCH_L}),
    ("input_eni", "sky130_fd_pr__nfet_01v8", {"w": ENABLE_N_W, "l": SWITCH_L}),
    ("input_enp", "sky130_fd_pr__pfet_01v8", {"w": ENABLE_P_W, "l": SWITCH_L}),
]

# layout grid, in um
DEVICE_Y0 = 0.7         # lower edge of the termination, the MIM and the feed resistor, above the vss strap
TERM_GAP = 1.5          # termination to MIM, the whole rfin route (capm.11, 1.34 to other met3)
FEED_GAP = 1.0          # MIM to the feed resistor
COLUMN_GAP = 2.6        # feed resistor to the transistors, clear of the mirror's nwell
IMPLANT_GAP = 0.45      # between NMOS guard rings (psdm spacing 0.38)
VBIAS_Y = 3.3           # met3 channel between the rows: vbias
ENB_Y = 4.1             # met3: enb, from the enable inverter to the off switch
PBIAS_Y = 4.9           # met3: pbias, out to the right
PMOS_EDGE = 19.5        # outer edge of the PMOS row's guard rings, with the mirror's gate just above PBIAS_Y


def cuts(cell, cut, x0, y0, x1, y1, side, pitch):
    """Fills a rectangle with cuts on a pitch, centred and at least 0.1 in from its edges."""
    columns = int((x1 - x0 - 0.2 - side) // pitch) + 1
    rows = int((y1 - y0 - 0.2 - side) // pitch) + 1
    start_x = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    start_y = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(start_x + column * pitch), snap(start_y + row * pitch)
            box(cell, cut, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def moved(shape, x, y):
    x0, y0, x1, y1 = shape
    return x + x0, y + y0, x + x1, y + y1


def draw(devices):
    cell = gdstk.Cell(NAME)
    term, couple, feed = devices["input_term"], devices["input_couple"], devices["input_feed"]
    mirror, replica = Single(devices["input_mirror"]), Single(devices["input_replica"])
    off, eni, enp = Single(devices["input_off"]), Single(devices["input_eni"]), Single(devices["input_enp"])
    (term_x0, term_y0), (term_x1, term_y1) = term.bounding_box()
    (couple_x0, couple_y0), (couple_x1, couple_y1) = couple.bounding_box()
    (feed_x0, feed_y0), (feed_x1, feed_y1) = feed.bounding_box()

    # Columns, left to right: the termination, the MIM, the feed resistor, then the mirror with
    # the replica, off switch and enable inverter. rfin enters on the left, so the termination
    # and the MIM's top plate meet there on a few um of met4, and gate leaves at the top right.
    term_x = -term_x0
    couple_x = term_x + term_x1 + TERM_GAP - couple_x0
    feed_x = couple_x + couple_x1 + FEED_GAP - feed_x0
    replica_x = feed_x + feed_x1 + COLUMN_GAP - min(replica.x0, mirror.x0)
    off_x = replica_x + replica.x1 + IMPLANT_GAP - off.x0
    enable_x = off_x + off.x1 + IMPLANT_GAP - eni.x0
    mirror_x = replica_x

    # NMOS row, guard rings' outer edges on y = 0, over a vss strap that runs the cell's width
    def nmos_y(device):
        return -device.ring_bottom[1]

    strap = ground_strap(cell, replica, replica_x + replica.x0, enable_x + eni.x1, nmos_y(replica))
    gates, drains = {}, {}
    for device, x in ((replica, replica_x), (off, off_x), (eni, enable_x)):
        gates[device], drains[device] = grounded_single(cell, device, x, nmos_y(device), strap[1])

    # PMOS row, upside down, guard rings' outer edges on PMOS_EDGE under the vdd strap
    def pmos_y(device):
        return PMOS_EDGE + device.ring_bottom[1]

    p_gates, p_drains = {}, {}
    for device, x in ((mirror, mirror_x), (enp, enable_x)):
        y = pmos_y(device)
        place(cell, device, x, y, flip=True)
        gate_y = flipped(cell, y, lambda scratch, d=device, x=x: wire_single(scratch, d, x, 0))
        source_x = x + (device.source[0] + device.source[2]) / 2
        box(cell, M2, source_x - 0.13, y, source_x + 0.13, PMOS_EDGE + 0.5)
        p_gates[device] = (x + (device.gate[0] + device.gate[2]) / 2, y - gate_y + 0.16)
        p_drains[device] = (x + 0.75, y)
    tie_x0, tie_x1 = mirror_x + mirror.ring_bottom[0], enable_x + enp.ring_bottom[2]
    box(cell, LI, tie_x0, PMOS_EDGE - 0.17, tie_x1, PMOS_EDGE + 0.35)
    box(cell, M1, tie_x0, PMOS_EDGE - 0.17, tie_x1, PMOS_EDGE + 0.35)
    via_row(cell, MCON, tie_x0 + 0.3, tie_x1 - 0.3, PMOS_EDGE + 0.09, 0.6)
    via_row(cell, VIA1, tie_x0 + 0.3, tie_x1 - 0.3, PMOS_EDGE + 0.09, 0.6)
    box(cell, M2, tie_x0, PMOS_EDGE - 0.17, tie_x1, PMOS_EDGE + 0.85)
    box(cell, NWELL, mirror_x + mirror.x0, pmos_y(mirror) - mirror.y1, enable_x + enp.x1, PMOS_EDGE + 0.18)

    # vbias: the replica's gate and drain, the mirror's drain, the off switch's drain, the feed
    replica_gate_x, replica_gate_y = gates[replica]
    box(cell, M2, replica_gate_x - 0.13, replica_gate_y, drains[replica][0] + 0.2, replica_gate_y + 0.32)
    vertical(cell, drains[replica][0], drains[replica][1], p_drains[mirror][1])
    vertical(cell, drains[off][0], drains[off][1], VBIAS_Y)
    via(cell, VIA2, drains[replica][0], VBIAS_Y)
    via(cell, VIA2, drains[off][0], VBIAS_Y)

    # enb: the enable inverter's drains to the off switch's gate
    vertical(cell, drains[eni][0], drains[eni][1], p_drains[enp][1])
    vertical(cell, gates[off][0], gates[off][1], ENB_Y)
    horizontal(cell, ENB_Y, gates[off][0], drains[eni][0], M3)
    via(cell, VIA2, gates[off][0], ENB_Y)
    via(cell, VIA2, drains[eni][0], ENB_Y)

    # en: both enable gates
    vertical(cell, gates[eni][0], gates[eni][1], p_gates[enp][1])

    # pbias: the mirror's gate down to met3 and out to the right
    cell_x1 = enable_x + enp.x1 + 1.0
    mirror_gate_x, mirror_gate_y = p_gates[mirror]
    vertical(cell, mirror_gate_x, PBIAS_Y, mirror_gate_y)
    via(cell, VIA2, mirror_gate_x, PBIAS_Y)
    horizontal(cell, PBIAS_Y, mirror_gate_x, cell_x1 - 0.2, M3)

    # vss strap under the whole cell
    box(cell, M2, 0, strap[0], cell_x1, strap[1])

    # termination: vss head down to the strap, rfin head up to met4
    term_y = DEVICE_Y0 - term_y0
    cell.add(gdstk.Reference(term, (term_x, term_y)))
    heads = sorted((bounds(p) for p in term.get_polygons(layer=M1[0], datatype=M1[1])), key=lambda b: b[1])
    ground = moved(heads[0], term_x, term_y)
    signal = moved(heads[-1], term_x, term_y)
    cuts(cell, VIA1, *ground, 0.15, 0.5)
    box(cell, M2, ground[0], strap[1] - 0.1, ground[2], ground[3])
    cuts(cell, VIA1, *signal, 0.15, 0.5)
    box(cell, M2, *signal)
    cuts(cell, VIA2, *signal, 0.2, 0.6)
    box(cell, M3, *signal)
    cuts(cell, VIA3, *signal, 0.2, 0.6)

    # MIM, its top plate (rfin) joined to the stack on met4
    couple_y = DEVICE_Y0 - couple_y0
    cell.add(gdstk.Reference(couple, (couple_x, couple_y)))
    top_plate = max((bounds(p) for p in couple.get_polygons(layer=M4[0], datatype=M4[1])),
                    key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    box(cell, M4, signal[0], signal[1], couple_x + top_plate[0] + 0.5, signal[3])

    # feed resistor beside the MIM, vbias head at the bottom and gate head at the top, each
    # head's met1 widened for a via since the generator's is only 0.25 wide
    feed_y = DEVICE_Y0 - feed_y0
    cell.add(gdstk.Reference(feed, (feed_x, feed_y)))
    feed_heads = sorted((bounds(p) for p in feed.get_polygons(layer=LI[0], datatype=LI[1])), key=lambda b: b[1])
    ends = {}
    for name, reference in (("vbias", feed_heads[0]), ("gate", feed_heads[-1])):
        x = feed_x + (reference[0] + reference[2]) / 2
        y0, y1 = feed_y + reference[1], feed_y + reference[3]
        box(cell, M1, x - 0.175, y0, x + 0.175, y1)
        via(cell, VIA1, x, (y0 + y1) / 2)
        ends[name] = (x, (y0 + y1) / 2)
    feed_x_mid, feed_vbias_y = ends["vbias"]
    vertical(cell, feed_x_mid, feed_vbias_y, VBIAS_Y)
    via(cell, VIA2, feed_x_mid, VBIAS_Y)
    horizontal(cell, VBIAS_Y, feed_x_mid, drains[off][0], M3)

    # gate: the MIM's bottom plate on met3 to the feed's top head, and up to the pin
    _, feed_gate_y = ends["gate"]
    gate_y = feed_gate_y - 0.6   # via2 clear of the head's via1
    vertical(cell, feed_x_mid, gate_y, feed_gate_y)
    via(cell, VIA2, feed_x_mid, gate_y)
    box(cell, M3, couple_x + couple_x1 - 1.0, gate_y - 0.3, feed_x_mid + 0.2, gate_y + 0.3)
    cell_y1 = max(feed_y + feed_y1, PMOS_EDGE + 0.85)
    box(cell, M3, feed_x_mid - 0.2, gate_y, feed_x_mid + 0.2, cell_y1)

    # ports
    label(cell, M2, "vss", cell_x1 / 2, (strap[0] + strap[1]) / 2)
    label(cell, M2, "vdd", (tie_x0 + tie_x1) / 2, PMOS_EDGE + 0.5)
    label(cell, M4, "rfin", (signal[0] + signal[2]) / 2, (signal[1] + signal[3]) / 2)
    label(cell, M3, "gate", feed_x_mid, cell_y1 - 0.2)
    label(cell, M3, "pbias", cell_x1 - 0.4, PBIAS_Y)
    label(cell, M2, "en", gates[eni][0], VBIAS_Y)
    return cell
