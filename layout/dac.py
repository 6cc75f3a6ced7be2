"""restria_dac: the tuning ladder, its bypass switches, the bias copier and the diode, in one row."""
import gdstk

from buffer import Single, wire_single
from common import (LI, M1, M2, M3, M4, MCON, NWELL, VIA1, VIA2, VIA3, WIRE, Resistor, Transistor, bounds, box, ground_strap,
                    label, pad, resistor_device, snap, via, via_row, wire_transistor)

# sizes
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
SEGMENT_W = 2.85
SEGMENT_L = 13.75
SEGMENTS = 15
# (finger width, fingers) of the 60, 90, 150 and 280 um switches of bits 3 to 0
# The switches are static while a code is held, so long fingers cost nothing, whereas every
# extracted finger slows each bench of the divider. None is longer than 75 um.
SWITCHES = {3: (60.0, 1), 2: (45.0, 2), 1: (75.0, 2), 0: (70.0, 4)}
SWITCH_N_L = 0.15
SWITCH_P_L = 0.35
# two fingers each for xpin and xcopy, placed ABBA
COPY_W = 32.0
COPY_L = 4.0
MIRROR_W = 16.0
# two fingers of 61.7 um make xsink's 123.4 um, one each side of xref and xtail
SINK_FINGER_W = 61.7
DIODE_W = 4.4
DIODE_L = 0.5
DIODE_FINGERS = 9
HEAD_W = 16.0
HEAD_L = 0.25
PULL_UP_W = 0.84
PULL_UP_L = 0.5
SMALL_N_W = 0.42
SMALL_P_W = 0.84
SMALL_L = 0.15
ISO_W = 2.85
ISO_L = 2.35

NAME = "restria_dac"
DEVICES = [
    ("dac_segments", "sky130_fd_pr__res_generic_nd", {"w": SEGMENT_W, "l": SEGMENT_L, "nx": SEGMENTS + 2}),
    *[(f"dac_switch_n{bit}", NFET, {"w": width, "l": SWITCH_N_L, "nf": fingers})
      for bit, (width, fingers) in SWITCHES.items()],
    *[(f"dac_switch_p{bit}", PFET_LVT, {"w": width, "l": SWITCH_P_L, "nf": fingers})
      for bit, (width, fingers) in SWITCHES.items()],
    ("dac_copy", PFET_LVT, {"w": COPY_W, "l": COPY_L, "nf": 1}),
    ("dac_mirror", NFET, {"w": MIRROR_W, "l": COPY_L, "nf": 1}),
    ("dac_sink", NFET, {"w": SINK_FINGER_W, "l": COPY_L, "nf": 1}),
    ("dac_diode", PFET_LVT, {"w": DIODE_W, "l": DIODE_L, "nf": DIODE_FINGERS}),
    ("dac_diode_dummy", PFET_LVT, {"w": DIODE_W, "l": DIODE_L, "nf": 1}),
    ("dac_head", PFET, {"w": HEAD_W, "l": HEAD_L, "nf": 1}),
    ("dac_pull_up", PFET, {"w": PULL_UP_W, "l": PULL_UP_L}),
    ("dac_small_n", NFET, {"w": SMALL_N_W, "l": SMALL_L}),
    ("dac_small_p", PFET, {"w": SMALL_P_W, "l": SMALL_L}),
    ("dac_iso", resistor_device(ISO_W), {"w": ISO_W, "l": ISO_L, "guard": 0}),
]

# layout grid, in um
GAP = 0.8               # between like devices, for the tap implants (nsdm and psdm spacing 0.38)
TYPE_GAP = 1.5          # between unlike devices, for the wells and threshold implants
COLUMN = 0.7            # least pitch of the met3 columns
TRACK_PITCH = 0.8       # met4 tracks above the row
SUPPLY_W = 0.8
VSS_Y = -1.6            # met4 supply tracks under the row's straps
VDD_Y = -2.8

