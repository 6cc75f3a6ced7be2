import numpy as np
import pytest

from restria.lock import falling_codes, feed_headroom
from restria.waveform import MeasurementError


def test_falling_codes_counts_each_turn():
    rising = {0: (4.3, 0), 1: (4.4, 0), 2: (4.5, 0), 3: (4.6, 0)}
    u_shaped = {0: (4.6, 0), 1: (4.4, 0), 2: (4.5, 0), 3: (4.7, 0)}
    assert falling_codes(rising) == 0
    assert falling_codes(u_shaped) == 1
    assert falling_codes({code: (9 - value[0], 0) for code, value in rising.items()}) == 3


def test_falling_codes_reads_codes_in_order():
    shuffled = {3: (4.6, 0), 0: (4.3, 0), 2: (4.2, 0), 1: (4.4, 0)}
    assert falling_codes(shuffled) == 1


def write_rail(path, time, rail):
    lines = ["time rail"] + [f"{t:.6e} {v:.6e}" for t, v in zip(time, rail)]
    path.write_text("\n".join(lines) + "\n")


def test_feed_headroom_is_supply_less_the_late_peak(tmp_path):
    fin = 5.1e9
    time = np.linspace(0, 40e-9, 8001)
    # a large early overshoot must not count, only the last 40 output cycles
    rail = 1.2 + 0.15 * np.sin(2 * np.pi * fin * time) + 0.3 * (time < 5e-9)
    write_rail(tmp_path / "run.txt", time, rail)
    assert feed_headroom(tmp_path / "run.txt", 1.62, fin) == pytest.approx(0.27, abs=2e-3)


def test_feed_headroom_fails_without_a_rail(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time lo000\n0 0\n1e-9 1.8\n")
    with pytest.raises(MeasurementError, match="no column rail"):
        feed_headroom(path, 1.62, 5.1e9)
    with pytest.raises(MeasurementError):
        feed_headroom(tmp_path / "missing.txt", 1.62, 5.1e9)


def test_feed_headroom_fails_on_a_short_record(tmp_path):
    write_rail(tmp_path / "run.txt", [0.0, 1e-12, 2e-12], [1.2, 1.2, 1.2])
    with pytest.raises(MeasurementError, match="too few points"):
        feed_headroom(tmp_path / "run.txt", 1.62, 5.1e9)


def test_lock_decks_keep_their_own_reltol_after_the_header(monkeypatch, tmp_path):
    import subprocess
    from types import SimpleNamespace

    from restria import lock, simulate
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / f"{name.lower()}.spice"))
    monkeypatch.setenv("SIGNOFF_VDDO", "1.8")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: SimpleNamespace(returncode=0))
    bench = simulate.Testbench(tmp_path, reltol=lock.RELTOL)
    bench._run("free", ["op"], extra=["* probe"])
    lines = (tmp_path / "free.sp").read_text().splitlines()
    header = lines.index(f".include {tmp_path / 'signoff_header.spice'}")
    assert lines.index(".options reltol=0.0001") > header
    assert "* probe" in lines
    assert not any("reltol" in line for line in simulate.Testbench(tmp_path).options)
