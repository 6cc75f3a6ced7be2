"""Tests of the lock model's equations and block readers."""

import math
from pathlib import Path

import numpy as np
import pytest

from restria import model
from restria.model import ModelError
from restria.waveform import MeasurementError, read_record

CASES = Path(__file__).parent / "cases"


# Adler's equation

def test_adler_weak_injection():
    # 0.1 of the oscillation current with Q 0.5 pulls 1 GHz by 100 MHz each way
    half = model.adler_half_range(1e9, 0.5, 0.1e-3, 1e-3)
    assert half == pytest.approx(1e9 / (2 * 0.5) * 0.1 / math.sqrt(0.99), rel=1e-9)
    assert half == pytest.approx(100.5e6, rel=1e-3)


def test_adler_range_is_both_sides():
    low, high = model.input_band(1.575e9, 50e6)
    assert (low, high) == pytest.approx((3 * 1.525e9, 3 * 1.625e9))
    assert model.range_pct(low, high) == pytest.approx(100 * 3 * 100e6 / 4.725e9)


def test_adler_strong_injection_grows():
    # the square root in Adler's equation, 0.6 of the oscillation current
    assert model.adler_half_range(1e9, 1.0, 0.6, 1.0) == pytest.approx(1e9 / 2 * 0.6 / 0.8)


def test_adler_no_solution():
    with pytest.raises(ModelError, match="no lock range"):
        model.adler_half_range(1e9, 0.65, 1.2e-3, 1e-3)
    with pytest.raises(ModelError):
        model.adler_half_range(1e9, 0.65, -1e-4, 1e-3)
    with pytest.raises(ModelError):
        model.adler_half_range(1e9, 0.0, 1e-4, 1e-3)


def test_linear_q_of_three_stages():
    assert model.Q_LINEAR == pytest.approx(0.6495, abs=1e-4)


def test_ring_q_inverts_adler():
    half = model.adler_half_range(1.5e9, 0.9, 0.2e-3, 1.2e-3)
    assert model.ring_q(1.5e9, 0.2e-3, 1.2e-3, half) == pytest.approx(0.9)


def test_impulse_half_range():
    # 4e12 rad/C and 0.3 mA: 600 Mrad/s, so 95.5 MHz
    assert model.impulse_half_range(4e12, 0.3e-3) == pytest.approx(600e6 / (2 * math.pi))
    with pytest.raises(ModelError):
        model.impulse_half_range(0.0, 0.3e-3)


# Harmonic ratios

PHASE = np.arange(512) / 512 * 2 * math.pi


def test_slope_ratio_of_pure_tone():
    assert model.slope_harmonic_ratio(np.sin(PHASE)) == pytest.approx(0, abs=1e-9)


def test_slope_ratio_of_third_harmonic():
    # sin x + 0.05 sin 3x has a slope of cos x + 0.15 cos 3x
    assert model.slope_harmonic_ratio(np.sin(PHASE) + 0.05 * np.sin(3 * PHASE + 1)) == pytest.approx(0.15)


def test_slope_ratio_of_triangle():
    # a triangle's slope is a square wave, whose third harmonic is a third of its first
    triangle = np.interp(PHASE, [0, math.pi, 2 * math.pi], [-1, 1, -1])
    assert model.slope_harmonic_ratio(triangle) == pytest.approx(1 / 3, rel=1e-2)


def test_slope_ratio_needs_a_fundamental():
    with pytest.raises(ModelError):
        model.slope_harmonic_ratio(np.ones(64))
    with pytest.raises(ModelError):
        model.slope_harmonic_ratio([0.0, 1.0, 0.0])


# Kicked third harmonic

THIRD = 4e12 * np.exp(0.7j)
CHARGE = 5e-15