# ladder nodes from pgate up to pbias, with the schematic's names where a switch or pin
# reaches them; node k lies on the top heads for odd k and on the bottom heads for even k
NODES = {0: "pgate", 1: "tap1", 3: "tap2", 7: "tap3", 15: "pbias"}

TRACKS = ["ibias", "mirror", "nref", "enb", "en", "pbias", "tail", "tap3", "tap2", "tap1",
          "pgate", "bitn3", "bitn2", "bitn1", "bitn0", "code3", "code2", "code1", "code0"]
PORTS = ["ibias", "pbias", "pgate", "en", "code0", "code1", "code2", "code3"]


def via3(cell, x, y):
    pad(cell, VIA3, x, y, (0.2, 0.2))
    pad(cell, M3, x, y, (0.4, 0.4))
    pad(cell, M4, x, y, (0.4, 0.4))


class Row:
    """Places devices left to right with their guard rings on y = 0 and collects the pins."""

    def __init__(self, cell):
        self.cell = cell
        self.x = 0.0
        self.last = None
        self.columns = []       # (x, y, net): a met2 pin that a met3 column takes up to its track
        self.stubs = []         # (x, y, net): a met2 strap that a met3 stub takes down to its supply
        self.wells = []
        self.count = 0

    def advance(self, kind, x0):
        gap = GAP if kind == self.last else TYPE_GAP
        if self.last is None:
            gap = 0.0
        self.last = kind
        self.count += 1
        return self.x + gap - x0


def ring_extent(device_cell):
    rings = [bounds(p) for p in device_cell.get_polygons(layer=LI[0], datatype=LI[1])]
    return min(b[0] for b in rings), max(b[2] for b in rings)


def source_plate(cell, fet, x, strap, source_top, x0=None):
    left = x + fet.strips[0][0] - 0.05 if x0 is None else x0
    box(cell, M2, left, strap[1] - 0.1, x + fet.strips[-1][2] + 0.05, source_top)


def transistor(row, fet, kind, gate, drain, source, body, dummy=False):
    """One multi-finger device with a met3 column each for its gate, drain and, unless it is the
    body, its source."""
    cell = row.cell
    x = row.advance(kind, fet.ring_x0)
    y = -fet.ring_bottom[1]
    cell.add(gdstk.Reference(fet.cell, (x, y)))
    previous = max((column[0] for column in row.columns), default=-1e9)
    with_source = not dummy and source != body
    gate_x, drain_x, source_x = pick_columns(fet, previous - x, with_source)
    drain_y, gate_y, source_top = wire_transistor(cell, fet, x, y, gate_x, drain_x)
    if drain_x > fet.drains()[-1]:
        box(cell, M2, x + fet.drains()[-1], drain_y - 0.2, x + drain_x, drain_y + 0.2)
    strap = ground_strap(cell, fet, x + fet.ring_x0, x + fet.ring_x1, y)
    row.stubs.append((x + (fet.ring_x0 + fet.ring_x1) / 2, (strap[0] + strap[1]) / 2, body))

    if dummy:
        # gate and drain down onto the source plate
        source_plate(cell, fet, x, strap, source_top, x + gate_x - WIRE / 2)
        box(cell, M2, x + gate_x - WIRE / 2, source_top - 0.1, x + gate_x + WIRE / 2, gate_y)
        box(cell, M2, x + drain_x - WIRE / 2, source_top - 0.1, x + drain_x + WIRE / 2, drain_y)
    else:
        row.columns.append((x + gate_x, gate_y, gate))
        row.columns.append((x + drain_x, drain_y, drain))
        if with_source:
            source_y = source_top - 0.2
            sources = fet.sources() + [source_x]
            box(cell, M2, x + min(sources) - 0.2, source_y - 0.2, x + max(sources) + 0.2, source_y + 0.2)
            row.columns.append((x + source_x, source_y, source))
        else:
            source_plate(cell, fet, x, strap, source_top)
    if kind.startswith("p"):
        row.wells.append((row.count, x + fet.x0, x + fet.x1, y + fet.y0, y + fet.y1))
    row.x = x + max(fet.ring_x1, gate_x + WIRE / 2, drain_x + WIRE / 2, source_x + WIRE / 2)
    return x


