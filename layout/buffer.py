"""restria_buffer: the coupling MIM, the self-biased first stage and two inverters into the mixer switch."""
import math

import gdstk

from common import (LI, M1, M2, M3, M4, MCON, NWELL, VIA1, VIA2, WIRE, Transistor, bounds, box, ground_strap, label,
                    resistor_device, via, via_row, wire_transistor)

# sizes
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
COUPLE_W = 14.0
COUPLE_L = 14.0
FEEDBACK_W = 0.35
# eight legs of 12.4 um, which Magic extracts as 96 um once the seven bends are taken off
FEEDBACK_LEGS = 8
FEEDBACK_LEG_L = 12.4
STAGE_L = 0.15
N1_FINGER_W, N1_FINGERS = 4.0, 2
P1_FINGER_W, P1_FINGERS = 4.0, 4
N2_FINGER_W, N2_FINGERS = 2.4, 1
P2_FINGER_W, P2_FINGERS = 2.4, 2
N3_FINGER_W, N3_FINGERS = 3.0, 2
P3_FINGER_W, P3_FINGERS = 3.0, 4
HEADER_L = 0.25
# The headers are static, and every finger is one more instance in every bench of the divider,
# so they take few long fingers: 192 and 360 um as 4 x 48 and 5 x 72.
HEAD1_FINGER_W, HEAD1_FINGERS = 48.0, 4
HEAD3_FINGER_W, HEAD3_FINGERS = 72.0, 5
OFF_W = 0.42
ENABLE_N_W = 1.0
ENABLE_P_W = 0.84

# The stages' source and drain contacts each cover half the finger, sources at the bottom and
# drains at the top, so that their met1 strips do not run side by side along the whole finger.
STAGE_CONTACTS = {"viasrc": "-50", "viadrn": "+50"}

NAME = "restria_buffer"
DEVICES = [
    ("buffer_couple", "sky130_fd_pr__cap_mim_m3_1", {"w": COUPLE_W, "l": COUPLE_L}),
    ("buffer_feedback", resistor_device(FEEDBACK_W),
     {"w": FEEDBACK_W, "l": FEEDBACK_LEG_L, "nx": FEEDBACK_LEGS, "snake": 1, "guard": 0}),
    ("buffer_n1", NFET, {"w": N1_FINGER_W, "l": STAGE_L, "nf": N1_FINGERS, **STAGE_CONTACTS}),
    ("buffer_p1", PFET, {"w": P1_FINGER_W, "l": STAGE_L, "nf": P1_FINGERS, **STAGE_CONTACTS}),
    ("buffer_n2", NFET, {"w": N2_FINGER_W, "l": STAGE_L, "nf": N2_FINGERS, **STAGE_CONTACTS}),
    ("buffer_p2", PFET, {"w": P2_FINGER_W, "l": STAGE_L, "nf": P2_FINGERS, **STAGE_CONTACTS}),
    ("buffer_n3", NFET, {"w": N3_FINGER_W, "l": STAGE_L, "nf": N3_FINGERS, **STAGE_CONTACTS}),
    ("buffer_p3", PFET, {"w": P3_FINGER_W, "l": STAGE_L, "nf": P3_FINGERS, **STAGE_CONTACTS}),
    ("buffer_head1", PFET, {"w": HEAD1_FINGER_W, "l": HEADER_L, "nf": HEAD1_FINGERS}),
    ("buffer_head3", PFET, {"w": HEAD3_FINGER_W, "l": HEADER_L, "nf": HEAD3_FINGERS}),
    ("buffer_off", NFET, {"w": OFF_W, "l": STAGE_L}),
    ("buffer_eni", NFET, {"w": ENABLE_N_W, "l": STAGE_L}),
    ("buffer_enp", PFET, {"w": ENABLE_P_W, "l": STAGE_L}),
]

# layout grid, in um
COUPLE_Y0 = 0.7         # the coupling capacitor's and the resistor's lower edge, above the vss strap
LOW_Y = 6.5             # met3 between the rows: first from the resistor, and enb
JOG_Y = 7.3             # met2 between the rows: first into the second stage, second into the third
BIAS_Y = 8.1            # met3 between the rows: bias from the capacitor's plate to the first stage
PMOS_EDGE = 14.55       # outer edge of the PMOS row's guard rings, facing the headers
ENB_Y = 15.8            # met2 above the PMOS row's strap: enb left towards the headers' gates
HEADER_Y0 = 17.4        # the first header's lower edge, 2.3 um above the capacitor to keep off bias
HEADER_GAP = 0.5        # between the two headers, in one nwell
DRAIN_JOG = 0.9         # each stage's drain wire, right of its centre and clear of its gate wire
SINGLE_JOG = 0.75       # a one-finger device's drain wire, right of its centre
IMPLANT_GAP = 0.45      # between NMOS guard rings (psdm spacing 0.38)
WELL_GAP = 0.4          # between PMOS guard rings in the shared nwell


