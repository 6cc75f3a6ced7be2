"""The whole divider with restria_search in ngspice through d_cosim, as a command bench."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from restria.measure import OUTPUTS, lock, rising_edges, spacing, worst_spacing
from restria.simulate import SimulationError, Testbench, report, run_command
from restria.waveform import MeasurementError, read_record

ROOT = Path(__file__).resolve().parent.parent
CODE_BITS = ("code0", "code1", "code2", "code3")
LOGIC = [ROOT / "rtl" / "restria_search.sv", ROOT / "rtl" / "restria_search_cosim.sv"]

# A code word must stand this long to count as a change, so that bits settling one
# after another at a carry are not read as extra steps.
CODE_STEADY = 1e-9
LOCK_CYCLES = 40


# Measurement

def code_words(time, bits, vdd):
    """The code word at each sample, with code0 as its least significant bit."""
    word = np.zeros(len(time), dtype=int)
    for weight, bit in enumerate(bits):
        word += (np.asarray(bit, dtype=float) > vdd / 2).astype(int) << weight
    return word


def code_steps(time, word, steady=CODE_STEADY):
    """Times and values of the code words that stood at least steady, in order."""
    time = np.asarray(time, dtype=float)
    starts = np.concatenate([[0], np.flatnonzero(np.diff(word)) + 1])
    ends = np.concatenate([starts[1:], [len(word)]])
    steps = []
    for start, end in zip(starts, ends):
        stop = time[end] if end < len(time) else np.inf
        if stop - time[start] >= steady and (not steps or steps[-1][1] != word[start]):
            steps.append((float(time[start]), int(word[start])))
    return steps


def measure_search(record, stimulus):
    """Figures of a whole-circuit search run: the code it chose and whether the outputs lock there."""
    for name in ("fin", "vdd", "vddo"):
        if name not in stimulus:
            raise MeasurementError(f"{stimulus.path}: no {name}")
    fin, vdd, vddo = (float(stimulus[name]) for name in ("fin", "vdd", "vddo"))
    time = np.asarray(record["time"], dtype=float)

    steps = code_steps(time, code_words(time, [record[name] for name in CODE_BITS], vdd))
    held_from, code = steps[-1]
    locked_high = np.asarray(record["locked"], dtype=float) > vdd / 2
    rises = np.flatnonzero(np.diff(locked_high.astype(int)) == 1) + 1
    figures = {
        "code": code,
        "code_changes": len(steps) - 1,
        "code_held_from_ns": held_from * 1e9,
        "locked": int(bool(locked_high[-1]) and len(rises) > 0),
    }
    if len(rises):
        figures["locked_rise_ns"] = float(time[rises[-1]]) * 1e9

    edges = {name: rising_edges(time, record[name], vddo / 2) for name in OUTPUTS}
    after = edges["lo000"][edges["lo000"] > held_from]
    if len(after) < LOCK_CYCLES + 1:
        raise MeasurementError(
            f"{record.path}: only {max(len(after) - 1, 0)} lo000 cycles at the held code {code}; "
            f"{LOCK_CYCLES} are needed")
    divided, ratio = lock(after, fin, held_from)
    figures.update({"divided": int(divided), "ratio": ratio})
    if divided:
        error, signed = worst_spacing(spacing(edges["lo000"], edges["lo120"], edges["lo240"]))
        figures.update({"phase_error_deg": error, "spacing_error_deg": signed})
    return figures


# Deck

def fixture_without_codes(text):
    """The bench fixture with its code sources left out, because the logic drives the code pins."""
    lines = text.splitlines()
    kept = [line for line in lines if not re.match(r"\s*vcode\d\s", line, re.I)]
    if len(lines) - len(kept) != len(CODE_BITS):
        raise SimulationError(f"the fixture has {len(lines) - len(kept)} code sources, not {len(CODE_BITS)}")
    return "\n".join(kept) + "\n"


# The cosim wrapper's TARGET of 40 counts is 4.725 GHz / 24 over its 16-cycle window at
# this refclk, so the two must change together.
REFCLK_HZ = 78.75e6
EN_RISE = 5e-9
REFCLK_SHARPNESS = 20
STOP = 5.5e-6


def compile_logic(folder, sources=LOGIC):
    """The cosim wrapper and restria_search compiled for ngspice's Icarus shim."""
    target = Path(folder) / "search.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "restria_search_cosim", "-o", str(target),
                           *(str(path) for path in sources)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise SimulationError(f"iverilog failed on the search logic: {done.stderr.strip()[-2000:]}")
    return target


