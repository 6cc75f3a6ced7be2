"""Temperature-hold record: the start-up search's code at one temperature, held at the other ends."""

import argparse
import csv
import io
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from restria.figures import read_figures
from restria.lock import START_PHASES
from restria.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "sweeps" / "temperature_hold.toml"
OUT = ROOT / "build" / "signoff" / "temperature_hold"
DOC = ROOT / "doc"
CASES = ROOT / "tests" / "cases" / "search"

# The model prints each code's range_pct as a share of 4.725 GHz, which is also the target.
TARGET_GHZ = 4.725
TEMPERATURES = (-40.0, 27.0, 85.0)
CHECKED_AT = {-40.0: (85.0,), 27.0: (-40.0, 85.0), 85.0: (-40.0,)}
LOCK_FIGURES = ("locked_4725", "code_4725", "unlocked_start_phases")

CSV_HEADER = ["corner", "search_temp_c", "code", "check_temp_c", "model_locks", "locked_4725",
              "unlocked_start_phases", "phase_error_deg", "lock_cycles", "free_three_f0_ghz", "result", "run"]


class ChoiceError(ValueError):
    """Lock bands from which the search rule cannot name a code."""


# The code-choice rule

def model_bands(figures, reference=TARGET_GHZ):
    """Input lock band (low, high) in GHz of every code, from the model bench's printed figures.

    A code's band is centred on its 3 f0 and range_pct / 100 times the reference wide.
    """
    pattern = re.compile(r"code(\d+)_(three_f0_ghz|range_pct)")
    found = {}
    for name, value in figures.items():
        match = pattern.fullmatch(name)
        if match:
            found.setdefault(int(match.group(1)), {})[match.group(2)] = value
    if not found:
        raise MeasurementError("no codeNN_three_f0_ghz or codeNN_range_pct figures")

    codes = sorted(found)
    gaps = sorted(set(range(codes[0], codes[-1] + 1)) - set(codes))
    if gaps:
        raise MeasurementError(f"no figures of code {', '.join(map(str, gaps))} "
                               f"between codes {codes[0]} and {codes[-1]}")
    bands = {}
    for code in codes:
        missing = [name for name in ("three_f0_ghz", "range_pct") if name not in found[code]]
        if missing:
            raise MeasurementError(f"code {code} has no code{code:02d}_{missing[0]}")
        three_f0, share = found[code]["three_f0_ghz"], found[code]["range_pct"]
        if three_f0 <= 0 or share <= 0:
            raise MeasurementError(f"code {code}: 3 f0 {three_f0:.4g} GHz and range {share:.4g}% give no band")
        half = share / 100 * reference / 2
        bands[code] = (three_f0 - half, three_f0 + half)
    return bands


def locking_runs(bands, target=TARGET_GHZ):
    """Runs of neighbouring codes whose lock band holds the target, each from its lowest code."""
    runs = []
    for code in sorted(bands):
        low, high = bands[code]
        if not low < high:
            raise ChoiceError(f"code {code} has an empty lock band, {low:.4g} to {high:.4g} GHz")
        if low <= target <= high:
            if runs and runs[-1][-1] == code - 1:
                runs[-1].append(code)
            else:
                runs.append([code])
    return runs


def describe(run):
    return f"code {run[0]}" if len(run) == 1 else f"codes {run[0]} to {run[-1]}"


