import contextlib
import io
import re
from pathlib import Path

import pytest

from restria import lock, temperature
from restria.figures import read_figures
from restria.temperature import ChoiceError, checks, choices, choose_code, locking_runs, model_bands
from restria.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def bands_of(centres, width):
    return {code: (centre - width / 2, centre + width / 2) for code, centre in centres.items()}


# the rule

def test_run_of_one_is_its_only_code():
    bands = bands_of({4: 4.40, 5: 4.70, 6: 5.00}, 0.2)
    assert locking_runs(bands) == [[5]]
    assert choose_code(bands) == 5


def test_run_of_two_takes_the_slow_end():
    bands = bands_of({4: 4.45, 5: 4.65, 6: 4.85, 7: 5.05}, 0.3)
    assert locking_runs(bands) == [[5, 6]]
    assert choose_code(bands) == 5


def test_run_of_three_takes_the_middle():
    bands = bands_of({4: 4.45, 5: 4.60, 6: 4.725, 7: 4.85, 8: 5.0}, 0.3)
    assert locking_runs(bands) == [[5, 6, 7]]
    assert choose_code(bands) == 6


def test_run_of_five_takes_the_middle():
    bands = bands_of({code: 4.725 + 0.1 * (code - 6) for code in range(2, 11)}, 0.45)
    assert locking_runs(bands) == [[4, 5, 6, 7, 8]]
    assert choose_code(bands) == 6


def test_run_of_four_rounds_towards_the_slow_end():
    bands = bands_of({code: 4.725 + 0.1 * (code - 6.5) for code in range(2, 11)}, 0.45)
    assert locking_runs(bands) == [[5, 6, 7, 8]]
    assert choose_code(bands) == 6


def test_locking_run_among_codes_that_do_not_lock():
    bands = bands_of({code: 4.0 + 0.12 * code for code in range(16)}, 0.5)
    assert locking_runs(bands) == [[4, 5, 6, 7, 8]]
    assert choose_code(bands) == 6


def test_separate_runs_need_the_code_the_search_found():
    centres = {0: 4.75, 1: 4.72, 2: 4.50, 3: 4.55, 4: 4.60, 5: 4.70, 6: 4.75, 7: 4.80, 8: 5.0}
    bands = bands_of(centres, 0.2)
    assert locking_runs(bands) == [[0, 1], [5, 6, 7]]
    with pytest.raises(ChoiceError, match="separate runs"):
        choose_code(bands)
    assert choose_code(bands, found=6) == 6
    assert choose_code(bands, found=0) == 1
    with pytest.raises(ChoiceError, match="code 3 does not lock"):
        choose_code(bands, found=3)


def test_no_locking_code_fails_plainly():
    bands = bands_of({0: 4.2, 1: 4.4, 2: 5.1}, 0.2)
    with pytest.raises(ChoiceError, match="no code locks 4.725 GHz.*nearest is code 1"):
        choose_code(bands)


def test_band_edges_hold_the_target():
    bands = {3: (4.40, 4.725), 4: (4.725, 5.0)}
    assert choose_code(bands) == 3


def test_codes_given_in_either_order():
    bands = bands_of({code: 4.725 + 0.1 * (code - 6) for code in range(2, 11)}, 0.45)
    backwards = dict(reversed(list(bands.items())))
    assert list(backwards) != list(bands)
    assert choose_code(backwards) == choose_code(bands) == 6


def test_falling_tuning_counts_the_fast_end_by_frequency():
    bands = bands_of({code: 4.725 - 0.1 * (code - 6) for code in range(2, 11)}, 0.45)
    assert locking_runs(bands) == [[4, 5, 6, 7, 8]]
    assert choose_code(bands) == 6
    two = bands_of({5: 4.80, 6: 4.65}, 0.3)
    assert choose_code(two) == 6


def test_tuning_that_turns_inside_the_run_has_no_fast_end():
    bands = bands_of({4: 4.70, 5: 4.76, 6: 4.72}, 0.3)
    with pytest.raises(ChoiceError, match="not monotonic"):
        choose_code(bands)


def test_empty_band_is_refused():
    with pytest.raises(ChoiceError, match="empty lock band"):
        locking_runs({3: (4.8, 4.6)})


# bands from the model's figures

