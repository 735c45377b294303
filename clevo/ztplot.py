"""Transimpedance of both ranges against frequency, as a PNG.

    python3 -m clevo.ztplot HIGH LOW --out doc/zt_tt.png --title "tt, schematic"

HIGH and LOW are the files that benches/ac.sp writes (zt_high.txt and zt_low.txt),
each with the frequency and the transimpedance in dBOhm.
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from clevo.waveform import WaveformError, read_wrdata, resolve, vector  # noqa: E402


def curve(path):
    """(frequency in Hz, transimpedance in dBOhm) from one ac bench file."""
    waveform = read_wrdata(resolve(path))
    return vector(waveform, "frequency", path), vector(waveform, "zt", path)


def plot(curves, out, title=""):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for label, (frequency, zt) in curves.items():
        axes.semilogx(frequency, zt, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    if title:
        axes.set_title(title)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the transimpedance of both ranges.")
    parser.add_argument("high", help="zt_high.txt from the ac bench")
    parser.add_argument("low", help="zt_low.txt from the ac bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        curves = {"high range": curve(args.high), "low range": curve(args.low)}
        plot(curves, args.out, args.title)
    except (WaveformError, OSError) as error:
        print(f"clevo.ztplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
