"""The feed bench's reference device against the feed's schematic."""

from pathlib import Path

ROOT = Path(__file__).parent.parent


def devices(path):
    """Transistor lines of a netlist, continuations joined, as lists of fields."""
    joined = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    return [line.lower().split() for line in joined if "sky130_fd_pr__pfet" in line.lower()]


def test_reference_copies_the_schematic_device():
    schematic = devices(ROOT / "spice" / "restria_feed.spice")
    bench = [fields for fields in devices(ROOT / "benches" / "feed_alone.sp") if fields[0] == "xreference"]
    assert len(schematic) == 1, "the bench's reference copies a single device"
    assert len(bench) == 1

    # every field but the name and the drain, which the bench holds apart from the rail
    assert bench[0][2:] == schematic[0][2:]
    assert schematic[0][1] == "rail"