def kicked_shifts(harmonics, charge=CHARGE, phases=12, noise=0.0, even=2e26, seed=1):
    """Shifts of +charge and -charge at instants over a third of a period, from a sensitivity
    with the given harmonics (rad/C, complex, keyed by harmonic of the period), an even part
    (rad/C^2) and seeded noise (rad)."""
    instants = np.arange(phases) / (3 * phases)
    odd = sum((value * np.exp(2j * math.pi * harmonic * instants)).real for harmonic, value in harmonics.items())
    square = even * (1 + 0.8 * np.cos(2 * math.pi * 3 * instants + 2.0) + 0.3 * np.cos(2 * math.pi * 6 * instants))
    rng = np.random.default_rng(seed)
    raised = charge * odd + charge ** 2 * square + rng.normal(0, noise, phases)
    lowered = -charge * odd + charge ** 2 * square + rng.normal(0, noise, phases)
    return raised, lowered


def test_third_harmonic_with_noise():
    # 0.2 mrad of noise on shifts of about 60 mrad, with an even part of 5 mrad at 5 fC
    harmonics = {0: 8e12, 3: THIRD, 6: 1.5e12 * np.exp(-1.1j)}
    third = model.third_harmonic_sensitivity(*kicked_shifts(harmonics, noise=0.2e-3), CHARGE)
    assert abs(third - THIRD) < 0.01 * abs(THIRD)


def test_third_harmonic_folds_known_harmonics():
    # with 12 instants, harmonics 33 and 39 land on the third as they are and conjugated
    folded = {33: 0.4e12 * np.exp(1.9j), 39: 0.3e12 * np.exp(-0.5j)}
    harmonics = {0: 8e12, 3: THIRD, 6: 1.5e12, 9: 1e12 * np.exp(0.3j), **folded}
    third = model.third_harmonic_sensitivity(*kicked_shifts(harmonics, noise=0.1e-3, seed=7), CHARGE)
    expected = THIRD + np.conj(folded[33]) + folded[39]
    assert abs(third - expected) < 0.01 * abs(THIRD)
    assert abs(third - THIRD) > 0.1 * abs(THIRD)


@pytest.mark.parametrize("corner", [0.0, 0.4])
def test_third_harmonic_of_a_cornered_sensitivity(corner):
    # A sawtooth over each third has every harmonic 3m at 1/m. Twelve instants read its
    # third between (pi/12) cot(pi/12), with the corner on an instant, and
    # (pi/12) / sin(pi/12), with the corner between two.
    phases = 12
    harmonics = {3 * m: 4e12 / m * np.exp(-1j * (math.pi / 2 + 2 * math.pi * m * corner / phases))
                 for m in range(1, 4000)}
    third = model.third_harmonic_sensitivity(*kicked_shifts(harmonics, phases=phases), CHARGE)
    low = math.pi / phases / math.tan(math.pi / phases)
    high = math.pi / phases / math.sin(math.pi / phases)
    assert low - 1e-3 < abs(third) / 4e12 < high + 1e-3
    assert abs(third) / 4e12 == pytest.approx(low if corner == 0 else high, abs=2e-3)


def test_third_harmonic_sign_and_scale():
    raised, lowered = kicked_shifts({0: 8e12, 3: THIRD})
    third = model.third_harmonic_sensitivity(raised, lowered, CHARGE)
    assert third == pytest.approx(THIRD, rel=1e-6)
    assert model.third_harmonic_sensitivity(lowered, raised, CHARGE) == pytest.approx(-THIRD, rel=1e-6)
    assert model.third_harmonic_sensitivity(raised, lowered, 2 * CHARGE) == pytest.approx(THIRD / 2, rel=1e-6)


@pytest.mark.parametrize("change", ["few", "zero_charge", "negative_charge", "unequal", "nan"])
def test_third_harmonic_refuses_bad_input(change):
    raised, lowered = kicked_shifts({0: 8e12, 3: THIRD}, phases=16)
    charge = CHARGE
    if change == "few":
        raised, lowered = kicked_shifts({0: 8e12, 3: THIRD}, phases=11)
    elif change == "zero_charge":
        charge = 0.0
    elif change == "negative_charge":
        charge = -CHARGE
    elif change == "unequal":
        lowered = lowered[:-1]
    else:
        raised[3] = math.nan
    with pytest.raises(ModelError):
        model.third_harmonic_sensitivity(raised, lowered, charge)


