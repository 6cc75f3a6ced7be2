"""Lock model: Adler's lock range of every code, from block runs at the sign-off corner."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from restria.measure import OUTPUTS, rising_edges
from restria.mismatch import estimate_spacing_sigma
from restria.simulate import ROOT, Testbench, bench_code, report, run_command
from restria.waveform import MeasurementError, read_record

STAGES = 3
Q_LINEAR = STAGES / 4 * math.sin(2 * math.pi / STAGES)
CENTER = 4.725e9
BAND_GHZ = (4.4, 5.1)
CODES = range(16)

# phase noise
OFFSET = 1e6
INPUT_PHASE_NOISE_DBC = -110.0

# block runs
FREE_SETTLE = 5e-9
FREE_CYCLES = 10
SLOWEST_F0 = 1.1e9
INJECTION_ON = 10e-9
INJECTION_CYCLES = 70
WINDOW_CYCLES = 10
LOCK_TOLERANCE = 1e-3

# kicked runs
IMPULSE_CHARGE = 5e-15
CHECK_CHARGE = 2.5e-15
IMPULSE_PHASES = 12
IMPULSE_AT = 8e-9
SETTLE_EDGES = 2
READ_EDGES = 6
KICK_WIDTH = 10e-12
# Twelve instants over a third of a period fold harmonics 33 and 39 onto the third.
# Where the sensitivity has a corner those fall as 1/n and read the third between
# (pi/12) cot(pi/12) = 0.977 and (pi/12) / sin(pi/12) = 1.012 of its value, as the
# corner falls on an instant or between two. Fewer instants are refused.
FEWEST_PHASES = 12
# With both signs differenced, what is left of the kicks' nonlinearity grows as the
# square of the charge, so the 5 fC reading is off its small-charge limit by 4/3 of its
# difference from the 2.5 fC one. A 3% bound keeps that within 4%.
LINEARITY_BOUND = 0.03
# The 2.5 fC check runs at every third instant, four over a third of a period. Four
# instants fold harmonics 9 and 15 onto the third, but they fold alike at both charges,
# so the ratio of the two four-instant readings still tests the kicks' linearity. It
# saves 16 of the 49 kicked runs.
CHECK_EVERY = 3
# Every kicked run must see the reference's noise, so its edges before the kick must
# be the reference's to within this.
REPEAT_TOLERANCE = 1e-15
# Stop times are kept off the ring noise's 10 ps grid: a kicked run that ended on
# one of its breakpoints once failed in ngspice with a vanishing time step.
NOISE_STEP = 10e-12
# The kicked runs read edge shifts of about 1 ps and keep a 5 ps largest step. At 20 ps the
# 2.5 fC linearity check moved 2.2% towards its 3% bound at tt, and at 10 ps 1.3 to 1.8% at
# ss and ff (step study).
KICK_STEP = 5e-12

NODES = ("n1", "n2", "n3")
BUFFER_NODES = tuple(f"{stage}{output[2:]}" for output in OUTPUTS for stage in ("first", "second"))
PROBES = {"xring": "rail", "xdac": "vdd", "xfeed": "vdd", "xinput": "vdd", "xgm": "vdd"}


class ModelError(MeasurementError):
    """Block figures that the lock model cannot use."""


# Adler's equation

def adler_half_range(f0, q, injection, oscillation):
    """One-sided lock range of the output (Hz) for an injection and oscillation current."""
    if min(f0, q, oscillation) <= 0 or injection < 0:
        raise ModelError(f"Adler's equation needs positive figures (f0 {f0:.4g} Hz, Q {q:.4g}, "
                         f"injection {injection:.4g} A, oscillation {oscillation:.4g} A)")
    ratio = injection / oscillation
    if ratio >= 1:
        raise ModelError(f"the injection ({injection * 1e3:.3g} mA) reaches the oscillation current "
                         f"({oscillation * 1e3:.3g} mA), where Adler's equation has no lock range")
    return f0 / (2 * q) * ratio / math.sqrt(1 - ratio ** 2)


def ring_q(f0, injection, oscillation, half_range):
    """Open-loop Q for which Adler's equation gives half_range with these currents."""
    unit = adler_half_range(f0, 1.0, injection, oscillation)
    if half_range <= 0:
        raise ModelError(f"a lock range of {half_range:.4g} Hz gives no Q")
    return unit / half_range


