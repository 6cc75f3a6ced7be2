"""Shared helpers for drawing Restria's cells with gdstk on Magic's sky130 devices."""
import os
import pathlib
import subprocess

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "layout" / "devices"
OUT = ROOT / "build" / "gds"

# sky130 layers
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
TAP = (65, 44)
NWELL = (64, 20)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# cut size, lower pad and upper pad (x, y) for each via
CUTS = {
    MCON: (0.17, LI, (0.17, 0.17), M1, (0.23, 0.29)),
    VIA1: (0.15, M1, (0.26, 0.32), M2, (0.26, 0.32)),
    VIA2: (0.20, M2, (0.28, 0.37), M3, (0.33, 0.33)),
}

GRID = 0.005
TRACK = 0.4
TRACK_SPACE = 0.4
WIRE = 0.4
RAIL_STRAP = 1.2


def resistor_device(width):
    return "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")


# device generation

def generate(devices):
    """Runs Magic's sky130 generators once for every (name, device, parameters)."""
    DEVICES.mkdir(parents=True, exist_ok=True)
    lines = [
        "proc generate {name device parameters} {",
        "    load $name -force",
        "    set merged [dict merge [sky130::${device}_defaults] $parameters]",
        "    sky130::${device}_draw $merged",
        "    save $name",
        "    gds write $name.gds",
        "}",
    ]
    for name, device, parameters in devices:
        pairs = " ".join(f"{key} {value}" for key, value in parameters.items())
        lines.append(f"generate {name} {device} {{{pairs}}}")
    lines.append("quit -noprompt")
    (DEVICES / "generate.tcl").write_text("\n".join(lines) + "\n")
    # Magic's load reads a saved cell of the same name, and the generator would draw over it
    for name, _, _ in devices:
        (DEVICES / f"{name}.gds").unlink(missing_ok=True)
        (DEVICES / f"{name}.mag").unlink(missing_ok=True)

    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(DEVICES / "generate.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "generate.tcl"],
                       cwd=DEVICES, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       check=True)

    cells = {}
    for name, _, _ in devices:
        path = DEVICES / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"draw: Magic wrote no {path}, see {DEVICES / 'generate.log'}")
        library = gdstk.read_gds(str(path))
        cells[name] = library.top_level()[0]
    return cells


# drawing helpers

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def pad(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)


def via(cell, cut, x, y):
    side, lower, lower_pad, upper, upper_pad = CUTS[cut]
    pad(cell, cut, x, y, (side, side))
    pad(cell, lower, x, y, lower_pad)
    pad(cell, upper, x, y, upper_pad)


def via_row(cell, cut, x0, x1, y, pitch):
    count = int((x1 - x0) // pitch) + 1
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        via(cell, cut, start + index * pitch, y)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


# device geometry, read back from the generated cells

class Transistor:
    def __init__(self, cell):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        metal = [bounds(p) for p in cell.get_polygons(layer=M1[0], datatype=M1[1])]
        self.strips = sorted((b for b in metal if b[3] - b[1] > 1.0), key=lambda b: b[0])
        self.strip_y0 = self.strips[0][1]
        self.strip_y1 = self.strips[0][3]
        self.gate_pads = [b for b in metal if b[3] - b[1] <= 1.0 and b[1] > self.strip_y1]
        self.bottom_pads = [b for b in metal if b[3] - b[1] <= 1.0 and b[3] < self.strip_y0]
        taps = sorted((bounds(p) for p in cell.get_polygons(layer=TAP[0], datatype=TAP[1])),
                      key=lambda b: b[0])
        self.pitch = taps[-1][0] - taps[0][0]
        rings = [bounds(p) for p in cell.get_polygons(layer=LI[0], datatype=LI[1])]
        self.ring_bottom = min(rings, key=lambda b: b[1])
        self.ring_x0 = min(b[0] for b in rings)
        self.ring_x1 = max(b[2] for b in rings)

    def sources(self):
        return [(b[0] + b[2]) / 2 for b in self.strips[0::2]]

    def drains(self):
        return [(b[0] + b[2]) / 2 for b in self.strips[1::2]]


class Resistor:
    def __init__(self, cell):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        heads = sorted((bounds(p) for p in cell.get_polygons(layer=M1[0], datatype=M1[1])),
                       key=lambda b: b[1])
        self.bottom_head = heads[0]
        self.top_head = heads[-1]


def wire_transistor(cell, device, x, y, gate_x, drain_x):
    """Straps one transistor's fingers: drain bar and gate bar on top, source plate below.

    Returns the y of the drain bar, the gate via and the source plate's top.
    """
    drain_y = y + device.strip_y1 - 0.35
    source_y = y + device.strip_y0 + 0.35
    for strip in device.drains():
        via(cell, VIA1, x + strip, drain_y)
    for strip in device.sources():
        via(cell, VIA1, x + strip, source_y)
    box(cell, M2, x + device.drains()[0] - 0.2, drain_y - 0.2, x + device.drains()[-1] + 0.2, drain_y + 0.2)
    box(cell, M2, x + drain_x - WIRE / 2, drain_y - 0.2, x + drain_x + WIRE / 2, drain_y + 0.2)

    # gate bar over the top pads, tall enough for a via
    strap_x1 = device.strips[0][0] - 0.165
    strap_x0 = strap_x1 - 0.2
    pad_y0 = min(b[1] for b in device.gate_pads)
    bottom_y1 = max(b[3] for b in device.bottom_pads)
    box(cell, M1, x + strap_x0, y + pad_y0, x + max(b[2] for b in device.gate_pads), y + pad_y0 + 0.34)

    # Short fingers have their pads at alternate ends, so a bottom bar and a strap on the left
    # join them. Otherwise the bottom pads are only grown to the met1 minimum area.
    if len(device.gate_pads) < len(device.strips) - 1:
        box(cell, M1, x + strap_x0, y + bottom_y1 - 0.34, x + max(b[2] for b in device.bottom_pads), y + bottom_y1)
        box(cell, M1, x + strap_x0, y + bottom_y1 - 0.34, x + strap_x1, y + pad_y0 + 0.34)
    else:
        for b in device.bottom_pads:
            box(cell, M1, x + b[0], y + b[3] - 0.3, x + b[2], y + b[3])
    gate_y = y + pad_y0 + 0.17
    via(cell, VIA1, x + gate_x, gate_y)

    source_top = source_y + 0.2
    return drain_y, gate_y, source_top


def ground_strap(cell, device, x0, x1, y):
    """Ties the guard rings' bottom edge to a met2 vss strap under the row; returns its extent."""
    ring_y0, ring_y1 = y + device.ring_bottom[1], y + device.ring_bottom[3]
    band_y0 = ring_y0 - 0.35
    middle = (band_y0 + ring_y1) / 2
    box(cell, LI, x0, band_y0, x1, ring_y1)
    box(cell, M1, x0, band_y0, x1, ring_y1)
    via_row(cell, MCON, x0 + 0.3, x1 - 0.3, middle, 0.6)
    via_row(cell, VIA1, x0 + 0.3, x1 - 0.3, middle, 0.6)
    strap = (band_y0 - 0.5, ring_y1)
    box(cell, M2, x0, strap[0], x1, strap[1])
    return strap


def write(cell, devices):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell, *[devices[name] for name in devices])
    path = OUT / f"{cell.name}.gds"
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{path.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