def test_linearity_ratio():
    assert model.linearity_ratio(4.1e12, 4e12j) == pytest.approx(1.025)
    assert model.linearity_ratio(3.9e12, 4e12) == pytest.approx(0.975)
    with pytest.raises(ModelError, match="not linear"):
        model.linearity_ratio(4.2e12, 4e12)
    with pytest.raises(ModelError):
        model.linearity_ratio(0.0, 4e12)


def test_slope_sensitivity_matches_adler():
    # at weak injection the two forms of Adler's equation give the same range
    f0, ratio, oscillation, per_node = 1.58e9, 0.22, 1.19e-3, 1e-6
    third = model.slope_sensitivity(f0, ratio, oscillation)
    plan = model.adler_half_range(f0, model.Q_LINEAR, ratio * 3 * per_node, oscillation)
    assert model.impulse_half_range(third, per_node) == pytest.approx(plan, rel=1e-6)
    with pytest.raises(ModelError):
        model.slope_sensitivity(f0, 0.0, oscillation)


def test_sensitivity_rms_of_sine():
    # three sine-shaped nodes have no third harmonic at all
    with pytest.raises(ModelError):
        model.sensitivity_rms(np.sin(PHASE), 1e12)
    wave = np.sin(PHASE) + 0.1 * np.sin(3 * PHASE)
    rms = model.sensitivity_rms(wave, 3e12)
    # slope amplitudes 1 and 0.3 (scaled alike), third harmonic per node 1e12
    assert rms == pytest.approx(1e12 / 0.3 * math.sqrt((1 + 0.09) / 2), rel=1e-3)


# Coverage

def test_coverage_without_gap():
    bands = [(4.3, 4.6), (4.55, 4.9), (4.85, 5.2)]
    assert model.coverage(bands) == (4.3, 5.2, 1)
    assert model.coverage(bands[::-1]) == (4.3, 5.2, 1)


def test_coverage_with_gap():
    bands = [(4.85, 5.2), (4.3, 4.6), (4.62, 4.9)]
    low, high, gapless = model.coverage(bands)
    assert (low, high, gapless) == (4.62, 5.2, 0)
    assert model.coverage(list(reversed(bands))) == (4.62, 5.2, 0)


def test_coverage_short_of_the_band():
    assert model.coverage([(4.45, 4.8), (4.7, 5.2)]) == (4.45, 5.2, 0)


def test_coverage_without_the_centre():
    # nothing locks 4.725 GHz, so the widest stretch stands
    assert model.coverage([(4.0, 4.5), (4.8, 4.9)]) == (4.0, 4.5, 0)


def test_coverage_rejects_empty_bands():
    with pytest.raises(ModelError):
        model.coverage([(4.6, 4.5)])
    with pytest.raises(ModelError):
        model.coverage([])


# Phase noise

def test_locked_noise_inside_bandwidth():
    assert model.locked_phase_noise_dbc(1e6, -120, -100, 1e9) == pytest.approx(-120 - 20 * math.log10(3), abs=0.01)


def test_locked_noise_outside_bandwidth():
    assert model.locked_phase_noise_dbc(1e9, -120, -100, 1e6) == pytest.approx(-100, abs=0.01)


def test_free_noise_scales_with_offset():
    near = model.free_phase_noise_dbc(1e12, 1e-22, 1e6)
    far = model.free_phase_noise_dbc(1e12, 1e-22, 1e7)
    assert near - far == pytest.approx(20)
    assert near == pytest.approx(10 * math.log10(3 * 1e24 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2)))


# The whole model on made-up block figures

def block(f0, oscillation=1.2e-3, ratio=0.2, load=690.0):
    wave = np.sin(PHASE) + 0.07 * np.sin(3 * PHASE)
    return {"f0": f0, "load_ohm": load, "amplitude": 0.4, "ratio": ratio, "oscillation": oscillation, "wave": wave}