def test_bands_from_a_model_run():
    bands = model_bands(read_figures(CASES / "temperature_model_tt_1v62_27C.txt"))
    assert sorted(bands) == list(range(16))
    half = 11.198 / 100 * 4.725 / 2
    assert bands[7] == pytest.approx((4.70652 - half, 4.70652 + half))
    assert locking_runs(bands) == [[6, 7, 8, 9]]
    assert choose_code(bands) == 7


def test_bands_need_both_figures_of_every_code():
    with pytest.raises(MeasurementError, match="code 1 has no code01_range_pct"):
        model_bands({"code00_three_f0_ghz": 4.6, "code00_range_pct": 10.0, "code01_three_f0_ghz": 4.8})
    with pytest.raises(MeasurementError, match="no figures of code 1 between"):
        model_bands({"code00_three_f0_ghz": 4.6, "code00_range_pct": 10.0,
                     "code02_three_f0_ghz": 4.9, "code02_range_pct": 10.0})
    with pytest.raises(MeasurementError, match="no codeNN"):
        model_bands({"lock_range_pct": 11.2})
    with pytest.raises(MeasurementError, match="give no band"):
        model_bands({"code00_three_f0_ghz": 4.6, "code00_range_pct": 0.0})


# plan

def drifting(corner_shift):
    """Bands at -40, 27 and 85 C that move down and narrow as the die warms."""
    bands = {}
    for temp, scale in zip(temperature.TEMPERATURES, (1.02, 1.0, 0.975)):
        centres = {code: (4.0 + 0.17 * code + corner_shift) * scale for code in range(16)}
        bands[temp] = bands_of(centres, 0.55 * scale)
    return bands


def test_checks_hold_each_code_at_the_other_ends():
    bands = {("tt_1v62", temp): table for temp, table in drifting(0.0).items()}
    bands.update({("ff_1v98", temp): table for temp, table in drifting(0.17).items()})
    made = choices(bands, ["tt_1v62", "ff_1v98"])
    assert [(choice.corner, choice.temp) for choice in made] == [
        (corner, temp) for corner in ("tt_1v62", "ff_1v98") for temp in temperature.TEMPERATURES]
    codes = {(choice.corner, choice.temp): choice.code for choice in made}
    assert all(code is not None for code in codes.values())

    planned = checks(made)
    held = {(corner, temp, code) for temp, code, corners in planned for corner in corners}
    expected = set()
    for (corner, searched), code in codes.items():
        expected |= {(corner, temp, code) for temp in temperature.CHECKED_AT[searched]}
    assert held == expected
    assert len({(temp, code) for temp, code, _ in planned}) == len(planned)


def test_a_point_without_a_locking_code_is_kept_as_a_miss():
    bands = {("ss_1v62", temp): bands_of({0: 4.2, 1: 4.4}, 0.2) for temp in temperature.TEMPERATURES}
    made = choices(bands, ["ss_1v62"])
    assert all(choice.code is None and "no code locks" in choice.note for choice in made)
    assert checks(made) == []


def test_lock_command_names_the_point():
    command = temperature.lock_command(temperature.OUT, -40.0, 8, ["ss_1v62", "tt_1v98"])
    assert command == ("signoff sim sweeps/temperature_hold.toml lock --corner ss_1v62,tt_1v98 --at temp=-40 "
                       "--at code=8 -j 2 --out build/signoff/temperature_hold/lock_m40C_code08")


# record from run folders

def signoff_run(folder, temp, lines, code=None):
    folder.mkdir(parents=True)
    header = ["* run", f".temp {temp:.1f}", ".param vdd=1.62"]
    if code is not None:
        header.append(f".param code={code:.1f}")
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def model_lines(table):
    lines = []
    for code, (low, high) in sorted(table.items()):
        lines += [f"code{code:02d}_three_f0_ghz = {(low + high) / 2:.6g}",
                  f"code{code:02d}_range_pct = {100 * (high - low) / 4.725:.6g}"]
    return lines


def held_lines(code, locked=1, unlocked=0, cycles=40):
    lines = [f"locked_4725 = {locked}", f"code_4725 = {code}", "free_three_f0_ghz = 4.7",
             f"unlocked_start_phases = {unlocked}", "phase_error_deg = 0.05"]
    return lines + ([f"lock_cycles = {cycles}"] if locked and not unlocked else []) + ["ngspice_runs = 4"]