def impulse_half_range(sensitivity, current):
    """One-sided lock range of the output (Hz) from the nodes' third-harmonic impulse sensitivity.

    Adler's phase equation for a current I at three times f0 into each node reads
    d(theta)/dt = dw - (G3 I / 2) sin(theta), with G3 in rad/C.
    """
    if sensitivity <= 0 or current < 0:
        raise ModelError(f"impulse sensitivity {sensitivity:.4g} rad/C and current {current:.4g} A give no range")
    return sensitivity * current / 2 / (2 * math.pi)


def input_band(f0, half_range, divisor=STAGES):
    """Lowest and highest locking input of one code."""
    return divisor * (f0 - half_range), divisor * (f0 + half_range)


def range_pct(low, high, center=CENTER):
    return 100 * (high - low) / center


# Waveforms

def tone(time, signal, frequency, start, stop, points=8192):
    """Complex amplitude of one tone over a window holding a whole number of its periods."""
    grid = start + (stop - start) * np.arange(points) / points
    values = np.interp(grid, time, signal)
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def window_mean(time, signal, start, stop, points=8192):
    """Mean of a signal over a window, on an even grid."""
    grid = start + (stop - start) * np.arange(points) / points
    return float(np.mean(np.interp(grid, time, signal)))


def one_period(time, voltage, edges, samples=256):
    """Mean waveform over the periods between successive edges, on an even phase grid."""
    if len(edges) < 2:
        raise ModelError("one period needs two edges")
    phase = np.arange(samples) / samples
    cycles = [np.interp(start + phase * (stop - start), time, voltage) for start, stop in zip(edges[:-1], edges[1:])]
    return np.mean(cycles, axis=0)


def slope_harmonic_ratio(wave, harmonic=STAGES):
    """Harmonic over fundamental in the slope of one period sampled evenly.

    Differentiating multiplies the n-th harmonic by n, so the slope's ratio is n times the
    waveform's own.
    """
    spectrum = np.fft.rfft(np.asarray(wave, dtype=float))
    if len(spectrum) <= harmonic:
        raise ModelError(f"{len(wave)} samples cannot resolve harmonic {harmonic}")
    if abs(spectrum[1]) == 0:
        raise ModelError("the waveform has no fundamental")
    return harmonic * abs(spectrum[harmonic]) / abs(spectrum[1])


def third_harmonic_sensitivity(raised, lowered, charge, fewest=FEWEST_PHASES):
    """Third harmonic (rad/C, complex) of the impulse sensitivity of n1, n2 and n3 kicked together.

    raised and lowered are the phase shifts that charges of +charge and -charge leave at
    instants spread evenly over one third of the period, the first at phase zero. Three
    sensitivities 120 degrees apart add up to one that repeats every third of a period,
    so the first Fourier term over those instants is the period's third harmonic. The
    difference of the two signs keeps the part of the shift that is odd in the charge.
    """
    raised = np.asarray(raised, dtype=float)
    lowered = np.asarray(lowered, dtype=float)
    if raised.ndim != 1 or raised.shape != lowered.shape:
        raise ModelError(f"{raised.size} shifts for the positive charge against {lowered.size} for the negative")
    if len(raised) < fewest:
        raise ModelError(f"{len(raised)} instants over a third of a period read the third harmonic with an unknown "
                         f"error, at least {fewest} are needed")
    if not (np.all(np.isfinite(raised)) and np.all(np.isfinite(lowered))):
        raise ModelError("a phase shift is not a number")
    if not (math.isfinite(charge) and charge > 0):
        raise ModelError(f"an impulse charge of {charge:.4g} C gives no sensitivity")
    odd = (raised - lowered) / (2 * charge)
    return complex(2 * np.fft.fft(odd)[1] / len(odd))