def pick_columns(fet, previous, with_source):
    """Gate, drain and source column offsets at least COLUMN apart and clear of previous.

    A device of one or two fingers is narrower than three columns, so its drain and source bars
    run on past the strips to columns of their own, beyond the ring if need be.
    """
    step = 0.05
    bar_x0 = fet.strips[0][0] - 0.365 + 0.13
    bar_x1 = max(b[2] for b in fet.gate_pads) - 0.13
    spots = [snap(bar_x0 + index * step) for index in range(int((bar_x1 - bar_x0) / step) + 1)]
    gate_x = next((s for s in spots if s - previous >= COLUMN), None)
    if gate_x is None:
        raise SystemExit(f"draw: no room for a gate column {COLUMN} um clear of {previous:.2f}")
    drain_x = max(fet.drains()[-1], snap(gate_x + COLUMN))
    if not with_source:
        return gate_x, drain_x, drain_x

    # the source strip nearest the middle, or else the nearest free spot
    middle = (fet.ring_x0 + fet.ring_x1) / 2
    reach = fet.ring_x1 + 2 * COLUMN
    spots = fet.sources() + [snap(fet.ring_x0 + 0.3 + index * step)
                             for index in range(int((reach - fet.ring_x0) / step))]
    clear = [s for s in spots if abs(s - gate_x) >= COLUMN and abs(s - drain_x) >= COLUMN]
    source_x = min(clear, key=lambda s: (s not in fet.sources(), abs(s - middle)))
    return gate_x, drain_x, source_x


def single(row, device, kind, gate, drain, body):
    """One minimum device whose source is its body net."""
    cell = row.cell
    ring_x0, ring_x1 = ring_extent(device.cell)
    x = row.advance(kind, ring_x0)
    y = -device.ring_bottom[1]
    cell.add(gdstk.Reference(device.cell, (x, y)))
    gate_y = wire_single(cell, device, x, y)
    strap = ground_strap(cell, device, x + ring_x0, x + ring_x1, y)
    source_x = x + (device.source[0] + device.source[2]) / 2
    box(cell, M2, source_x - 0.13, strap[1] - 0.1, source_x + 0.13, y)
    row.stubs.append((x + (ring_x0 + ring_x1) / 2, (strap[0] + strap[1]) / 2, body))
    row.columns.append((x + (device.gate[0] + device.gate[2]) / 2, gate_y, gate))
    row.columns.append((x + 0.75, y, drain))
    if kind.startswith("p"):
        row.wells.append((row.count, x + device.x0, x + device.x1, y + device.y0, y + device.y1))
    row.x = x + ring_x1
    return x


