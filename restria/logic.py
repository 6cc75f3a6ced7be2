"""Command benches of the start-up search logic."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases" / "search"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)$")

# sources, top module and the figures each bench must print
BENCHES = {
    "bench": (["restria_search.sv", "tb/restria_search_tb.sv"], "restria_search_tb",
              ["failures", "listed_misses", "listed_passes", "cases", "search_time_us",
               "drop_time_us", "recovery_time_us", "timeout"]),
    "reset": (["restria_search.sv", "tb/restria_search_reset_tb.sv"], "restria_search_reset_tb",
              ["unknown_outputs", "checks", "timeout"]),
}


class LogicError(Exception):
    pass


# figures

def read_figures(text, where="output", notes=("#",)):
    """Figures printed one a line as "name = number"; lines starting with a note mark are skipped."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith(notes):
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogicError(f"{where} line {number} is not a figure: {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise LogicError(f"{where} prints {name} twice")
        figures[name] = value
    return figures


def check_figures(figures, required, where="bench"):
    if figures.get("timeout", 0) != 0:
        raise LogicError(f"{where} reached its cycle limit")
    missing = [name for name in required if name not in figures]
    if missing:
        raise LogicError(f"{where} did not print {', '.join(missing)}")
    return {name: figures[name] for name in required}


# benches

def run_bench(name, folder):
    sources, top, required = BENCHES[name]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(program)] + [str(RTL / source) for source in sources],
        capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(program), f"+cases={CASES}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed on {top} (exit {run.returncode}):\n{run.stderr}")
    return check_figures(read_figures(run.stdout, top), required, top), run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m restria.logic")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in BENCHES:
        bench = commands.add_parser(name)
        bench.add_argument("folder", nargs="?", help="working folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR") or args.folder
        if not folder:
            raise LogicError("no working folder: set SIGNOFF_DIR or give one")
        figures, output = run_bench(args.command, folder)
    except (LogicError, OSError) as error:
        print(f"logic {args.command}: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("#"):
            print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