def logic_lines(vdd, vvp):
    """Sources for refclk and the mode pins, the bridges and the d_cosim instance."""
    return [
        "* reference clock and mode pins, search on and code pins at 0",
        # A pulse source's edges can land on the ring noise's 10 ps breakpoints, and two
        # breakpoints a rounding error apart stopped the run with "timestep too small" at
        # refclk's 125th edge (1.587 us) at every corner. This clock has smooth edges of about 0.2 ns and
        # no breakpoints.
        f"brefclk refclk 0 v = {vdd / 2:.4g}*(1 + tanh({REFCLK_SHARPNESS}*sin(2*pi*{REFCLK_HZ:.6g}*time)))",
        f"vauto auto 0 {vdd}",
        *(f"vpin{bit} pin{bit} 0 0" for bit in range(4)),
        "",
        "* restria_search in Icarus",
        "ainputs [refclk en auto pin3 pin2 pin1 pin0 pclk]"
        " [d_refclk d_en d_auto d_pin3 d_pin2 d_pin1 d_pin0 d_pclk] logic_in",
        f".model logic_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g})",
        "asearch [d_refclk d_en d_auto d_pin3 d_pin2 d_pin1 d_pin0 d_pclk]"
        " [d_code3 d_code2 d_code1 d_code0 d_locked] null search",
        f'.model search d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        "aoutputs [d_code3 d_code2 d_code1 d_code0 d_locked] [drive3 drive2 drive1 drive0 locked] logic_out",
        # A standard cell's output edge into a few gates, in place of the bridges' 1 ns default.
        f".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        *(f"rcode{bit} drive{bit} code{bit} 1k" for bit in range(4)),
    ]


RECORDED = OUTPUTS + CODE_BITS + ("locked",)
SAVED = " ".join(f"v({name})" for name in RECORDED)


def control_lines(vdd, stop, names=RECORDED):
    """The control lines of the search run, from the en and input settings to the record."""
    return [
        f"alterparam ten = {EN_RISE:.6g}",
        "alterparam ton = 0",
        "reset",
        f"stop when v(locked) > {vdd / 2:.4g}",
        # Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, which
        # took 1.5 times the time steps of the transistor benches. xtrtol keeps their 7.
        "set xtrtol=7",
        f"tran 2p {stop:.6g} 0 $&tmax",
        *(f"let {name} = v({name})" for name in names),
        f"wrdata whole.txt {' '.join(names)}",
    ]


class WholeBench(Testbench):
    def search(self, stop=STOP):
        vvp = compile_logic(self.folder)
        vdd = float(os.environ["SIGNOFF_VDD"])
        fixture = fixture_without_codes((ROOT / "benches" / "fixture.spice").read_text())
        (self.folder / "fixture_logic.spice").write_text(fixture + "\n".join(logic_lines(vdd, vvp.name)) + "\n")
        self._run("whole", control_lines(vdd, stop), fixture=self.folder / "fixture_logic.spice", saved=SAVED)
        stimulus = self._stimulus("whole", fin=float(os.environ.get("SIGNOFF_FIN", 4.725e9)), vdd=vdd,
                                  vddo=self.vddo)
        record = read_record(self.folder / "whole.txt", ("time",) + RECORDED)
        return measure_search(record, stimulus)


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number as SPICE reads it, with an optional scale suffix (300n, 1.5u)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*", text, re.I)
    if not match:
        raise SimulationError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1)


def main():
    # --at stop=... shortens the run, to time the deck
    report(WholeBench().search(spice_number(os.environ.get("SIGNOFF_STOP", str(STOP)))))


if __name__ == "__main__":
    run_command(main)
