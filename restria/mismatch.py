"""Phase spacing sigma from device mismatch, read off the slopes of one locked record."""

import math
import re
from pathlib import Path

import numpy as np

from restria.measure import LOCK_PERIOD_TOLERANCE, OUTPUTS, SPACING_CYCLES
from restria.waveform import MeasurementError

# threshold matching, V um
# These are the matching constants of the sky130A continuous model library
# (sky130_fd_pr, sw_mm_vth0_* for nfet_01v8, nfet_01v8_lvt and pfet_01v8), which
# the models apply per device as AGAUSS / sqrt(W L) when MC_MM_SWITCH=1.
NFET_AVT = 3.356e-3
NFET_LVT_AVT = 5.456e-3
PFET_AVT = 5.856e-3

# res_high_po matching and resistance, same library
# Body and heads match as sw_mm_sky130_fd_pr__res_high_po / sqrt(W L) and
# sw_mm_sky130_fd_pr__res_generic_po_head / sqrt(W). The sheet, head and edge
# terms are the model's own, at typical.
HIGH_PO_BODY_MATCH = 2.06e-2
HIGH_PO_HEAD_MATCH = 6.3e-2
HIGH_PO_SHEET = 325.0
HIGH_PO_HEADS = 345.8312
HIGH_PO_LENGTH_EXTRA = 0.247
HIGH_PO_WIDTH_LOSS = 0.001
HIGH_PO_HEAD_WIDTH_EXTRA = 0.1558

# devices, W and L in um, read from the cells' netlists so that the estimate follows them
SPICE = Path(__file__).resolve().parents[1] / "spice"


def netlist_size(cell, instance, folder=SPICE):
    """W and L (um) of one device instance in spice/CELL.spice."""
    path = Path(folder) / f"{cell}.spice"
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == instance:
            width = re.search(r"\bw=([0-9.eE+-]+)", line)
            length = re.search(r"\bl=([0-9.eE+-]+)", line)
            if not (width and length):
                raise MeasurementError(f"{path}: {instance} has no w= and l=")
            return float(width.group(1)), float(length.group(1))
    raise MeasurementError(f"{path}: no device {instance}")


PULL_DOWN = netlist_size("restria_ring", "xpull1")
LOAD = netlist_size("restria_ring", "xload1")
STAGE1 = {name: netlist_size("restria_buffer", name) for name in ("xn1", "xp1")}
STAGE2_NFET = netlist_size("restria_buffer", "xn2")
STAGE3_PFET = netlist_size("restria_buffer", "xp3")

# The record has no column for the first stage's gate, so we scale the ring
# node by the coupling divider (0.40 pF against the stage's input and the
# capacitor's bottom plate). The gate swings 0.92 of n1 when locked at typical.
COUPLING = 0.92

# The self-bias follows the DC trip point, where both devices conduct, and
# there we split the trip point half and half between them.
DC_SHARE = 0.5

# sigma of the signed worst of three spacings that sum to zero, over one spacing's sigma
ROW_FACTOR = 1.35

# each output: its ring node and the node on that node's pull-down gate
RING_PATHS = {"lo000": ("n1", "n3"), "lo120": ("n3", "n2"), "lo240": ("n2", "n1")}
PULL_DOWNS = {"n1": "xpull1", "n2": "xpull2", "n3": "xpull3"}
LOADS = {"n1": "xload1", "n2": "xload2", "n3": "xload3"}
PAIRS = (("lo000", "lo120"), ("lo120", "lo240"), ("lo240", "lo000"))


# Kit sigmas

def nfet_sigma(width, length):
    """Threshold sigma of one nfet_01v8 in volts."""
    # The kit puts nfet_01v8's mismatch inside the threshold term that its
    # length and width factors scale, so a 0.15 um device is about 1.5 times
    # worse than the coefficient alone.
    scale = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
             * (0.001 * 56 / (width * length) + 0.999))
    return NFET_AVT * scale / math.sqrt(width * length)


def nfet_lvt_sigma(width, length):
    return NFET_LVT_AVT / math.sqrt(width * length)


def pfet_sigma(width, length):
    return PFET_AVT / math.sqrt(width * length)


