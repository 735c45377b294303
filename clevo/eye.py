"""Horizontal eye opening of a differential waveform at its zero crossings.

    python3 -m clevo.eye FILE --vector v(outp) --minus v(outn) --ui-ps 800 \\
        --start-ns 200 --uis 127 --name eye_low_ui

prints one line, e.g. `eye_low_ui = 0.8312`, the opening in unit intervals.
"""

import argparse
import sys

import numpy as np

from clevo.waveform import differential, resolve


class EyeError(ValueError):
    """A window that cannot be measured."""


def window(time, start, ui, uis):
    """Check the waveform covers [start, start + uis * UI]; return the window's end."""
    if ui <= 0 or uis < 1:
        raise EyeError(f"bad window: UI = {ui} s, {uis} UIs")
    end = start + uis * ui
    if time[0] > start:
        raise EyeError(f"waveform starts at {time[0]:.4g} s, after the window start {start:.4g} s")
    if time[-1] < end:
        raise EyeError(f"waveform truncated: ends at {time[-1]:.4g} s, window ends at {end:.4g} s")
    return end


def crossings(time, value, start, end, threshold=0.0):
    """Times where value crosses threshold inside [start, end], interpolated linearly."""
    above = value > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index] - threshold, value[index + 1] - threshold
    times = t0 - v0 * (t1 - t0) / (v1 - v0)
    return times[(times >= start) & (times <= end)]


def phases(times, start, ui):
    """Crossing phases in UI, in [0, 1)."""
    return np.mod((times - start) / ui, 1.0)


def circular_mean(phase):
    """Mean phase in [0, 1) on the unit circle, so 0.98 and 0.02 average to 0.0."""
    angle = 2 * np.pi * phase
    return np.mod(np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi), 1.0)


def unwrap(phase, centre):
    """Phases relative to centre, in [-0.5, 0.5)."""
    return np.mod(phase - centre + 0.5, 1.0) - 0.5


def window_crossings(time, value, start, ui, uis):
    end = window(time, start, ui, uis)
    times = crossings(time, value, start, end)
    if len(times) == 0:
        raise EyeError(f"no zero crossing between {start:.4g} s and {end:.4g} s")
    return times


def crossing_phases(time, value, start, ui, uis):
    """Phases (UI) of the zero crossings in the window, and their circular mean."""
    phase = phases(window_crossings(time, value, start, ui, uis), start, ui)
    return phase, circular_mean(phase)


def eye_opening(time, value, start, ui, uis):
    """UI minus the peak-to-peak spread of the crossing phases, in UI."""
    phase, mean = crossing_phases(time, value, start, ui, uis)
    spread = unwrap(phase, mean)
    return 1.0 - (spread.max() - spread.min())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Horizontal eye opening at the zero crossing, in UI.")
    parser.add_argument("file", help="ngspice wrdata file (relative to $SIGNOFF_DIR when set)")
    parser.add_argument("--vector", required=True, help="vector name, e.g. v(outp)")
    parser.add_argument("--minus", help="second vector; the eye is taken of vector - minus")
    parser.add_argument("--ui-ps", type=float, required=True)
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--uis", type=int, required=True)
    parser.add_argument("--name", default="eye_ui")
    args = parser.parse_args(argv)
    try:
        time, value = differential(resolve(args.file), args.vector, args.minus)
        opening = eye_opening(time, value, args.start_ns * 1e-9, args.ui_ps * 1e-12, args.uis)
    except ValueError as error:
        print(f"clevo.eye: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {opening:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
