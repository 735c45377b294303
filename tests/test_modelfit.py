import numpy as np
import pytest

from clevo import modelfit
from clevo.modelfit import FitError

# two sets of parameters of the size that the transistors give
HIGH = dict(modelfit.PHOTODIODE, zt=2880.0, rin=36.0, tzero_slow=2.4e-9, tpole_slow=2.7e-9, tzero_fast=2.2e-11,
            tpole_fast=2.9e-10, m=1.43, tau=116e-12, tref1=4.3e-9, tref2=3.9e-11, apost=-5.4, tpost1=6e-11,
            tpost2=3e-11, tbuffer=1e-11, vosat=0.71, vos=-1e-3, vcm=0.676, vin=0.695, vref=0.694,
            idd=5.7e-3, nwhite=1.2e-23, nflicker=2e-19, ncap=2.2e-23, nref=9.5e-24, nband=1.6e-22,
            tband_low=1 / (2 * np.pi * 12e6), tband_high=1 / (2 * np.pi * 25e6),
            floor=-0.54, slope=20.0, curve=1.5e4, knee=0.03, floor_ref=-0.50, slope_ref=35.0, curve_ref=5e3, knee_ref=0.06)
LOW = dict(HIGH, zt=1090.0, rin=42.0, tzero_slow=3.5e-9, tpole_slow=3.8e-9, tzero_fast=2.6e-11, tpole_fast=1.8e-10,
           m=0.48, tau=80e-12, apost=-5.8, vosat=0.73, nwhite=3.2e-23, nflicker=9e-19, nref=7.7e-23, nband=1.1e-21,
           floor=-0.52, slope=-10.0, curve=2.5e4, knee=0.08, floor_ref=-0.56, slope_ref=0.0, curve_ref=1e4, knee_ref=0.02)

FOLD = ("floor", "slope", "curve", "knee")


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_range(folder, name, p):
    """The five files of one range, as benches/model.sp writes them, from known parameters."""
    frequency = np.geomspace(1e6, 2e10, 174)
    tia = modelfit.signal_transfer(p, frequency)
    channel = tia * modelfit.post_transfer(p, frequency)
    ref = modelfit.reference_transfer(p, frequency)
    write(folder / f"ac_{name}.txt", {"frequency": frequency, "real(tia)": tia.real, "imag(tia)": tia.imag,
                                       "real(channel)": channel.real, "imag(channel)": channel.imag})
    write(folder / f"ref_{name}.txt", {"frequency": frequency, "real(tia)": ref.real, "imag(tia)": ref.imag})

    noise_frequency = np.geomspace(1e5, 1e10, 101)
    basis = modelfit.noise_basis(p, noise_frequency)
    density = np.sqrt(basis @ [p[key] for key in modelfit.NOISE_KEYS])
    write(folder / f"noise_{name}.txt", {"frequency": noise_frequency, "inoise_spectrum": density,
                                          "onoise_spectrum": density * p["zt"]})

    current = np.linspace(0, 2.5e-3, 201)
    dark = 0.6875
    tia_dc = dark + modelfit.level(current, p["zt"], *(p[key] for key in FOLD))
    ref_sweep = dark + modelfit.level(current, p["zt"], *(p[f"{key}_ref"] for key in FOLD))
    ref_level = np.interp(25e-6, current, ref_sweep)
    output = p["vosat"] * np.tanh((p["apost"] * (tia_dc - ref_level) + p["vos"]) / p["vosat"])
    write(folder / f"dc_{name}.txt", {
        "time": current * 4e-6 / 2.6e-3, "current": current, "v(xdut.tia_out)": tia_dc, "v(xdut.ref_out)": np.full_like(current, ref_level),
        "v(outp)": p["vcm"] + output / 2, "v(outn)": p["vcm"] - output / 2, "v(in)": np.full_like(current, p["vin"]),
        "v(ref_in)": np.full_like(current, p["vref"]), "i(vdd)": np.full_like(current, -p["idd"]),
    })
    write(folder / f"dcref_{name}.txt", {"time": current * 4e-6 / 2.6e-3, "current": current, "v(xdut.ref_out)": ref_sweep,
                                          "v(xdut.tia_out)": np.full_like(current, ref_level)})


