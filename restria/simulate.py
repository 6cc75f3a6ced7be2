"""Trial runs of the divider testbench for the search benches."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from restria.measure import OUTPUTS, measure_divide, measure_free
from restria.post import format_value
from restria.waveform import MeasurementError, read_record, read_stimulus

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "restria.toml"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


def nominal_code(config=CONFIG):
    """The tuning code that the configuration's spice init names."""
    with open(config, "rb") as handle:
        init = tomllib.load(handle).get("spice", {}).get("init", [])
    for line in init:
        match = re.fullmatch(r"\s*set\s+nominal_code\s*=\s*(\d+)\s*", line)
        if match:
            return int(match.group(1))
    raise SimulationError(f"{config}: no 'set nominal_code = N' line in [spice] init")


def bench_code(config=CONFIG):
    """The code a search bench holds: one given with --at code=N, else the nominal code."""
    given = os.environ.get("SIGNOFF_CODE")
    if given is None:
        return nominal_code(config)
    try:
        code = float(given)
    except ValueError:
        raise SimulationError(f"SIGNOFF_CODE = {given!r} is not a code") from None
    if code != int(code) or not 0 <= code <= 15:
        raise SimulationError(f"SIGNOFF_CODE = {given!r} is not a code from 0 to 15")
    return int(code)


def _write_record(path):
    """Control lines that write the outputs and the rail under their plain names."""
    return [*(f"let {name} = v({name})" for name in OUTPUTS),
            "let rail = v(xdut.rail)",
            f"wrdata {path} {' '.join(OUTPUTS)} rail"]


def _saving(control, saved):
    """The control lines with the save list repeated after each reset.

    reset rebuilds the circuit and forgets an earlier save, and every node of the divider
    is then kept in memory.
    """
    lines = []
    for line in control:
        lines.append(line)
        if line.strip().lower() == "reset":
            lines.append(f"save {saved}")
    return lines


def deck_text(name, control, header, netlist, root=ROOT, top=None, extra=(),
              saved="v(lo000) v(lo120) v(lo240) v(xdut.rail)", fixture=None):
    """Text of one search deck around its control lines."""
    # The defaults come before the sign-off header, because ngspice keeps the last
    # definition of a parameter and signoff repeats nothing after a command's deck.
    return "\n".join([
        f"restria {name}",
        f".include {root}/benches/defaults.spice",
        f".include {header}",
        f".include {netlist}",
        f".include {top or root / 'spice' / 'restria.spice'}",
        f".include {fixture or root / 'benches' / 'fixture.spice'}",
        *extra,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *([f"save {saved}"] if saved else []),
        *(_saving(control, saved) if saved else control),
        ".endc",
        ".end",
        ""])


class Testbench:
    """One ngspice session a call, on the corner that signoff hands the command."""

    def __init__(self, folder=None, reltol=None):
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        # a later .options line overrides the configuration's own
        self.options = [f".options reltol={reltol:g}"] if reltol else []
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vddo = float(os.environ["SIGNOFF_VDDO"])
        self.count = 0
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def _run(self, name, control, **options):
        deck = self.folder / f"{name}.sp"
        options["extra"] = [*self.options, *options.get("extra", ())]
        deck.write_text(deck_text(name, control, self.header, self.netlist, **options))
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^\s*Error|fatal error|aborted", text, re.M):
            raise SimulationError(f"ngspice failed on {deck}; see {log}")
        self.count += 1

    def _stimulus(self, name, **settings):
        path = self.folder / f"{name}.stimulus.txt"
        path.write_text("".join(f"{key} = {value!r}\n" for key, value in settings.items()))
        return read_stimulus(path)

    def free_running(self, codes, cycles=30):
        """Three times the free-running frequency of each code, with the mean rail, in one session."""
        # long enough for the slowest code at ss cold, about 1.2 GHz
        stop = 5e-9 + (cycles + 3) / 1.0e9
        control = ["alterparam amplitude = 0"]
        for code in codes:
            control += [
                f"alterparam code = {code}",
                "reset",
                f"tran 2p {stop:.4g} 0 $&tmax",
                *_write_record(f"free{code:02d}.txt"),
            ]
        self._run("free", control)

        stimulus = self._stimulus("free", vddo=self.vddo)
        table = {}
        for code in codes:
            record = read_record(self.folder / f"free{code:02d}.txt", ("time",) + OUTPUTS, ("rail",))
            figures = measure_free(record, stimulus, cycles)
            window = record["time"] > record["time"][-1] - 5e-9
            table[code] = (figures["three_f0_ghz"], float(record["rail"][window].mean()))
        return table

    def trial(self, name, code, fin, phase=0.0, cycles=150, ton=20e-9):
        """One locking run; returns the divide figures of its record.

        150 output cycles leave the last 40 clear of a lock that takes up to 110.
        """
        stop = ton + cycles * 3 / fin
        self._run(name, [
            f"alterparam code = {code}",
            f"alterparam fin = {fin:.12g}",
            f"alterparam phase = {phase:.6g}",
            f"alterparam ton = {ton:.6g}",
            "reset",
            f"tran 2p {stop:.6g} 0 $&tmax",
            *_write_record(f"{name}.txt"),
        ])
        stimulus = self._stimulus(name, fin=fin, t_on=ton, vddo=self.vddo)
        record = read_record(self.folder / f"{name}.txt", ("time",) + OUTPUTS, ("rail",))
        # A search trial needs the lock alone, so an odd edge near a lock edge cannot stop it.
        return measure_divide(record, stimulus, shape=False)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}", flush=True)


def run_command(main):
    """Run a bench's main, turning a failed simulation or measurement into a plain exit 1."""
    try:
        main()
    except (MeasurementError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


__all__ = ["MeasurementError", "SimulationError", "Testbench", "bench_code", "deck_text", "nominal_code", "report",
           "run_command"]