def linearity_ratio(large, small, bound=LINEARITY_BOUND):
    """Ratio of the third harmonics read with a large and a small charge, held within the bound."""
    if not (abs(large) > 0 and abs(small) > 0):
        raise ModelError("a kicked third harmonic of zero cannot be checked for linearity")
    ratio = abs(large) / abs(small)
    if abs(ratio - 1) > bound:
        raise ModelError(f"the third harmonic reads {abs(large):.4g} rad/C with the larger charge and {abs(small):.4g} "
                         f"with the smaller, a ratio of {ratio:.4f}, so the kicks are not linear")
    return ratio


def slope_sensitivity(f0, ratio, oscillation, q=Q_LINEAR, stages=STAGES):
    """Third harmonic (rad/C) that the slope's ratio implies for a linear ring of this Q.

    It is the G3 with which impulse_half_range gives the weak-injection range of
    adler_half_range for the same injection weighted by the ratio.
    """
    if min(f0, ratio, oscillation, q) <= 0:
        raise ModelError(f"no slope estimate from f0 {f0:.4g} Hz, ratio {ratio:.4g} and {oscillation:.4g} A")
    return 2 * math.pi * stages * f0 * ratio / (q * oscillation)


def sensitivity_rms(wave, third, stages=STAGES):
    """Rms impulse sensitivity of one node (rad/C).

    Its shape is the node's slope, and its scale makes three nodes 120 degrees apart give
    the measured third harmonic.
    """
    slope = np.roll(wave, -1) - np.asarray(wave, dtype=float)
    spectrum = 2 * np.abs(np.fft.rfft(slope)) / len(slope)
    if spectrum[stages] < 1e-9 * spectrum[1]:
        raise ModelError("the node's slope has no third harmonic")
    return third / (stages * spectrum[stages]) * math.sqrt(np.mean(slope ** 2))


# Coverage and phase noise

def coverage(bands, target=BAND_GHZ, anchor=CENTER / 1e9):
    """Gap-free stretch of the codes' lock bands around the anchor, and whether it holds the target.

    With no band at the anchor the widest stretch is taken.
    """
    stretches = []
    for low, high in sorted(bands):
        if not low < high:
            raise ModelError(f"lock band {low:.4g} to {high:.4g} GHz is empty")
        if stretches and low <= stretches[-1][1]:
            stretches[-1][1] = max(stretches[-1][1], high)
        else:
            stretches.append([low, high])
    if not stretches:
        raise ModelError("no lock bands")
    around = [stretch for stretch in stretches if stretch[0] <= anchor <= stretch[1]]
    low, high = around[0] if around else max(stretches, key=lambda stretch: stretch[1] - stretch[0])
    gapless = low <= target[0] and high >= target[1]
    return low, high, int(gapless)


def free_phase_noise_dbc(rms, density, offset, nodes=STAGES):
    """Free-running phase noise from white current noise on each node (A^2/Hz, one-sided)."""
    return 10 * math.log10(nodes * rms ** 2 * density / (2 * (2 * math.pi * offset) ** 2))


def locked_phase_noise_dbc(offset, input_dbc, free_dbc, bandwidth, divisor=STAGES):
    """The input's phase noise over the divisor squared inside the lock bandwidth, the ring's own outside."""
    inside = bandwidth ** 2 / (bandwidth ** 2 + offset ** 2)
    power = 10 ** (input_dbc / 10) / divisor ** 2 * inside + 10 ** (free_dbc / 10) * (1 - inside)
    return 10 * math.log10(power)


# The model

