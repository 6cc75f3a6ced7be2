"""Tests of the mismatch estimate of the spacing sigma on synthetic locked records."""

import math
from pathlib import Path

import numpy as np
import pytest

from restria.measure import worst_spacing
from restria import mismatch
from restria.mismatch import ROW_FACTOR, combine, edge_terms, estimate_spacing_sigma
from restria.waveform import MeasurementError, read_record

CASES = Path(__file__).parent / "cases"
FIN = 4.725e9
PERIOD = 3 / FIN
DEGREES_PER_PS = 360 / (PERIOD * 1e12)
COLUMNS = ("time", "lo000", "lo120", "lo240", "n1", "n2", "n3",
           "first000", "second000", "first120", "second120", "first240", "second240")

# slopes in V/ps, levels in V
# The ring nodes rise at different slopes, so a term read off the wrong node shows.
RING = {"low": 0.1, "high": 0.9, "fall": 10e-3}
RING_RISE = {"n1": 4e-3, "n3": 5e-3, "n2": 6e-3}
FIRST = {"low": 0.0, "high": 1.8, "rise": 25e-3, "fall": 50e-3}
SECOND = {"low": 0.0, "high": 1.8, "rise": 18e-3, "fall": 36e-3}
OUTPUT = {"low": 0.0, "high": 1.8, "rise": 60e-3, "fall": 60e-3}


def wave(time, falls, shape, period=PERIOD):
    """Trapezoid through its mid-level at each fall and half a period later, with the shape's slopes."""
    swing = shape["high"] - shape["low"]
    fall_width = swing / shape["fall"] * 1e-12
    rise_width = swing / shape["rise"] * 1e-12
    rises = falls + period / 2
    corners = np.column_stack([falls - fall_width / 2, falls + fall_width / 2,
                               rises - rise_width / 2, rises + rise_width / 2]).ravel()
    levels = np.tile([shape["high"], shape["low"], shape["low"], shape["high"]], len(falls))
    return np.interp(time, corners, levels)


def locked(cycles=30, period=PERIOD, step=1e-12):
    """Record of a divider locked with period, every output rising on its ring node's fall."""
    time = np.arange(0, (cycles + 1) * period, step)
    falls = np.arange(cycles + 1) * period + 100e-12
    record = {"time": time}
    for output, node, offset in (("lo000", "n1", 0), ("lo120", "n3", 1 / 3), ("lo240", "n2", 2 / 3)):
        suffix = output[2:]
        ring_fall = falls + offset * period
        record[node] = wave(time, ring_fall, {**RING, "rise": RING_RISE[node]}, period)

        # buffer stages: first rises, second falls, the output rises
        record[f"first{suffix}"] = wave(time, ring_fall + 40e-12 - period / 2, FIRST, period)
        record[f"second{suffix}"] = wave(time, ring_fall + 80e-12, SECOND, period)
        record[output] = wave(time, ring_fall + 110e-12 - period / 2, OUTPUT, period)
    return {name: record[name] for name in COLUMNS}


# Hand answers for the record above, in ps
# Kit sigmas, at the sizes in spice/: lvt 80/0.2 gives 5.456 mV / sqrt(16) = 1.364 mV.
# The 5.73 x 10.6 load is 615.3 ohm of body at 2.06% / sqrt(5.73 x 10.6) and 58.77 ohm
# of heads at 6.3% / sqrt(5.73), 0.3330% of 674.1 ohm. pfet 16/0.15 is 5.856 / sqrt(2.4)
# = 3.780 mV and pfet 12/0.15 4.365 mV. nfet 8/0.15 and 2.4/0.15 carry the kit's size
# factors of 1.477 and 1.748, giving 4.525 and 9.776 mV.
#
# Each output's ring terms come from the node on its pull-down's gate (n3 for lo000),
# which rises 400 mV from its low to its mid at that node's slope.
RING_TERMS = {"lo000": ("xpull1", "xload3", 5), "lo120": ("xpull3", "xload2", 6), "lo240": ("xpull2", "xload1", 4)}
PULL = {output: 1.364 / slope for output, (_, _, slope) in RING_TERMS.items()}
LOAD = {output: 0.3330 / 100 * (400 / slope) for output, (_, _, slope) in RING_TERMS.items()}

# The first stage's gate slopes are 0.92 of its own ring node's, 9.2 mV/ps falling
# and 3.68, 4.6 and 5.52 rising for n1, n3 and n2. For lo000,
# G = 1800 mV (1/3.68 + 1/9.2) / 634.92 ps = 1.0785, and the bias follows 0.5189.
LOOP = {"lo000": 1.0785, "lo120": 0.9245, "lo240": 0.8218}
FOLLOW = {output: loop / (1 + loop) for output, loop in LOOP.items()}
FIRST_PFET = {output: (1 - follow / 2) * 3.780 / 9.2 for output, follow in FOLLOW.items()}
FIRST_NFET = {output: follow / 2 * 4.525 / 9.2 for output, follow in FOLLOW.items()}
SECOND_NFET = 9.776 / 25
THIRD_PFET = 4.365 / 36


@pytest.mark.parametrize("output", ["lo000", "lo120", "lo240"])
def test_ring_terms(output):
    pull, load, _ = RING_TERMS[output]
    terms = {device: sigma * 1e12 for device, sigma in edge_terms(locked(), FIN)[output].items()}
    assert terms[f"xring.{pull}"] == pytest.approx(PULL[output], rel=0.02)
    assert terms[f"xring.{load}"] == pytest.approx(LOAD[output], rel=0.02)