def assert_recovered(fit, p):
    for key in ("zt", "m", "tau", "vosat", "apost"):
        assert fit[key] == pytest.approx(p[key], rel=0.02), key
    assert fit["vos"] == pytest.approx(p["vos"], abs=0.1e-3)
    current = np.linspace(0, 3e-3, 61)
    for suffix in ("", "_ref"):
        expected = modelfit.level(current, p["zt"], *(p[key + suffix] for key in FOLD))
        fitted = modelfit.level(current, fit["zt"], *(fit[key + suffix] for key in FOLD))
        assert np.max(np.abs(fitted - expected)) < 2e-3
        assert fit["floor" + suffix] == pytest.approx(p["floor" + suffix], rel=0.02)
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
    fit, errors = modelfit.fit_range(modelfit.read_run(tmp_path, "high"))
    for key in ("nwhite", "nflicker", "ncap"):
        assert fit[key] == pytest.approx(HIGH[key], rel=0.05), key
    assert errors["noise"] < 0.03
    # the band-pass source sits where the synthetic one does, within a step of the corner grid
    frequency = np.geomspace(1e6, 5e8, 200)
    expected = HIGH["nband"] * modelfit.band_shape(frequency, 12e6, 25e6)
    fitted = fit["nband"] * modelfit.band_shape(frequency, 1 / (2 * np.pi * fit["tband_low"]), 1 / (2 * np.pi * fit["tband_high"]))
    assert np.trapezoid(fitted, frequency) == pytest.approx(np.trapezoid(expected, frequency), rel=0.1)


def test_band_noise_is_needed(tmp_path):
    # with the band-pass source removed from the data, the fit gives it nothing
    write_range(tmp_path, "high", dict(HIGH, nband=0.0))
    fit, _ = modelfit.fit_range(modelfit.read_run(tmp_path, "high"))
    assert fit["nband"] < 0.02 * HIGH["nband"]


def test_fold_is_recovered_in_both_orders():
    current = np.linspace(0, 3e-3, 301)
    for zt, first, second in ((2880.0, HIGH, LOW), (1090.0, LOW, HIGH)):
        for p in (first, second):
            data = 0.69 + modelfit.level(current, zt, *(p[key] for key in FOLD))
            fit, error = modelfit.fit_fold(current, data, zt)
            assert error < 1e-4
            assert fit["floor"] == pytest.approx(p["floor"], rel=0.02)
            assert fit["knee"] == pytest.approx(p["knee"], rel=0.1)


def test_level_folds_back():
    current = np.array([0.0, 1e-4, 5e-4, 2e-3])
    levels = modelfit.level(current, 2880.0, -0.54, 50.0, 0.0, 0.02)
    assert levels[0] == pytest.approx(0.0, abs=1e-12)
    assert levels[1] == pytest.approx(-0.288, abs=2e-3)
    assert levels[2] < levels[3] < 0


def test_fold_of_a_garbled_or_short_sweep_fails():
    current = np.linspace(0, 3e-3, 301)
    data = 0.69 + modelfit.level(current, 2880.0, -0.54, 50.0, 0.0, 0.02)
    garbled = data.copy()
    garbled[100] = np.nan
    with pytest.raises(FitError, match="finite"):
        modelfit.fit_fold(current, garbled, 2880.0)
    with pytest.raises(FitError, match="50 or more"):
        modelfit.fit_fold(current[:20], data[:20], 2880.0)
    # a fine sweep that stops before the floor
    early = np.linspace(0, 0.15e-3, 100)
    with pytest.raises(FitError, match="floor"):
        modelfit.fit_fold(early, 0.69 + modelfit.level(early, 2880.0, -0.54, 50.0, 0.0, 0.02), 2880.0)


def test_card_holds_both_ranges(tmp_path):
    write_range(tmp_path, "high", HIGH)
    write_range(tmp_path, "low", LOW)
    fits = {name: modelfit.fit_range(modelfit.read_run(tmp_path, name))[0] for name in modelfit.RANGES}
    for name in modelfit.RANGES:
        fits[name].update(modelfit.fit_loop(*loop_runs(LOOP), "high"))
        fits[name].update(CONTROL, kshunt=SHUNT["kshunt"], vshunt=SHUNT["vshunt"])
    card = modelfit.model_card(fits)
    assert card.startswith(".model clevo_fit clevo_model")
    assert "+ m_hi=" in card and "+ m_lo=" in card
    assert "+ rate_hi=" in card and "+ iclamp_lo=" in card and "+ vlin=" in card and "+ kfast=" in card
    assert "+ kshunt_hi=" in card and "+ vshunt_lo=" in card and "+ gc_onset=" in card and "hold_net" not in card
    assert "+ hold_net=0.001" in modelfit.model_card(fits, "clevo_held", hold_net=1e-3)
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


