"""restria_prescaler: three TSPC dividers by two, the idle resets, the output inverter and two dummy inputs."""
import gdstk

from common import LI, M1, MCON, NWELL, TAP, box, label, snap

NAME = "restria_prescaler"
DEVICES = []

# drawn layers, besides those in common
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# rules used below
CUT = 0.17              # licon and mcon
GATE_CUT = 0.055        # licon to gate
DIFF_CUT = 0.06         # diffusion past a licon at an island's end
DIFF_SPACE = 0.27
POLY_SPACE = 0.21
PAD_PITCH = 0.42        # a pad beside its neighbour's column
END_CAP = 0.13
STEP = 0.25             # diffusion past a gate before it narrows
STEP_GATE = 0.075       # that step to the narrower gate
CUT_PITCH = 0.34
LI_CAP = 0.08           # li past a licon, lengthwise
M1_CAP = 0.06           # met1 past an mcon, lengthwise
TRACK = 0.23            # met1 wire

# rows, bottom to top: vss rail over a substrate tap row, NMOS bottom-aligned on NMOS_Y,
# the routing channel, PMOS top-aligned on PMOS_Y, vdd rail over a well tap row
VSS_TAP = (0.065, 0.415)
NMOS_Y = 0.70
PMOS_Y = 4.60
# The dividers' PMOS sit on the channel side instead, so their gates' poly stays short
PMOS_LOW = 2.52
VDD_TAP = (4.87, 5.22)
IMPLANT_SPLIT = (0.56, 4.735)
RAIL = 0.48

# channel levels, in the order the stage's nets need them
NMOS_TRACK = 0.91       # met1 through the NMOS row, q's pull-down to its gate column
CLOCK_Y = 1.65          # clock pads and the clock's met1
LOCAL_Y = 2.195         # precharge and latch pads, each net's li to its drains
Q_Y = 2.76              # q's met1, over the dividers' PMOS
DUMMY_Y = 2.69          # the dummies' pads, midway between their tall devices
IDLE_Y = 4.30           # idle's met1, over the PMOS row

L_MIN = 0.15


class Gate:
    def __init__(self, key, net, n=None, p=None, length=L_MIN, pad_y=None, pad_dx=0.0, low=False, lift=0.0,
                 reach=None):
        self.key, self.net, self.n, self.p, self.length, self.low = key, net, n, p, length, low
        self.lift = lift
        self.bottom = NMOS_Y - END_CAP if reach is None else reach
        self.pad_y, self.pad_dx = pad_y, pad_dx
        self.x = None


class Node:
    """Diffusion between gates: per row a net (contacted), SHARED (uncontacted) or None."""

    def __init__(self, key, n=None, p=None, extra=0.0, narrow=False):
        self.key, self.n, self.p, self.extra, self.narrow = key, n, p, extra, narrow
        self.x = {}


SHARED = "shared"


def row_items(items, row):
    """The row's sequence of (gate or node, content), with gates absent from the row left out."""
    out = []
    for item in items:
        content = getattr(item, row)
        if isinstance(item, Gate):
            if content is not None:
                out.append((item, content))
        elif content is not None:
            out.append((item, content))
        else:
            out.append((item, None))
    return out