def truth(bands, narrow=0.8):
    """Transistor bands: the model's, narrowed about their centres."""
    return {code: ((low + high) / 2 - narrow * (high - low) / 2, (low + high) / 2 + narrow * (high - low) / 2)
            for code, (low, high) in bands.items()}


def write_point(command, bands, missing=()):
    """The held run that one printed command would leave, locked where the narrowed band holds 4.725 GHz."""
    corner = re.search(r"--corner (\S+)", command).group(1)
    temp = float(re.search(r"--at temp=(\S+)", command).group(1))
    code = int(re.search(r"--at code=(\d+)", command).group(1))
    out = Path(re.search(r"--out (\S+)", command).group(1))
    low, high = truth(bands[temp])[code]
    locked = int(low <= 4.725 <= high and (corner, temp) not in missing and (corner, temp, code) not in missing)
    signoff_run(out / "spec" / "lock" / f"{corner}_code_{code:.1f}_temp_{temp:.1f}", temp,
                held_lines(code, locked=locked), code)


def printed_by(argv):
    stream = io.StringIO()
    with contextlib.redirect_stdout(stream):
        assert temperature.main(argv) == 0
    return stream.getvalue().splitlines()


def write_record_runs(out, config, missing=(), rounds=10):
    """Model runs, then the probes and checks that the tool prints, run as a fake lock bench."""
    corners = temperature.config_corners(config)
    bands = drifting(0.0)
    for corner in corners:
        for temp in temperature.TEMPERATURES:
            signoff_run(out / "model" / "spec" / "model" / f"{corner}_temp_{temp:.1f}", temp, model_lines(bands[temp]))
    probes = []
    for _ in range(rounds):
        commands = printed_by(["probes", "--out", str(out)])
        if not commands:
            break
        probes += commands
        for command in commands:
            write_point(command, bands, missing)
    held = printed_by(["checks", "--out", str(out)])
    for command in held:
        write_point(command, bands, missing)
    return corners, probes, held


def record_argv(tmp_path):
    return ["record", "--out", str(tmp_path / "out"), "--doc", str(tmp_path / "doc"),
            "--commit", "1a2b3c4", "--model-command", "signoff sim hold model"]


def test_probes_walk_both_ends_on_transistors(tmp_path):
    corners, probes, held = write_record_runs(tmp_path / "out", temperature.CONFIG)
    assert probes and held
    assert all("," not in command.split("--corner ")[1].split()[0] for command in probes + held)
    bands = drifting(0.0)
    results = temperature.read_results(tmp_path / "out", corners, temperature.config_limits())
    made, needed = temperature.transistor_choices({(corner, temp): bands[temp] for corner in corners
                                                   for temp in temperature.TEMPERATURES}, corners, results)
    assert needed == []
    for choice in made:
        real = truth(bands[choice.temp])
        locking = [code for code, (low, high) in real.items() if low <= 4.725 <= high]
        assert (choice.slow, choice.fast) == (min(locking), max(locking))
        assert choice.code == (min(locking) + max(locking)) // 2
    assert printed_by(["probes", "--out", str(tmp_path / "out")]) == []
    assert printed_by(["checks", "--out", str(tmp_path / "out")]) == []


def test_record_lists_every_check_and_its_misses(tmp_path):
    corners = temperature.config_corners()
    # code 4 is the slow end at 85 C and the code chosen at -40 and 27 C, so its miss
    # moves the 85 C run to 5 and 6 and leaves the two checks of code 4 at 85 C missing
    write_record_runs(tmp_path / "out", temperature.CONFIG, missing={(corners[0], 85.0, 4)})
    assert temperature.main(record_argv(tmp_path)) == 0
    doc = (tmp_path / "doc" / "temperature_hold.md").read_text()
    table = (tmp_path / "doc" / "temperature_hold.csv").read_text().splitlines()
    assert "Generated by" in doc and "1a2b3c4" in doc and "`signoff sim hold model`" in doc
    assert "## Run ends on transistors" in doc
    assert table[0].startswith("# generated by python3 -m restria.temperature record")
    assert table[1] == ",".join(temperature.CSV_HEADER)

    # two checks at 85 C for each corner (from -40 and 27 C), two at -40 C
    assert len(table) == 2 + 4 * len(corners)
    misses = [line for line in table[2:] if ",miss: no lock," in line]
    assert len(misses) == 2 and all(line.startswith(corners[0] + ",") and ",85," in line for line in misses)
    assert f"- {corners[0]} with code" in doc and "(no lock)" in doc
    results = temperature.read_results(tmp_path / "out", corners, temperature.config_limits())
    for command in temperature.run_commands(results, tmp_path / "out", temperature.CONFIG).values():
        assert f"`{command}`" in doc