def ladder(row, segments):
    """The fifteen segments and a dummy at each end, in one guard ring, joined head to head."""
    cell = row.cell
    block = segments.cell
    (x0, y0), (x1, y1) = block.bounding_box()
    ring = min((bounds(p) for p in block.get_polygons(layer=LI[0], datatype=LI[1])), key=lambda b: b[1])
    x = row.advance("segments", x0)
    y = -ring[1]
    cell.add(gdstk.Reference(block, (x, y)))
    heads = [bounds(p) for p in block.get_polygons(layer=M1[0], datatype=M1[1])]
    tops = sorted((b for b in heads if b[1] > 0), key=lambda b: b[0])
    bottoms = sorted((b for b in heads if b[1] < 0), key=lambda b: b[0])

    class Ring:
        ring_bottom = ring
    strap = ground_strap(cell, Ring, x + x0 + 0.1, x + x1 - 0.1, y)
    row.stubs.append((x + (x0 + x1) / 2, (strap[0] + strap[1]) / 2, "vss"))

    # dummies: heads shorted and taken down to the guard band
    for index in (0, SEGMENTS + 1):
        top, bottom = tops[index], bottoms[index]
        middle = x + (top[0] + top[2]) / 2
        box(cell, M1, middle - 0.5, y + ring[3] - 0.05, middle + 0.5, y + top[3])

    # active segment k joins node k and node k + 1
    for node in range(1, SEGMENTS):
        heads_at = tops if node % 2 else bottoms
        left, right = heads_at[node], heads_at[node + 1]
        box(cell, M1, x + left[0], y + left[1], x + right[2], y + left[3])
    for node, net in NODES.items():
        segment = min(node + 1, SEGMENTS)
        head = (tops if node % 2 else bottoms)[segment]
        hx, hy = x + (head[0] + head[2]) / 2, y + (head[1] + head[3]) / 2
        via(cell, VIA1, hx, hy)
        row.columns.append((hx, hy, net))
    row.last = "segments"
    row.x = x + x1
    return x


def isolation(row, resistor):
    cell = row.cell
    x = row.advance("iso", resistor.x0)
    y = 1.0 - resistor.y0
    cell.add(gdstk.Reference(resistor.cell, (x, y)))
    for head, net, offset in ((resistor.top_head, "pgate", 0.8), (resistor.bottom_head, "tail", -0.8)):
        hx0, hy0, hx1, hy1 = x + head[0], y + head[1], x + head[2], y + head[3]
        for index in range(3):
            hy = hy0 + (hy1 - hy0) * (index + 1) / 4
            via_row(cell, VIA1, hx0 + 0.3, hx1 - 0.3, hy, 0.5)
        box(cell, M2, hx0 + 0.05, hy0 + 0.05, hx1 - 0.05, hy1 - 0.05)
        row.columns.append((x + offset, (hy0 + hy1) / 2, net))
    row.x = x + resistor.x1
    return x


