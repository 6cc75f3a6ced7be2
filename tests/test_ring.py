import numpy as np
import pytest

from records import F0, ring_nodes, sample_times
from restria.measure import measure_ring
from restria.post import main as post_main
from restria.waveform import MeasurementError


def free_ring(offsets=(0, 120, 240), stop=40e-9, levels=((0.2, 1.0), (0.3, 1.5), (0.1, 1.2))):
    """Ring nodes running free at F0 from the start, with n1, n3 and n2 at the given offsets."""
    cycles = np.arange(0.2e-9, stop + 2 / F0, 1 / F0)
    time = sample_times(stop, 6e-12)
    return {"time": time, **ring_nodes(time, cycles, offsets, (0.5, 0.5, 0.5), levels)}


def test_balanced_ring():
    figures = measure_ring(free_ring())
    assert figures["oscillates"] == 1
    assert figures["f3_ghz"] == pytest.approx(3 * F0 / 1e9, rel=1e-3)
    assert figures["spacing_deg"] == pytest.approx(0, abs=0.05)


def test_skewed_node_both_ways():
    # n3 late by 3.5 degrees widens n1 to n3 and narrows n3 to n2 alike
    late = measure_ring(free_ring(offsets=(0, 123.5, 240)))
    early = measure_ring(free_ring(offsets=(0, 116.5, 240)))
    assert late["spacing_deg"] == pytest.approx(3.5, abs=0.05)
    assert early["spacing_deg"] == pytest.approx(3.5, abs=0.05)


def test_largest_of_unequal_skews():
    figures = measure_ring(free_ring(offsets=(0, 122, 235)))
    assert figures["spacing_deg"] == pytest.approx(7, abs=0.05)
    swapped = measure_ring(free_ring(offsets=(0, 125, 242)))
    assert swapped["spacing_deg"] == pytest.approx(5, abs=0.05)


def test_stalled_ring_reports_no_oscillation():
    time = free_ring()["time"]
    flat = 0.6 + 0.01 * np.sin(2 * np.pi * F0 * time)
    figures = measure_ring({"time": time, "n1": flat, "n2": flat, "n3": flat})
    assert figures == {"swing": pytest.approx(0.02, abs=2e-3), "oscillates": 0}


def test_in_phase_ring_fails():
    with pytest.raises(MeasurementError, match="in phase"):
        measure_ring(free_ring(offsets=(0, 0, 0)))


def test_missing_node_fails(tmp_path, capsys):
    record = free_ring()
    lines = ["time n1 n2 rail"] + [f"{t:.6e} {a:.6e} {b:.6e} 1.1" for t, a, b in
                                   zip(record["time"], record["n1"], record["n2"])]
    (tmp_path / "ring.txt").write_text("\n".join(lines) + "\n")
    assert post_main(["ring", "--dir", str(tmp_path)]) == 1
    assert "no column n3" in capsys.readouterr().err


def test_command_line(tmp_path, capsys):
    record = free_ring(offsets=(0, 123.5, 240))
    names = ["time", "n1", "n2", "n3"]
    lines = [" ".join(names)] + [" ".join(f"{record[name][index]:.9e}" for name in names)
                                 for index in range(len(record["time"]))]
    (tmp_path / "ring.txt").write_text("\n".join(lines) + "\n")
    assert post_main(["ring", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spacing_deg"]) == pytest.approx(3.5, abs=0.05)
    assert printed["oscillates"] == "1"
