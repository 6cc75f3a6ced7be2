"""Parameter order in the bench decks and the decks that the search benches write."""

import re
import tomllib
from pathlib import Path

import pytest

from restria.simulate import deck_text

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
PLAIN_DECKS = ("divide.sp", "startup.sp", "dac.sp")


def expand(text, origin):
    """Lines of a deck with its includes opened in place, each with the file it came from."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            path = Path(match.group(1).replace("$ROOT", str(ROOT)))
            lines += expand(path.read_text(), path)
        else:
            lines.append((origin, line))
    return lines


def definitions(lines):
    """Every .param definition in order, as (file, name, value text)."""
    found = []
    for origin, line in lines:
        if not re.match(r"\s*\.param\s", line, re.I):
            continue
        # braces hold expressions, whose comparisons would read as assignments
        body = re.sub(r"\{[^}]*\}", "{}", line.split(None, 1)[1])
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", body):
            found.append((origin, name.lower(), value))
    return found


def written_deck(tmp_path, header_params):
    header = tmp_path / "header.spice"
    header.write_text("* tt_1v80_27C\n.temp 27\n"
                      + "".join(f".param {name}={value}\n" for name, value in header_params.items()))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    control = ["alterparam code = 3", "reset", "tran 2p 10n"]
    text = deck_text("trial", control, header, netlist)
    return expand(text, tmp_path / "trial.sp"), header


def final_values(found):
    return {name: (origin, value) for origin, name, value in found}


def default_values():
    return {name: value for _, name, value in definitions(expand((BENCHES / "defaults.spice").read_text(),
                                                                   BENCHES / "defaults.spice"))}


def test_header_values_are_not_redefined_after_the_header(tmp_path):
    given = {"vdd": "1.62", "vddo": "1.62", "amplitude": "0.3", "code": "15"}
    lines, header = written_deck(tmp_path, given)
    found = definitions(lines)
    last_header_line = max(index for index, (origin, _) in enumerate(lines) if origin == header)
    after = definitions(lines[last_header_line + 1:])
    assert not [entry for entry in after if entry[1] in given]

    final = final_values(found)
    for name, value in given.items():
        assert final[name] == (header, value)


def test_parameters_left_out_of_the_header_keep_their_defaults(tmp_path):
    lines, header = written_deck(tmp_path, {"vdd": "1.8", "vddo": "1.8"})
    final = final_values(definitions(lines))
    defaults = default_values()
    assert {"fin", "amplitude", "code", "phase", "ton", "tramp", "rload", "tnoise"} <= set(defaults)
    for name, value in defaults.items():
        assert final[name] == (BENCHES / "defaults.spice", value)
    assert final["amplitude"][1] == "0.6"


def test_a_header_with_every_default_overrides_them_all(tmp_path):
    given = {name: "1" for name in default_values()}
    lines, header = written_deck(tmp_path, {"vdd": "1.8", "vddo": "1.8", **given})
    final = final_values(definitions(lines))
    for name in given:
        assert final[name] == (header, "1")


def test_the_defaults_file_holds_parameters_only():
    for line in (BENCHES / "defaults.spice").read_text().splitlines():
        assert not line.strip() or line.startswith("*") or line.lower().startswith(".param ")


def test_the_fixture_defines_no_default():
    fixture = BENCHES / "fixture.spice"
    names = {name for _, name, _ in definitions(expand(fixture.read_text(), fixture))}
    assert names.isdisjoint(default_values())
    assert names == {"rampstart", "inoise"}


@pytest.mark.parametrize("deck", PLAIN_DECKS)
def test_plain_decks_include_the_defaults_before_the_fixture(deck):
    includes = re.findall(r"^\.include\s+\$ROOT/(\S+)", (BENCHES / deck).read_text(), re.M)
    assert "benches/defaults.spice" in includes and "benches/fixture.spice" in includes
    assert includes.index("benches/defaults.spice") < includes.index("benches/fixture.spice")


def shared_settings(config):
    """Cells and spice settings, less the nominal code, which no crossing bench reads."""
    spice = dict(config.get("spice", {}))
    spice["init"] = [line for line in spice.get("init", []) if "nominal_code" not in line]
    return config["library"], config.get("cell", []), spice


def test_crossings_use_the_signoff_cells_settings_and_benches():
    with open(ROOT / "signoff" / "restria.toml", "rb") as handle:
        signoff = tomllib.load(handle)
    with open(ROOT / "crossings" / "restria_crossings.toml", "rb") as handle:
        crossings = tomllib.load(handle)
    assert "include" not in crossings
    assert shared_settings(crossings) == shared_settings(signoff), \
        "crossings/restria_crossings.toml must follow the cells and [spice] of signoff/restria.toml"
    benches = {bench["name"]: bench for bench in signoff["bench"]}
    for bench in crossings["bench"]:
        assert bench == benches[bench["name"]]
    for corner in crossings["corner"]:
        assert corner["params"]["vddo"] == corner["vdd"]


def test_save_list_follows_every_reset(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    control = ["alterparam code = 3", "reset", "tran 2p 10n", "alterparam code = 4", "reset", "tran 2p 10n"]
    lines = deck_text("trial", control, tmp_path / "header.spice", netlist, saved="v(lo000)").splitlines()
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 2
    assert all(lines[index + 1] == "save v(lo000)" for index in resets)
    assert lines.index("tran 2p 10n") > resets[0] + 1


def test_divide_deck_saves_after_its_reset():
    lines = [line.strip() for line in (BENCHES / "divide.sp").read_text().splitlines()]
    reset = lines.index("reset")
    assert any(line.startswith("save ") for line in lines[reset:lines.index("tran 2p $&tstop 0 $&tmax")])


def test_no_save_list_for_noise(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    control = ["reset", "noise v(xdut.n1) iprobe lin 1 1e9 1e9"]
    text = deck_text("noise", control, tmp_path / "header.spice", netlist, saved=None)
    assert not any(line.startswith("save") for line in text.splitlines())