def lock_model(free, nominal, sensitivity, rail_swing, density):
    """Figures of the lock model from the block figures of one corner.

    free maps each code to its free-running block figures, nominal is the code that the
    bench holds, sensitivity the nodes' third-harmonic impulse sensitivity at that code,
    rail_swing the rail's tone at the input frequency, and density the node noise
    current (A^2/Hz).
    """
    if nominal not in free:
        raise ModelError(f"no free-running block run of code {nominal}")
    home = free[nominal]

    # injection and Q at the nominal code
    per_node = rail_swing / home["load_ohm"]
    injection = STAGES * per_node
    half = impulse_half_range(sensitivity, per_node)
    q = ring_q(home["f0"], home["ratio"] * injection, home["oscillation"], half)
    linear = adler_half_range(home["f0"], Q_LINEAR, home["ratio"] * injection, home["oscillation"])

    figures = {
        "lock_range_pct": range_pct(*input_band(home["f0"], half)),
        "lock_range_linear_q_pct": range_pct(*input_band(home["f0"], linear)),
        "q_ring": q,
        "q_linear": Q_LINEAR,
        "injection_ma": injection * 1e3,
        "oscillation_ma": home["oscillation"] * 1e3,
        "slope_ratio": home["ratio"],
        "impulse_third_rad_per_fc": sensitivity * 1e-15,
    }

    # every code
    bands = {}
    for code, block in sorted(free.items()):
        reach = adler_half_range(block["f0"], q, block["ratio"] * injection, block["oscillation"])
        bands[code] = input_band(block["f0"], reach)
        figures[f"code{code:02d}_three_f0_ghz"] = STAGES * block["f0"] / 1e9
        figures[f"code{code:02d}_range_pct"] = range_pct(*bands[code])
    low, high, gapless = coverage([(low / 1e9, high / 1e9) for low, high in bands.values()])
    figures.update({"coverage_low_ghz": low, "coverage_high_ghz": high, "gapless_4400_5100": gapless})

    # phase noise, a model estimate
    rms = sensitivity_rms(home["wave"], sensitivity)
    free_dbc = free_phase_noise_dbc(rms, density, OFFSET)
    locked = locked_phase_noise_dbc(OFFSET, INPUT_PHASE_NOISE_DBC, free_dbc, half)
    figures.update({
        "lock_bandwidth_mhz": half / 1e6,
        "node_noise_pa_rthz": math.sqrt(density) * 1e12,
        "pn_free_dbc_1mhz": free_dbc,
        "pn_locked_dbc_1mhz": locked,
        "pn_excess_db": locked - INPUT_PHASE_NOISE_DBC,
    })
    return figures


# Block figures

def free_figures(record, stages=STAGES, cycles=FREE_CYCLES):
    """Frequency, node swing, load, slope ratio and oscillation current of one free-running run."""
    time = record["time"]
    late = time > time[-1] / 2
    n1 = record["n1"]
    if n1[late].max() - n1[late].min() < 0.1:
        raise ModelError(f"{record.path}: n1 swings only {n1[late].max() - n1[late].min():.3g} V, so the ring is not running")
    edges = rising_edges(time, n1, (n1[late].max() + n1[late].min()) / 2)
    edges = edges[edges > FREE_SETTLE]
    if len(edges) < cycles + 1:
        raise ModelError(f"{record.path}: n1 makes {max(len(edges) - 1, 0)} cycles after the settling time, "
                         f"fewer than {cycles}")
    edges = edges[-(cycles + 1):]
    start, stop = edges[0], edges[-1]
    f0 = cycles / (stop - start)

    def mean(name):
        return window_mean(time, record[name], start, stop)

    current = mean("iring")
    if current <= 0:
        raise ModelError(f"{record.path}: the ring draws {current:.4g} A from its rail")
    drop = mean("rail") - np.mean([mean(node) for node in NODES])
    load = stages * drop / current
    amplitude = float(np.mean([abs(tone(time, record[node], f0, start, stop)) for node in NODES]))
    waves = {node: one_period(time, record[node], edges) for node in NODES}
    ratio = float(np.mean([slope_harmonic_ratio(wave) for wave in waves.values()]))
    return {
        "f0": f0,
        "load_ohm": load,
        "amplitude": amplitude,
        "ratio": ratio,
        # A stage's fundamental current, drawn by its pull-down into the load and the node
        # capacitance, leads the node by pi/N in a ring of N identical stages.
        "oscillation": amplitude / (load * math.cos(math.pi / stages)),
        "wave": waves["n1"],
    }