def test_record_fails_on_a_missing_held_run(tmp_path, capsys):
    _, _, held = write_record_runs(tmp_path / "out", temperature.CONFIG)
    folder = Path(re.search(r"--out (\S+)", held[0]).group(1))
    for log in folder.glob("spec/lock/*/command.log"):
        log.write_text("error: ngspice failed\n")
    assert temperature.main(record_argv(tmp_path)) == 1
    assert "no result" in (tmp_path / "doc" / "temperature_hold.md").read_text()
    assert "error:" in capsys.readouterr().err


def test_record_fails_while_a_run_end_is_undecided(tmp_path, capsys):
    write_record_runs(tmp_path / "out", temperature.CONFIG, rounds=1)
    assert temperature.main(record_argv(tmp_path)) == 1
    assert "not yet held" in capsys.readouterr().err


def old_style_runs(out):
    """Grouped held runs of the model's choices, as the record made them before the fast-end walk."""
    corners = temperature.config_corners()
    bands = drifting(0.0)
    for corner in corners:
        for temp in temperature.TEMPERATURES:
            signoff_run(out / "model" / "spec" / "model" / f"{corner}_temp_{temp:.1f}", temp, model_lines(bands[temp]))
    made = choices({(corner, temp): bands[temp] for corner in corners for temp in temperature.TEMPERATURES}, corners)
    planned = checks(made)
    for temp, code, group in planned:
        folder = temperature.lock_folder(out, temp, code)
        for corner in group:
            signoff_run(folder / "spec" / "lock" / f"{corner}_code_{code:.1f}_temp_{temp:.1f}", temp,
                        held_lines(code), code)
    return corners, planned


def test_grouped_runs_are_read_as_results(tmp_path):
    corners, planned = old_style_runs(tmp_path / "out")
    results = temperature.read_results(tmp_path / "out", corners, temperature.config_limits())
    assert len(results) == sum(len(group) for _, _, group in planned)
    assert all(result == "holds" for _, result, _ in results.values())
    commands = temperature.run_commands(results, tmp_path / "out", temperature.CONFIG)
    assert set(commands.values()) == {temperature.lock_command(tmp_path / "out", temp, code, group)
                                      for temp, code, group in planned}


def test_a_second_run_of_one_point_is_refused(tmp_path):
    corners, planned = old_style_runs(tmp_path / "out")
    temp, code, group = planned[0]
    signoff_run(temperature.point_folder(tmp_path / "out", temp, code, group[0]) / "spec" / "lock"
                / f"{group[0]}_code_{code:.1f}_temp_{temp:.1f}", temp, held_lines(code), code)
    with pytest.raises(MeasurementError, match="a second held run"):
        temperature.read_results(tmp_path / "out", corners, temperature.config_limits())


def test_record_needs_every_model_point(tmp_path, capsys):
    corners, _ = old_style_runs(tmp_path / "out")
    for path in (tmp_path / "out" / "model" / "spec" / "model").glob(f"{corners[1]}_temp_-40.0/*"):
        path.unlink()
    (tmp_path / "out" / "model" / "spec" / "model" / f"{corners[1]}_temp_-40.0").rmdir()
    assert temperature.main(["checks", "--out", str(tmp_path / "out")]) == 1
    assert f"no model run of {corners[1]} at -40 C" in capsys.readouterr().err


@pytest.mark.parametrize("probed, answer", [
    ({}, (None, 8)),
    ({8: True}, (None, 9)),
    ({8: True, 9: False}, (8, None)),
    ({8: True, 9: True, 10: False}, (9, None)),
    ({8: False}, (None, 7)),
    ({8: False, 7: True}, (7, None)),
    ({8: False, 7: False, 6: False, 5: False}, (None, None)),
])
def test_fast_end_walk(probed, answer):
    assert temperature.fast_end([5, 6, 7, 8], probed) == answer