def test_lock_model_nominal_range():
    free = {code: block(1.3e9 + code * 0.04e9) for code in range(16)}
    figures = model.lock_model(free, 7, 4e12, 0.23, 1e-26)
    per_node = 0.23 / 690
    half = 4e12 * per_node / (4 * math.pi)
    assert figures["lock_range_pct"] == pytest.approx(100 * 6 * half / 4.725e9)
    assert figures["injection_ma"] == pytest.approx(3e3 * per_node)
    assert figures["code07_range_pct"] == pytest.approx(figures["lock_range_pct"])
    assert figures["code07_three_f0_ghz"] == pytest.approx(3 * 1.58)
    assert figures["pn_excess_db"] == pytest.approx(-20 * math.log10(3), abs=0.01)


def test_lock_model_gap():
    # codes 30% apart in frequency cannot cover the band
    free = {code: block(1.0e9 * 1.3 ** code) for code in range(3)}
    figures = model.lock_model(free, 1, 4e12, 0.23, 1e-22)
    assert figures["gapless_4400_5100"] == 0


def test_lock_model_without_nominal_code():
    with pytest.raises(ModelError):
        model.lock_model({0: block(1.5e9)}, 7, 4e12, 0.23, 1e-22)


# Block records

def test_probed_top():
    text = (Path(model.ROOT) / "spice" / "restria.spice").read_text()
    probed = model.probed_top(text)
    assert "xring rail_xring vss n1 n2 n3 restria_ring" in probed
    assert "vprobe_ring rail rail_xring 0" in probed
    assert probed.count("vprobe_") == 5
    with pytest.raises(ModelError, match="xgm"):
        model.probed_top(text.replace("xgm", "xamp"))


def free_record(tmp_path, swing=0.8, f0=1.5e9, stop=25e-9, current=2.2e-3):
    time = np.arange(0, stop, 2e-12)
    lines = ["time n1 n2 n3 rail iring"]
    for t in time:
        nodes = [0.5 + swing / 2 * math.sin(2 * math.pi * f0 * t - 2 * math.pi * k / 3) for k in range(3)]
        lines.append(" ".join(f"{value:.9g}" for value in (t, *nodes, 1.0, current)))
    path = tmp_path / "free.txt"
    path.write_text("\n".join(lines) + "\n")
    return read_record(path, ("time", "n1", "n2", "n3", "rail", "iring"))


def test_free_figures_of_known_ring(tmp_path):
    figures = model.free_figures(free_record(tmp_path))
    assert figures["f0"] == pytest.approx(1.5e9, rel=1e-4)
    assert figures["load_ohm"] == pytest.approx(3 * 0.5 / 2.2e-3, rel=1e-3)
    assert figures["amplitude"] == pytest.approx(0.4, rel=1e-3)
    assert figures["ratio"] == pytest.approx(0, abs=1e-3)
    # pull-down current leads the node by 60 degrees, so it is twice the load's
    assert figures["oscillation"] == pytest.approx(2 * 0.4 / figures["load_ohm"], rel=1e-3)


def test_free_figures_of_stopped_ring(tmp_path):
    with pytest.raises(ModelError, match="not running"):
        model.free_figures(free_record(tmp_path, swing=0.01))


def test_free_figures_of_short_run(tmp_path):
    with pytest.raises(ModelError, match="fewer than"):
        model.free_figures(free_record(tmp_path, stop=9e-9))


PERIOD = 1 / 1.5e9
KICK_AT = 8.1e-9


def test_kick_shifts_sign():
    reference = 1e-9 + np.arange(30) * PERIOD
    kicked = np.where(reference > KICK_AT, reference - 2e-12, reference)
    shifts, repeat = model.kick_shifts(reference, kicked, PERIOD, KICK_AT)
    assert len(shifts) == model.READ_EDGES
    assert shifts == pytest.approx(2 * math.pi * 2e-12 / PERIOD)
    assert repeat == 0


