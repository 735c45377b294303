import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfc

from clevo.eye import EyeError, inner_eye
from clevo.modeleye import corner_vdd, main
from clevo.prbs import bits
from clevo.sensitivity import (
    Q_TARGET, SensitivityError, amplitude_for_q, input_equivalent, band_rms, q_factor, read_transistors,
)
from synthetic import nrz

ROOT = Path(__file__).parent.parent
UI = 800e-12
PATTERN = bits(7, 127)


def periodic(level, isi, delay, lead=16, tail=8):
    """The pattern with its last bits ahead and its first bits behind, delayed by delay UI.
    Each bit sits at level times its sign plus isi times the sign of the bit before."""
    sequence = np.concatenate((PATTERN[-lead:], PATTERN, PATTERN[:tail]))
    sign = np.where(sequence > 0, 1.0, -1.0)
    levels = level * sign + isi * np.roll(sign, 1)
    return nrz(levels, UI, 0.2 * UI, start=delay * UI)


def write_columns(path, names, *columns):
    rows = [" " + " ".join(f"{x: .10e}" for x in row) for row in np.column_stack(columns)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def write_transistors(folder, density=5e-12, gain=15000.0, corner_hz=1e9):
    """Output noise of a white input density through a one-pole channel, and its transfer."""
    noise_frequency = np.logspace(5, math.log10(2e10), 101)
    output = density * gain / np.sqrt(1 + (noise_frequency / corner_hz) ** 2)
    write_columns(folder / "noise_channel_high.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                  noise_frequency, np.full_like(noise_frequency, density), output)
    frequency = np.logspace(6, math.log10(2e10), 400)
    channel = gain / (1 + 1j * frequency / corner_hz)
    write_columns(folder / "ac_high.txt", ["frequency", "real(tia)", "imag(tia)", "real(channel)", "imag(channel)"],
                  frequency, channel.real / 5, channel.imag / 5, channel.real, channel.imag)


# inner eye

@pytest.mark.parametrize("delay", [0.0, 3.25, 7.6])
def test_inner_eye_of_known_isi(delay):
    time, value = periodic(0.1, 0.02, delay)
    eye = inner_eye(time, value, 16 * UI, UI, PATTERN)
    assert eye["height"] == pytest.approx(0.16, abs=1e-12)
    assert 0.1 <= eye["latency"] + eye["phase"] - delay <= 0.9


def test_eye_closed_by_isi_gives_no_estimate():
    time, value = periodic(0.1, 0.1, 0.0)
    eye = inner_eye(time, value, 16 * UI, UI, PATTERN)
    assert eye["height"] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(SensitivityError, match="eye is closed"):
        amplitude_for_q(eye["height"], 50e-6, 1e-3)


def test_inner_eye_needs_the_whole_period():
    time, value = periodic(0.1, 0.0, 0.0, tail=0)
    with pytest.raises(EyeError, match="truncated"):
        inner_eye(time, value, 17 * UI, UI, PATTERN)


def test_inner_eye_needs_both_levels():
    time, value = periodic(0.1, 0.0, 0.0)
    with pytest.raises(EyeError, match="both ones and zeros"):
        inner_eye(time, value, 16 * UI, UI, np.ones(127))


# q and the estimate

def test_q_target_is_a_bit_error_ratio_of_1e12():
    assert 0.5 * erfc(Q_TARGET / math.sqrt(2)) == pytest.approx(1e-12, rel=0.05)


def test_known_q_and_current():
    assert q_factor(0.1406, 0.01) == pytest.approx(7.03)
    assert amplitude_for_q(14.06e-3, 5e-6, 1e-3) == pytest.approx(5e-6)
    assert amplitude_for_q(10e-3, 5e-6, 2e-3) == pytest.approx(14.06e-6)
    estimate = amplitude_for_q(12e-3, 5e-6, 1.5e-3)
    assert q_factor(12e-3 * estimate / 5e-6, 1.5e-3) == pytest.approx(Q_TARGET)


@pytest.mark.parametrize("height, amplitude, sigma, message", [
    (0.0, 5e-6, 1e-3, "eye is closed"),
    (-2e-3, 5e-6, 1e-3, "eye is closed"),
    (float("nan"), 5e-6, 1e-3, "eye is closed"),
    (10e-3, 5e-6, 0.0, "sigma must be positive"),
    (10e-3, 5e-6, float("inf"), "sigma must be positive"),
    (10e-3, -5e-6, 1e-3, "amplitude must be positive"),
])
def test_estimate_refuses_bad_inputs(height, amplitude, sigma, message):
    with pytest.raises(SensitivityError, match=message):
        amplitude_for_q(height, amplitude, sigma)


def test_q_refuses_bad_sigma():
    with pytest.raises(SensitivityError, match="sigma must be positive"):
        q_factor(0.1, -1e-3)


# noise through the channel

def test_known_band_rms(tmp_path):
    write_transistors(tmp_path, density=5e-12, gain=15000.0, corner_hz=1e9)
    frequency, onoise, channel = read_transistors(tmp_path, "high")
    band = (1e5, 2e10)
    exact = 5e-12 * 15000.0 * math.sqrt(1e9 * (math.atan(2e10 / 1e9) - math.atan(1e5 / 1e9)))
    sigma = band_rms(frequency, onoise, band)
    assert sigma == pytest.approx(exact, rel=1e-3)
    assert input_equivalent(sigma, channel) == pytest.approx(exact / 15000.0, rel=1e-3)


def test_band_outside_the_file(tmp_path):
    write_transistors(tmp_path)
    frequency, onoise, channel = read_transistors(tmp_path, "high")
    with pytest.raises(SensitivityError, match="not the band"):
        band_rms(frequency, onoise, (1e5, 4e10))
    with pytest.raises(SensitivityError, match="not the band"):
        band_rms(frequency, onoise, (1e4, 1e10))
    with pytest.raises(SensitivityError, match="not positive"):
        band_rms(frequency, 0 * onoise, (1e5, 1e10))
    with pytest.raises(SensitivityError, match="low-frequency gain"):
        input_equivalent(1e-3, 0 * channel)


def test_missing_and_garbled_transistor_files(tmp_path):
    with pytest.raises(SensitivityError, match="noise_channel_high.txt: no such waveform file"):
        read_transistors(tmp_path, "high")
    write_transistors(tmp_path)
    (tmp_path / "ac_high.txt").write_text(" frequency real(channel) imag(channel)\n 1e6 15000 0\n 2e6 fifteen 0\n")
    with pytest.raises(SensitivityError, match="not a row of numbers"):
        read_transistors(tmp_path, "high")
    write_columns(tmp_path / "noise_channel_high.txt", ["frequency", "inoise_spectrum"], np.logspace(5, 10, 11), np.ones(11))
    with pytest.raises(SensitivityError, match="no vector 'onoise_spectrum'"):
        read_transistors(tmp_path, "high")


# the records' command line

def test_corner_supplies_from_the_lock(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert corner_vdd("signoff/clevo.toml", "tt") == 1.8
    assert corner_vdd("signoff/clevo.toml", "ss_hot") == 1.62
    assert corner_vdd("signoff/clevo.toml", "ff_cold") == 1.98


def test_command_line_errors(tmp_path, capsys):
    assert main(["sensitivity", "--fit", "tt", "--out", str(tmp_path)]) == 1
    assert "give CORNER=FOLDER" in capsys.readouterr().err
    assert main(["eyes", "--fit", f"tt={tmp_path}", "--out", str(tmp_path)]) == 1
    assert "no fitted card" in capsys.readouterr().err
    (tmp_path / "clevo_fit.lib").write_text(".model clevo_fit clevo_model\n")
    (tmp_path / "clevo.osdi").write_bytes(b"")
    assert main(["eyes", "--fit", f"nominal={tmp_path}", "--out", str(tmp_path), "--osdi", str(tmp_path / "clevo.osdi"),
                 "--config", str(ROOT / "signoff/clevo.toml")]) == 1
    assert "no corner 'nominal'" in capsys.readouterr().err
