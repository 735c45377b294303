import numpy as np
import pytest

from clevo import modelfit
from clevo.modelfit import FitError

# two sets of parameters of the size that the transistors give
HIGH = dict(modelfit.PHOTODIODE, zt=2880.0, rin=36.0, tzero_slow=2.4e-9, tpole_slow=2.7e-9, tzero_fast=2.2e-11,
            tpole_fast=2.9e-10, m=1.43, tau=116e-12, tref1=4.3e-9, tref2=3.9e-11, apost=-5.4, tpost1=6e-11,
            tpost2=3e-11, tbuffer=1e-11, vsat=0.43, vosat=0.71, vos=-1e-3, vcm=0.676, vin=0.695, vref=0.694,
            idd=5.7e-3, nwhite=1.2e-23, nflicker=2e-19, ncap=2.2e-23, nref=9.5e-24)
LOW = dict(HIGH, zt=1090.0, rin=42.0, tzero_slow=3.5e-9, tpole_slow=3.8e-9, tzero_fast=2.6e-11, tpole_fast=1.8e-10,
           m=0.48, tau=80e-12, apost=-5.8, vsat=0.46, vosat=0.73, nwhite=3.2e-23, nflicker=9e-19, nref=7.7e-23)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_range(folder, name, p):
    """The four files of one range, as benches/model.sp writes them, from known parameters."""
    frequency = np.geomspace(1e6, 2e10, 174)
    tia = modelfit.signal_transfer(p, frequency)
    channel = tia * modelfit.post_transfer(p, frequency)
    ref = modelfit.reference_transfer(p, frequency)
    write(folder / f"ac_{name}.txt", {"frequency": frequency, "real(tia)": tia.real, "imag(tia)": tia.imag,
                                       "real(channel)": channel.real, "imag(channel)": channel.imag})
    write(folder / f"ref_{name}.txt", {"frequency": frequency, "real(tia)": ref.real, "imag(tia)": ref.imag})

    noise_frequency = np.geomspace(1e5, 1e10, 101)
    basis = modelfit.noise_basis(p, noise_frequency)
    density = np.sqrt(basis @ [p["nwhite"], p["nflicker"], p["ncap"], p["nref"]])
    write(folder / f"noise_{name}.txt", {"frequency": noise_frequency, "inoise_spectrum": density,
                                          "onoise_spectrum": density * p["zt"]})

    current = np.linspace(0, 3e-3, 301)
    ref_level = 0.6155
    tia_dc = ref_level - p["vsat"] * np.tanh(p["zt"] * (current - 25e-6) / p["vsat"])
    output = p["vos"] + p["vosat"] * np.tanh(p["apost"] * (tia_dc - ref_level) / p["vosat"])
    write(folder / f"dc_{name}.txt", {
        "i-sweep": current, "v(xdut.tia_out)": tia_dc, "v(xdut.ref_out)": np.full_like(current, ref_level),
        "v(outp)": p["vcm"] + output / 2, "v(outn)": p["vcm"] - output / 2, "v(in)": np.full_like(current, p["vin"]),
        "v(ref_in)": np.full_like(current, p["vref"]), "i(vdd)": np.full_like(current, -p["idd"]),
    })


def assert_recovered(fit, p):
    for key in ("zt", "m", "tau", "vsat", "vosat", "apost"):
        assert fit[key] == pytest.approx(p[key], rel=0.02), key
    frequency = np.geomspace(1e6, 2e10, 2000)
    corner = modelfit.bandwidth(frequency, modelfit.channel_transfer(p, frequency))
    fitted = modelfit.bandwidth(frequency, modelfit.channel_transfer(fit, frequency))
    assert fitted == pytest.approx(corner, rel=0.02)


@pytest.mark.parametrize("first, second", [(HIGH, LOW), (LOW, HIGH)])
def test_both_ranges_in_both_orders_are_recovered(tmp_path, first, second):
    write_range(tmp_path, "high", first)
    write_range(tmp_path, "low", second)
    for name, p in (("high", first), ("low", second)):
        fit, errors = modelfit.fit_range(modelfit.read_run(tmp_path, name))
        assert_recovered(fit, p)
        assert errors["signal"] < 0.01


def test_noise_densities_are_recovered(tmp_path):
    write_range(tmp_path, "high", HIGH)
    fit, _ = modelfit.fit_range(modelfit.read_run(tmp_path, "high"))
    for key in ("nwhite", "nflicker", "ncap"):
        assert fit[key] == pytest.approx(HIGH[key], rel=0.02), key


def test_card_holds_both_ranges(tmp_path):
    write_range(tmp_path, "high", HIGH)
    write_range(tmp_path, "low", LOW)
    fits = {name: modelfit.fit_range(modelfit.read_run(tmp_path, name))[0] for name in modelfit.RANGES}
    card = modelfit.model_card(fits)
    assert card.startswith(".model clevo_fit clevo_model")
    assert "+ m_hi=" in card and "+ m_lo=" in card
    with pytest.raises(FitError, match="low range"):
        modelfit.model_card({"high": fits["high"]})


def test_missing_run_fails(tmp_path):
    write_range(tmp_path, "high", HIGH)
    (tmp_path / "noise_high.txt").unlink()
    with pytest.raises(FitError, match="no such waveform file"):
        modelfit.read_run(tmp_path, "high")
    with pytest.raises(FitError, match="no such waveform file"):
        modelfit.read_run(tmp_path, "low")


def test_garbled_run_fails(tmp_path):
    write_range(tmp_path, "high", HIGH)
    path = tmp_path / "ac_high.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30] + " nan?"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError):
        modelfit.read_run(tmp_path, "high")


def test_run_with_a_missing_vector_fails(tmp_path):
    write_range(tmp_path, "high", HIGH)
    path = tmp_path / "dc_high.txt"
    path.write_text(path.read_text().replace("v(ref_in)", "v(other)"))
    with pytest.raises(FitError, match="ref_in"):
        modelfit.read_run(tmp_path, "high")


def test_short_sweep_fails(tmp_path):
    write_range(tmp_path, "high", HIGH)
    frequency = np.geomspace(1e6, 1e9, 60)
    write(tmp_path / "ac_high.txt", {"frequency": frequency, "real(tia)": np.ones(60), "imag(tia)": np.zeros(60),
                                      "real(channel)": np.ones(60), "imag(channel)": np.zeros(60)})
    with pytest.raises(FitError, match="needs 1 MHz to 5 GHz"):
        modelfit.read_run(tmp_path, "high")


def test_flat_response_has_no_bandwidth():
    frequency = np.geomspace(1e6, 1e10, 50)
    with pytest.raises(FitError, match="never falls 3 dB"):
        modelfit.bandwidth(frequency, np.ones(50))
