"""Read waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames.

The file holds one header line of vector names (the scale, time, first), then rows
of whitespace-separated numbers.
"""

import os
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that cannot be used."""


def resolve(path):
    """A relative path is taken from $SIGNOFF_DIR when that is set."""
    path = Path(path)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        return Path(folder) / path
    return path


def read_wrdata(path):
    """Return a dict of vector name -> numpy array, in file order, time first."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise WaveformError(f"{path}: empty waveform file (no header line)")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if not all(np.isfinite(rows[-1])):
            raise WaveformError(f"{path}:{number}: value is not finite")
        if len(rows) > 1 and rows[-1][0] <= rows[-2][0]:
            raise WaveformError(f"{path}:{number}: time {fields[0]} does not increase")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}


def vector(waveform, name, path=""):
    """One vector by name (case-insensitive; 'outp' also finds 'v(outp)')."""
    lowered = {key.lower(): key for key in waveform}
    for candidate in (name.lower(), f"v({name.lower()})"):
        if candidate in lowered:
            return waveform[lowered[candidate]]
    raise WaveformError(f"{path}: no vector {name!r}; have {', '.join(waveform)}")


def complex_vector(waveform, name, path=""):
    """A complex vector written as its real(NAME) and imag(NAME) columns."""
    return vector(waveform, f"real({name})", path) + 1j * vector(waveform, f"imag({name})", path)


def differential(path, plus, minus=None):
    """Time and plus - minus (or plus alone) from a wrdata file."""
    waveform = read_wrdata(path)
    time = next(iter(waveform.values()))
    value = vector(waveform, plus, path)
    if minus:
        value = value - vector(waveform, minus, path)
    return time, value