def load_sigma(width, length):
    """Relative sigma of a res_high_po resistor, body and contact heads together."""
    # The heads carry their own mismatch, which only shrinks with width, and at
    # 2.85 x 4.8 um it is larger than the body's.
    body_width = width - HIGH_PO_WIDTH_LOSS
    body = HIGH_PO_SHEET * (length + HIGH_PO_LENGTH_EXTRA) / body_width
    heads = HIGH_PO_HEADS / (body_width + HIGH_PO_HEAD_WIDTH_EXTRA)
    body_sigma = body * HIGH_PO_BODY_MATCH / math.sqrt(width * length)
    heads_sigma = heads * HIGH_PO_HEAD_MATCH / math.sqrt(width)
    return math.hypot(body_sigma, heads_sigma) / (body + heads)


# Waveform reading

def _source(record):
    return getattr(record, "path", "the record")


def _column(record, name, length=None):
    try:
        values = np.asarray(record[name], dtype=float)
    except KeyError:
        raise MeasurementError(f"{_source(record)}: no {name} column") from None
    except (TypeError, ValueError):
        raise MeasurementError(f"{_source(record)}: {name} is not a column of numbers") from None
    if values.ndim != 1 or (length is not None and len(values) != length):
        raise MeasurementError(f"{_source(record)}: {name} does not match the time column")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{_source(record)}: {name} has values that are not finite")
    return values


def _crossings(time, voltage, level, falling=False):
    """Times at which voltage crosses level in one direction, with the slope of each crossing's step."""
    sign = -1.0 if falling else 1.0
    signed = sign * voltage
    index = np.flatnonzero((signed[:-1] < sign * level) & (signed[1:] >= sign * level))
    step = time[index + 1] - time[index]
    slope = (voltage[index + 1] - voltage[index]) / step
    return time[index] + (level - voltage[index]) / slope, slope


class _Node:
    """One waveform over the spacing window: its levels, mid-level crossings and slopes."""

    def __init__(self, name, time, voltage, start, stop):
        self.name = name
        self.time = time
        self.voltage = voltage
        inside = (time >= start) & (time <= stop)
        self.low = float(voltage[inside].min())
        self.high = float(voltage[inside].max())
        if not self.high > self.low:
            raise MeasurementError(f"{name} does not swing in the spacing window")
        self.mid = (self.low + self.high) / 2
        self.start, self.stop = start, stop

    def edges(self, falling=False, window=True):
        times, slopes = _crossings(self.time, self.voltage, self.mid, falling)
        if window:
            keep = (times >= self.start) & (times < self.stop)
            times, slopes = times[keep], slopes[keep]
            if len(times) == 0:
                kind = "falling" if falling else "rising"
                raise MeasurementError(f"{self.name} has no {kind} edges in the spacing window")
        return times, slopes

    def slope(self, falling=False):
        """Mean magnitude of the slope at the mid-level, in V/s."""
        return float(np.mean(np.abs(self.edges(falling)[1])))

    def rise_time(self):
        """Mean time from the node's low, the last minimum before each rising edge, to its mid-level."""
        rises = self.edges()[0]
        falls = self.edges(falling=True, window=False)[0]
        times = []
        for rise in rises:
            before = falls[falls < rise]
            if len(before) == 0:
                continue
            span = np.flatnonzero((self.time >= before[-1]) & (self.time <= rise))
            if len(span) == 0:
                continue
            low = span[len(span) - 1 - np.argmin(self.voltage[span][::-1])]
            times.append(rise - self.time[low])
        if not times:
            raise MeasurementError(f"{self.name} has no rising edge after a fall in the spacing window")
        return float(np.mean(times))


def _window(record, fin, cycles=SPACING_CYCLES):
    """Time column and the last cycles of lo000, which must run at fin / 3."""
    time = _column(record, "time")
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{_source(record)}: time does not rise from sample to sample")

    lo000 = _column(record, "lo000", len(time))
    late = time >= time[-1] / 2
    level = (lo000[late].min() + lo000[late].max()) / 2
    edges = _crossings(time, lo000, level)[0]
    if len(edges) < cycles + 1:
        raise MeasurementError(f"only {max(len(edges) - 1, 0)} lo000 cycles in the record; {cycles} are needed")

    start, stop = edges[-(cycles + 1)], edges[-1]
    period = (stop - start) / cycles
    nominal = 3 / fin
    if abs(period - nominal) > LOCK_PERIOD_TOLERANCE * nominal:
        raise MeasurementError(
            f"lo000 runs at {1e-9 / period:.4f} GHz, not at fin / 3 = {fin / 3e9:.4f} GHz (the record is not locked)")
    return time, start, stop


