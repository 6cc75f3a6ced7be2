"""Synthetic divider records with known answers."""

import numpy as np

FIN = 4.725e9
VDDO = 1.8
F0 = 1.55e9


def sample_times(stop, step, seed=3):
    """Non-uniform time points from 0 to stop, no step longer than step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.0, size=int(stop / (0.3 * step)) + 2) * step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def trapezoid(time, rises, falls, edge, vddo=VDDO, fall_edge=None):
    """Square wave with linear edges of the given widths, centred on the crossing times.

    The falling edges are as wide as the rising ones unless fall_edge is given.
    """
    rise_half = edge / 2
    fall_half = (edge if fall_edge is None else fall_edge) / 2
    corners = np.column_stack([rises - rise_half, rises + rise_half, falls - fall_half, falls + fall_half]).ravel()
    levels = np.tile([0.0, vddo, vddo, 0.0], len(rises))
    return np.interp(time, corners, levels)


def outputs(time, lo000, offsets, duties, edges, fall_edges=None):
    """Three outputs placed at fractions of each lo000 cycle.

    The edge widths are one value for all three outputs or one for each.
    """
    periods = np.diff(lo000)
    edges = np.broadcast_to(edges, 3)
    fall_edges = edges if fall_edges is None else np.broadcast_to(fall_edges, 3)
    waves = {}
    for name, offset, duty, edge, fall_edge in zip(("lo000", "lo120", "lo240"), offsets, duties, edges, fall_edges):
        rises = lo000[:-1] + offset / 360 * periods
        waves[name] = trapezoid(time, rises, rises + duty * periods, edge, fall_edge=fall_edge)
    return waves


RING_LEVELS = ((0.2, 1.0), (0.3, 1.5), (0.1, 1.2))


def ring_nodes(time, lo000, offsets, duties, levels=RING_LEVELS, edge=150e-12, lead_deg=40):
    """Nodes n1, n3 and n2 placed at fractions of each lo000 cycle, ahead of it by lead_deg.

    Each node swings between its own pair of levels with slow edges, so only
    its own mid-level crossing lands on the given offset.
    """
    periods = np.diff(lo000)
    nodes = {}
    for name, offset, duty, (low, high) in zip(("n1", "n3", "n2"), offsets, duties, levels):
        rises = lo000[:-1] + (offset - lead_deg) / 360 * periods
        wave = trapezoid(time, rises, rises + duty * periods, edge, vddo=1.0)
        nodes[name] = low + (high - low) * wave
    return nodes


def divider(offsets=(0, 120, 240), duties=(0.5, 0.5, 0.5), ratio=3, t_on=20e-9, cycles=120,
            settle_deg=0.0, settle_cycles=8.0, wobble=0.0, ripple_mv=None,
            ring=None, ring_duties=(0.5, 0.5, 0.5), ring_levels=RING_LEVELS,
            edges=40e-12, fall_edges=None):
    """Record and stimulus of a ring that runs at F0 and then follows FIN / ratio from t_on.

    The phase against the input starts settle_deg away from its final value
    and decays with a time constant of settle_cycles output cycles. A wobble
    makes the periods alternate between (1 + wobble) and (1 - wobble) times
    the nominal one. With ring offsets given, the record also holds the ring
    nodes n1, n3 and n2 at those offsets. The outputs' linear edges are edges
    wide, and fall_edges wide on the way down when given.
    """
    free = np.arange(0.3e-9, t_on, 1 / F0)
    period = ratio / FIN
    count = np.arange(cycles + 2)
    shift = settle_deg / 360 * np.exp(-count / settle_cycles) + wobble * (count % 2)
    after = free[-1] + 1 / F0 + (count + shift) * period
    lo000 = np.concatenate([free, after])

    time = sample_times(lo000[-1], 6e-12)
    record = {"time": time, **outputs(time, lo000, offsets, duties, edges, fall_edges)}
    if ripple_mv is not None:
        record["rail"] = VDDO + ripple_mv / 2e3 * np.sin(2 * np.pi * FIN * time)
    if ring is not None:
        record.update(ring_nodes(time, lo000, ring, ring_duties, ring_levels))
    return record, {"fin": FIN, "t_on": t_on, "vddo": VDDO}


def ring_startup(swing_before=0.4, swing_after=1.0, start=100e-9, stop=450e-9):
    """Record and stimulus of a ring that swings swing_before of the rail until start."""
    lo000 = np.arange(0.5e-9, stop, 1 / F0)
    time = sample_times(stop, 15e-12)
    swing = np.where(time < start, swing_before, swing_after)
    record = {"time": time}
    for name, wave in outputs(time, lo000, (0, 120, 240), (0.5, 0.5, 0.5), 60e-12).items():
        record[name] = VDDO / 2 + (wave - VDDO / 2) * swing
    record["pgate"] = 0.9 * (1 - np.exp(-time / 20e-9))
    return record, {"vddo": VDDO}


def write_record(path, record):
    """Write a record as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(record)
    header = "".join(f" {name:<17}" for name in names)
    np.savetxt(path, np.column_stack([record[name] for name in names]), fmt=" %.10e", delimiter="",
               header=header, comments="")


def write_stimulus(path, stimulus):
    path.write_text("".join(f"{name} = {value:.10g}\n" for name, value in stimulus.items()))
