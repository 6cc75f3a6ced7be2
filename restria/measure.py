"""Figures of the divide-by-three ring from its output waveforms."""

import numpy as np

from restria.waveform import MeasurementError

OUTPUTS = ("lo000", "lo120", "lo240")
RING_NODES = ("n1", "n3", "n2")

FREE_CYCLES = 20
LOCK_CYCLES = 40
LOCK_MEAN_TOLERANCE = 1e-3
LOCK_PERIOD_TOLERANCE = 1e-2
LOCK_DRIFT_DEG = 2.0
SETTLE_DEG = 3.0
FINAL_CYCLES = 20
SPACING_CYCLES = 20
IN_PHASE_DEG = 30.0
TIE_DEG = 1e-3

SHAPE_CYCLES = 20
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
DUTY_TIE_PCT = 1e-3

RING_CYCLES = 10
RING_SWING = 0.3

# The latest start over the crossings is 132 ns after en, and pgate settles by 202 ns.
STARTUP_WINDOW = 250e-9
STARTUP_CYCLES = 20
STARTUP_PERIOD_TOLERANCE = 0.02
RAIL_LOW = 0.1
RAIL_HIGH = 0.9
PGATE_BAND = 5e-3
PGATE_FINAL_SPAN = 10e-9


# Edges and phase

def rising_edges(time, voltage, level):
    """Times at which voltage rises through level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    index = np.flatnonzero((voltage[:-1] < level) & (voltage[1:] >= level))
    before, after = voltage[index], voltage[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def falling_edges(time, voltage, level):
    """Times at which voltage falls through level, interpolated between samples."""
    return rising_edges(time, -np.asarray(voltage, dtype=float), -level)


def output_phase(edges, fin):
    """Phase of each output edge against the input, in degrees of the period 3 / fin."""
    turns = np.asarray(edges, dtype=float) * fin / 3
    if len(turns) == 0:
        return turns

    # Unwrap by taking one whole turn off each edge, which never aliases the
    # way np.unwrap does once the period is far from 3 / fin.
    return 360 * (turns - np.arange(len(turns)) - np.floor(turns[0]))


def circular_mean(degrees):
    radians = np.radians(degrees)
    return float(np.degrees(np.arctan2(np.sin(radians).mean(), np.cos(radians).mean())) % 360)


# Free run and lock

def free_cycles(edges, t_on, minimum=FREE_CYCLES):
    """Number of lo000 edges before the input is switched on."""
    count = int(np.count_nonzero(np.asarray(edges) < t_on))
    if count < minimum:
        raise MeasurementError(
            f"only {count} free-running output cycles before the input; {minimum} are needed")
    return count


def lock(edges, fin, t_on, cycles=LOCK_CYCLES):
    """Whether lo000 has locked to fin / 3 over its last cycles, and the division ratio there."""
    edges = np.asarray(edges, dtype=float)
    after = edges[edges > t_on]
    if len(after) < cycles + 1:
        raise MeasurementError(
            f"only {max(len(after) - 1, 0)} output cycles after the input; {cycles} are needed")

    # Thermal noise on the ring nodes moves single periods by about 0.1%, so we hold
    # the mean to 0.1% and single periods only to 1%, which still fails any slip.
    periods = np.diff(after[-(cycles + 1):])
    nominal = 3 / fin
    steady = (abs(periods.mean() - nominal) <= LOCK_MEAN_TOLERANCE * nominal
              and np.all(np.abs(periods - nominal) <= LOCK_PERIOD_TOLERANCE * nominal))
    drift = np.ptp(output_phase(after[-cycles:], fin))
    return bool(steady and drift < LOCK_DRIFT_DEG), float(fin * periods.mean())


def lock_time(phase, settle=SETTLE_DEG, final_cycles=FINAL_CYCLES):
    """First output cycle, counted from 1 after the input, from which the phase stays settled."""
    phase = np.asarray(phase, dtype=float)
    if len(phase) < final_cycles:
        raise MeasurementError(
            f"only {len(phase)} output cycles after the input; {final_cycles} are needed for the lock time")

    final = phase[-final_cycles:].mean()
    outside = np.flatnonzero(np.abs(phase - final) > settle)
    if len(outside) == 0:
        return 1
    if outside[-1] == len(phase) - 1:
        raise MeasurementError("the output phase has not settled by the end of the record")
    return int(outside[-1]) + 2


def free_running(edges, cycles=FREE_CYCLES):
    """Free-running frequency in Hz over the last cycles of lo000."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < cycles + 1:
        raise MeasurementError(
            f"only {max(len(edges) - 1, 0)} free-running output cycles; {cycles} are needed")
    return float(cycles / (edges[-1] - edges[-(cycles + 1)]))


# Phase spacing

