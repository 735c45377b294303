"""Input-referred noise density against frequency, as a PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from clevo.waveform import WaveformError, read_wrdata, resolve  # noqa: E402


def density(path):
    """(frequency in Hz, density in A/sqrt(Hz)) from the noise bench's noise_in.txt."""
    waveform = read_wrdata(path)
    if len(waveform) != 2:
        raise WaveformError(f"{path}: {len(waveform)} columns, expected frequency and density")
    frequency, value = waveform.values()
    if np.any(value < 0):
        raise WaveformError(f"{path}: a density is negative")
    return frequency, value


def plot(curves, out, title=""):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for label, (frequency, value) in curves.items():
        axes.semilogx(frequency, value * 1e12, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (pA/√Hz)")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    if title:
        axes.set_title(title)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot input-referred noise densities.")
    parser.add_argument("files", nargs="+", help="noise_in.txt from the noise bench, one per curve")
    parser.add_argument("--label", action="append", default=[], help="one per file, in order")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    if len(args.label) != len(args.files):
        print(f"clevo.noiseplot: one --label per file is needed ({len(args.files)} files, {len(args.label)} labels)", file=sys.stderr)
        return 1
    try:
        curves = {label: density(resolve(path)) for label, path in zip(args.label, args.files)}
        plot(curves, args.out, args.title)
    except (WaveformError, OSError) as error:
        print(f"clevo.noiseplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
