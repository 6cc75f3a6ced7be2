"""Lock-range bench: both lock edges of the nominal code by bisection on the input frequency."""

from restria.simulate import MeasurementError, Testbench, nominal_code, report, run_command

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
    """Lowest and highest locking input around center, and the range as a share of it."""
    cache = {}

    def cached(fin):
        key = round(fin)
        if key not in cache:
            cache[key] = locks(fin)
        return cache[key]

    low = edge(cached, center, center - reach, resolution)
    high = edge(cached, center, center + reach, resolution)
    return low, high, 100 * (high - low) / center


def main():
    bench = Testbench()
    code = nominal_code()

    def locks(fin):
        return bool(bench.trial(f"range{bench.count:02d}", code, fin, cycles=CYCLES)["locked"])

    low, high, share = lock_range(locks)
    report({
        "range_pct": share,
        "low_ghz": low / 1e9,
        "high_ghz": high / 1e9,
        "code": code,
        "trials": bench.count,
        "at_reach": int(low <= CENTER - REACH or high >= CENTER + REACH),
    })


if __name__ == "__main__":
    run_command(main)