@pytest.mark.parametrize("output", ["lo000", "lo120", "lo240"])
def test_buffer_terms(output):
    buffer = f"xbuf{output[2:]}"
    terms = {device: sigma * 1e12 for device, sigma in edge_terms(locked(), FIN)[output].items()}
    assert terms[f"{buffer}.xp1"] == pytest.approx(FIRST_PFET[output], rel=0.02)
    assert terms[f"{buffer}.xn1"] == pytest.approx(FIRST_NFET[output], rel=0.02)
    assert terms[f"{buffer}.xn2"] == pytest.approx(SECOND_NFET, rel=0.02)
    assert terms[f"{buffer}.xp3"] == pytest.approx(THIRD_PFET, rel=0.02)


def row(edges):
    """Row figure in degrees from each output's edge variance in ps^2, in the order lo000, lo120, lo240."""
    spacings = [edges[0] + edges[1], edges[1] + edges[2], edges[2] + edges[0]]
    return ROW_FACTOR * math.sqrt(sum(spacings) / 3) * DEGREES_PER_PS


def test_estimate():
    outputs = ("lo000", "lo120", "lo240")
    ring = row([PULL[output] ** 2 + LOAD[output] ** 2 for output in outputs])
    buffer = row([FIRST_PFET[output] ** 2 + FIRST_NFET[output] ** 2 + SECOND_NFET ** 2 + THIRD_PFET ** 2
                  for output in outputs])
    figures = estimate_spacing_sigma(locked(), FIN)
    assert figures["ring_sigma_deg"] == pytest.approx(ring, rel=0.02)
    assert figures["buffer_sigma_deg"] == pytest.approx(buffer, rel=0.02)
    assert figures["spacing_sigma_deg"] == pytest.approx(math.hypot(ring, buffer), rel=0.02)


def test_record_from_file(tmp_path):
    record = locked()
    path = tmp_path / "locked.txt"
    header = "".join(f" {name:<17}" for name in record)
    np.savetxt(path, np.column_stack(list(record.values())), fmt=" %.10e", delimiter="", header=header, comments="")
    figures = estimate_spacing_sigma(read_record(path, COLUMNS), FIN)
    assert figures == pytest.approx(estimate_spacing_sigma(record, FIN), rel=1e-6)


# Combination

def test_unequal_edges():
    terms = {
        "lo000": {"xring.xpull1": 1e-12, "xring.xload3": 2e-12, "xbuf000.xp1": 1e-12},
        "lo120": {"xring.xpull3": 3e-12, "xbuf120.xp1": 0.0},
        "lo240": {"xring.xpull2": 0.0},
    }

    # ring edges of 5, 9 and 0 ps^2 make spacings of 14, 9 and 5 ps^2
    ring = ROW_FACTOR * math.sqrt(28 / 3) * DEGREES_PER_PS
    buffer = ROW_FACTOR * math.sqrt(2 / 3) * DEGREES_PER_PS
    figures = combine(terms, FIN)
    assert figures["ring_sigma_deg"] == pytest.approx(ring, rel=1e-9)
    assert figures["buffer_sigma_deg"] == pytest.approx(buffer, rel=1e-9)
    assert figures["spacing_sigma_deg"] == pytest.approx(math.hypot(ring, buffer), rel=1e-9)


def test_row_factor_against_a_draw():
    edges = np.random.default_rng(5).normal(size=(20000, 3))
    signed = [worst_spacing(120 + np.array([b - a, c - b, a - c]))[1] for a, b, c in edges]
    assert np.std(signed) / math.sqrt(2) == pytest.approx(ROW_FACTOR, rel=0.02)


# Records that cannot be measured

@pytest.mark.parametrize("column", ["n3", "first120", "second240", "lo000"])
def test_missing_column(column):
    record = locked()
    del record[column]
    with pytest.raises(MeasurementError, match=f"no {column} column"):
        estimate_spacing_sigma(record, FIN)


def test_garbled_file():
    with pytest.raises(MeasurementError, match="is not a number"):
        estimate_spacing_sigma(read_record(CASES / "garbled.txt", ("time", "lo000", "lo120", "lo240")), FIN)


def test_time_backwards():
    record = locked()
    record["time"][700] = record["time"][690]
    with pytest.raises(MeasurementError, match="time does not rise"):
        estimate_spacing_sigma(record, FIN)


def test_value_not_finite():
    record = locked()
    record["n2"][500] = np.nan
    with pytest.raises(MeasurementError, match="n2 has values that are not finite"):
        estimate_spacing_sigma(record, FIN)


def test_short_column():
    record = locked()
    record["second000"] = record["second000"][:-10]
    with pytest.raises(MeasurementError, match="second000 does not match the time column"):
        estimate_spacing_sigma(record, FIN)


def test_flat_node():
    record = locked()
    record["first240"] = np.full_like(record["time"], 0.9)
    with pytest.raises(MeasurementError, match="first240 does not swing"):
        estimate_spacing_sigma(record, FIN)


def test_not_locked():
    with pytest.raises(MeasurementError, match="not locked"):
        estimate_spacing_sigma(locked(period=1.02 * PERIOD), FIN)


def test_too_few_cycles():
    with pytest.raises(MeasurementError, match="lo000 cycles"):
        estimate_spacing_sigma(locked(cycles=10), FIN)


def test_netlist_size(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\n* xr a b w=9 l=9\n"
                                         "xr a b vss sky130_fd_pr__res_high_po w=5.73 l=10.6\n.ends cell\n")
    assert mismatch.netlist_size("cell", "xr", tmp_path) == (5.73, 10.6)
    with pytest.raises(MeasurementError, match="no device xq"):
        mismatch.netlist_size("cell", "xq", tmp_path)
