import pytest

from restria.lock import largest_step_pct, nearest_codes
from restria.lockrange import edge, lock_range
from restria.simulate import SimulationError, bench_code, nominal_code
from restria.waveform import MeasurementError


def window(low, high):
    return lambda fin: low <= fin <= high


def test_lock_range_finds_both_edges():
    low, high, share, trials = lock_range(window(4.50e9, 4.95e9))
    assert low == pytest.approx(4.50e9, abs=0.0025 * 4.725e9)
    assert high == pytest.approx(4.95e9, abs=0.0025 * 4.725e9)
    assert low >= 4.50e9 and high <= 4.95e9
    assert share == pytest.approx(100 * 0.45 / 4.725, abs=0.5)
    assert 10 <= trials <= 20


def test_lock_range_uneven_edges_both_ways():
    narrow_low = lock_range(window(4.70e9, 5.00e9))
    narrow_high = lock_range(window(4.45e9, 4.75e9))
    assert narrow_low[0] == pytest.approx(4.70e9, abs=0.012e9)
    assert narrow_low[1] == pytest.approx(5.00e9, abs=0.012e9)
    assert narrow_high[0] == pytest.approx(4.45e9, abs=0.012e9)
    assert narrow_high[1] == pytest.approx(4.75e9, abs=0.012e9)


def test_lock_range_runs_each_frequency_once():
    tried = []

    def locks(fin):
        tried.append(fin)
        return 4.40e9 <= fin <= 5.10e9

    *_, trials = lock_range(locks)
    assert len(tried) == len(set(round(fin) for fin in tried)) == trials


def test_edge_reports_the_reach_when_all_locks():
    assert edge(lambda fin: True, 4.725e9, 3.5e9) == 3.5e9


def test_edge_refuses_an_unlocked_start():
    with pytest.raises(MeasurementError, match="does not lock"):
        edge(lambda fin: False, 4.725e9, 3.5e9)


def test_nearest_codes_in_order():
    table = {0: (4.30, 1.0), 1: (4.45, 1.1), 2: (4.60, 1.2), 3: (4.75, 1.3)}
    assert nearest_codes(table, 4.725) == [3, 2, 1]
    assert nearest_codes(table, 4.40) == [1, 0, 2]


def test_largest_step_both_orders():
    rising = {0: (4.0, 0), 1: (4.1, 0), 2: (4.5, 0), 3: (4.6, 0)}
    falling = {code: (6.0 - value[0], 0) for code, value in rising.items()}
    assert largest_step_pct(rising) == pytest.approx(200 * 0.4 / 8.6)
    assert largest_step_pct(falling) == pytest.approx(200 * 0.4 / (1.5 + 1.9))


def test_nominal_code(tmp_path):
    config = tmp_path / "restria.toml"
    config.write_text('[spice]\ninit = ["set nominal_code = 9"]\n')
    assert nominal_code(config) == 9
    config.write_text('[spice]\ninit = []\n')
    with pytest.raises(SimulationError, match="nominal_code"):
        nominal_code(config)


def test_bench_code_takes_a_given_code(tmp_path, monkeypatch):
    config = tmp_path / "config.toml"
    config.write_text('[spice]\ninit = ["set nominal_code = 9"]\n')
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert bench_code(config) == 9
    monkeypatch.setenv("SIGNOFF_CODE", "4")
    assert bench_code(config) == 4
    monkeypatch.setenv("SIGNOFF_CODE", "4.0")
    assert bench_code(config) == 4


@pytest.mark.parametrize("given", ["16", "-1", "4.5", "four"])
def test_bench_code_refuses_a_wrong_code(tmp_path, monkeypatch, given):
    config = tmp_path / "config.toml"
    config.write_text('[spice]\ninit = ["set nominal_code = 9"]\n')
    monkeypatch.setenv("SIGNOFF_CODE", given)
    with pytest.raises(SimulationError, match="SIGNOFF_CODE"):
        bench_code(config)