def place(items):
    """x of every gate and contact, left to right, with each row's rules between neighbours."""
    last = {"n": None, "p": None}           # (gate, width) last placed in the row
    between = {"n": [], "p": []}            # nodes since that gate
    cursor = 0.0
    for item in items:
        if isinstance(item, Node):
            for row in ("n", "p"):
                between[row].append(item)
            continue
        x = cursor
        for row in ("n", "p"):
            device = getattr(item, row)
            if device is None:
                continue
            width = device[1]
            previous = last[row]
            nodes = [node for node in between[row] if getattr(node, row) is not None]
            contacts = [node for node in nodes if getattr(node, row) != SHARED]
            extra = sum(node.extra for node in nodes)
            if previous is None:
                gap = CUT + GATE_CUT + DIFF_CUT + extra
                x = max(x, item.length / 2 + gap)
                continue
            gate, previous_width = previous
            broken = len(contacts) > 1 or any(getattr(node, row) is None for node in between[row])
            if broken:
                gap = 2 * (GATE_CUT + CUT + DIFF_CUT) + DIFF_SPACE
            elif contacts:
                gap = 2 * GATE_CUT + CUT if width == previous_width else 0.44
            else:
                gap = PAD_PITCH - L_MIN if width == previous_width else STEP + STEP_GATE
            x = max(x, gate.x + gate.length / 2 + gap + extra + item.length / 2)
        item.x = snap_up(x)
        cursor = item.x
        for row in ("n", "p"):
            device = getattr(item, row)
            if device is not None:
                last[row] = (item, device[1])
                between[row] = []
    for row in ("n", "p"):
        place_contacts(items, row)


def snap_up(value):
    return snap(value + 0.0024)