def spacing(edges000, edges120, edges240, cycles=SPACING_CYCLES, names=OUTPUTS):
    """Spacings lo000 to lo120, lo120 to lo240 and lo240 to lo000 in degrees, over the last cycles of lo000.

    Other signals in the same roles are named in names, for the messages.
    """
    edges000 = np.asarray(edges000, dtype=float)
    if len(edges000) < cycles + 1:
        raise MeasurementError(
            f"only {max(len(edges000) - 1, 0)} {names[0]} cycles for the phase spacing; {cycles} are needed")

    start, stop = edges000[-(cycles + 1)], edges000[-1]
    period = (stop - start) / cycles
    phases = []
    for name, edges in zip(names, (edges000, edges120, edges240)):
        edges = np.asarray(edges, dtype=float)
        inside = edges[(edges >= start) & (edges < stop)]
        if len(inside) == 0:
            raise MeasurementError(f"{name} has no rising edges in the last {cycles} output cycles")
        phases.append(circular_mean(360 * ((inside - start) / period % 1)))

    phase000, phase120, phase240 = phases
    return ((phase120 - phase000) % 360, (phase240 - phase120) % 360, (phase000 - phase240) % 360)


def in_phase(spacings, tolerance=IN_PHASE_DEG):
    """Whether the three outputs toggle together."""
    spacings = np.asarray(spacings, dtype=float)
    return bool(np.all(np.minimum(spacings, 360 - spacings) < tolerance))


def worst_spacing(spacings, tie=TIE_DEG):
    """Largest deviation from 120 degrees, and the same deviation with its sign."""
    deviations = np.asarray(spacings, dtype=float) - 120
    largest = float(np.max(np.abs(deviations)))

    # One skewed output moves two spacings by equal and opposite amounts, so
    # ties are common. We take the positive one to keep the pick independent
    # of order and of rounding.
    candidates = deviations[np.abs(deviations) >= largest - tie]
    return largest, float(np.max(candidates))


def ring_spacing(time, nodes, start, stop, cycles=SPACING_CYCLES):
    """Spacings n1 to n3, n3 to n2 and n2 to n1 in degrees, each node crossing its own mid-level.

    The mid-level is halfway between the node's lowest and highest value from
    start to stop, and the spacing is taken over the last cycles of n1 that
    end by stop.
    """
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no samples of the ring nodes in the spacing window")

    edges = []
    for name in RING_NODES:
        voltage = np.asarray(nodes[name], dtype=float)
        low, high = voltage[inside].min(), voltage[inside].max()
        if not high > low:
            raise MeasurementError(f"ring node {name} does not swing in the spacing window")
        edges.append(rising_edges(time, voltage, (low + high) / 2))

    first = edges[0][edges[0] <= stop]
    return spacing(first, edges[1], edges[2], cycles, names=RING_NODES)


def _check_apart(spacings, where):
    if in_phase(spacings):
        raise MeasurementError(
            f"the outputs toggle in phase {where} (the ring sits at its balance point)")


# Output shape

def output_shape(time, voltage, vddo, cycles=SHAPE_CYCLES, name="the output"):
    """Duty cycle in percent and mean 10-90% rise time in seconds of one output over its last cycles.

    The duty cycle is read at the vddo / 2 crossings.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    rises = rising_edges(time, voltage, vddo / 2)
    if len(rises) < cycles + 1:
        raise MeasurementError(
            f"only {max(len(rises) - 1, 0)} {name} cycles for the duty cycle and rise time; {cycles} are needed")
    rises = rises[-(cycles + 1):]
    window = time >= rises[0]
    if not np.all(np.isfinite(voltage[window])):
        raise MeasurementError(f"{name} is not finite in the last {cycles} cycles")

    # one fall in each cycle
    falls = falling_edges(time, voltage, vddo / 2)
    before = np.searchsorted(falls, rises)
    if np.any(np.diff(before) != 1):
        raise MeasurementError(f"{name} does not fall exactly once in each of its last {cycles} cycles")
    high = falls[before[:-1]] - rises[:-1]
    duty = 100 * high.sum() / (rises[-1] - rises[0])

    # Each rise is taken from the last 10% crossing before the mid-level to the first
    # 90% crossing after it, and both must lie between the falls around that rise,
    # so that a ringing or short edge can never be paired with another cycle.
    lows = rising_edges(time, voltage, EDGE_LOW * vddo)
    highs = rising_edges(time, voltage, EDGE_HIGH * vddo)
    start = np.searchsorted(lows, rises[:-1], side="right") - 1
    end = np.searchsorted(highs, rises[:-1])
    previous = np.where(before[:-1] > 0, falls[np.maximum(before[:-1] - 1, 0)], -np.inf)
    if np.any(start < 0) or np.any(lows[np.maximum(start, 0)] <= previous):
        raise MeasurementError(f"{name} does not fall below {EDGE_LOW:.0%} of vddo in every cycle")
    if np.any(end >= len(highs)) or np.any(highs[np.minimum(end, len(highs) - 1)] >= falls[before[:-1]]):
        raise MeasurementError(f"{name} does not rise above {EDGE_HIGH:.0%} of vddo in every cycle")
    rise = float(np.mean(highs[end] - lows[start]))
    return float(duty), rise


def worst_duty(duties, tie=DUTY_TIE_PCT):
    """Duty cycle farthest from 50%, as its own value."""
    duties = np.asarray(duties, dtype=float)
    largest = np.max(np.abs(duties - 50))

    # 47 and 53 percent are equally bad, so we take the higher to keep the pick independent of order.
    return float(np.max(duties[np.abs(duties - 50) >= largest - tie]))


# Supplies

def ripple(time, voltage, start, stop):
    """Peak-to-peak of voltage between start and stop."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError("no samples in the ripple window")
    return float(np.ptp(np.asarray(voltage, dtype=float)[inside]))


