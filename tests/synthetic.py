"""Synthetic NRZ waveforms for the eye and decision tests."""

import numpy as np


def nrz(levels, ui, edge, offset=None, start=0.0):
    """Piecewise-linear NRZ: level k held over bit k, with a linear ramp of width edge
    centred on each change of level, at boundary k plus offset(k, rising) UI."""
    time, value = [start], [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            shift = offset(k, levels[k] > levels[k - 1]) if offset else 0.0
            crossing = start + (k + shift) * ui
            time += [crossing - edge / 2, crossing + edge / 2]
            value += [levels[k - 1], levels[k]]
    time.append(start + len(levels) * ui)
    value.append(levels[-1])
    return np.array(time), np.array(value, dtype=float)


def write_wrdata(path, time, **vectors):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = ["time"] + [name.replace("_", "(", 1) + ")" if "_" in name else name for name in vectors]
    rows = np.column_stack([time] + list(vectors.values()))
    lines = [" " + " ".join(f"{n:<15}" for n in names)]
    lines += [" " + " ".join(f"{x: .8e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path