def test_fast_end_stops_at_the_top_code():
    assert temperature.fast_end([14, 15], {15: True}) == (15, None)


def test_transistor_choice_keeps_the_rule():
    bands = bands_of({code: 4.725 + 0.1 * (code - 6) for code in range(2, 11)}, 0.45)
    # the model's run is 4 to 8; the transistors lock only up to 7
    choice, needed = temperature.transistor_choice("tt_1v62", 27.0, bands, {8: False, 7: True})
    assert needed == [5] and choice.code is None and choice.fast == 7
    choice, needed = temperature.transistor_choice("tt_1v62", 27.0, bands, {8: False, 7: True, 5: True, 4: False})
    assert needed == [] and choice.model_code == 6 and (choice.slow, choice.fast) == (5, 7) and choice.code == 6
    # a run of two on transistors takes its slow end
    choice, _ = temperature.transistor_choice("tt_1v62", 27.0, bands,
                                              {8: False, 7: False, 6: False, 5: True, 4: True, 3: False})
    assert (choice.slow, choice.fast) == (4, 5) and choice.code == 4


def test_both_walks_start_in_the_first_round():
    bands = bands_of({code: 4.725 + 0.1 * (code - 6) for code in range(2, 11)}, 0.45)
    choice, needed = temperature.transistor_choice("tt_1v62", 27.0, bands, {})
    assert needed == [5, 8] and choice.code is None


@pytest.mark.parametrize("start, probed, fast, answer", [
    (5, {}, None, (None, 5)),
    (5, {5: True}, None, (None, 4)),
    (5, {5: True, 4: False}, None, (5, None)),
    (5, {5: True, 4: True, 3: False}, 8, (4, None)),
    (5, {5: False}, None, (None, 6)),
    (5, {5: False, 6: True}, 8, (6, None)),
    (5, {5: False, 6: False, 7: False}, 7, (None, None)),
    (0, {0: True}, 3, (0, None)),
])
def test_slow_end_walk(start, probed, fast, answer):
    assert temperature.slow_end(start, probed, fast) == answer


def test_slow_walk_starts_near_the_fast_end():
    assert temperature.slow_start([0, 1, 2, 3, 4, 5, 6, 7, 8, 9]) == 6
    assert temperature.slow_start([5, 6, 7]) == 5
    assert temperature.slow_start([0, 1, 2, 3, 4, 5, 6, 7, 8, 9], fast=5) == 5


def test_judge_holds_the_rows_limits():
    limits = temperature.config_limits()
    assert limits["locked_4725"] == (1, None)
    assert limits["lock_cycles"] == (None, 100)
    base = {"locked_4725": 1, "code_4725": 8, "unlocked_start_phases": 0, "phase_error_deg": 0.05, "lock_cycles": 40}
    assert temperature.judge(base, limits) == "holds"
    assert temperature.judge(base | {"lock_cycles": 120}, limits) == "miss: lock_cycles 120"
    assert temperature.judge(base | {"unlocked_start_phases": 1}, limits).startswith("miss: 1 of 4")


# held-code mode of the lock bench

class FakeBench:
    def __init__(self, locks):
        self.locks = locks
        self.count = 0
        self.tried = []

    def free_running(self, codes):
        raise AssertionError("a held code needs no free-running table")

    def trial(self, name, code, fin, phase=0.0):
        self.tried.append((name, code, fin, phase))
        self.count += 1
        locked = self.locks[len(self.tried) - 1]
        result = {"locked": locked, "free_three_f0_ghz": 4.69, "ratio": 3.0}
        if locked:
            result |= {"phase_error_deg": 0.04 * len(self.tried), "lock_cycles": 10 * len(self.tried)}
        return result


def test_held_code_runs_four_start_phases_at_that_code():
    bench = FakeBench([1, 1, 1, 1])
    figures = lock.held_code(bench, 8)
    assert [trial[1] for trial in bench.tried] == [8] * 4
    assert [trial[3] for trial in bench.tried] == list(lock.START_PHASES)
    assert all(trial[2] == 4.725e9 for trial in bench.tried)
    assert figures == {"locked_4725": 1, "code_4725": 8, "free_three_f0_ghz": 4.69, "unlocked_start_phases": 0,
                       "phase_error_deg": pytest.approx(0.16), "lock_cycles": 40, "ngspice_runs": 4}