def draw(devices):
    cell = gdstk.Cell(NAME)
    row = Row(cell)
    fets = {name: Transistor(devices[name]) for name in
            ["dac_copy", "dac_mirror", "dac_sink", "dac_diode", "dac_diode_dummy", "dac_head",
             *[f"dac_switch_n{bit}" for bit in SWITCHES], *[f"dac_switch_p{bit}" for bit in SWITCHES]]}
    singles = {name: Single(devices[name]) for name in ["dac_pull_up", "dac_small_n", "dac_small_p"]}

    # pin copier, interdigitated ABBA
    for unit in "ABBA":
        transistor(row, fets["dac_copy"], "plvt_copy", "ibias", "ibias" if unit == "A" else "nref", "mirror", "vdd")
    transistor(row, fets["dac_head"], "p_head", "enb", "mirror", "vdd", "vdd")

    # diode between dummies
    transistor(row, fets["dac_diode_dummy"], "plvt_diode", None, None, "vdd", "vdd", dummy=True)
    transistor(row, fets["dac_diode"], "plvt_diode", "pbias", "pbias", "vdd", "vdd")
    transistor(row, fets["dac_diode_dummy"], "plvt_diode", None, None, "vdd", "vdd", dummy=True)

    # nfet mirrors, the reference and tail between the sink's two fingers
    transistor(row, fets["dac_sink"], "n_sink", "nref", "pbias", "vss", "vss")
    transistor(row, fets["dac_mirror"], "n_mirror", "nref", "nref", "vss", "vss")
    transistor(row, fets["dac_mirror"], "n_mirror", "nref", "tail", "vss", "vss")
    transistor(row, fets["dac_sink"], "n_sink", "nref", "pbias", "vss", "vss")

    # enable inverter, nref's power-down switch and the two pull-ups
    single(row, singles["dac_small_n"], "n_small", "enb", "nref", "vss")
    single(row, singles["dac_small_n"], "n_small", "en", "enb", "vss")
    single(row, singles["dac_small_p"], "p_small", "en", "enb", "vdd")
    single(row, singles["dac_pull_up"], "p_pull", "en", "pbias", "vdd")
    single(row, singles["dac_pull_up"], "p_pull", "en", "pgate", "vdd")

    # code inverters
    for bit in (3, 2, 1, 0):
        single(row, singles["dac_small_n"], "n_small", f"code{bit}", f"bitn{bit}", "vss")
        single(row, singles["dac_small_p"], "p_small", f"code{bit}", f"bitn{bit}", "vdd")

    isolation(row, Resistor(devices["dac_iso"]))

    # switches of bits 2 to 0 left of the ladder, bit 0 next to pgate, and bit 3 right of it
    ends = {3: ("pbias", "tap3"), 2: ("tap3", "tap2"), 1: ("tap2", "tap1"), 0: ("tap1", "pgate")}

    def switch_pair(bit):
        upper, lower = ends[bit]
        transistor(row, fets[f"dac_switch_n{bit}"], "n_switch", f"bitn{bit}", upper, lower, "vss")
        transistor(row, fets[f"dac_switch_p{bit}"], "plvt_switch", f"code{bit}", upper, lower, "vdd")

    for bit in (2, 1, 0):
        switch_pair(bit)
    ladder(row, Resistor(devices["dac_segments"]))
    switch_pair(3)
    right = row.x

    # one nwell over each run of PMOS
    for x0, x1, y0, y1 in merge_wells(row.wells):
        box(cell, NWELL, x0, y0, x1, y1)

    # met4 tracks above the row, one for each net, reached by met3 columns
    top = max(y for _, y, _ in row.columns) + 1.0
    track_y = {net: top + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    check_columns(row.columns)
    extents = {}
    for x, y, net in row.columns:
        net_track = net
        ty = track_y[net_track]
        via(cell, VIA2, x, y)
        box(cell, M3, x - WIRE / 2, y - 0.2, x + WIRE / 2, ty + 0.2)
        via3(cell, x, ty)
        low, high = extents.get(net_track, (x, x))
        extents[net_track] = (min(low, x), max(high, x))
    for net, (x0, x1) in extents.items():
        box(cell, M4, x0 - 0.2, track_y[net] - 0.2, x1 + 0.2, track_y[net] + 0.2)

    # supplies under the row, each strap stubbed down on met3
    supply_y = {"vss": VSS_Y, "vdd": VDD_Y}
    for x, y, net in row.stubs:
        via(cell, VIA2, x, y)
        box(cell, M3, x - WIRE / 2, supply_y[net] - 0.2, x + WIRE / 2, y + 0.2)
        via3(cell, x, supply_y[net])
    for net, y in supply_y.items():
        box(cell, M4, 0, y - SUPPLY_W / 2, right, y + SUPPLY_W / 2)

    # ports
    label(cell, M4, "vss", right / 2, VSS_Y)
    label(cell, M4, "vdd", right / 2, VDD_Y)
    for net in PORTS:
        x0, _ = extents[net]
        label(cell, M4, net, x0, track_y[net])
    return cell


def merge_wells(wells):
    """Joins the wells of PMOS devices placed one after another."""
    merged, last = [], None
    for index, *well in wells:
        if merged and index == last + 1:
            x0, x1, y0, y1 = merged[-1]
            merged[-1] = (x0, max(x1, well[1]), min(y0, well[2]), max(y1, well[3]))
        else:
            merged.append(tuple(well))
        last = index
    return merged


def check_columns(columns):
    ordered = sorted(columns)
    for (x0, _, net0), (x1, _, net1) in zip(ordered, ordered[1:]):
        if x1 - x0 < COLUMN - 1e-6:
            raise SystemExit(f"draw: met3 columns of {net0} and {net1} are {x1 - x0:.3f} um apart at x = {x0:.2f}")