def place_contacts(items, row):
    """Each contact midway between its gates, or beside the one gate at an island's end."""
    sequence = row_items(items, row)
    for index, (item, content) in enumerate(sequence):
        if not isinstance(item, Node) or content in (None, SHARED):
            continue
        left = next((entry for entry in reversed(sequence[:index]) if isinstance(entry[0], Gate)), None)
        right = next((entry for entry in sequence[index + 1:] if isinstance(entry[0], Gate)), None)
        # an island runs on to a gate only through uncontacted diffusion
        left_open = left is not None and all(
            entry[1] == SHARED for entry in sequence[sequence.index(left) + 1:index])
        right_open = right is not None and all(
            entry[1] == SHARED for entry in sequence[index + 1:sequence.index(right)])
        offset = GATE_CUT + CUT / 2 + item.extra
        if left_open and right_open:
            item.x[row] = snap((left[0].x + left[0].length / 2 + right[0].x - right[0].length / 2) / 2)
        elif left_open:
            item.x[row] = snap(left[0].x + left[0].length / 2 + offset)
        elif right_open:
            item.x[row] = snap(right[0].x - right[0].length / 2 - offset)
        else:
            raise SystemExit(f"draw: {NAME} contact {item.key} has no gate beside it in row {row}")


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.diffusion = {"n": [], "p": []}
        self.strips = {}            # (node key, row) -> (x, y0, y1) of its li strip

    def rect(self, layer, x0, y0, x1, y1):
        box(self.cell, layer, x0, y0, x1, y1)

    def mcon(self, x, y):
        """An mcon on li, with a met1 pad."""
        self.rect(LI, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        self.rect(MCON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        self.rect(M1, x - CUT / 2 - M1_CAP, y - TRACK / 2, x + CUT / 2 + M1_CAP, y + TRACK / 2)

    def li_column(self, x, y0, y1):
        self.rect(LI, x - CUT / 2, min(y0, y1), x + CUT / 2, max(y0, y1))

    def li_row(self, y, x0, x1):
        self.rect(LI, min(x0, x1) - CUT / 2, y - CUT / 2, max(x0, x1) + CUT / 2, y + CUT / 2)

    def m1_row(self, y, x0, x1):
        self.rect(M1, min(x0, x1) - CUT / 2 - M1_CAP, y - TRACK / 2, max(x0, x1) + CUT / 2 + M1_CAP, y + TRACK / 2)

    def m1_column(self, x, y0, y1):
        self.rect(M1, x - TRACK / 2, min(y0, y1) - TRACK / 2, x + TRACK / 2, max(y0, y1) + TRACK / 2)


def band(row, gate):
    """y extent of a device's diffusion in its row."""
    width = getattr(gate, row)[1]
    if row == "n":
        return NMOS_Y + gate.lift, NMOS_Y + gate.lift + width
    if gate.low and PMOS_LOW + gate.lift + width <= PMOS_Y:
        return PMOS_LOW + gate.lift, PMOS_LOW + gate.lift + width
    return PMOS_Y - width, PMOS_Y


def draw_rows(drawing, items):
    """Diffusion, gates and contacts of both rows."""
    for row in ("n", "p"):
        sequence = row_items(items, row)
        gates = [(index, item) for index, (item, _) in enumerate(sequence) if isinstance(item, Gate)]
        for index, gate in gates:
            width = getattr(gate, row)[1]
            y0, y1 = band(row, gate)
            left_edge = gate.x - gate.length / 2
            right_edge = gate.x + gate.length / 2
            x0, x1 = left_edge, right_edge
            # each side: on to the neighbouring gate when it is as wide or wider, else past the contact
            for direction in (-1, 1):
                neighbours = sequence[:index][::-1] if direction < 0 else sequence[index + 1:]
                nodes = []
                other = None
                for item, content in neighbours:
                    if isinstance(item, Gate):
                        other = item
                        break
                    nodes.append((item, content))
                contacts = [item for item, content in nodes if content not in (None, SHARED)]
                if other is not None and len(contacts) <= 1 and all(content is not None for _, content in nodes):
                    other_width = getattr(other, row)[1]
                    if other_width >= width:
                        edge = other.x - direction * other.length / 2
                    elif contacts:
                        edge = contacts[0].x[row] + direction * (CUT / 2 + DIFF_CUT)
                    else:
                        edge = (right_edge if direction > 0 else left_edge) + direction * STEP
                else:
                    edge = contacts[0].x[row] + direction * (CUT / 2 + DIFF_CUT)
                if direction < 0:
                    x0 = edge
                else:
                    x1 = edge
            drawing.rect(DIFF, x0, y0, x1, y1)
            drawing.diffusion[row].append((x0, y0, x1, y1))

        # contacts: licons over the widest gate beside them, li strip over the licons
        for index, (item, content) in enumerate(sequence):
            if not isinstance(item, Node) or content in (None, SHARED):
                continue
            beside = []
            for neighbours in (sequence[:index][::-1], sequence[index + 1:]):
                for other, other_content in neighbours:
                    if isinstance(other, Gate):
                        beside.append(other)
                        break
                    if other_content not in (SHARED,):
                        break
            widest = (min if item.narrow else max)(beside, key=lambda gate: getattr(gate, row)[1])
            width = getattr(widest, row)[1]
            y0, y1 = band(row, widest)
            count = int((width - 0.08 - CUT) // CUT_PITCH) + 1
            start = (y0 + y1) / 2 - (count - 1) * CUT_PITCH / 2
            x = item.x[row]
            for number in range(count):
                y = start + number * CUT_PITCH
                drawing.rect(LICON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
            strip = (start - CUT / 2 - LI_CAP, start + (count - 1) * CUT_PITCH + CUT / 2 + LI_CAP)
            drawing.li_column(x, *strip)
            drawing.strips[(item.key, row)] = (x, *strip)
            if content == "vss":
                drawing.li_column(x, strip[1], VSS_TAP[0] + 0.1)
            elif content == "vdd":
                drawing.li_column(x, strip[0], VDD_TAP[1] - 0.1)


def draw_gates(drawing, items):
    """Poly columns from row to row, each with its pad in the channel."""
    pads = []
    for gate in items:
        if not isinstance(gate, Gate):
            continue
        half = gate.length / 2
        if gate.n is not None and gate.p is not None:
            drawing.rect(POLY, gate.x - half, gate.bottom + gate.lift, gate.x + half, band("p", gate)[1] + END_CAP)
        elif gate.n is not None:
            drawing.rect(POLY, gate.x - half, gate.bottom + gate.lift, gate.x + half,
                         max(band("n", gate)[1] + END_CAP, gate.pad_y))
        else:
            drawing.rect(POLY, gate.x - half, PMOS_Y - gate.p[1] - END_CAP, gate.x + half, PMOS_Y + END_CAP)
        x, y = gate.x + gate.pad_dx, gate.pad_y
        if gate.p is not None and gate.n is None:
            # the long gate reaches down to its pad through a finger
            drawing.rect(POLY, x - 0.135, y, x + 0.135, PMOS_Y - gate.p[1])
        elif gate.pad_dx:
            drawing.rect(POLY, gate.x, y - 0.165, x, y + 0.165)
        drawing.rect(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        drawing.rect(LICON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        drawing.rect(LI, x - CUT / 2, y - 0.165, x + CUT / 2, y + 0.165)
        pads.append((gate.key, x, y))
    return {key: (x, y) for key, x, y in pads}


def stage(number, clock, q, widths, lift=0.0):
    """One TSPC divider by two with its reset, as a list of items, its rows and levels raised by lift.

    widths holds (n, p) per gate column, named as in the schematic: pre, cb, latch, ca, q.
    """
    names = widths["names"]

    def gate(name, net, column, pad_y, **options):
        n = (names[column][0], widths[column][0]) if isinstance(names[column], tuple) else (names[column], widths[column])
        p = (names[column][1], widths[column][1]) if isinstance(names[column], tuple) else None
        return Gate(f"{name}{number}", net, n=n, p=p, pad_y=pad_y + lift, low=p is not None, lift=lift, **options)

    return [
        Node(f"a{number}", n=q),
        gate("reset", "idle", "reset", LOCAL_Y, length=1.0),
        Node(f"b{number}", n="vss", p=q),
        gate("pre", f"precharge{number}", "pre", LOCAL_Y),
        Node(f"c{number}", n=SHARED, p="vdd"),
        gate("cb", clock, "cb", CLOCK_Y, reach=NMOS_Y - END_CAP - lift if lift else None),
        Node(f"d{number}", n=q, p=f"precharge{number}"),
        Node(f"e{number}", n=f"precharge{number}"),
        gate("latch", f"latch{number}", "latch", LOCAL_Y, pad_dx=LATCH_PAD),
        Node(f"f{number}", n=SHARED, p=f"latch{number}", extra=LATCH_PAD + 0.02),
        gate("ca", clock, "ca", CLOCK_Y),
        Node(f"g{number}", n="vss", p=SHARED, extra=Q_PAD_CLEAR, narrow=True),
        gate("q", q, "q", CLOCK_Y, pad_dx=-Q_PAD),
        Node(f"h{number}", n=f"latch{number}", p="vdd"),
    ]


# first divider: the schematic's sizes, clocked by in
FIRST = {
    "reset": 0.42,
    "names": {"reset": "xn17", "pre": ("xn5", "xp4"), "cb": ("xn4", "xp3"), "latch": "xn2",
              "ca": ("xn3", "xp2"), "q": ("xn1", "xp1")},
    "pre": (0.64, 1.26), "cb": (0.50, 0.64), "latch": 0.64, "ca": (0.64, 0.84), "q": (0.42, 0.84),
}
SECOND = {
    "reset": 0.42,
    "names": {"reset": "xn18", "pre": ("xn10", "xp9"), "cb": ("xn9", "xp8"), "latch": "xn7",
              "ca": ("xn8", "xp7"), "q": ("xn6", "xp6")},
    "pre": (0.42, 0.84), "cb": (0.42, 0.42), "latch": 0.42, "ca": (0.42, 0.42), "q": (0.42, 0.42),
}
THIRD = {
    "reset": 0.42,
    "names": {"reset": "xn19", "pre": ("xn15", "xp13"), "cb": ("xn14", "xp12"), "latch": "xn12",
              "ca": ("xn13", "xp11"), "q": ("xn11", "xp10")},
    "pre": (0.42, 0.84), "cb": (0.42, 0.42), "latch": 0.42, "ca": (0.42, 0.42), "q": (0.42, 0.42),
}
SINK_W = 0.42
SINK_IDLE_Y = NMOS_Y + SINK_W / 2
# The first divider's rows are raised to make room under its cb column for idle's pull-down,
# which shares that column's poly, so in takes no extra pad or met1 for it
SINK_LIFT = 0.69
STAGES = ((1, "in", "half", FIRST, SINK_LIFT), (2, "half", "quarter", SECOND, 0.0),
          (3, "quarter", "eighth", THIRD, 0.0))

# The latch pad moves off its column, clear of the precharge strip beside it on the same level
LATCH_PAD = 0.13
# The q pad sits on the clock level, moved off its column clear of the latch strip beside it,
# with the clock pad beyond it pushed away to make room. The vss contact between them is drawn
# over the narrower device only, to keep its strip under the q pad.
Q_PAD = 0.2
Q_PAD_CLEAR = 0.27
# The inverter's pad moves off its column, clear of out's strip, and the dummies step away from it
INVERTER_PAD = 0.2
INVERTER_CLEAR = 0.2
# The dummies' pads sit side by side
DUMMY_CLEAR = 0.07
# dummies' met1 under the long pull-up, one low and one high, well apart and clear of idle.
# Each length makes that dummy's charge in the extracted bench match in's. dummy120's is the
# shorter, because its pad comes down further to its level and it sits beside the inverter.
DUMMY120_FEED_Y, DUMMY120_FEED = 1.1, 3.6
DUMMY240_FEED_Y, DUMMY240_FEED = 2.9, 6.0
# long pull-up of idle
IDLE_PULLUP_L = 20.0
IDLE_PAD_INSET = 1.0


def items():
    cell = []
    for number, clock, q, widths, lift in STAGES:
        cell += stage(number, clock, q, widths, lift)
    cell += [
        Node("out", n="out", p="out"),
        Gate("inverter", "eighth", n=("xn20", 0.64), p=("xp15", 1.26), pad_y=Q_Y, pad_dx=INVERTER_PAD),
        Node("rails", n="vss", p="vdd", extra=INVERTER_CLEAR),
        Gate("dummy120", "dummy120", n=("xn21", 1.46), p=("xp16", 1.38), pad_y=DUMMY_Y),
        Node("dummy_rails", n="vss", p="vdd", extra=DUMMY_CLEAR),
        Gate("dummy240", "dummy240", n=("xn22", 1.46), p=("xp17", 1.38), pad_y=DUMMY_Y),
        Node("dummy_end", n="vss", p="vdd"),
        Gate("pullup", "vss", p=("xp14", 0.42), length=IDLE_PULLUP_L, pad_y=CLOCK_Y,
             pad_dx=IDLE_PULLUP_L / 2 - IDLE_PAD_INSET),
        Node("idle_top", p="idle"),
    ]
    return cell


def rails(drawing, x0, x1, steps):
    """Tap rows under both rails, implants and the well.

    Between steps the well and the PMOS implant come down to that stretch's lowest PMOS."""
    for (y0, y1), implant, implant_y in ((VSS_TAP, PSDM, (VSS_TAP[0] - 0.125, IMPLANT_SPLIT[0])),
                                          (VDD_TAP, NSDM, (IMPLANT_SPLIT[1], VDD_TAP[1] + 0.125))):
        drawing.rect(TAP, x0, y0, x1, y1)
        drawing.rect(LI, x0, y0, x1, y1)
        middle = (y0 + y1) / 2
        drawing.rect(M1, x0, middle - RAIL / 2, x1, middle + RAIL / 2)
        count = int((x1 - x0 - 0.5) // 0.46) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.46 / 2
        for index in range(count):
            x = snap(start + index * 0.46)
            drawing.rect(LICON, x - CUT / 2, middle - CUT / 2, x + CUT / 2, middle + CUT / 2)
            drawing.rect(MCON, x - CUT / 2, middle - CUT / 2, x + CUT / 2, middle + CUT / 2)
        drawing.rect(implant, x0 - 0.125, implant_y[0], x1 + 0.125, implant_y[1])
    tallest_n = max(d[3] for d in drawing.diffusion["n"])
    drawing.rect(NSDM, x0 - 0.125, IMPLANT_SPLIT[0], x1 + 0.125, tallest_n + 0.125)
    edges = [x0, *steps, x1]
    for left, right in zip(edges, edges[1:]):
        lowest_p = min(d[1] for d in drawing.diffusion["p"] if d[2] > left and d[0] < right)
        drawing.rect(PSDM, left - 0.125 if left == x0 else left, lowest_p - 0.125,
                     right + 0.125 if right == x1 else right, IMPLANT_SPLIT[1])
        drawing.rect(NWELL, left - 0.3 if left == x0 else left, lowest_p - 0.18,
                     right + 0.3 if right == x1 else right, VDD_TAP[1] + 0.18)


def draw(devices):
    cell = gdstk.Cell(NAME)
    drawing = Drawing(cell)
    parts = items()
    place(parts)
    draw_rows(drawing, parts)
    pads = draw_gates(drawing, parts)
    key = {item.key: item for item in parts}
    strips = drawing.strips

    def node_x(name, row):
        return key[name].x[row]

    def reach(name, row, y):
        """Runs a contact's li strip on to y."""
        x, y0, y1 = strips[(name, row)]
        drawing.li_column(x, y, y1 if y < y0 else y0)

    # each divider
    for number, clock, q, _, lift in STAGES:
        def at(name, row):
            return node_x(f"{name}{number}", row)

        local_y, q_y, track_y = LOCAL_Y + lift, Q_Y + lift, NMOS_TRACK + lift

        reach(f"d{number}", "p", local_y)
        reach(f"e{number}", "n", local_y)
        drawing.li_row(local_y, pads[f"pre{number}"][0], at("e", "n"))

        latch_x = pads[f"latch{number}"][0]
        reach(f"f{number}", "p", local_y)
        reach(f"h{number}", "n", local_y)
        drawing.li_row(local_y, latch_x, at("h", "n"))
        # the pad and the strip beside it as one piece, with no slot between them
        drawing.rect(LI, latch_x, local_y - 0.165, at("f", "p"), local_y + 0.165)

        # q: met1 along its level from the reset's drain and the pull-up to its own gate, and
        # from the clocked pull-down through the NMOS row
        q_x = key[f"q{number}"].x
        reach(f"a{number}", "n", q_y)
        reach(f"b{number}", "p", q_y)
        drawing.mcon(at("a", "n"), q_y)
        drawing.mcon(at("b", "p"), q_y)
        drawing.mcon(*pads[f"q{number}"])
        drawing.m1_row(q_y, at("a", "n"), q_x)
        drawing.mcon(at("d", "n"), track_y)
        drawing.m1_row(track_y, at("d", "n"), q_x)
        drawing.m1_column(q_x, track_y, q_y)
        drawing.m1_row(pads[f"q{number}"][1], pads[f"q{number}"][0], q_x)

        # clock pads on their met1
        for gate in ("cb", "ca"):
            drawing.mcon(*pads[f"{gate}{number}"])

        # reset gate up to idle
        x, y = pads[f"reset{number}"]
        drawing.li_column(x, y, IDLE_Y)
        drawing.mcon(x, IDLE_Y)

    # in between its two columns; then each q on to the next divider's clock level
    drawing.m1_row(pads["cb1"][1], pads["cb1"][0], pads["ca1"][0])
    drawing.m1_row(CLOCK_Y, key["q1"].x, pads["ca2"][0])
    drawing.m1_row(CLOCK_Y, pads["q2"][0], pads["ca3"][0])

    # idle's pull-down under the first divider's cb column: vss on the right, idle on the left
    # along its own met1 under the raised row to the first reset's gate
    sink_x = key["cb1"].x
    sink_y = (NMOS_Y, NMOS_Y + SINK_W)
    drawing.rect(DIFF, sink_x - 0.36, sink_y[0], sink_x + 0.36, sink_y[1])
    for side in (-1, 1):
        x = sink_x + side * (L_MIN / 2 + GATE_CUT + CUT / 2)
        y = sum(sink_y) / 2
        drawing.rect(LICON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        drawing.li_column(x, y - CUT / 2 - LI_CAP, y + CUT / 2 + LI_CAP)
        if side > 0:
            drawing.li_column(x, y, VSS_TAP[0] + 0.1)
        else:
            drawing.mcon(x, SINK_IDLE_Y)
            drawing.m1_row(SINK_IDLE_Y, x, pads["reset1"][0])
    x, y = pads["reset1"]
    drawing.li_column(x, y, SINK_IDLE_Y)
    drawing.mcon(x, SINK_IDLE_Y)

    # eighth to the inverter, out joined across the channel
    drawing.mcon(*pads["inverter"])
    drawing.m1_row(Q_Y, key["q3"].x, pads["inverter"][0])
    out_n, out_p = strips[("out", "n")], strips[("out", "p")]
    drawing.li_column(out_n[0], out_n[2], out_p[1])
    drawing.mcon(out_n[0], NMOS_TRACK)
    drawing.m1_column(out_n[0], NMOS_TRACK, NMOS_TRACK + 0.2)

    # idle along the PMOS row, from the first reset's gate to the long pull-up's drain
    drawing.mcon(node_x("idle_top", "p"), IDLE_Y)
    drawing.m1_row(IDLE_Y, pads["reset1"][0], node_x("idle_top", "p"))

    # the long pull-up's gate straight down to the vss rail
    x, y = pads["pullup"]
    drawing.li_column(x, y, VSS_TAP[0] + 0.1)

    # Each dummy's met1 runs from its pad to its port under the long pull-up, as long as it takes
    # for the dummy to load its output as in loads lo000: the first divider's clocked columns
    # cross the whole channel and in's met1 joins them, where each dummy is one short column.
    for name, feed_y, feed in (("dummy120", DUMMY120_FEED_Y, DUMMY120_FEED),
                               ("dummy240", DUMMY240_FEED_Y, DUMMY240_FEED)):
        x, y = pads[name]
        drawing.mcon(x, y)
        drawing.m1_column(x, y, feed_y)
        drawing.m1_row(feed_y, x, x + feed)
        label(cell, M1, name, x + feed, feed_y)

    # channel pads under npc, kept off the tall dummies' contacts
    for number, _, _, _, lift in STAGES:
        drawing.rect(NPC, pads[f"reset{number}"][0] - 0.3, CLOCK_Y + lift - 0.185, key[f"q{number}"].x + 0.3,
                     LOCAL_Y + lift + 0.185)
    drawing.rect(NPC, pads["inverter"][0] - 0.185, DUMMY_Y - 0.185, pads["dummy240"][0] + 0.185, Q_Y + 0.185)
    drawing.rect(NPC, pads["pullup"][0] - 0.185, CLOCK_Y - 0.185, pads["pullup"][0] + 0.185, CLOCK_Y + 0.185)

    x0 = min(d[0] for row in drawing.diffusion.values() for d in row) - 0.3
    x1 = max(d[2] for row in drawing.diffusion.values() for d in row) + 0.3
    # the well steps between the raised first divider, the other two and the dummies
    first_end = (node_x("h1", "n") + node_x("a2", "n")) / 2
    rails(drawing, x0, x1, (first_end, key["inverter"].x - 0.1))

    # ports
    label(cell, M1, "vss", (x0 + x1) / 2, sum(VSS_TAP) / 2)
    label(cell, M1, "vdd", (x0 + x1) / 2, sum(VDD_TAP) / 2)
    label(cell, M1, "in", *pads["cb1"])
    label(cell, M1, "out", out_n[0], NMOS_TRACK)
    return cell