def test_held_code_unlocked_leaves_out_the_lock_time():
    figures = lock.held_code(FakeBench([0, 1, 0, 1]), 9)
    assert figures["locked_4725"] == 0 and figures["unlocked_start_phases"] == 2
    assert "lock_cycles" not in figures
    figures = lock.held_code(FakeBench([0, 0, 0, 0]), 9)
    assert "phase_error_deg" not in figures and "lock_cycles" not in figures


def test_lock_bench_holds_a_given_code(monkeypatch, capsys):
    bench = FakeBench([1, 1, 1, 1])
    monkeypatch.setattr(lock, "Testbench", lambda **options: bench)
    monkeypatch.setenv("SIGNOFF_CODE", "6.0")
    lock.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["code_4725"] == "6" and printed["locked_4725"] == "1" and printed["lock_cycles"] == "40"
    assert "code00_three_f0_ghz" not in printed


# case tables of the logic bench

def test_case_tables_keep_the_transistors_run(tmp_path):
    corners, _, _ = write_record_runs(tmp_path / "out", temperature.CONFIG)
    cases = tmp_path / "cases"
    assert temperature.main(["cases", "--out", str(tmp_path / "out"), "--cases", str(cases),
                             "--commit", "1a2b3c4"]) == 0
    tables = sorted(path.name for path in cases.iterdir())
    assert tables == sorted(f"{corner}_{temperature.temp_label(temp)}.csv" for corner in corners
                            for temp in temperature.TEMPERATURES)
    bands = drifting(0.0)
    for corner in corners:
        for temp in temperature.TEMPERATURES:
            lines = (cases / f"{corner}_{temperature.temp_label(temp)}.csv").read_text().splitlines()
            assert lines[0].startswith("# generated by python3 -m restria.temperature cases") and "1a2b3c4" in lines[0]
            assert lines[1] == temperature.CASE_HEADER
            rows = [[float(field) for field in line.split(",")] for line in lines[2:]]
            locking = [int(code) for code, three_f0, below, above in rows
                       if -below <= 100 * (three_f0 - 4.725) / 4.725 <= above]
            real = truth(bands[temp])
            assert locking == [code for code, (low, high) in real.items() if low <= 4.725 <= high]


def test_case_edges_past_the_last_code():
    table = bands_of({code: 4.5 + 0.1 * code for code in range(4)}, 0.3)
    below, above = temperature.case_edges(table, 2, 3)
    assert above == pytest.approx(100 * (4.8 - 4.725) / 4.725 + 100 * 0.05 / 4.725)
    assert below == pytest.approx(100 * (4.725 - 4.65) / 4.725)


def test_case_edges_refuse_a_falling_table():
    table = bands_of({0: 4.8, 1: 4.7, 2: 4.6}, 0.3)
    with pytest.raises(ChoiceError, match="does not rise"):
        temperature.case_edges(table, 0, 1)


def test_cases_refuse_a_point_without_a_run(tmp_path, capsys):
    write_record_runs(tmp_path / "out", temperature.CONFIG, rounds=1)
    assert temperature.main(["cases", "--out", str(tmp_path / "out"), "--cases", str(tmp_path / "cases"),
                             "--commit", "1a2b3c4"]) == 1
    assert "has no run on transistors" in capsys.readouterr().err


def test_separate_runs_take_the_bisections_landing():
    centres = {code: 4.4 + 0.08 * code for code in range(16)}
    bands = bands_of(centres, 0.4)
    bands[0] = (3.9, 4.9)
    assert locking_runs(bands) == [[0], [2, 3, 4, 5, 6]]
    assert temperature.landing(bands) == 4
    choice, needed = temperature.transistor_choice("ff_1v62", -40.0, bands, {})
    assert choice.model_code == 4 and needed == [3, 6]


def test_landing_follows_the_bisection():
    bands = bands_of({code: 4.0 + 0.1 * code for code in range(16)}, 0.04)
    assert temperature.landing(bands) is None
    bands = bands_of({code: 4.6 + 0.1 * code for code in range(16)}, 0.12)
    assert temperature.landing(bands) == 1
