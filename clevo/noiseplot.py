"""Input-referred noise density against frequency, as a PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from clevo.waveform import WaveformError, resolve  # noqa: E402


def density(path):
    """(frequency in Hz, density in A/sqrt(Hz)) from a headerless two-column wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such noise file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected frequency and density")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if not (np.all(np.isfinite(rows[-1])) and rows[-1][1] >= 0):
            raise WaveformError(f"{path}:{number}: density is not a finite positive number")
        if len(rows) > 1 and rows[-1][0] <= rows[-2][0]:
            raise WaveformError(f"{path}:{number}: frequency {fields[0]} does not increase")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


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
