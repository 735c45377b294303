"""DC transfer of the signal TIA with the gain control frozen at each mean, both ranges, as a PNG.

    python3 -m clevo.transferplot FOLDER --out doc/transfer_tt.png --title "tt, schematic"

FOLDER holds the files that benches/transfer.sp writes, transfer_high_MEANu.txt and
transfer_low_MEANu.txt, each with the swept photocurrent in A and the output in V.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from clevo.waveform import WaveformError, read_wrdata, resolve, vector  # noqa: E402

RANGES = ("high", "low")
NAME = re.compile(r"transfer_(high|low)_(\d+)u\.txt$")


def curves(folder):
    """{range: [(mean in uA, current in A, output in V)]} ordered by mean; each range must have a file."""
    folder = resolve(folder)
    if not folder.is_dir():
        raise WaveformError(f"{folder}: no such folder")
    found = {name: [] for name in RANGES}
    for path in sorted(folder.iterdir()):
        match = NAME.match(path.name)
        if not match:
            continue
        waveform = read_wrdata(path)
        current = vector(waveform, "swept", path)
        found[match.group(1)].append((int(match.group(2)), current, vector(waveform, "out", path)))
    for name in RANGES:
        if not found[name]:
            raise WaveformError(f"{folder}: no transfer_{name}_*u.txt")
        found[name].sort(key=lambda item: item[0])
    return found


def plot(found, out, title=""):
    figure, axes = plt.subplots(1, 2, figsize=(11, 5), dpi=100, sharey=True)
    for panel, name in zip(axes, RANGES):
        for mean, current, output in found[name]:
            label = f"{mean / 1000:g} mA" if mean >= 1000 else f"{mean} uA"
            panel.plot(current * 1e3, output, label=label)
        panel.set_xscale("symlog", linthresh=0.05)
        panel.set_xlabel("photocurrent (mA)")
        panel.set_title(f"{name} range")
        panel.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("signal TIA output (V)")
    axes[1].legend(title="control frozen at", fontsize="small")
    if title:
        figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the TIA's dc transfer with the gain control frozen.")
    parser.add_argument("folder", help="run folder of the transfer bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        plot(curves(Path(args.folder)), args.out, args.title)
    except (WaveformError, OSError) as error:
        print(f"clevo.transferplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