def off_grid(stop, step=NOISE_STEP):
    return (math.floor(stop / step) + 0.3) * step


def kick_shifts(reference, kicked, period, at, settle=SETTLE_EDGES, count=READ_EDGES):
    """Phase shifts (rad) of the n1 edges after a kick at instant at, positive for earlier edges.

    The first settle edges after the kick are left out and the next count are read, each
    against the nearest reference edge. Returns the shifts and the largest difference
    between the two runs' edges before the kick.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    quiet = at - period / 2
    before, early = reference[reference < quiet], kicked[kicked < quiet]
    if len(before) == 0 or len(before) != len(early):
        raise ModelError(f"the kicked run has {len(early)} edges before its kick at {at * 1e9:.4g} ns "
                         f"and the reference {len(before)}")
    repeat = float(np.max(np.abs(early - before)))
    # A difference here means the seeded ring noise did not restart alike in both runs.
    if repeat > REPEAT_TOLERANCE:
        raise ModelError(f"the kicked run's edges before its kick are up to {repeat * 1e15:.3g} fs off the reference's, "
                         f"so the two runs did not see the same noise")

    first = int(np.searchsorted(reference, at)) + settle
    later = reference[first:first + count]
    if len(later) < count or len(kicked) == 0:
        raise ModelError(f"the reference has {len(later)} edges to read after the kick at {at * 1e9:.4g} ns, "
                         f"fewer than {count}")
    nearest = np.clip(np.searchsorted(kicked, later), 1, len(kicked) - 1)
    nearest -= np.abs(kicked[nearest - 1] - later) < np.abs(kicked[nearest] - later)
    moved = kicked[nearest] - later
    if np.max(np.abs(moved)) > period / 4:
        raise ModelError(f"a kick at {at * 1e9:.4g} ns moved an n1 edge by {np.max(np.abs(moved)) * 1e12:.3g} ps, "
                         f"too far to pair it with the reference")
    return -2 * math.pi * moved / period, repeat


def impulse_figures(reference, edges, charges=(IMPULSE_CHARGE, CHECK_CHARGE)):
    """The kicked third harmonic with its linearity check and the slope's estimate beside it.

    edges maps each signed charge to the n1 edges of its kicked runs: the main charge's
    at every one of the reference's instants, the check charge's at every CHECK_EVERY-th.
    The first of the charges gives the sensitivity that the model uses.
    """
    period, instants = reference["period"], reference["instants"]
    main, check = charges
    shifts, drift, repeat = {}, 0.0, 0.0
    for charge, runs in edges.items():
        at_instants = instants if abs(charge) == main else instants[::CHECK_EVERY]
        if len(runs) != len(at_instants):
            raise ModelError(f"{len(runs)} kicked runs of {charge * 1e15:.3g} fC for {len(at_instants)} instants")
        shifts[charge] = []
        for run, at in zip(runs, at_instants):
            phases, difference = kick_shifts(reference["edges"], run, period, at)
            half = len(phases) // 2
            shifts[charge].append(float(np.mean(phases)))
            drift = max(drift, abs(float(np.mean(phases[half:]) - np.mean(phases[:half]))))
            repeat = max(repeat, difference)
    for charge in charges:
        if charge not in shifts or -charge not in shifts:
            raise ModelError(f"no kicked runs of both signs at {charge * 1e15:.3g} fC")

    third = third_harmonic_sensitivity(shifts[main], shifts[-main], main)
    # the linearity check, both charges read at the check's instants
    fewest = len(shifts[check])
    subset = {main: third_harmonic_sensitivity(shifts[main][::CHECK_EVERY], shifts[-main][::CHECK_EVERY], main, fewest),
              check: third_harmonic_sensitivity(shifts[check], shifts[-check], check, fewest)}
    large, small = sorted(charges, reverse=True)
    ratio = linearity_ratio(subset[large], subset[small])
    block = reference["block"]
    slope = slope_sensitivity(block["f0"], block["ratio"], block["oscillation"])
    sensitivity = abs(third)
    figures = {
        "impulse_phases": len(instants),
        "impulse_check_phases": fewest,
        "impulse_charge_fc": main * 1e15,
        "impulse_check_charge_fc": check * 1e15,
        "impulse_third_check_rad_per_fc": abs(subset[check]) * 1e-15,
        "impulse_linearity": ratio,
        "impulse_slope_ratio": block["ratio"],
        "impulse_slope_rad_per_fc": slope * 1e-15,
        "impulse_slope_agreement": sensitivity / slope,
        "kick_drift_mrad": drift * 1e3,
        "kick_repeat_fs": repeat * 1e15,
    }
    odd = (np.array(shifts[main]) - np.array(shifts[-main])) / (2 * main)
    figures.update({f"kick{index:02d}_rad_per_fc": value * 1e-15 for index, value in enumerate(odd)})
    return sensitivity, figures


def _lets(names):
    paths = {"iring": "i(v.xdut.vprobe_ring)", "ivddo": "i(vsupplyo)"}
    for block in ("dac", "feed", "input", "gm"):
        paths[f"i{block}"] = f"i(v.xdut.vprobe_{block})"
    for node in NODES + ("rail",):
        paths[node] = f"v(xdut.{node})"
    for name in OUTPUTS:
        paths[name] = f"v({name})"
    for name in BUFFER_NODES:
        paths[name] = f"v(xdut.xbuf{name[-3:]}.{name[:-3]})"
    return [f"let {name} = {paths[name]}" for name in names], " ".join(paths[name] for name in names)


def probed_top(text, probes=PROBES):
    """The top level with a zero-volt source in series with each probed pin, named vprobe_<block>."""
    lines, found = [], set()
    for line in text.splitlines():
        fields = line.split()
        instance = fields[0].lower() if fields else ""
        if instance in probes:
            net = probes[instance]
            if net not in fields[1:-1]:
                raise ModelError(f"instance {instance} of the top level has no pin on {net}")
            fields[fields.index(net, 1)] = f"{net}_{instance}"
            lines += [" ".join(fields), f"vprobe_{instance[1:]} {net} {net}_{instance} 0"]
            found.add(instance)
        else:
            lines.append(line)
    if found != set(probes):
        raise ModelError(f"the top level lacks {', '.join(sorted(set(probes) - found))}")
    return "\n".join(lines) + "\n"


class ModelBench(Testbench):
    """The model's block runs at the corner that signoff hands the command."""

    def __init__(self, folder=None):
        super().__init__(folder)
        self.supply = float(os.environ["SIGNOFF_VDD"])
        self.top = self.folder / "probed.spice"
        self.top.write_text(probed_top((ROOT / "spice" / "restria.spice").read_text()))

    def run(self, name, names, control, extra=(), scale=("time",)):
        lets, saved = _lets(names)
        self._run(name, [*control, *lets, f"wrdata {name}.txt {' '.join(names)}"],
                  top=self.top, extra=extra, saved=saved)
        return read_record(self.folder / f"{name}.txt", scale + tuple(names))

    def free_blocks(self, codes):
        """Free-running figures of each code, one ngspice session for them all."""
        stop = FREE_SETTLE + (FREE_CYCLES + 3) / SLOWEST_F0
        names = NODES + ("rail", "iring")
        lets, saved = _lets(names)
        control = ["alterparam amplitude = 0"]
        for code in codes:
            control += [f"alterparam code = {code}", "reset", f"tran 2p {stop:.4g} 0 $&tmax", *lets,
                        f"wrdata model_free{code:02d}.txt {' '.join(names)}"]
        self._run("model_free", control, top=self.top, saved=saved)
        return {code: free_figures(read_record(self.folder / f"model_free{code:02d}.txt", ("time",) + names))
                for code in codes}

    def kicked_run(self, name, code, stop, at, charge, names=("n1",)):
        """A free-running run with equal charges put on n1, n2 and n3 at one instant.

        Every kicked run is its own ngspice session, so each starts the seeded ring noise
        afresh. Runs that share a session with setseed and reset do not: ngspice keeps a
        spare Gaussian draw across setseed, and every other run then sees other noise.
        """
        extra = [".param kick_at=1 kick_current=0"]
        extra += [f"ikick{node[1]} 0 xdut.{node} pulse(0 {{kick_current}} {{kick_at}} 4p 4p 6p 1)" for node in NODES]
        # The pulse is 10 ps wide at its half height, so it carries charge / 10 ps times that.
        control = ["alterparam amplitude = 0", f"alterparam code = {code}", f"alterparam kick_at = {at:.9g}",
                   f"alterparam kick_current = {charge / KICK_WIDTH:.9g}", "reset",
                   f"tran 2p {stop:.7g} 0 {KICK_STEP:.3g}"]
        return self.run(name, names, control, extra)

    def impulse_reference(self, code):
        """The unkicked run: n1's edges and level, the period at the kicks, the instants and the block figures."""
        stop = off_grid(IMPULSE_AT + (1 / STAGES + SETTLE_EDGES + READ_EDGES + 1.5) / SLOWEST_F0)
        record = self.kicked_run("model_kick_reference", code, stop, 1.0, 0.0, NODES + ("rail", "iring"))
        time, n1 = record["time"], record["n1"]
        running = time > FREE_SETTLE
        level = (n1[running].max() + n1[running].min()) / 2
        edges = rising_edges(time, n1, level)
        before = edges[(edges > FREE_SETTLE) & (edges < IMPULSE_AT)]
        if len(before) < 3:
            raise ModelError(f"n1 makes only {len(before)} edges between {FREE_SETTLE * 1e9:.3g} ns and the first kick")
        period = float(np.mean(np.diff(before[-5:])))
        instants = IMPULSE_AT + np.arange(IMPULSE_PHASES) * period / (STAGES * IMPULSE_PHASES)
        kicked_stop = off_grid(instants[-1] + (SETTLE_EDGES + READ_EDGES + 1.5) * period)
        if kicked_stop > stop:
            raise ModelError(f"the ring runs at {1e-9 / period:.4g} GHz, below the {SLOWEST_F0 / 1e9:.3g} GHz "
                             f"that the reference run is long enough for")
        return {"edges": edges, "level": level, "period": period, "instants": instants, "stop": kicked_stop,
                "block": free_figures(record)}

    def kick(self, code, reference, index, charge):
        """n1 edges of the kicked run at one of the reference's instants."""
        sign = "plus" if charge > 0 else "minus"
        name = f"model_kick_{sign}_{abs(charge) * 1e15:g}fc_{index:02d}".replace(".", "p")
        record = self.kicked_run(name, code, reference["stop"], reference["instants"][index], charge)
        # Edges are taken at the reference's level. A level from the kicked run's own
        # extremes moves with the kick's spike on n1, which put up to 32 mrad on a shift at 85 C.
        return rising_edges(record["time"], record["n1"], reference["level"])

    def injection(self, code, fin=CENTER):
        """Locked run at the nominal code: the rail's input tone, block powers and the locked waveforms."""
        stop = INJECTION_ON + INJECTION_CYCLES * STAGES / fin
        names = NODES + ("rail", "iring", "idac", "ifeed", "iinput", "igm", "ivddo") + OUTPUTS + BUFFER_NODES
        control = [f"alterparam code = {code}", f"alterparam fin = {fin:.12g}",
                   f"alterparam ton = {INJECTION_ON:.6g}", "reset", f"tran 2p {stop:.6g} 0 $&tmax"]
        record = self.run("model_injection", names, control)

        time = record["time"]
        start = stop - WINDOW_CYCLES * STAGES / fin
        def mean(name):
            return window_mean(time, record[name], start, stop)

        edges = rising_edges(time, record["lo000"], self.vddo / 2)
        edges = edges[edges > start - 2 * STAGES / fin]
        periods = np.diff(edges)
        locked = len(periods) >= WINDOW_CYCLES and abs(np.mean(periods) * fin / STAGES - 1) < LOCK_TOLERANCE
        figures = {
            "rail_swing": abs(tone(time, record["rail"], fin, start, stop)),
            "load_current_fin": abs(tone(time, record["iring"], fin, start, stop)),
            "locked": int(locked),
            "power_mw": {block: self.supply * mean(f"i{block}") * 1e3 for block in ("dac", "feed", "input", "gm")},
        }
        figures["power_mw"]["buffers"] = -self.vddo * mean("ivddo") * 1e3
        return figures, record

    def node_noise(self, code, f0):
        """White noise current (A^2/Hz) of one stage at the ring's balance point, from .noise.

        n2 and n3 are held at the balance voltage, so n1 sees its own load and pull-down only.
        """
        control = ["alterparam amplitude = 0", f"alterparam code = {code}", "reset", "op"]
        balance = self.run("model_balance", ("n1",), control, scale=())["n1"]
        hold = float(balance[-1])
        extra = [f"vhold2 xdut.n2 0 {hold:.6g}", f"vhold3 xdut.n3 0 {hold:.6g}", "iprobe 0 xdut.n1 dc 0 ac 1"]
        control = ["alterparam amplitude = 0", f"alterparam code = {code}", "reset",
                   f"noise v(xdut.n1) iprobe lin 1 {f0:.6g} {f0:.6g}", "setplot noise1",
                   "let density = inoise_spectrum", "wrdata model_noise.txt density"]
        # A save list leaves .noise with nothing to write, so this run saves nothing.
        self._run("model_noise", control, top=self.top, extra=extra, saved=None)
        density = read_record(self.folder / "model_noise.txt", ("frequency", "density"))["density"]
        return float(density[0]) ** 2