def choose_code(bands, target=TARGET_GHZ, found=None):
    """The code that the start-up search holds, from the lock band (GHz) of each code.

    Within the run of neighbouring codes that lock the target, it is the middle code,
    rounded towards the slow end. found names the code that the search landed on, which
    picks the run where several lock.
    """
    runs = locking_runs(bands, target)
    if not runs:
        nearest = min(bands, key=lambda code: min(abs(edge - target) for edge in bands[code]))
        low, high = bands[nearest]
        raise ChoiceError(f"no code locks {target:g} GHz (nearest is code {nearest}, {low:.4g} to {high:.4g} GHz)")
    if found is not None:
        runs = [run for run in runs if found in run]
        if not runs:
            raise ChoiceError(f"code {found} does not lock {target:g} GHz")
    if len(runs) > 1:
        raise ChoiceError(f"{' and '.join(describe(run) for run in runs)} lock {target:g} GHz in separate runs, "
                          f"so the code the search lands on must pick one")
    run = runs[0]

    # The fast end is the code of highest 3 f0, at one end of the run when the tuning is monotonic.
    centres = [sum(bands[code]) / 2 for code in run]
    pairs = list(zip(centres, centres[1:]))
    if all(low < high for low, high in pairs):
        slow_to_fast = run
    elif all(low > high for low, high in pairs):
        slow_to_fast = run[::-1]
    else:
        raise ChoiceError(f"the tuning is not monotonic over {describe(run)}, so the run has no fast end")
    return slow_to_fast[(len(run) - 1) // 2]


def landing(bands, target=TARGET_GHZ, top=15):
    """The code that the search's bisection lands on, or None: it starts at the middle code
    and moves up from a code that runs slow and down from one that runs fast."""
    low, high, code = 0, top, (top + 1) // 2
    while True:
        band_low, band_high = bands[code]
        if band_low <= target <= band_high:
            return code
        if sum(bands[code]) / 2 < target:
            if code == high:
                return None
            low = code + 1
        else:
            if code == low:
                return None
            high = code - 1
        code = (low + high + 1) // 2


# Plan of the record

@dataclass(frozen=True)
class Choice:
    corner: str
    temp: float
    code: int | None
    note: str = ""
    # set when the run's ends were found on transistors
    model_code: int | None = None
    fast: int | None = None
    probed: tuple = ()
    slow: int | None = None


def choices(bands, corners):
    """The search's code at every corner and search temperature, from bands[(corner, temp)]."""
    made = []
    for corner in corners:
        for temp in TEMPERATURES:
            try:
                made.append(Choice(corner, temp, choose_code(bands[corner, temp])))
            except ChoiceError as error:
                made.append(Choice(corner, temp, None, str(error)))
    return made


# Both ends on transistors
# The model's bands read wide at codes away from the nominal one, so its ends can be codes
# that the transistors do not lock, and the search, which counts the real output, would
# take another code. Both ends are therefore walked on transistors at the search
# temperature. The fast end starts from the model's fast end: down while a code misses, up
# while the next code holds. The slow end starts from the model's slow end, or from
# SLOW_SPAN codes below the model's fast end where the model's run is longer, and goes down
# while the next code holds and up while a code misses. Both walks go in the same rounds.

SLOW_SPAN = 3


def slow_start(run, fast=None):
    """The first code of the slow-end walk, kept at or below a fast end already found."""
    start = max(min(run), max(run) - SLOW_SPAN)
    return start if fast is None else min(start, fast)


def slow_end(start, probed, fast=None, top=15):
    """(slow end, None) once the transistors decide it, or (None, code to hold next).

    start is the walk's first code and probed maps each code held on transistors at this
    temperature to whether it holds. The walk up stops at the fast end once that is known.
    (None, None) means no code from start up to the fast end holds.
    """
    code = start
    if code not in probed:
        return None, code
    if probed[code]:
        while code > 0:
            if code - 1 not in probed:
                return None, code - 1
            if not probed[code - 1]:
                break
            code -= 1
        return code, None
    while fast is None or code < fast:
        if code >= top:
            return None, None
        code += 1
        if code not in probed:
            return None, code
        if probed[code]:
            return code, None
    return None, None


def fast_end(run, probed, top=15):
    """(fast end, None) once the transistors decide it, or (None, code to hold next).

    run is the model's run of locking codes in rising frequency, probed maps each code
    held on transistors at this temperature to whether it holds. (None, None) means no
    code of the run holds.
    """
    code = max(run)
    if code not in probed:
        return None, code
    if probed[code]:
        while code < top:
            if code + 1 not in probed:
                return None, code + 1
            if not probed[code + 1]:
                break
            code += 1
        return code, None
    while code > min(run):
        code -= 1
        if code not in probed:
            return None, code
        if probed[code]:
            return code, None
    return None, None


def transistor_choice(corner, temp, table, probed, target=TARGET_GHZ):
    """The search's code at one point, with both ends of its run held on transistors.

    Returns the choice and the codes still to hold at this temperature.
    """
    # Where the model's bands give separate runs, the bisection picks the one the search takes.
    try:
        model_code = choose_code(table, target, landing(table, target))
    except ChoiceError as error:
        return Choice(corner, temp, None, str(error)), []
    run = next(run for run in locking_runs(table, target) if model_code in run)
    centres = [sum(table[code]) / 2 for code in run]
    if any(low >= high for low, high in zip(centres, centres[1:])):
        return Choice(corner, temp, None, f"the model's tuning falls over {describe(run)}, so the ends "
                      f"are not walked on transistors", model_code), []
    tried = tuple(sorted(probed.items()))
    fast, fast_needed = fast_end(run, probed)
    if fast is None and fast_needed is None:
        return Choice(corner, temp, None, f"no code of the model's {describe(run)} holds on transistors",
                      model_code, None, tried), []
    slow, slow_needed = slow_end(slow_start(run, fast), probed, fast)
    needed = sorted({code for code in (fast_needed, slow_needed) if code is not None})
    if needed:
        waiting = " and ".join(f"code {code}" for code in needed)
        return Choice(corner, temp, None, f"{waiting} not yet held at {temp:g} C", model_code, fast, tried), needed
    if slow is None:
        return Choice(corner, temp, None, f"the slow-end walk found no holding code below the fast end {fast}",
                      model_code, fast, tried), []
    return Choice(corner, temp, (slow + fast) // 2, "", model_code, fast, tried, slow), []


def transistor_choices(bands, corners, results):
    """The search's code at every point and the probes still needed, as (temp, code, corner)."""
    made, needed = [], []
    for corner in corners:
        for temp in TEMPERATURES:
            probed = {code: result == "holds" for (where, at, code), (_, result, _) in results.items()
                      if where == corner and at == temp and not result.startswith("no result")}
            choice, codes = transistor_choice(corner, temp, bands[corner, temp], probed)
            made.append(choice)
            needed += [(temp, code, corner) for code in codes]
    return made, needed


def checks(made):
    """Held-code lock runs, grouped as (check temperature, code, corners), one signoff sim each."""
    groups = {}
    for choice in made:
        if choice.code is None:
            continue
        for temp in CHECKED_AT[choice.temp]:
            groups.setdefault((temp, choice.code), set()).add(choice.corner)
    return [(temp, code, sorted(corners)) for (temp, code), corners in sorted(groups.items())]


def temp_label(temp):
    return f"m{-temp:g}C" if temp < 0 else f"{temp:g}C"


def lock_folder(out, temp, code):
    return Path(out) / f"lock_{temp_label(temp)}_code{code:02d}"


def lock_command(out, temp, code, corners, config=CONFIG):
    # Paths are given from the project root, where make runs the command.
    folder = lock_folder(out, temp, code)
    return (f"signoff sim {relative(config)} lock --corner {','.join(corners)} --at temp={temp:g} "
            f"--at code={code} -j 2 --out {relative(folder)}")


def point_folder(out, temp, code, corner):
    """Folder of one held-code run at one corner, for the probes and checks that the scan reads."""
    return Path(out) / f"lock_{temp_label(temp)}_code{code:02d}_{corner}"


def point_command(out, temp, code, corner, config=CONFIG):
    folder = point_folder(out, temp, code, corner)
    return (f"signoff sim {relative(config)} lock --corner {corner} --at temp={temp:g} --at code={code} "
            f"-j 2 --out {relative(folder)}")


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Runs

def config_corners(config=CONFIG):
    with open(config, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def config_limits(config=CONFIG):
    """Limits of the config's lock rows, keyed by the lock bench's figure name."""
    with open(config, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max"))
            for row in rows if row["figure"].startswith("lock.")}


def run_corner(folder, corners):
    """The configuration's corner that a signoff run folder's name starts with."""
    name = Path(folder).name
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if len(matches) != 1:
        raise MeasurementError(f"{folder}: its name matches {len(matches)} corners of the configuration")
    return matches[0]


def run_point(folder):
    """Temperature and any held code of one signoff run, from its header."""
    path = Path(folder) / "header.spice"
    try:
        header = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    temp = re.search(r"(?im)^\.temp\s+(\S+)", header)
    code = re.search(r"(?im)^\.param\s+code\s*=\s*(\S+)", header)
    if not temp:
        raise MeasurementError(f"{path}: no .temp line")
    return float(temp.group(1)), None if code is None else float(code.group(1))


def read_model(folder, corners):
    """Lock bands of every code at every corner and temperature, from the model runs under folder."""
    runs = Path(folder) / "spec" / "model"
    if not runs.is_dir():
        raise MeasurementError(f"{runs}: no model runs")
    bands = {}
    for run in sorted(path for path in runs.iterdir() if path.is_dir()):
        corner = run_corner(run, corners)
        temp, _ = run_point(run)
        if (corner, temp) in bands:
            raise MeasurementError(f"{run}: a second model run of {corner} at {temp:g} C")
        try:
            bands[corner, temp] = model_bands(read_figures(run / "command.log"))
        except MeasurementError as error:
            raise MeasurementError(f"{run / 'command.log'}: {error}") from None
    missing = [f"{corner} at {temp:g} C" for corner in corners for temp in TEMPERATURES if (corner, temp) not in bands]
    if missing:
        raise MeasurementError(f"{runs}: no model run of {', '.join(missing)}")
    return bands


def read_results(out, corners, limits):
    """Every held-code run under out, as (corner, temp, code) -> (figures, result, run folder).

    A run that cannot be read stands as 'no result' with its reason. Two runs of one
    point are refused, because the record could not say which one it took.
    """
    results = {}
    for folder in sorted(path for path in Path(out).glob("lock_*") if path.is_dir()):
        runs = folder / "spec" / "lock"
        if not runs.is_dir():
            continue
        for run in sorted(path for path in runs.iterdir() if path.is_dir()):
            corner = run_corner(run, corners)
            temp, code = run_point(run)
            if code is None or code != int(code):
                raise MeasurementError(f"{run}: no held code in its header")
            key = (corner, temp, int(code))
            if key in results:
                raise MeasurementError(f"{run}: a second held run of {corner} at {temp:g} C with code {int(code)}, "
                                       f"beside {results[key][2]}")
            try:
                figures = read_figures(run / "command.log")
                missing = [name for name in LOCK_FIGURES if name not in figures]
                if missing:
                    raise MeasurementError(f"{run / 'command.log'}: no {', '.join(missing)}")
                results[key] = (figures, judge(figures, limits), relative(folder))
            except MeasurementError as error:
                results[key] = (None, f"no result: {error}", relative(folder))
    return results


def held_checks(made, results):
    """The other-end runs that the chosen codes still need, as (temp, code, corner)."""
    needed = []
    for choice in made:
        if choice.code is None:
            continue
        for temp in CHECKED_AT[choice.temp]:
            if (choice.corner, temp, choice.code) not in results:
                needed.append((temp, choice.code, choice.corner))
    return sorted(set(needed))


# Record

@dataclass
class Check:
    choice: Choice
    temp: float
    model_locks: int
    figures: dict | None
    result: str
    run: str


def judge(figures, limits):
    """Plain words for a held-code run: 'holds', or what it misses."""
    if not figures["locked_4725"]:
        return "miss: no lock"
    if figures["unlocked_start_phases"]:
        return f"miss: {figures['unlocked_start_phases']:g} of {len(START_PHASES)} start phases unlocked"
    misses = []
    for name, (low, high) in limits.items():
        if name in LOCK_FIGURES:
            continue
        if name not in figures:
            misses.append(f"no {name}")
        elif low is not None and figures[name] < low or high is not None and figures[name] > high:
            misses.append(f"{name} {figures[name]:.4g}")
    return "holds" if not misses else "miss: " + ", ".join(misses)


def transistor_record(bands, made, results, out=OUT):
    """Every other-end check of the chosen codes, from the scanned held runs."""
    rows = []
    for choice in made:
        if choice.code is None:
            continue
        for temp in CHECKED_AT[choice.temp]:
            low, high = bands[choice.corner, temp][choice.code]
            model_locks = int(low <= TARGET_GHZ <= high)
            key = (choice.corner, temp, choice.code)
            if key in results:
                figures, result, run = results[key]
                rows.append(Check(choice, temp, model_locks, figures, result, run))
            else:
                run = relative(point_folder(out, temp, choice.code, choice.corner))
                rows.append(Check(choice, temp, model_locks, None, "no result: not run", run))
    return rows


def run_commands(results, out, config):
    """The command of every run folder the record read, by folder name."""
    groups = {}
    for (corner, temp, code), (_, _, folder) in results.items():
        groups.setdefault(folder, (temp, code, []))[2].append(corner)
    commands = {}
    for folder, (temp, code, corners) in sorted(groups.items()):
        name = Path(folder).name
        if len(corners) == 1 and name == point_folder(out, temp, code, corners[0]).name:
            commands[name] = point_command(out, temp, code, corners[0], config)
        else:
            commands[name] = lock_command(out, temp, code, sorted(corners), config)
    return commands


def number(value, digits=4):
    if value is None:
        return ""
    return f"{value:.{digits}g}"


def csv_text(rows, generator):
    stream = io.StringIO()
    stream.write(f"# generated by {generator}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(CSV_HEADER)
    for row in rows:
        figures = row.figures or {}
        writer.writerow([row.choice.corner, f"{row.choice.temp:g}", row.choice.code, f"{row.temp:g}", row.model_locks,
                         *(number(figures.get(name)) for name in CSV_HEADER[5:10]), row.result, row.run])
    return stream.getvalue()


def codes_text(table):
    runs = locking_runs(table)
    return ", ".join(str(run[0]) if len(run) == 1 else f"{run[0]} to {run[-1]}" for run in runs) or "none"


def markdown(bands, made, rows, corners, commit, model_command, out, config, generator, results):
    lines = [
        "# Temperature hold",
        "",
        f"Generated by {generator}. Do not edit by hand.",
        "",
        "The start-up search picks the tuning code at whatever temperature the die is at, and it must still lock "
        "4.725 GHz when the die later sits at the other end of -40 to 85 C. It finds the run of neighbouring "
        "codes that lock 4.725 GHz and takes its middle code, rounded towards the slow end (the lower code, "
        "because the frequency rises with the code). At ss a held code slows as the die warms and at ff it "
        "speeds up, so the code needs room on both sides of the run.",
        "",
        "We find each run on transistors at each process corner and both supply ends (vddo equal to vdd) at "
        "-40, 27 and 85 C, and hold the chosen code in the lock bench at the other temperature end, or at both "
        "ends for a code chosen at 27 C. A code holds when it locks from all four start phases within the "
        "lock-time and phase-error limits of the specification. The model's own answer at the held temperature "
        "stands beside the transistors'.",
        "",
        "The model's bands read wide at codes away from the nominal one, so it only proposes where each walk "
        "starts. The fast-end walk starts at the model's fast end and goes down while a code misses and up while "
        "the next code holds. The slow-end walk starts at the model's slow end, or "
        f"{SLOW_SPAN} codes below the model's fast end where the model's run is longer, and goes down while the "
        "next code holds and up while a code misses.",
        "",
        "## Runs",
        "",
        f"Every figure comes from commit {commit}. The model's figures come from `{model_command}`, and each "
        "held-code figure from the run named in its row (the commands are listed under Held-code runs).",
        "",
        "## Codes that lock 4.725 GHz in the model",
        "",
        "| Corner | -40 C | 27 C | 85 C | At all three |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        sets = [{code for run in locking_runs(bands[corner, temp]) for code in run} for temp in TEMPERATURES]
        common = sorted(set.intersection(*sets))
        lines.append(f"| {corner} | " + " | ".join(codes_text(bands[corner, temp]) for temp in TEMPERATURES)
                     + f" | {', '.join(map(str, common)) or 'none'} |")

    lines += [
        "",
        "## Run ends on transistors",
        "",
        "| Corner | Searched at | Model's run | Model's code | Held at the search temperature | Slow end | "
        "Fast end | Search's code |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for choice in made:
        tried = ", ".join(f"{code} {'holds' if holds else 'misses'}" for code, holds in choice.probed) or "none"
        lines.append(f"| {choice.corner} | {choice.temp:g} C | {codes_text(bands[choice.corner, choice.temp])} | "
                     f"{'' if choice.model_code is None else choice.model_code} | {tried} | "
                     f"{'' if choice.slow is None else choice.slow} | "
                     f"{'' if choice.fast is None else choice.fast} | "
                     f"{'none' if choice.code is None else choice.code} |")

    lines += [
        "",
        "## Chosen codes at the other end",
        "",
        "| Corner | Searched at | Code | Held at | Model locks | Locked | Unlocked phases | Lock cycles "
        "| Phase error (deg) | Free 3 f0 (GHz) | Result | Run |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        figures = row.figures or {}
        cells = [row.choice.corner, f"{row.choice.temp:g} C", str(row.choice.code), f"{row.temp:g} C",
                 "yes" if row.model_locks else "no",
                 *(number(figures.get(name)) for name in ("locked_4725", "unlocked_start_phases", "lock_cycles",
                                                           "phase_error_deg", "free_three_f0_ghz")),
                 row.result.replace("|", "/"), f"`{Path(row.run).name}`"]
        lines.append("| " + " | ".join(cells) + " |")

    misses = [f"- {choice.corner} at {choice.temp:g} C gives the search no code, because {choice.note}."
              for choice in made if choice.code is None]
    misses += [f"- {row.choice.corner} with code {row.choice.code}, chosen at {row.choice.temp:g} C, does not hold "
               f"at {row.temp:g} C ({row.result.removeprefix('miss: ')})." for row in rows if row.result != "holds"]
    lines += ["", "## Misses", ""]
    lines += misses or ["Every chosen code holds at the other end."]

    lines += ["", "## Held-code runs", "", "| Run | Command |", "|---|---|"]
    for name, command in run_commands(results, out, config).items():
        lines.append(f"| `{name}` | `{command}` |")
    return "\n".join(lines) + "\n"


# Case tables of the logic bench
# The bench's behavioural divider locks a code when its free-running 3 f0 lies within a
# band below and above 4.725 GHz. Each point's band edges lie halfway between the offsets
# of the run's ends and of their first missing neighbours on transistors, so the bench's
# run at that point is the transistors' run. Past code 0 or 15 the edge is half a step out.

CASE_HEADER = "code,three_f0_ghz,below_pct,above_pct"


def case_edges(table, slow, fast, target=TARGET_GHZ):
    """(below, above) in percent of the target, from the model's 3 f0 and the run's ends."""
    offsets = {code: 100 * ((low + high) / 2 - target) / target for code, (low, high) in table.items()}
    codes = sorted(offsets)
    if any(offsets[low] >= offsets[high] for low, high in zip(codes, codes[1:])):
        raise ChoiceError("the model's free-running 3 f0 does not rise with the code, so no band fits the run")
    if fast < codes[-1]:
        above = (offsets[fast] + offsets[fast + 1]) / 2
    else:
        above = offsets[fast] + (offsets[fast] - offsets[fast - 1]) / 2
    if slow > codes[0]:
        below = -(offsets[slow] + offsets[slow - 1]) / 2
    else:
        below = -offsets[slow] + (offsets[slow + 1] - offsets[slow]) / 2
    if above < 0 or below < 0:
        raise ChoiceError(f"codes {slow} to {fast} do not straddle {target:g} GHz in the model's 3 f0")
    return below, above


def write_cases(bands, made, commit, out):
    """One case table for each point of the record, named corner_temperature.csv."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for choice in made:
        if choice.slow is None or choice.fast is None:
            raise ChoiceError(f"{choice.corner} at {choice.temp:g} C has no run on transistors: {choice.note}")
        table = bands[choice.corner, choice.temp]
        below, above = case_edges(table, choice.slow, choice.fast)
        lines = [f"# generated by python3 -m restria.temperature cases from the temperature-hold record on "
                 f"commit {commit}: run {choice.slow} to {choice.fast} on transistors, free-running 3 f0 "
                 f"from the model's block runs", CASE_HEADER]
        lines += [f"{code},{sum(table[code]) / 2:.6g},{below:.4g},{above:.4g}" for code in sorted(table)]
        path = out / f"{choice.corner}_{temp_label(choice.temp)}.csv"
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m restria.temperature",
                                     description="Plan and write the temperature-hold record.")
    parser.add_argument("step", choices=("probes", "checks", "record", "cases"),
                        help="probes: print the next round of run-end walks at the search temperatures; "
                             "checks: print the runs of the chosen codes at the other ends; "
                             "record: write the doc and CSV; cases: write the logic bench's case tables")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the model and held-code runs")
    parser.add_argument("--commit", help="commit the runs were made on (record)")
    parser.add_argument("--model-command", help="the signoff command of the model runs (record)")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--cases", type=Path, default=CASES, help="folder of the logic bench's case tables (cases)")
    args = parser.parse_args(argv)
    if args.step == "record" and not (args.commit and args.model_command):
        parser.error("record needs --commit and --model-command")
    if args.step == "cases" and not args.commit:
        parser.error("cases needs --commit")

    corners = config_corners(args.config)
    limits = config_limits(args.config)
    try:
        bands = read_model(args.out / "model", corners)
        results = read_results(args.out, corners, limits)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    made, probes = transistor_choices(bands, corners, results)
    if args.step == "probes":
        for temp, code, corner in sorted(set(probes)):
            print(point_command(args.out, temp, code, corner, args.config))
        return 0
    if args.step == "checks":
        for temp, code, corner in held_checks(made, results):
            print(point_command(args.out, temp, code, corner, args.config))
        return 0
    if args.step == "cases":
        try:
            for path in write_cases(bands, made, args.commit, args.cases):
                print(f"wrote {relative(path)}")
        except ChoiceError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    rows = transistor_record(bands, made, results, args.out)
    generator = "`python3 -m restria.temperature record` (make temperature-hold)"
    args.doc.mkdir(parents=True, exist_ok=True)
    (args.doc / "temperature_hold.md").write_text(
        markdown(bands, made, rows, corners, args.commit, args.model_command, args.out, args.config, generator,
                 results))
    (args.doc / "temperature_hold.csv").write_text(csv_text(rows, generator.replace("`", "")))

    unknown = [row for row in rows if row.result.startswith("no result")]
    undecided = [choice for choice in made if choice.code is None and choice.model_code is not None]
    misses = sum(row.result != "holds" for row in rows) + sum(choice.code is None for choice in made)
    print(f"{len(rows)} checks, {misses} misses; see {relative(args.doc / 'temperature_hold.md')}")
    for row in unknown:
        print(f"error: {row.choice.corner} at {row.temp:g} C, code {row.choice.code}: {row.result}", file=sys.stderr)
    for choice in undecided:
        print(f"error: {choice.corner} at {choice.temp:g} C: {choice.note}", file=sys.stderr)
    return 1 if unknown or undecided else 0


if __name__ == "__main__":
    sys.exit(main())