def test_short_dc_sweeps_fail(tmp_path):
    write_range(tmp_path, "high", HIGH)
    path = tmp_path / "dcref_high.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:150]) + "\n")
    with pytest.raises(FitError, match="dcref_high.txt: the sweep must run"):
        modelfit.read_run(tmp_path, "high")
    (tmp_path / "dcref_high.txt").unlink()
    with pytest.raises(FitError, match="no such waveform file"):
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


LOOP = dict(corner=8.4e3, gain=1.4e6, gm=343e-6, top=221e-6, sink=34.5e-6, itail=0.76e-9, vlin=0.077)


def loop_runs(p, points=121):
    frequency = np.geomspace(100, 1e7, points)
    s = 1j * frequency / p["corner"]
    channel = p["gain"] * s / (1 + s)
    level = np.linspace(0, 1.8, 361)
    current = np.clip(p["gm"] * (1.0 - level) - p["sink"], -p["sink"], p["top"])
    error = np.linspace(-0.15, 0.15, 301)
    pair = -p["itail"] * np.tanh(error / p["vlin"])
    limits = {"inject_top_high": p["top"], "inject_bottom_high": -p["sink"], "inject_reset_high": 1e-12}
    return frequency, channel, level, current, error, pair, limits


@pytest.mark.parametrize("scale", [1.0, 0.5, 2.0])
def test_loop_is_recovered(scale):
    p = dict(LOOP, corner=LOOP["corner"] * scale, gm=LOOP["gm"] / scale)
    fit = modelfit.fit_loop(*loop_runs(p), "high")
    assert fit["corner"] == pytest.approx(p["corner"], rel=0.01)
    assert fit["gm_inject"] == pytest.approx(p["gm"], rel=0.01)
    assert fit["vlin"] == pytest.approx(p["vlin"], rel=0.01)
    assert fit["iclamp"] == pytest.approx(p["top"])
    assert fit["isink"] == pytest.approx(p["sink"])
    assert fit["rate"] == pytest.approx(2 * np.pi * p["corner"] / (p["gm"] * p["gain"]), rel=0.02)


def test_integrator_fit_passes_over_stray_points():
    *_, error, pair, _ = loop_runs(LOOP)
    strays = pair.copy()
    strays[[75, 150, 175]] = [60e-9, 7e-9, -12e-9]
    fit = modelfit.fit_pair(error, strays)
    assert fit["vlin"] == pytest.approx(LOOP["vlin"], rel=0.02)
    assert fit["itail"] == pytest.approx(LOOP["itail"], rel=0.02)
    with pytest.raises(FitError, match="tanh"):
        modelfit.fit_pair(error, LOOP["itail"] * np.sign(np.sin(error * 200)))


def test_highpass_corner_is_not_the_reference():
    frequency, channel, *_ = loop_runs(LOOP)
    assert modelfit.highpass_corner(frequency, channel) == pytest.approx(LOOP["corner"], rel=0.01)
    # a transfer with no high-pass has no corner
    with pytest.raises(FitError, match="no high-pass corner"):
        modelfit.highpass_corner(frequency, np.full(len(frequency), 1e6 + 0j))


def test_loop_with_short_garbled_or_missing_runs_fails():
    frequency, channel, level, current, error, pair, limits = loop_runs(LOOP)
    with pytest.raises(FitError, match="must run from"):
        modelfit.fit_loop(frequency[60:], channel[60:], level, current, error, pair, limits, "high")
    garbled = pair.copy()
    garbled[10] = np.nan
    with pytest.raises(FitError, match="finite"):
        modelfit.fit_loop(frequency, channel, level, current, error, garbled, limits, "high")
    with pytest.raises(FitError, match="inject_top_low"):
        modelfit.fit_loop(frequency, channel, level, current, error, pair, limits, "low")
    with pytest.raises(FitError, match="in reset"):
        modelfit.fit_loop(frequency, channel, level, current, error, pair, dict(limits, inject_reset_high=5e-6), "high")
    with pytest.raises(FitError, match="does not span"):
        modelfit.fit_loop(frequency, channel, level, np.zeros_like(current), error, pair, limits, "high")


# gain control and shunt of the size that the block and the tias give at tt
CONTROL = dict(gc_onset=40e-6, gc_width=8e-6, gc_base=1.1, gc_slope=0.12, gc_current=60e-6)
SHUNT = dict(kshunt=0.02, vshunt=1.25)
FOLD_HIGH = {key: HIGH[key] for key in FOLD}


def control_sweep(p, points=200):
    net = np.linspace(-35e-6, 2.4e-3, points)
    return net, modelfit.control(net, *(p[key] for key in modelfit.GC_KEYS))