class Stage(Transistor):
    """A transistor whose source strips sit low and drain strips high (STAGE_CONTACTS)."""

    def __init__(self, cell):
        super().__init__(cell)
        self.strip_y0 = min(b[1] for b in self.strips)
        self.strip_y1 = max(b[3] for b in self.strips)
        metal = [bounds(p) for p in cell.get_polygons(layer=M1[0], datatype=M1[1])]
        self.gate_pads = [b for b in metal if b[3] - b[1] <= 1.0 and b[1] > self.strip_y1]
        self.bottom_pads = [b for b in metal if b[3] - b[1] <= 1.0 and b[3] < self.strip_y0]


class Single:
    """A one-finger device too narrow for Transistor: a source and a drain pad beside one gate."""

    def __init__(self, cell):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        metal = [bounds(p) for p in cell.get_polygons(layer=M1[0], datatype=M1[1])]
        self.source, self.drain = sorted((b for b in metal if b[1] < 0 < b[3]), key=lambda b: b[0])
        self.gate = max(metal, key=lambda b: b[1])
        self.bottom_gate = min(metal, key=lambda b: b[1])
        rings = [bounds(p) for p in cell.get_polygons(layer=LI[0], datatype=LI[1])]
        self.ring_bottom = min(rings, key=lambda b: b[1])


def wire_single(cell, device, x, y):
    """Vias on a one-finger device's pads, its drain jogged right; returns the gate via's y."""
    source_x = x + (device.source[0] + device.source[2]) / 2
    drain_x = x + (device.drain[0] + device.drain[2]) / 2
    via(cell, VIA1, source_x, y)
    via(cell, VIA1, drain_x, y)
    box(cell, M2, drain_x - 0.13, y - 0.16, x + SINGLE_JOG + WIRE / 2, y + 0.16)
    # the unused bottom gate pad grown to the met1 minimum area
    bottom = device.bottom_gate
    box(cell, M1, x + bottom[0], y + bottom[1] - 0.07, x + bottom[2], y + bottom[3])
    # gate pad lengthened upward, clear of the source and drain vias
    gate = device.gate
    gate_top = y + gate[3] + 0.4
    box(cell, M1, x + gate[0], y + gate[1], x + gate[2], gate_top)
    gate_y = gate_top - 0.16
    via(cell, VIA1, x + (gate[0] + gate[2]) / 2, gate_y)
    return gate_y


def grounded_single(cell, device, x, y, strap_top):
    """A one-finger NMOS placed and wired with its source down to the vss strap; returns its gate
    via and drain jog points."""
    place(cell, device, x, y)
    gate_y = wire_single(cell, device, x, y)
    source_x = x + (device.source[0] + device.source[2]) / 2
    box(cell, M2, source_x - 0.13, strap_top - 0.1, source_x + 0.13, y)
    return (x + (device.gate[0] + device.gate[2]) / 2, gate_y - 0.16), (x + SINGLE_JOG, y)


def flipped(cell, y, draw):
    """Runs draw(scratch) about y = 0 and copies its shapes into cell upside down about y."""
    scratch = gdstk.Cell("flipped")
    result = draw(scratch)
    for polygon in scratch.polygons:
        polygon.mirror((0, 0), (1, 0))
        polygon.translate(0, y)
        cell.add(polygon)
    return result


def turned(cell, x, y, draw):
    """Runs draw(scratch) about the origin and copies its shapes into cell turned a quarter
    anticlockwise, the origin on (x, y)."""
    scratch = gdstk.Cell("turned")
    result = draw(scratch)
    for polygon in scratch.polygons:
        polygon.rotate(math.pi / 2)
        polygon.translate(x, y)
        cell.add(polygon)
    return result


def place(cell, device, x, y, flip=False):
    cell.add(gdstk.Reference(device.cell, (x, y), x_reflection=flip))


def vertical(cell, x, y0, y1, layer=M2):
    box(cell, layer, x - WIRE / 2, min(y0, y1), x + WIRE / 2, max(y0, y1))


