"""Fold a differential waveform into a two-UI eye diagram PNG.

    python3 -m clevo.eyeplot FILE --vector v(outp) --minus v(outn) --ui-ps 800 \\
        --start-ns 200 --uis 127 --out doc/eye.png --title "1.25 Gb/s, low range"

The crossings are placed at 0.5 and 1.5 UI, so the eye centre sits at 1 UI.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from clevo.eye import crossing_phases  # noqa: E402
from clevo.waveform import differential, resolve  # noqa: E402


def fold(time, value, start, ui, uis):
    """Time within a two-UI frame (s) and value, with NaN where a trace wraps."""
    _, crossing = crossing_phases(time, value, start, ui, uis)
    offset = (crossing - 0.5) * ui  # crossing lands at 0.5 UI
    keep = (time >= start) & (time <= start + uis * ui)
    folded = np.mod(time[keep] - start - offset, 2 * ui)
    values = value[keep].astype(float)
    wraps = np.nonzero(np.diff(folded) < 0)[0] + 1
    return np.insert(folded, wraps, np.nan), np.insert(values, wraps, np.nan)


def plot(time, value, start, ui, uis, out, title=""):
    folded, values = fold(time, value, start, ui, uis)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(folded * 1e12, values * 1e3, color="tab:blue", linewidth=0.6, alpha=0.5)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlim(0, 2 * ui * 1e12)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a two-UI eye diagram.")
    parser.add_argument("file", help="ngspice wrdata file (relative to $SIGNOFF_DIR when set)")
    parser.add_argument("--vector", required=True)
    parser.add_argument("--minus")
    parser.add_argument("--ui-ps", type=float, required=True)
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--uis", type=int, required=True)
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        time, value = differential(resolve(args.file), args.vector, args.minus)
        plot(time, value, args.start_ns * 1e-9, args.ui_ps * 1e-12, args.uis, args.out, args.title)
    except (ValueError, OSError) as error:
        print(f"clevo.eyeplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
