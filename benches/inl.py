#!/usr/bin/env python3
"""Endpoint-fit INL of the held peak: the post script of the linearity bench.

Reads the input peaks pk1..pkN and held values hd1..hdN that the deck printed (lines
`name = number` in run.log), fits the straight line through the points of the smallest and the
largest input peak, and prints

    inl_mv = the largest |held - line| over the points, in mV
    max_error_mv = the largest |held - input peak|, in mV, with its sign

Any missing, repeated or unparsable pair is an error (exit 1): a figure is never made from part of
the data.
"""
import math
import os
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*(pk|hd)(\d+)\s*=\s*(\S+)")


def read_pairs(text):
    """{index: (peak, held)} from the deck's printed lines."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        kind, index, word = match[1], int(match[2]), match[3]
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{kind}{index} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{kind}{index} is not finite: {word!r}")
        if (kind, index) in found:
            raise ValueError(f"{kind}{index} is printed twice")
        found[kind, index] = value
    indices = sorted({index for _, index in found})
    if len(indices) < 3:
        raise ValueError(f"need at least 3 amplitudes, found {len(indices)}")
    if indices != list(range(1, len(indices) + 1)):
        raise ValueError(f"amplitudes are not numbered 1..N: {indices}")
    missing = [f"{kind}{i}" for i in indices for kind in ("pk", "hd") if (kind, i) not in found]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return [(found["pk", i], found["hd", i]) for i in indices]


def endpoint_inl(pairs):
    """Largest |held - endpoint line| over the pairs (volts)."""
    low = min(pairs, key=lambda pair: pair[0])
    high = max(pairs, key=lambda pair: pair[0])
    if high[0] - low[0] <= 0:
        raise ValueError("the input peaks do not span a range")
    slope = (high[1] - low[1]) / (high[0] - low[0])
    return max(abs(held - (low[1] + slope * (peak - low[0]))) for peak, held in pairs)


def max_error(pairs):
    """The held - input peak of largest magnitude, with its sign (volts)."""
    return max((held - peak for peak, held in pairs), key=abs)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        pairs = read_pairs(log.read_text(errors="replace"))
        inl = endpoint_inl(pairs)
        worst = max_error(pairs)
    except (OSError, ValueError) as error:
        print(f"inl.py: {log}: {error}", file=sys.stderr)
        return 1
    print(f"inl_mv = {inl * 1000:.6g}")
    print(f"max_error_mv = {worst * 1000:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