# Estimate

def self_bias_follow(swing, rise, fall, period):
    """Fraction of the first stage's trip point shift that its self-bias takes back.

    The feedback resistor holds the mean of the gate to the mean of first. That
    output swings rail to rail, so its mean follows its duty and not a linear
    bias point. A gate held dx off the trip point moves the mean of first by
    G dx, with G = swing (1/rise + 1/fall) / period for the gate's slopes at
    the trip point, and the bias then takes G / (1 + G) of a trip point shift.
    The rest stays on the edges at 1.575 GHz.
    """
    loop = swing * (1 / rise + 1 / fall) / period
    return loop / (1 + loop)


def edge_terms(record, fin):
    """Timing sigma in seconds that each device adds to the rising edge of each output.

    The answer maps each output to its devices, named by instance (xring.xpull1,
    xbuf000.xp1 and so on).
    """
    if not fin > 0:
        raise MeasurementError(f"fin = {fin!r} must be positive")
    time, start, stop = _window(record, fin)
    length = len(time)

    def node(name):
        return _Node(name, time, _column(record, name, length), start, stop)

    ring = {name: node(name) for name in ("n1", "n2", "n3")}
    terms = {}
    for output in OUTPUTS:
        suffix = output[2:]
        own, gate = (ring[name] for name in RING_PATHS[output])
        first = node(f"first{suffix}")
        second = node(f"second{suffix}")
        buffer = f"xbuf{suffix}"

        # ring stage
        # The output rises on its node's fall, which the pull-down starts as its
        # gate node rises, and that rise is the gate node's load charging it.
        devices = {
            f"xring.{PULL_DOWNS[own.name]}": nfet_lvt_sigma(*PULL_DOWN) / gate.slope(),
            f"xring.{LOADS[gate.name]}": load_sigma(*LOAD) * gate.rise_time(),
        }

        # first stage, self-biased
        # The PMOS carries the rising edge of first, so its threshold moves that
        # edge in full, less the DC share that the self-bias follows.
        fall = COUPLING * own.slope(falling=True)
        rise = COUPLING * own.slope()
        follow = self_bias_follow(first.high - first.low, rise, fall, 3 / fin)
        devices[f"{buffer}.xp1"] = (1 - follow * DC_SHARE) * pfet_sigma(*STAGE1["xp1"]) / fall
        devices[f"{buffer}.xn1"] = follow * DC_SHARE * nfet_sigma(*STAGE1["xn1"]) / fall

        # second and third stages
        # Only the device that turns on carries each edge, because the gate has
        # swung far past the trip point by the time the output crosses its mid.
        devices[f"{buffer}.xn2"] = nfet_sigma(*STAGE2_NFET) / first.slope()
        devices[f"{buffer}.xp3"] = pfet_sigma(*STAGE3_PFET) / second.slope(falling=True)
        terms[output] = devices
    return terms


def combine(terms, fin):
    """Ring, buffer and total sigma of the signed worst spacing in degrees, from edge_terms."""
    degrees = 360 * fin / 3
    shares = {}
    for group, prefix in (("ring", "xring."), ("buffer", "xbuf")):
        variance = {output: sum(sigma ** 2 for device, sigma in devices.items() if device.startswith(prefix))
                    for output, devices in terms.items()}

        # Unequal spacings are scaled by their rms, which a Gaussian draw of
        # the three edges puts within 2% of the signed worst's sigma.
        spacings = [variance[first] + variance[second] for first, second in PAIRS]
        shares[group] = ROW_FACTOR * math.sqrt(sum(spacings) / len(spacings)) * degrees

    return {
        "ring_sigma_deg": shares["ring"],
        "buffer_sigma_deg": shares["buffer"],
        "spacing_sigma_deg": math.hypot(shares["ring"], shares["buffer"]),
    }


def estimate_spacing_sigma(record, fin):
    """Sigma of the signed worst phase spacing error from mismatch, with the ring's and buffers' shares, in degrees."""
    return combine(edge_terms(record, fin), fin)
