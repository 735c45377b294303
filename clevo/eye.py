"""Eye opening of a differential waveform that carries a PRBS.

    python3 -m clevo.eye FILE --vector v(outp) --minus v(outn) --ui-ps 800 \\
        --start-ns 19.2 --uis 127 --prbs 7 --name eye_low_ui

prints two lines, e.g. `eye_low_ui = 0.9830`, the horizontal opening in unit
intervals at the zero crossings, and `eye_low_vertical_mv = 123.45`, the inner eye
height at the best sampling phase. The window holds whole periods of the pattern
and starts at the start of one. Unless the zero crossings fall one at each of the
pattern's transitions, nothing is printed and the exit status is 1.
"""

import argparse
import sys

import numpy as np

from clevo.prbs import TAPS, bits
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


def periods(pattern, uis):
    """Whole periods of the pattern in a window of uis UI."""
    count, rest = divmod(uis, len(pattern))
    if rest or count == 0:
        raise EyeError(f"a window of {uis} UI is not a whole number of {len(pattern)}-bit pattern periods")
    return count


def transitions(pattern):
    """1 at each bit boundary of a periodic pattern where the level changes, entry k before bit k."""
    pattern = np.asarray(pattern) > 0
    return (pattern != np.roll(pattern, 1)).astype(int)


def check_transitions(time, value, start, ui, uis, pattern):
    """Fail unless the crossings fall one at each of the pattern's transitions, at some latency.

    The crossings are counted in bins of one UI centred on the mean crossing phase, so
    ringing or overshoot that crosses zero inside a bit, or an edge that never reaches
    zero, fails even where the phases still cluster.
    """
    expected = np.tile(transitions(pattern), periods(pattern, uis))
    _, mean = crossing_phases(time, value, start, ui, uis)

    # bins start mid-eye, up to a UI ahead of the window, so that none is cut by its ends
    first = start + (np.mod(mean + 0.5, 1.0) - 1.0) * ui
    if time[0] > first:
        raise EyeError(f"waveform starts at {time[0]:.4g} s, after {first:.4g} s, where the crossing count starts")
    times = crossings(time, value, first, first + uis * ui)
    counts = np.bincount(np.floor((times - first) / ui).astype(int), minlength=uis)[:uis]
    differ = min(np.count_nonzero(counts != np.roll(expected, shift)) for shift in range(len(pattern)))
    if differ:
        raise EyeError(f"{counts.sum()} zero crossings in {uis} UI against the pattern's {expected.sum()} "
                       f"transitions, and {differ} of its {uis} bit boundaries differ at the best latency, "
                       "so the crossings do not follow the data")


def eye_opening(time, value, start, ui, uis, pattern=None):
    """UI minus the peak-to-peak spread of the crossing phases, in UI.

    With a pattern, the window must hold whole periods of it and the crossings must
    follow its transitions.
    """
    if pattern is not None:
        check_transitions(time, value, start, ui, uis, pattern)
    phase, mean = crossing_phases(time, value, start, ui, uis)
    spread = unwrap(phase, mean)
    return 1.0 - (spread.max() - spread.min())


def inner_eye(time, value, start, ui, pattern, uis=None, phases=64, max_shift=32):
    """Largest inner eye height over the sampling phase and the latency.

    The waveform holds a periodic pattern whose bit k starts at start + k UI, for uis
    UI (default one period) from start onwards. Each phase p (UI) and latency s (bits)
    samples it at start + (j + p) UI against bit j - s, taken round the period. The
    inner height is the lowest sample of a 1 less the highest sample of a 0, negative
    when the eye is closed.
    """
    pattern = np.asarray(pattern) > 0
    if pattern.all() or not pattern.any():
        raise EyeError("the pattern needs both ones and zeros")
    count = len(pattern) if uis is None else uis
    window(time, start, ui, count)
    index = np.arange(count)
    best = None
    for phase in np.arange(phases) / phases:
        samples = np.interp(start + (index + phase) * ui, time, value)
        for shift in range(max_shift + 1):
            ones = pattern[np.mod(index - shift, len(pattern))]
            height = samples[ones].min() - samples[~ones].max()
            if best is None or height > best["height"]:
                best = {"height": float(height), "phase": float(phase), "latency": shift}
    return best


def vertical_name(name):
    return (name[:-3] if name.endswith("_ui") else name) + "_vertical_mv"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Horizontal eye opening at the zero crossing, in UI, "
                                                 "and the inner eye height, in mV.")
    parser.add_argument("file", help="ngspice wrdata file (relative to $SIGNOFF_DIR when set)")
    parser.add_argument("--vector", required=True, help="vector name, e.g. v(outp)")
    parser.add_argument("--minus", help="second vector; the eye is taken of vector - minus")
    parser.add_argument("--ui-ps", type=float, required=True)
    parser.add_argument("--start-ns", type=float, required=True,
                        help="window start, where a period of the pattern starts at the input")
    parser.add_argument("--uis", type=int, required=True, help="window length, whole periods of the pattern")
    parser.add_argument("--prbs", type=int, required=True, choices=sorted(TAPS),
                        help="order of the PRBS, from the all-ones seed as clevo.prbs writes it")
    parser.add_argument("--name", default="eye_ui")
    parser.add_argument("--vertical-name", help="name of the inner eye height (default: NAME with _vertical_mv for _ui)")
    args = parser.parse_args(argv)
    start, ui = args.start_ns * 1e-9, args.ui_ps * 1e-12
    try:
        time, value = differential(resolve(args.file), args.vector, args.minus)
        pattern = bits(args.prbs, (1 << args.prbs) - 1)
        opening = eye_opening(time, value, start, ui, args.uis, pattern)
        height = inner_eye(time, value, start, ui, pattern, args.uis)["height"]
    except ValueError as error:
        print(f"clevo.eye: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {opening:.4f}")
    print(f"{args.vertical_name or vertical_name(args.name)} = {height * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