def shunt_runs(p, zt=2880.0, fold=FOLD_HIGH):
    current = np.linspace(0, 2.6e-3, 201)
    controls = modelfit.control(np.array(modelfit.MEANS), *(CONTROL[key] for key in modelfit.GC_KEYS))
    return [(gc, current, 0.69 + modelfit.shunt_level(current, gc, zt, p["kshunt"], p["vshunt"], fold))
            for gc in controls]


def test_control_is_recovered():
    fit, error = modelfit.fit_control(*control_sweep(CONTROL))
    assert error < 1e-3
    assert fit["gc_onset"] == pytest.approx(CONTROL["gc_onset"], abs=3e-6)
    assert fit["gc_width"] == pytest.approx(CONTROL["gc_width"], rel=0.2)
    assert fit["gc_base"] == pytest.approx(CONTROL["gc_base"], rel=0.05)
    assert fit["gc_slope"] == pytest.approx(CONTROL["gc_slope"], rel=0.1)
    assert fit["gc_current"] == pytest.approx(CONTROL["gc_current"], rel=0.2)


def test_control_is_zero_below_its_onset_and_rises_above():
    gc = modelfit.control([0.0, 20e-6, 100e-6, 1e-3, 2e-3], *(CONTROL[key] for key in modelfit.GC_KEYS))
    assert gc[0] < 1e-3 and gc[1] < 0.02
    assert np.all(np.diff(gc[2:]) > 0) and gc[2] > 1.0


def test_shunt_drop_solves_its_equation():
    current = np.linspace(0, 2.6e-3, 27)
    d = modelfit.shunted(current, 2880.0, 0.02, 0.2)
    on, on0 = modelfit.relu(0.2 + d, modelfit.SHUNT_WIDTH), modelfit.relu(0.2, modelfit.SHUNT_WIDTH)
    assert np.allclose(d / 2880.0 + 0.01 * (on**2 - on0**2), current, rtol=1e-9, atol=1e-12)
    assert np.all(d <= 2880.0 * current + 1e-12) and d[-1] < 0.5 * 2880.0 * current[-1]
    # a control far below the threshold leaves zt alone while the drop stays below it
    small = current[current < 0.4e-3]
    assert np.allclose(modelfit.shunted(small, 2880.0, 0.02, -1.5), 2880.0 * small, rtol=1e-3)


def test_shunt_is_recovered():
    fit, error = modelfit.fit_shunt(shunt_runs(SHUNT), 2880.0, FOLD_HIGH)
    assert error < 1e-4
    assert fit["kshunt"] == pytest.approx(SHUNT["kshunt"], rel=0.05)
    assert fit["vshunt"] == pytest.approx(SHUNT["vshunt"], abs=0.01)


def test_doubled_shunt_or_swapped_control_is_told_apart():
    runs = shunt_runs(SHUNT)
    doubled, _ = modelfit.fit_shunt(shunt_runs(dict(SHUNT, kshunt=2 * SHUNT["kshunt"])), 2880.0, FOLD_HIGH)
    assert doubled["kshunt"] == pytest.approx(2 * SHUNT["kshunt"], rel=0.05)
    # the largest control's transfer under the smallest control's value is a different shunt
    swapped = [(runs[-1 - k][0], current, output) for k, (_, current, output) in enumerate(runs)]
    fit, error = modelfit.fit_shunt(swapped, 2880.0, FOLD_HIGH)
    assert error > 1e-3


def test_control_with_short_garbled_or_narrow_input_fails():
    net, gc = control_sweep(CONTROL)
    with pytest.raises(FitError, match="20 or more"):
        modelfit.fit_control(net[:10], gc[:10])
    garbled = gc.copy()
    garbled[50] = np.nan
    with pytest.raises(FitError, match="finite"):
        modelfit.fit_control(net, garbled)
    with pytest.raises(FitError, match="below its onset"):
        modelfit.fit_control(net[net > 100e-6], gc[net > 100e-6])


def test_shunt_with_missing_short_or_garbled_runs_fails():
    runs = shunt_runs(SHUNT)
    with pytest.raises(FitError, match="two or more"):
        modelfit.fit_shunt(runs[:1], 2880.0, FOLD_HIGH)
    gc, current, output = runs[0]
    with pytest.raises(FitError, match="50 or more"):
        modelfit.fit_shunt([(gc, current[:20], output[:20])] + runs[1:], 2880.0, FOLD_HIGH)
    garbled = output.copy()
    garbled[10] = np.inf
    with pytest.raises(FitError, match="finite"):
        modelfit.fit_shunt([(gc, current, garbled)] + runs[1:], 2880.0, FOLD_HIGH)