def main():
    bench = ModelBench()
    code = bench_code()
    with ThreadPoolExecutor(max_workers=2) as pool:
        free_job = pool.submit(bench.free_blocks, CODES)
        reference = pool.submit(bench.impulse_reference, code).result()
        charges = [sign * charge for charge in (IMPULSE_CHARGE, CHECK_CHARGE) for sign in (1, -1)]
        kick_jobs = {charge: [pool.submit(bench.kick, code, reference, index, charge)
                              for index in range(0, IMPULSE_PHASES, 1 if abs(charge) == IMPULSE_CHARGE else CHECK_EVERY)]
                     for charge in charges}
        injection_job = pool.submit(bench.injection, code)
        free = free_job.result()
        noise_job = pool.submit(bench.node_noise, code, free[code]["f0"])
        edges = {charge: [job.result() for job in jobs] for charge, jobs in kick_jobs.items()}
        injection, record = injection_job.result()
        density = noise_job.result()

    sensitivity, impulse = impulse_figures(reference, edges)
    figures = lock_model(free, code, sensitivity, injection["rail_swing"], density)
    figures.update(impulse)
    figures["code"] = code
    figures["locked_nominal"] = injection["locked"]
    figures["load_current_fin_ma"] = injection["load_current_fin"] * 1e3
    figures["rail_swing_mv"] = injection["rail_swing"] * 1e3
    for block, power in injection["power_mw"].items():
        figures[f"power_{block}_mw"] = power
    figures["power_mw"] = sum(injection["power_mw"].values())

    # mismatch estimate, on the locked run only
    if injection["locked"]:
        spacing = estimate_spacing_sigma(record, CENTER)
        figures["spacing_sigma_estimate_deg"] = spacing["spacing_sigma_deg"]
        figures["spacing_ring_estimate_deg"] = spacing["ring_sigma_deg"]
        figures["spacing_buffer_estimate_deg"] = spacing["buffer_sigma_deg"]
    else:
        print(f"note: code {code} does not lock {CENTER / 1e9:.4g} GHz here, so the spacing estimate is left out",
              file=sys.stderr)
    figures["ngspice_runs"] = bench.count
    report(figures)


if __name__ == "__main__":
    run_command(main)