def settle_time(time, voltage, band=PGATE_BAND, span=PGATE_FINAL_SPAN, name="the signal"):
    """Time after which voltage stays within band of its mean over the last span."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time[-1] - time[0] <= span:
        raise MeasurementError(f"the record is too short to take the final value of {name}")

    # time-weighted final value
    tail = time >= time[-1] - span
    tail_time, tail_voltage = time[tail], voltage[tail]
    area = np.sum(0.5 * (tail_voltage[1:] + tail_voltage[:-1]) * np.diff(tail_time))
    final = area / (tail_time[-1] - tail_time[0])

    outside = np.flatnonzero(np.abs(voltage - final) > band)
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError(f"{name} has not settled within {band * 1e3:g} mV by the end of the record")

    # band crossing
    before, after = voltage[last], voltage[last + 1]
    edge = final + np.sign(before - final) * band
    return float(time[last] + (edge - before) / (after - before) * (time[last + 1] - time[last]))


# Start-up

def _steady(edges, begin, end, period, cycles):
    edges = edges[(edges >= begin) & (edges <= end)]
    if len(edges) < cycles:
        return False
    return bool(np.all(np.abs(np.diff(edges) - period) <= STARTUP_PERIOD_TOLERANCE * period))


def startup(time, outputs, vddo, window=STARTUP_WINDOW, cycles=STARTUP_CYCLES):
    """Time of the first lo000 edge of the first run of steady rail-to-rail cycles, or None."""
    time = np.asarray(time, dtype=float)
    if time[-1] < window:
        raise MeasurementError(
            f"the record ends at {time[-1] * 1e9:.1f} ns, before the {window * 1e9:g} ns start-up window closes")

    voltages = {name: np.asarray(outputs[name], dtype=float) for name in OUTPUTS}
    edges = {name: rising_edges(time, voltage, vddo / 2) for name, voltage in voltages.items()}
    lo000 = edges["lo000"][edges["lo000"] <= window]

    # full swing of every output in each lo000 cycle
    full = np.zeros(max(len(lo000) - 1, 0), dtype=bool)
    for cycle, (begin, end) in enumerate(zip(lo000[:-1], lo000[1:])):
        low = np.searchsorted(time, begin)
        high = np.searchsorted(time, end, side="right")
        full[cycle] = all(
            voltage[low:high].min() < RAIL_LOW * vddo and voltage[low:high].max() > RAIL_HIGH * vddo
            for voltage in voltages.values())

    # first steady run
    periods = np.diff(lo000)
    for first in range(len(periods) - cycles + 1):
        if not full[first:first + cycles].all():
            continue
        period = periods[first:first + cycles].mean()
        begin, end = lo000[first], lo000[first + cycles]
        if all(_steady(edges[name], begin, end, period, cycles) for name in OUTPUTS):
            spacings = spacing(lo000[:first + cycles + 1], edges["lo120"], edges["lo240"], cycles)
            _check_apart(spacings, "at start-up")
            return float(begin)
    return None


# Records

def _source(mapping, fallback):
    return getattr(mapping, "path", fallback)


def _setting(stimulus, name, positive=True):
    try:
        value = float(stimulus[name])
    except KeyError:
        raise MeasurementError(f"{_source(stimulus, 'the stimulus')}: no {name} setting") from None
    if positive and not value > 0:
        raise MeasurementError(f"{_source(stimulus, 'the stimulus')}: {name} = {value:g} must be positive")
    return value


def _column(record, name):
    try:
        return np.asarray(record[name], dtype=float)
    except KeyError:
        raise MeasurementError(f"{_source(record, 'the record')}: no {name} column") from None


def _edges(record, vddo):
    time = _column(record, "time")
    return {name: rising_edges(time, _column(record, name), vddo / 2) for name in OUTPUTS}


def measure_divide(record, stimulus, shape=True):
    """Lock, ratio, lock time, phase spacing and rail ripple of a divide record.

    A record with the ring nodes also gives their own signed spacing error.
    """
    fin = _setting(stimulus, "fin")
    t_on = _setting(stimulus, "t_on", positive=False)
    vddo = _setting(stimulus, "vddo")
    edges = _edges(record, vddo)
    lo000 = edges["lo000"]

    free = free_cycles(lo000, t_on)
    before = spacing(lo000[lo000 < t_on], edges["lo120"], edges["lo240"], min(SPACING_CYCLES, free - 1))
    _check_apart(before, "before the input")
    free_f0 = free_running(lo000[lo000 < t_on], min(FREE_CYCLES, free - 1))
    locked, ratio = lock(lo000, fin, t_on)
    _check_apart(spacing(lo000, edges["lo120"], edges["lo240"]), "after the input")
    figures = {"free_cycles": free, "free_three_f0_ghz": 3 * free_f0 / 1e9, "locked": int(locked), "ratio": ratio}

    # Spacing only has a meaning once locked, so an unlocked record leaves it out.
    if locked:
        figures["lock_cycles"] = lock_time(output_phase(lo000[lo000 > t_on], fin))
        spacings = spacing(lo000, edges["lo120"], edges["lo240"])
        error, signed = worst_spacing(spacings)
        figures.update({
            "spacing_a_deg": spacings[0],
            "spacing_b_deg": spacings[1],
            "spacing_c_deg": spacings[2],
            "phase_error_deg": error,
            "spacing_error_deg": signed,
        })

        # ring nodes, when the record has them
        if any(name in record for name in RING_NODES):
            start, stop = lo000[-(SPACING_CYCLES + 1)], lo000[-1]
            nodes = {name: _column(record, name) for name in RING_NODES}
            ring = ring_spacing(_column(record, "time"), nodes, start, stop)
            figures["ring_spacing_error_deg"] = worst_spacing(ring)[1]

        # duty cycle and rise time into the switch gates
        if shape:
            time = _column(record, "time")
            shapes = [output_shape(time, _column(record, name), vddo, name=name) for name in OUTPUTS]
            figures["duty_worst_pct"] = worst_duty([duty for duty, _ in shapes])
            figures["rise_worst_ps"] = 1e12 * max(rise for _, rise in shapes)

    if "rail" in record:
        start, stop = lo000[-(FINAL_CYCLES + 1)], lo000[-1]
        figures["rail_ripple_mv"] = 1e3 * ripple(_column(record, "time"), _column(record, "rail"), start, stop)
    return figures


def measure_free(record, stimulus, cycles=FREE_CYCLES):
    """Free-running frequency of a record with no input, or of its part before t_on."""
    vddo = _setting(stimulus, "vddo")
    edges = _edges(record, vddo)
    lo000 = edges["lo000"]
    if "t_on" in stimulus:
        lo000 = lo000[lo000 < _setting(stimulus, "t_on", positive=False)]

    f0 = free_running(lo000, cycles)
    _check_apart(spacing(lo000, edges["lo120"], edges["lo240"], cycles), "while free-running")
    return {"f0_ghz": f0 / 1e9, "three_f0_ghz": 3 * f0 / 1e9}


def measure_startup(record, stimulus):
    """Whether and when the ring starts from power-up, and when pgate settles."""
    vddo = _setting(stimulus, "vddo")
    time = _column(record, "time")
    start = startup(time, {name: _column(record, name) for name in OUTPUTS}, vddo)
    figures = {"started": int(start is not None)}
    if start is not None:
        figures["start_ns"] = start * 1e9
    if "pgate" in record:
        figures["pgate_settle_ns"] = 1e9 * settle_time(time, _column(record, "pgate"), name="pgate")
    return figures


def measure_ring(record, cycles=RING_CYCLES):
    """Free-running 3 f0, swing and node spacing error of the ring alone, over the record's second half.

    Each node is read at its own mid-level, because the ring's swing does not
    reach the buffers' levels.
    """
    time = _column(record, "time")
    nodes = {name: _column(record, name) for name in RING_NODES}
    start, stop = time[-1] / 2, time[-1]
    late = time >= start
    n1 = nodes["n1"][late]
    swing = float(n1.max() - n1.min())
    if swing < RING_SWING:
        return {"swing": swing, "oscillates": 0}

    edges = rising_edges(time, nodes["n1"], (n1.max() + n1.min()) / 2)
    edges = edges[edges >= start]
    f0 = free_running(edges, cycles)
    spacings = ring_spacing(time, nodes, start, stop, cycles)
    _check_apart(spacings, "in the ring")
    return {"swing": swing, "oscillates": 1, "f3_ghz": 3 * f0 / 1e9,
            "spacing_deg": worst_spacing(spacings)[0]}
