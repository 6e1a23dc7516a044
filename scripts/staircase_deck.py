#!/usr/bin/env python3
"""Write the trim staircase's clock burst and code sources."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saptrim import staircase  # noqa: E402

OUTPUT = ROOT / "benches" / "trim_sweep_staircase.inc"
BITS = 5
POINTS_PER_LINE = 6


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def pwl(name, node, points):
    """Return a PWL source over (time, level) points, a few points a line."""
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(points), POINTS_PER_LINE):
        chunk = " ".join(f"{ns(time)} {level}" for time, level in points[index:index + POINTS_PER_LINE])
        lines.append(f"+ {chunk}")
    lines.append("+ )")
    return "\n".join(lines)


def burst(starts, dwells):
    """One clk pulse at the start of each dwell, high for half of it."""
    points = [(0.0, 0)]
    for start, dwell in zip(starts, dwells):
        points += [(start, 0), (start + staircase.EDGE, "{vdd}"),
                   (start + dwell / 2, "{vdd}"), (start + dwell / 2 + staircase.EDGE, 0)]
    return points


def code_bit(bit, starts):
    """Bit of each code, changing half a short dwell before the edge that loads it."""
    lead = staircase.SHORT_DWELL / 2
    points = [(0.0, 0)]
    level = 0
    for code, start in enumerate(starts):
        wanted = (code >> bit) & 1
        if wanted != level:
            moment = start - lead
            points += [(moment, "{vdd}" if level else 0), (moment + staircase.EDGE, "{vdd}" if wanted else 0)]
            level = wanted
    return points


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    starts, dwells = staircase.schedule()
    end = staircase.sweep_end()
    text = [
        "* trim staircase sources, written by scripts/staircase_deck.py from saptrim/staircase.py",
        f"* codes {staircase.LONG_CODES.start} to {staircase.LONG_CODES.stop - 1} dwell "
        f"{staircase.LONG_DWELL * 1e9:g} ns and the others {staircase.SHORT_DWELL * 1e9:g} ns, "
        f"from {ns(staircase.SWEEP_START)} to {ns(end)}",
        f".csparam sweep_stop={end + 1e-9:.4e}",
        pwl("vburst", "clk_burst", burst(starts, dwells)),
    ]
    for bit in range(BITS):
        text.append(pwl(f"vtest_code{bit}", f"test_code{bit}", code_bit(bit, starts)))
    output.write_text("\n".join(text) + "\n")
    print(f"wrote {output}: {len(starts)} codes from {ns(starts[0])} to {ns(end)}")


if __name__ == "__main__":
    main()