def test_kick_shifts_skip_the_settling_edges():
    # the first edges after the kick move less, and an extra crossing at the kick is not paired
    reference = 1e-9 + np.arange(30) * PERIOD
    after = reference > KICK_AT
    kicked = np.where(after, reference - 2e-12, reference)
    kicked[np.flatnonzero(after)[:2]] += [1.5e-12, 0.5e-12]
    kicked = np.sort(np.append(kicked, KICK_AT + 5e-12))
    shifts, _ = model.kick_shifts(reference, kicked, PERIOD, KICK_AT)
    assert shifts == pytest.approx(2 * math.pi * 2e-12 / PERIOD)


def test_kick_shifts_need_the_same_noise():
    reference = 1e-9 + np.arange(30) * PERIOD
    kicked = reference - 3e-15
    with pytest.raises(ModelError, match="same noise"):
        model.kick_shifts(reference, kicked, PERIOD, KICK_AT)
    with pytest.raises(ModelError, match="edges before"):
        model.kick_shifts(reference, kicked[3:], PERIOD, KICK_AT)


def test_kick_shifts_need_edges_to_read():
    reference = 1e-9 + np.arange(14) * PERIOD
    with pytest.raises(ModelError, match="fewer than"):
        model.kick_shifts(reference, reference, PERIOD, KICK_AT)


def test_kick_shifts_refuse_a_lost_edge():
    reference = 1e-9 + np.arange(30) * PERIOD
    kicked = np.where(reference > KICK_AT, reference - 0.3 * PERIOD, reference)
    with pytest.raises(ModelError, match="too far"):
        model.kick_shifts(reference, kicked, PERIOD, KICK_AT)


@pytest.mark.parametrize("case", ["empty.txt", "model_garbled.txt", "model_ragged.txt", "missing.txt"])
def test_bad_block_record(case):
    with pytest.raises(MeasurementError):
        model.free_figures(read_record(CASES / case, ("time", "n1", "n2", "n3", "rail", "iring")))


def test_block_record_without_ring_current():
    with pytest.raises(MeasurementError, match="iring"):
        read_record(CASES / "model_no_iring.txt", ("time", "n1", "n2", "n3", "rail", "iring"))


def impulse_runs(sensitivity, square=0.0, phases=12):
    """A reference and the kicked n1 edges of both charges, the check charge at every
    CHECK_EVERY-th instant, from a sensitivity cos(3 theta) (rad/C) and an even part (rad/C^2)."""
    reference_edges = 1e-9 + np.arange(40) * PERIOD
    instants = KICK_AT + np.arange(phases) * PERIOD / (3 * phases)
    block = {"f0": 1 / PERIOD, "ratio": 0.5, "oscillation": 2e-3}
    reference = {"edges": reference_edges, "period": PERIOD, "instants": instants, "block": block}
    edges = {}
    for charge in (model.IMPULSE_CHARGE, -model.IMPULSE_CHARGE, model.CHECK_CHARGE, -model.CHECK_CHARGE):
        step = 1 if abs(charge) == model.IMPULSE_CHARGE else model.CHECK_EVERY
        runs = []
        for index in range(0, phases, step):
            theta = 2 * math.pi * index / phases
            shift = charge * sensitivity * math.cos(theta) + charge ** 2 * square
            moved = -shift * PERIOD / (2 * math.pi)
            runs.append(np.where(reference_edges > instants[index], reference_edges + moved, reference_edges))
        edges[charge] = runs
    return reference, edges


def test_impulse_figures_read_twelve_instants_and_check_four():
    reference, edges = impulse_runs(4e12)
    sensitivity, figures = model.impulse_figures(reference, edges)
    assert sensitivity == pytest.approx(4e12, rel=1e-6)
    assert figures["impulse_phases"] == 12
    assert figures["impulse_check_phases"] == 4
    assert figures["impulse_linearity"] == pytest.approx(1.0, abs=1e-6)
    assert figures["impulse_third_check_rad_per_fc"] == pytest.approx(4e-3, rel=1e-6)


def test_impulse_figures_refuse_a_short_check():
    reference, edges = impulse_runs(4e12)
    edges[model.CHECK_CHARGE] = edges[model.CHECK_CHARGE][:-1]
    with pytest.raises(model.ModelError, match="kicked runs"):
        model.impulse_figures(reference, edges)
