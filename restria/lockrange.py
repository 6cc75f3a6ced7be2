"""Lock-range bench: both lock edges of the held code (the nominal one unless --at code=N) by bisection."""

import threading
from concurrent.futures import ThreadPoolExecutor

from restria.simulate import MeasurementError, Testbench, bench_code, report, run_command

CENTER = 4.725e9
RESOLUTION = 0.0025 * CENTER
REACH = 0.25 * CENTER
CYCLES = 150


def edge(locks, inside, outside, resolution=RESOLUTION):
    """Bisect between a locking and a non-locking frequency; returns the last locking one."""
    if not locks(inside):
        raise MeasurementError(f"the search starts from {inside / 1e9:.4g} GHz, which does not lock")
    if locks(outside):
        return outside
    while abs(outside - inside) > resolution:
        middle = (inside + outside) / 2
        if locks(middle):
            inside = middle
        else:
            outside = middle
    return inside


def lock_range(locks, center=CENTER, reach=REACH, resolution=RESOLUTION):
    """Lowest and highest locking input around center, the range as a share of it, and the trial count.

    The two edges are searched at once, one ngspice run each, because their
    bisections share nothing but the centre.
    """
    cache = {}
    guard = threading.Lock()

    def cached(fin):
        key = round(fin)
        with guard:
            known = cache.get(key)
        if known is None:
            known = locks(fin)
            with guard:
                cache[key] = known
        return known

    cached(center)
    with ThreadPoolExecutor(max_workers=2) as pool:
        low = pool.submit(edge, cached, center, center - reach, resolution)
        high = pool.submit(edge, cached, center, center + reach, resolution)
        low, high = low.result(), high.result()
    return low, high, 100 * (high - low) / center, len(cache)


def main():
    bench = Testbench()
    code = bench_code()

    def locks(fin):
        return bool(bench.trial(f"range_{fin / 1e6:.1f}MHz", code, fin, cycles=CYCLES)["locked"])

    low, high, share, trials = lock_range(locks)
    report({
        "range_pct": share,
        "low_ghz": low / 1e9,
        "high_ghz": high / 1e9,
        "code": code,
        "trials": trials,
        "at_reach": int(low <= CENTER - REACH or high >= CENTER + REACH),
    })


if __name__ == "__main__":
    run_command(main)
