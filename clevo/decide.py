"""Bit decisions on a differential output, as the link bench makes them.

    python3 -m clevo.decide FILE --vector v(outp) --minus v(outn) \\
        --segment start_ns=300,ui_ps=1607.717,bits=254,order=7 \\
        --segment start_ns=1200,ui_ps=800,bits=254,order=7,origin_ns=900

prints `bit_errors = N` (sum over segments) and `margin_mv = X` (smallest |v| at
the sampling instants over all segments). For each segment the eye centre is the
circular mean of the crossing phases plus half a UI; the differential output is
sampled there once a UI, and the latency is the whole-bit shift (0 to max_shift)
that best matches the transmitted pattern, whose bit 0 starts at origin_ns.
"""

import argparse
import sys

import numpy as np

from clevo.eye import crossing_phases
from clevo.prbs import bits
from clevo.waveform import differential, resolve


def decide(time, value, start, ui, count, pattern, origin=0.0, max_shift=32):
    """Decide count bits from start (s) at UI ui (s) against a periodic pattern.

    Returns a dict: errors, margin_mv, latency (bits), centre (UI phase of sampling).
    """
    pattern = np.asarray(pattern) > 0
    _, crossing = crossing_phases(time, value, start, ui, count)
    centre = np.mod(crossing + 0.5, 1.0)
    instants = start + (np.arange(count) + centre) * ui
    samples = np.interp(instants, time, value)
    received = samples > 0
    nominal = np.floor((instants - origin) / ui + 1e-9).astype(int)
    best = None
    for shift in range(max_shift + 1):
        expected = pattern[np.mod(nominal - shift, len(pattern))]
        errors = int(np.count_nonzero(received != expected))
        if best is None or errors < best[1]:
            best = (shift, errors)
    return {"errors": best[1], "margin_mv": float(np.abs(samples).min() * 1e3),
            "latency": best[0], "centre": float(centre)}


KEYS = {"start_ns": float, "ui_ps": float, "bits": int, "order": int, "origin_ns": float, "max_shift": int}


def parse_segment(text, order, max_shift):
    """'start_ns=300,ui_ps=800,bits=254[,order=7][,origin_ns=0][,max_shift=32]' -> dict."""
    segment = {"order": order, "origin_ns": 0.0, "max_shift": max_shift}
    for item in text.split(","):
        key, _, number = item.partition("=")
        key = key.strip()
        if key not in KEYS:
            raise ValueError(f"segment {text!r}: unknown key {key!r}; use {', '.join(KEYS)}")
        try:
            segment[key] = KEYS[key](number)
        except ValueError:
            raise ValueError(f"segment {text!r}: {key} is not a number: {number!r}") from None
    missing = [key for key in ("start_ns", "ui_ps", "bits") if key not in segment]
    if missing:
        raise ValueError(f"segment {text!r}: missing {', '.join(missing)}")
    if segment["bits"] < 1 or segment["ui_ps"] <= 0 or segment["max_shift"] < 0:
        raise ValueError(f"segment {text!r}: bits, ui_ps must be positive and max_shift not negative")
    return segment


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count bit errors and the decision margin.")
    parser.add_argument("file", help="ngspice wrdata file (relative to $SIGNOFF_DIR when set)")
    parser.add_argument("--vector", required=True)
    parser.add_argument("--minus")
    parser.add_argument("--segment", action="append", required=True,
                        help="start_ns=..,ui_ps=..,bits=..[,order=..][,origin_ns=..][,max_shift=..]")
    parser.add_argument("--order", type=int, default=7, help="PRBS order for segments without one")
    parser.add_argument("--max-shift", type=int, default=32, help="largest latency searched, bits")
    parser.add_argument("--verbose", action="store_true", help="one line per segment on stderr")
    args = parser.parse_args(argv)
    try:
        segments = [parse_segment(text, args.order, args.max_shift) for text in args.segment]
        time, value = differential(resolve(args.file), args.vector, args.minus)
        results = []
        for segment in segments:
            pattern = bits(segment["order"], (1 << segment["order"]) - 1)
            result = decide(time, value, segment["start_ns"] * 1e-9, segment["ui_ps"] * 1e-12,
                            segment["bits"], pattern, segment["origin_ns"] * 1e-9, segment["max_shift"])
            results.append(result)
            if args.verbose:
                print(f"segment start {segment['start_ns']} ns: {result}", file=sys.stderr)
    except ValueError as error:
        print(f"clevo.decide: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {sum(r['errors'] for r in results)}")
    print(f"margin_mv = {min(r['margin_mv'] for r in results):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