def horizontal(cell, y, x0, x1, layer=M2):
    box(cell, layer, min(x0, x1) - WIRE / 2, y - WIRE / 2, max(x0, x1) + WIRE / 2, y + WIRE / 2)


def wire_stage(cell, device, x, y, gate_x, drain_x, source_down):
    """wire_transistor with the drain wire jogged DRAIN_JOG right and the source plate run down
    to source_down (None keeps it on the vias); returns the gate via's y, the drain bar's y and
    the source plate's top."""
    drain_y, gate_y, source_top = wire_transistor(cell, device, x, y, gate_x, drain_x)
    box(cell, M2, x + drain_x, drain_y - 0.2, x + DRAIN_JOG + WIRE / 2, drain_y + 0.2)
    box(cell, M2, x + device.strips[0][0] - 0.05, source_down if source_down is not None else source_top - 0.4,
        x + device.strips[-1][2] + 0.05, source_top)
    return gate_y, drain_y, source_top


def draw(devices):
    cell = gdstk.Cell(NAME)
    n1, p1 = Stage(devices["buffer_n1"]), Stage(devices["buffer_p1"])
    n2, p2 = Stage(devices["buffer_n2"]), Stage(devices["buffer_p2"])
    n3, p3 = Stage(devices["buffer_n3"]), Stage(devices["buffer_p3"])
    head1, head3 = Transistor(devices["buffer_head1"]), Transistor(devices["buffer_head3"])
    off, eni, enp = Single(devices["buffer_off"]), Single(devices["buffer_eni"]), Single(devices["buffer_enp"])
    couple = devices["buffer_couple"]
    feedback = devices["buffer_feedback"]
    (couple_x0, couple_y0), (couple_x1, couple_y1) = couple.bounding_box()
    (feedback_x0, feedback_y0), (feedback_x1, feedback_y1) = feedback.bounding_box()

    # Columns, left to right: the coupling capacitor, the feedback resistor, the first stage,
    # the off switch, the second and third stages and the enable inverter, each PMOS above its
    # NMOS. The headers lie on their sides above all of it, gates and drains to the left and
    # vddo to the right. Nothing lies under the capacitor, whose bottom plate (bias) would
    # otherwise take the wiring's capacitance onto the ring node.
    couple_x = -couple_x0
    feedback_x = couple_x + couple_x1 + 0.4 - feedback_x0
    stage1_x = feedback_x + feedback_x1 + 0.8 + p1.x1
    off_x = stage1_x + n1.x1 + IMPLANT_GAP - off.x0
    stage2_x = max(off_x + off.x1 + IMPLANT_GAP - n2.x0, stage1_x + p1.x1 + WELL_GAP - p2.x0)
    stage3_x = max(stage2_x + n2.x1 + IMPLANT_GAP - n3.x0, stage2_x + p2.x1 + WELL_GAP - p3.x0)
    enable_x = max(stage3_x + n3.x1 + IMPLANT_GAP - eni.x0, stage3_x + p3.x1 + WELL_GAP - enp.x0)
    cell_x1 = enable_x + enp.x1 + 0.3

    # NMOS row, guard rings' outer edges on y = 0, sources down to the vss strap
    def nmos_y(device):
        return -device.ring_bottom[1]

    strap = ground_strap(cell, n1, 0, cell_x1, nmos_y(n1))
    gates, drains = {}, {}
    for device, x, gate_x, drain_x in ((n1, stage1_x, -0.8, 0.0), (n2, stage2_x, -0.55, 0.11),
                                       (n3, stage3_x, -0.8, 0.0)):
        y = nmos_y(device)
        place(cell, device, x, y)
        gate_y, drain_y, _ = wire_stage(cell, device, x, y, gate_x, drain_x, strap[1] - 0.1)
        gates[device] = (x + gate_x, gate_y - 0.16)
        drains[device] = (x + DRAIN_JOG, drain_y)
    for device, x in ((off, off_x), (eni, enable_x)):
        gates[device], drains[device] = grounded_single(cell, device, x, nmos_y(device), strap[1])

    # PMOS row, upside down, guard rings' outer edges on y = PMOS_EDGE, under a vddo strap
    # that reaches left to the gap between the headers. p1's and p3's sources stay off it and
    # take their headers' drains on met3.
    def pmos_y(device):
        return PMOS_EDGE + device.ring_bottom[1]

    p_gates, p_drains, p_sources = {}, {}, {}
    for device, x, gate_x, drain_x in ((p1, stage1_x, -0.8, 0.0), (p2, stage2_x, -0.55, 0.11),
                                       (p3, stage3_x, -0.8, 0.0)):
        y = pmos_y(device)
        place(cell, device, x, y, flip=True)
        source_down = y - PMOS_EDGE - 0.6 if device is p2 else None
        gate_y, drain_y, source_top = flipped(
            cell, y, lambda scratch, d=device, x=x, g=gate_x, r=drain_x, s=source_down:
            wire_stage(scratch, d, x, 0, g, r, s))
        p_gates[device] = (x + gate_x, y - gate_y + 0.16)
        p_drains[device] = (x + DRAIN_JOG, y - drain_y)
        p_sources[device] = (x, y - source_top + 0.2)
    y = pmos_y(enp)
    place(cell, enp, enable_x, y, flip=True)
    gate_y = flipped(cell, y, lambda scratch: wire_single(scratch, enp, enable_x, 0))
    source_x = enable_x + (enp.source[0] + enp.source[2]) / 2
    box(cell, M2, source_x - 0.13, y, source_x + 0.13, PMOS_EDGE + 0.5)
    p_gates[enp] = (enable_x + (enp.gate[0] + enp.gate[2]) / 2, y - gate_y + 0.16)
    p_drains[enp] = (enable_x + SINGLE_JOG, y)
    tie_x0, tie_x1 = stage1_x + p1.ring_x0, enable_x + enp.x1 - 0.18
    box(cell, LI, tie_x0, PMOS_EDGE - 0.17, tie_x1, PMOS_EDGE + 0.35)
    box(cell, M1, tie_x0, PMOS_EDGE - 0.17, tie_x1, PMOS_EDGE + 0.35)
    via_row(cell, MCON, tie_x0 + 0.3, tie_x1 - 0.3, PMOS_EDGE + 0.09, 0.6)
    via_row(cell, VIA1, tie_x0 + 0.3, tie_x1 - 0.3, PMOS_EDGE + 0.09, 0.6)

    # headers on their sides, head1 above the PMOS row and head3 above it, left ends level
    header_origins = {head1: (head1.y1, HEADER_Y0 - head1.x0)}
    header_origins[head3] = (head3.y1, HEADER_Y0 + head1.x1 - head1.x0 + HEADER_GAP - head3.x0)
    header_gates, header_drains, header_straps = {}, {}, {}
    for device, (x, y) in header_origins.items():

        def wire_header(scratch, device=device):
            top = ground_strap(scratch, device, device.ring_x0, device.ring_x1, 0)
            drain_y, gate_y, source_top = wire_transistor(scratch, device, 0, 0, device.strips[0][0] - 0.235,
                                                          device.drains()[0])
            box(scratch, M2, device.strips[0][0] - 0.05, top[1] - 0.1, device.strips[-1][2] + 0.05, source_top)
            return top, gate_y, drain_y

        cell.add(gdstk.Reference(device.cell, (x, y), rotation=math.pi / 2))
        top, gate_y, drain_y = turned(cell, x, y, wire_header)
        header_gates[device] = (x - gate_y, y + device.strips[0][0] - 0.235)
        header_drains[device] = (x - drain_y, y + device.drains()[0])
        header_straps[device] = (x - top[1], y + device.ring_x0, x - top[0], y + device.ring_x1)

    # one nwell under the PMOS row and both headers
    box(cell, NWELL, stage1_x + p1.x0, PMOS_EDGE - 6.1, enable_x + enp.x1, HEADER_Y0 + 0.1)
    box(cell, NWELL, 0, HEADER_Y0, head1.y1 - head1.y0, header_origins[head3][1] + head3.x0 + 0.1)

    # both headers' gate bars joined across the gap on met1, along the left ends
    pad_y0 = min(b[1] for b in head1.gate_pads)
    box(cell, M1, head1.y1 - pad_y0 - 0.34, header_origins[head1][1] + max(b[2] for b in head1.gate_pads) - 0.1,
        head1.y1 - pad_y0, header_origins[head3][1] + head3.strips[0][0] - 0.165)

    # vddo: the PMOS row's strap from the second stage out to the right, and up to both
    # headers' straps
    right = max(strap[2] for strap in header_straps.values())
    box(cell, M2, stage2_x + p2.x0, PMOS_EDGE - 0.17, right, PMOS_EDGE + 0.85)
    for x0, y0, x1, _ in header_straps.values():
        box(cell, M2, x0, PMOS_EDGE - 0.17, x1, y0 + 0.1)

    # each header's drain onto its stage's sources on met3, from the lower end of its drain bar.
    # head3's run comes down over head1 to the right of head1's run, so the two never cross.
    for header, device in ((head1, p1), (head3, p3)):
        x, y = p_sources[device]
        drain_x, drain_y = header_drains[header]
        via(cell, VIA2, drain_x, drain_y)
        horizontal(cell, drain_y, drain_x, x, M3)
        vertical(cell, x, y, drain_y, M3)
        via(cell, VIA2, x, y)

    # stage columns: gate and drain from the NMOS up to the PMOS
    for n, p in ((n1, p1), (n2, p2), (n3, p3), (eni, enp)):
        vertical(cell, gates[n][0], gates[n][1], p_gates[p][1])
        vertical(cell, drains[n][0], drains[n][1], p_drains[p][1])

    # coupling capacitor, its bottom plate (bias) on met3 to the first stage's gate
    couple_y = COUPLE_Y0 - couple_y0
    cell.add(gdstk.Reference(couple, (couple_x, couple_y)))
    horizontal(cell, BIAS_Y, couple_x + couple_x1 - 1.0, gates[n1][0], M3)
    via(cell, VIA2, gates[n1][0], BIAS_Y)

    # feedback resistor beside it, contact heads at the bottom: bias on the left, first on the right
    feedback_y = COUPLE_Y0 - feedback_y0
    cell.add(gdstk.Reference(feedback, (feedback_x, feedback_y)))
    heads = sorted((bounds(p) for p in feedback.get_polygons(layer=LI[0], datatype=LI[1])), key=lambda b: b[0])
    ends = {}
    for name, head, y in (("bias", heads[0], BIAS_Y), ("first", heads[-1], LOW_Y)):
        x = feedback_x + (head[0] + head[2]) / 2
        y0, y1 = feedback_y + head[1], feedback_y + head[3]
        box(cell, M1, x - 0.175, y0, x + 0.175, y1)
        for index in range(3):
            via(cell, MCON, x, y0 + 0.4 + index * (y1 - y0 - 0.8) / 2)
        via(cell, VIA1, x, (y0 + y1) / 2)
        vertical(cell, x, (y0 + y1) / 2, y)
        via(cell, VIA2, x, y)
        ends[name] = x

    # first: the resistor over the first stage's gate to its drain on met3, then on met2 to the
    # off switch's drain and the second stage's gate
    horizontal(cell, LOW_Y, ends["first"], drains[n1][0], M3)
    via(cell, VIA2, drains[n1][0], LOW_Y)
    horizontal(cell, JOG_Y, drains[n1][0], gates[n2][0])
    vertical(cell, drains[off][0], drains[off][1], JOG_Y)

    # second: the second stage's drain to the third stage's gate
    horizontal(cell, JOG_Y, drains[n2][0], gates[n3][0])

    # enb: the enable inverter's drain to the off switch's gate on met3, up over the enable
    # inverter on met3, and left on met2 to the headers' gates. The met2 climbs onto the first
    # header's edge before it passes the capacitor, to keep clear of bias.
    enb_x = drains[eni][0]
    gate_x, gate_y = header_gates[head1]
    climb_x = couple_x + couple_x1 + 0.8
    horizontal(cell, LOW_Y, gates[off][0], enb_x, M3)
    via(cell, VIA2, enb_x, LOW_Y)
    vertical(cell, gates[off][0], gates[off][1], LOW_Y)
    via(cell, VIA2, gates[off][0], LOW_Y)
    vertical(cell, enb_x, LOW_Y, ENB_Y, M3)
    via(cell, VIA2, enb_x, ENB_Y)
    horizontal(cell, ENB_Y, climb_x, enb_x)
    vertical(cell, climb_x, ENB_Y, gate_y)
    horizontal(cell, gate_y, gate_x, climb_x)

    # ports
    top_plate = max((bounds(p) for p in couple.get_polygons(layer=M4[0], datatype=M4[1])),
                    key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    label(cell, M2, "vss", cell_x1 / 2, (strap[0] + strap[1]) / 2)
    label(cell, M2, "vddo", (tie_x1 + right) / 2, PMOS_EDGE + 0.34)
    label(cell, M4, "in", couple_x + (top_plate[0] + top_plate[2]) / 2, couple_y + (top_plate[1] + top_plate[3]) / 2)
    label(cell, M2, "en", gates[eni][0], JOG_Y)
    label(cell, M2, "out", drains[n3][0], JOG_Y + 1.0)
    return cell
