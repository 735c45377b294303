"""Fit the parameters of model/clevo.va to the transistor runs of benches/model.sp.

Each range is fitted on its own from five wrdata files: ac_RANGE.txt (signal transfer
at the tia outputs and at the channel outputs), ref_RANGE.txt (reference transfer),
noise_RANGE.txt (input-referred noise density), dc_RANGE.txt (dc transfer of the
photocurrent) and dcref_RANGE.txt (dc transfer of the replica current).
The transfer functions below are the small-signal equations of the Verilog-A module.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar, nnls

from clevo.waveform import WaveformError, complex_vector, read_wrdata, vector

RANGES = ("high", "low")
SUFFIX = {"high": "hi", "low": "lo"}

# photodiode and bond wire of benches/photodiode.inc, and the model's fixed values
PHOTODIODE = {"cd": 600e-15, "lb": 1e-9, "rb": 0.314}
ROUT = 10.0
CLOAD = 100e-15
BIAS_CURRENT = 25e-6

# the dc sweeps run from zero light past the 2 mApp pattern's ones
DC_SPAN = 2.5e-3

# the band-pass noise's corners are searched on this grid (Hz)
BAND_CORNERS = np.geomspace(3e5, 5e8, 60)

# a fit takes the frequencies down to FIT_FLOOR_DB below the low-frequency value,
# and up to FIT_SPAN times the -3 dB frequency
FIT_FLOOR_DB = 25.0
FIT_SPAN = 2.5

# the joint fit weights the channel's magnitude this much between these fractions of its -3 dB frequency
CROSSING = (0.5, 1.5)
CROSSING_WEIGHT = 5.0


class FitError(ValueError):
    """A run that cannot be fitted."""


@dataclass
class Run:
    """One range's transistor results."""

    frequency: np.ndarray
    tia: np.ndarray
    channel: np.ndarray
    ref_frequency: np.ndarray
    ref: np.ndarray
    noise_frequency: np.ndarray
    noise: np.ndarray
    current: np.ndarray
    tia_dc: np.ndarray
    ref_dc: np.ndarray
    outp_dc: np.ndarray
    outn_dc: np.ndarray
    in_dc: np.ndarray
    ref_in_dc: np.ndarray
    supply_dc: np.ndarray
    ref_current: np.ndarray
    ref_sweep: np.ndarray


def read_run(folder, range_name):
    """The four files of one range, checked, as a Run."""
    folder = Path(folder)
    try:
        path = folder / f"ac_{range_name}.txt"
        ac = read_wrdata(path)
        frequency = vector(ac, "frequency", path)
        tia, channel = complex_vector(ac, "tia", path), complex_vector(ac, "channel", path)
        path = folder / f"ref_{range_name}.txt"
        ref_wave = read_wrdata(path)
        ref_frequency, ref = vector(ref_wave, "frequency", path), complex_vector(ref_wave, "tia", path)
        path = folder / f"noise_{range_name}.txt"
        noise_wave = read_wrdata(path)
        noise_frequency = vector(noise_wave, "frequency", path)
        noise = vector(noise_wave, "inoise_spectrum", path)
        path = folder / f"dc_{range_name}.txt"
        dc = read_wrdata(path)
        current = vector(dc, "current", path)
        run = Run(
            frequency, tia, channel, ref_frequency, ref, noise_frequency, noise, current,
            vector(dc, "xdut.tia_out", path), vector(dc, "xdut.ref_out", path),
            vector(dc, "outp", path), vector(dc, "outn", path), vector(dc, "in", path),
            vector(dc, "ref_in", path), vector(dc, "i(vdd)", path), None, None,
        )
        path = folder / f"dcref_{range_name}.txt"
        dcref = read_wrdata(path)
        run.ref_current = vector(dcref, "current", path)
        run.ref_sweep = vector(dcref, "xdut.ref_out", path)
    except WaveformError as error:
        raise FitError(str(error)) from None

    if len(frequency) < 20 or frequency[0] > 2e6 or frequency[-1] < 5e9:
        raise FitError(f"{folder}/ac_{range_name}.txt: needs 1 MHz to 5 GHz, has {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    if np.any(noise <= 0):
        raise FitError(f"{folder}/noise_{range_name}.txt: a noise density is not positive")
    if current[0] != 0 or current[-1] < DC_SPAN:
        raise FitError(f"{folder}/dc_{range_name}.txt: the sweep must run from 0 to {DC_SPAN * 1e3:g} mA or more")
    if run.ref_current[0] != 0 or run.ref_current[-1] < DC_SPAN:
        raise FitError(f"{folder}/dcref_{range_name}.txt: the sweep must run from 0 to {DC_SPAN * 1e3:g} mA or more")
    return run


def signal_transfer(p, frequency):
    """Photocurrent to tia_out - ref_out: input network, two pole-zero pairs, shunt-peaked load."""
    s = 2j * math.pi * np.asarray(frequency)
    inlet = 1 / (1 + s * p["cd"] * (p["rb"] + p["rin"]) + s**2 * p["lb"] * p["cd"])
    doublet = (1 + s * p["tzero_slow"]) / (1 + s * p["tpole_slow"])
    doublet *= (1 + s * p["tzero_fast"]) / (1 + s * p["tpole_fast"])
    tau, m = p["tau"], p["m"]
    load = p["zt"] * (1 + s * m * tau) / (1 + s * tau + s**2 * m * tau**2)
    return -inlet * doublet * load


def reference_transfer(p, frequency):
    """Replica current to tia_out - ref_out."""
    s = 2j * math.pi * np.asarray(frequency)
    return p["zt"] / ((1 + s * p["tref1"]) * (1 + s * p["tref2"]))


def post_transfer(p, frequency, cload=CLOAD):
    """tia_out - ref_out to outp - outn, with the bench's load on each output."""
    s = 2j * math.pi * np.asarray(frequency)
    poles = (1 + s * p["tpost1"]) * (1 + s * p["tpost2"]) * (1 + s * p["tbuffer"])
    return p["apost"] / poles / (1 + s * ROUT * cload)


def channel_transfer(p, frequency):
    return signal_transfer(p, frequency) * post_transfer(p, frequency)


def bandwidth(frequency, response):
    """First -3 dB crossing against the lowest frequency, interpolated in log frequency."""
    db = 20 * np.log10(np.abs(response))
    below = np.nonzero(db <= db[0] - 3)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("the response never falls 3 dB below its low-frequency value")
    k = below[0]
    x = np.log10(frequency[k - 1 : k + 1])
    y = db[k - 1 : k + 1] - (db[0] - 3)
    return 10 ** (x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0]))


def _band(frequency, response):
    db = 20 * np.log10(np.abs(response))
    return (db >= db[0] - FIT_FLOOR_DB) & (frequency <= FIT_SPAN * bandwidth(frequency, response))


def _log_residual(model, data):
    ratio = np.log(model / data)
    return np.concatenate([ratio.real, np.angle(model / data)])


def _fit(names, starts, lower, upper, residual):
    best = None
    for start in starts:
        x0 = np.log([start[name] for name in names])
        try:
            result = least_squares(residual, x0, bounds=(np.log(lower), np.log(upper)), x_scale=1.0)
        except ValueError:
            continue
        if best is None or result.cost < best.cost:
            best = result
    if best is None or not np.isfinite(best.cost):
        raise FitError(f"no fit of {', '.join(names)} converged")
    return dict(zip(names, np.exp(best.x))), best


def fit_signal(frequency, tia, fixed):
    """rin, pole-zero pairs, m and tau of the tia transfer, with zt taken at the lowest frequency."""
    band = _band(frequency, tia)
    f, data = frequency[band], tia[band]
    params = dict(fixed, zt=abs(tia[0]))
    corner = bandwidth(frequency, tia)
    names = ["rin", "tzero_slow", "tpole_slow", "tzero_fast", "tpole_fast", "m", "tau"]
    slow = (1 / (2 * math.pi * 300e6), 1 / (2 * math.pi * 1e6))
    fast = (1 / (2 * math.pi * 50e9), 1 / (2 * math.pi * 100e6))
    lower = [0.5, slow[0], slow[0], fast[0], fast[0], 0.02, 2e-12]
    upper = [5e3, slow[1], slow[1], fast[1], fast[1], 5.0, 5e-9]

    def residual(x):
        trial = dict(params, **dict(zip(names, np.exp(x))))
        return _log_residual(signal_transfer(trial, f), data)

    starts = []
    for rin in (10.0, 60.0, 300.0):
        for m in (0.2, 0.5, 1.25):
            for droop in (2e7, 8e7):
                for pair in (4e8, 2e9):
                    slow_pole = 1 / (2 * math.pi * droop)
                    fast_pole = 1 / (2 * math.pi * pair)
                    starts.append(dict(rin=rin, tzero_slow=0.9 * slow_pole, tpole_slow=slow_pole, tzero_fast=0.5 * fast_pole,
                                       tpole_fast=fast_pole, m=m, tau=1 / (2 * math.pi * corner)))
    fitted, result = _fit(names, starts, lower, upper, residual)
    params.update(fitted)
    return params, float(np.sqrt(np.mean(result.fun**2)))


def fit_reference(frequency, ref, zt):
    band = _band(frequency, ref)
    f, data = frequency[band], ref[band]
    names = ["tref1", "tref2"]

    def residual(x):
        trial = dict(zt=abs(ref[0]), tref1=math.exp(x[0]), tref2=math.exp(x[1]))
        return _log_residual(reference_transfer(trial, f), data)

    corner = bandwidth(frequency, ref)
    starts = [dict(tref1=1 / (2 * math.pi * corner), tref2=t) for t in (2e-11, 1e-10, 5e-10)]
    fitted, result = _fit(names, starts, [1e-12, 1e-12], [1e-6, 1e-6], residual)
    return fitted, float(np.sqrt(np.mean(result.fun**2)))


def fit_post(frequency, tia, channel):
    """Gain and three poles of the post-amplifier and buffer, from channel over tia."""
    ratio = channel / tia
    band = _band(frequency, channel)
    f, data = frequency[band], ratio[band]
    gain = ratio[0].real
    names = ["tpost1", "tpost2", "tbuffer"]

    def residual(x):
        trial = dict(apost=gain, **dict(zip(names, np.exp(x))))
        return _log_residual(post_transfer(trial, f), data)

    starts = [dict(tpost1=a, tpost2=b, tbuffer=c) for a in (3e-11, 8e-11) for b in (1.5e-11, 4e-11) for c in (3e-12, 1e-11)]
    fitted, result = _fit(names, starts, [1e-13] * 3, [1e-8] * 3, residual)
    return dict(apost=gain, **fitted), float(np.sqrt(np.mean(result.fun**2)))


def refine(p, frequency, tia, channel):
    """Every pole and zero again, on the tia and the channel transfers together, with the
    channel's magnitude weighted near its -3 dB frequency, where a flat response makes the
    crossing sensitive to a tenth of a dB."""
    corner = bandwidth(frequency, channel)
    band = _band(frequency, channel)
    f, tia_data, channel_data = frequency[band], tia[band], channel[band]
    weight = np.where((f > CROSSING[0] * corner) & (f < CROSSING[1] * corner), CROSSING_WEIGHT, 1.0)
    names = ["rin", "tzero_slow", "tpole_slow", "tzero_fast", "tpole_fast", "m", "tau", "tpost1", "tpost2", "tbuffer"]
    x0 = np.log([p[name] for name in names])

    def residual(x):
        trial = dict(p, **dict(zip(names, np.exp(x))))
        model = signal_transfer(trial, f)
        ratio = np.log(model * post_transfer(trial, f) / channel_data)
        return np.concatenate([_log_residual(model, tia_data), weight * ratio.real, ratio.imag])

    result = least_squares(residual, x0, bounds=(x0 - 1.5, x0 + 1.5))
    if not np.isfinite(result.cost):
        raise FitError("the joint fit of the tia and channel transfers did not converge")
    return dict(p, **dict(zip(names, np.exp(result.x))))


def level(current, zt, base, slope, curve, knee, line=None):
    """A tia output against its level at zero light, as the module's level function, with the
    linear drop zt*current unless a line is given."""
    current = np.asarray(current)
    line = -zt * current if line is None else np.asarray(line)
    bottom = base + slope * current + curve * current**2
    joined = 0.5 * (line + bottom + np.sqrt((line - bottom) ** 2 + knee**2))
    return joined - 0.5 * (base + math.sqrt(base**2 + knee**2))


FOLD_KEYS = ("floor", "slope", "curve", "knee")


def fit_fold(current, output, zt):
    """Floor, its slope and curvature, and the knee of one tia's dc transfer, with zt from the ac fit."""
    current, output = np.asarray(current), np.asarray(output)
    if len(current) < 50 or np.any(np.diff(current) <= 0) or not np.all(np.isfinite(output)):
        raise FitError("a dc sweep needs 50 or more increasing, finite points")
    data = output - output[0]
    lowest = int(np.argmin(data))
    if lowest == len(data) - 1:
        raise FitError("the dc sweep never reaches the tia's floor")

    def residual(x):
        return level(current, zt, *x) - data

    tail = current > current[lowest]
    rise = np.polyfit(current[tail], data[tail], 1)[0] if tail.sum() > 2 else 0.0
    best = None
    for knee in (0.01, 0.05, 0.15):
        x0 = [data[lowest] - rise * current[lowest], rise, 0.0, knee]
        result = least_squares(residual, x0, bounds=([-3.0, -1e3, -1e6, 1e-4], [-1e-3, 1e3, 1e6, 1.0]),
                               x_scale=[0.1, 10.0, 1e3, 0.01])
        if best is None or result.cost < best.cost:
            best = result
    error = float(np.sqrt(np.mean(best.fun**2)))
    if not np.isfinite(error):
        raise FitError("the fit of the dc transfer did not converge")
    return dict(zip(FOLD_KEYS, best.x)), error


def fit_dc(run, zt, apost):
    """Levels at the 25 uA operating point, both tias' dc transfers and the output's limiting swing."""
    current = run.current
    at = lambda values: float(np.interp(BIAS_CURRENT, current, values))  # noqa: E731
    signal, signal_error = fit_fold(current, run.tia_dc, zt)
    replica, replica_error = fit_fold(run.ref_current, run.ref_sweep, zt)
    drop = run.tia_dc - at(run.ref_dc)
    output = run.outp_dc - run.outn_dc

    # the offset sits inside the limiter, so that the loop can null it, and the model's output meets the
    # transistors' at the 25 uA operating point, which the ramp holds as a point of its own
    output_point, drop_point = at(output), at(drop)
    if not np.any(np.isclose(current, BIAS_CURRENT, rtol=1e-6)):
        raise FitError(f"the dc sweep has no point at the {BIAS_CURRENT * 1e6:g} uA operating point")

    def offset(limit):
        return limit * math.atanh(output_point / limit) - apost * drop_point

    def output_error(limit):
        return float(np.sum((output - limit * np.tanh((apost * drop + offset(limit)) / limit)) ** 2))

    vosat = minimize_scalar(output_error, bounds=(1.01 * abs(output_point) + 1e-3, 2.0), method="bounded").x
    vos = offset(vosat)
    params = {
        "vin": at(run.in_dc),
        "vref": at(run.ref_in_dc),
        "vcm": at((run.outp_dc + run.outn_dc) / 2),
        "vos": vos,
        "idd": -at(run.supply_dc),
        "vosat": float(vosat),
    }
    params.update(signal)
    params.update({f"{key}_ref": value for key, value in replica.items()})
    return params, {"dc": signal_error, "dc_ref": replica_error}


NOISE_KEYS = ("nwhite", "nflicker", "ncap", "nref", "nband")


def band_shape(frequency, low, high):
    """|s tlow / ((1 + s tlow)(1 + s thigh))|^2 of the band-pass source, corners in Hz."""
    x, y = np.asarray(frequency) / low, np.asarray(frequency) / high
    return x**2 / ((1 + x**2) * (1 + y**2))


def noise_basis(p, frequency):
    """Input-referred densities of unit white, flicker, capacitive, replica and band-pass sources."""
    ratio = np.abs(reference_transfer(p, frequency) / signal_transfer(p, frequency)) ** 2
    low, high = (1 / (2 * math.pi * p[key]) for key in ("tband_low", "tband_high"))
    return np.column_stack([np.ones_like(frequency), 1 / frequency, (frequency / 1e9) ** 2, ratio,
                            band_shape(frequency, low, high)])


def fit_noise(p, frequency, density):
    """Non-negative densities that fit the squared input noise in relative terms, with the
    band-pass source's corners searched on a grid."""
    power = density**2
    best = None
    for index, low in enumerate(BAND_CORNERS):
        for high in BAND_CORNERS[index:]:
            trial = dict(p, tband_low=1 / (2 * math.pi * low), tband_high=1 / (2 * math.pi * high))
            basis = noise_basis(trial, frequency)
            weights, _ = nnls(basis / power[:, None], np.ones_like(power))
            error = float(np.sqrt(np.mean((basis @ weights / power - 1) ** 2)))
            if best is None or error < best[0]:
                best = (error, trial, weights)
    error, trial, weights = best
    fitted = dict(zip(NOISE_KEYS, weights))
    fitted.update(tband_low=trial["tband_low"], tband_high=trial["tband_high"])
    return fitted, error


def fit_range(run):
    """Every parameter of one range, and the rms error of each fit."""
    params, signal_error = fit_signal(run.frequency, run.tia, PHOTODIODE)
    ref, ref_error = fit_reference(run.ref_frequency, run.ref, params["zt"])
    params.update(ref)
    post, post_error = fit_post(run.frequency, run.tia, run.channel)
    params.update(post)
    params = refine(params, run.frequency, run.tia, run.channel)
    band = _band(run.frequency, run.tia)
    signal_error = float(np.sqrt(np.mean(_log_residual(signal_transfer(params, run.frequency[band]), run.tia[band]) ** 2)))
    levels, dc_errors = fit_dc(run, params["zt"], params["apost"])
    params.update(levels)
    noise, noise_error = fit_noise(params, run.noise_frequency, run.noise)
    params.update(noise)
    errors = {"signal": signal_error, "reference": ref_error, "post": post_error, "noise": noise_error, **dc_errors}
    return params, errors


# the loop's closed-loop corner is read against the channel's transfer at this frequency
LOOP_REFERENCE = 1e6

# fast mode of the loop: the block's slew factor and its timer, about 188 us in a transient of the block at tt (s)
FAST = {"kfast": 50.0, "tfast": 188e-6}


def highpass_corner(frequency, response, reference=LOOP_REFERENCE):
    """Lowest frequency at which the closed loop's transfer reaches 1/sqrt(2) of its value at reference."""
    frequency, magnitude = np.asarray(frequency), np.abs(response)
    if frequency[0] >= reference / 100 or frequency[-1] < reference:
        raise FitError(f"the loop's transfer must run from {reference / 100:.3g} Hz to {reference:.3g} Hz or more")
    target = np.interp(np.log(reference), np.log(frequency), magnitude) / math.sqrt(2)
    above = np.nonzero(magnitude >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise FitError("the loop's transfer shows no high-pass corner in its sweep")
    k = above[0]
    x = np.log10(frequency[k - 1 : k + 1])
    y = magnitude[k - 1 : k + 1] - target
    return float(10 ** (x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))


def fit_pair(error, current):
    """Integrator current against the error at the outputs: itail*tanh((error - centre)/vlin),
    either sign; returns itail, vlin and the centre."""
    error, current = np.asarray(error), np.asarray(current)
    if len(error) < 20 or not np.all(np.isfinite(current)):
        raise FitError("the integrator's sweep needs 20 or more finite points")
    sign = -1.0 if current[-1] < current[0] else 1.0
    span = float(np.median(np.abs(np.concatenate([current[:10], current[-10:]]))))
    if span <= 0:
        raise FitError("the integrator's sweep carries no current")

    # a few points of a nanoampere sweep can stray where the solver stepped its gmin, so the
    # fit takes a robust loss and judges its median residual
    # the tail current is fitted in units of the span, since a nanoampere parameter beside volts
    # stalls the solver at its start
    def residual(x):
        return (sign * x[0] * np.tanh((error - x[2]) / x[1]) - current / span)

    best = None
    for vlin in (0.02, 0.05, 0.15):
        result = least_squares(residual, [1.0, vlin, 0.0], bounds=([0.0, 1e-3, -0.1], [10.0, 1.0, 0.1]),
                               loss="soft_l1", f_scale=0.02)
        if best is None or result.cost < best.cost:
            best = result
    if np.median(np.abs(best.fun)) > 0.05:
        raise FitError("the integrator's current does not follow a tanh of the error")
    return {"itail": float(best.x[0] * span), "vlin": float(best.x[1]), "centre": float(best.x[2])}


def fit_inject(level, current, top, sink):
    """Injected current per volt of integrator, from the null up to a fifth of the clamp.

    The loop's corner rows are taken at no light and at the 25 uA mean, where only the
    first units inject; above about a fifth of the clamp the overload bank joins in.
    """
    level, current = np.asarray(level), np.asarray(current)
    middle = (current > 0.0) & (current < 0.2 * top)
    if middle.sum() < 5 or top <= 0 or sink <= 0:
        raise FitError("the injection's sweep does not span its range between the sink and the clamp")
    return float(abs(np.polyfit(level[middle], current[middle], 1)[0]))


def fit_loop(loop_frequency, loop_channel, inject_level, inject_current, error, pair_current, limits, range_name):
    """The loop's parameters of one range, with the integrator's rate from the transistors' closed-loop corner."""
    try:
        top, bottom = limits[f"inject_top_{range_name}"], limits[f"inject_bottom_{range_name}"]
        reset = limits[f"inject_reset_{range_name}"]
    except KeyError as missing:
        raise FitError(f"no {missing} from the loop's block run") from None
    if abs(reset) > 1e-7:
        raise FitError(f"the injection carries {reset * 1e6:.3g} uA in reset")
    gm = fit_inject(inject_level, inject_current, top, -bottom)
    pair = fit_pair(error, pair_current)
    corner = highpass_corner(loop_frequency, loop_channel)
    gain = float(np.interp(np.log(LOOP_REFERENCE), np.log(loop_frequency), np.abs(loop_channel)))
    return {
        "rate": 2 * math.pi * corner / (gm * gain),
        "gm_inject": gm,
        "iclamp": float(top),
        "isink": float(-bottom),
        "vlin": pair["vlin"],
        "corner": corner,
    }


# the shunt's smoothing at its threshold (V)
SHUNT_WIDTH = 0.05

# the block's control is fitted over net currents up to this, past the largest balance
GC_SPAN = 2e-3

# the shunt is fitted to the signal tia frozen at the control of these means (A)
MEANS = (0.25e-3, 0.5e-3, 1e-3, 1.4e-3)


def relu(x, width):
    return 0.5 * (x + np.sqrt(x * x + width * width))


def control(net, onset, width, base, slope, current):
    """The gain control against the net injected current, as the module's gc."""
    net = np.asarray(net, dtype=float)
    on = 0.5 * (1 + np.tanh((net - onset) / width))
    return on * (base + slope * np.log1p(relu(net - onset, width) / current))


GC_KEYS = ("gc_onset", "gc_width", "gc_base", "gc_slope", "gc_current")


def fit_control(net, gc):
    """Onset, base, slope and current scale of the control, from the block's net injection and gc."""
    net, gc = np.asarray(net, dtype=float), np.asarray(gc, dtype=float)
    if len(net) != len(gc) or len(net) < 20 or not (np.all(np.isfinite(net)) and np.all(np.isfinite(gc))):
        raise FitError("the control's sweep needs 20 or more finite points of net current and gc")
    keep = net <= GC_SPAN
    net, gc = net[keep], gc[keep]
    if net.min() > 0 or net.max() < 1e-3 or gc.max() - gc.min() < 0.3:
        raise FitError("the control's sweep does not run from below its onset to 1 mA of net current")

    def residual(x):
        return control(net, x[0], math.exp(x[1]), x[2], x[3], math.exp(x[4])) - gc

    # the current scale is kept above a few microamperes, where a smaller one mimics the onset's step
    # with a low base and gives a control that is wrong by 0.1 V at the means
    best = None
    for onset in (10e-6, 30e-6, 60e-6):
        for scale in (10e-6, 100e-6):
            result = least_squares(residual, [onset, math.log(10e-6), 1.0, 0.1, math.log(scale)],
                                   bounds=([-50e-6, math.log(1e-6), 0.0, 0.0, math.log(5e-6)],
                                           [300e-6, math.log(100e-6), 1.8, 1.0, math.log(1e-2)]),
                                   x_scale=[10e-6, 1.0, 0.1, 0.01, 1.0])
            if best is None or result.cost < best.cost:
                best = result
    error = float(np.sqrt(np.mean(best.fun**2)))
    if not np.isfinite(error):
        raise FitError("the fit of the control did not converge")
    x = best.x
    return dict(zip(GC_KEYS, (float(x[0]), math.exp(x[1]), float(x[2]), float(x[3]), math.exp(x[4])))), error


def shunted(current, zt, k, x, width=SHUNT_WIDTH, steps=24):
    """The drop d across zt and the shunt, the root of d/zt + k/2*(relu(x + d)^2 - relu(x)^2) = current
    that the module's shunt nodes solve, by newton's steps from d = zt*current, where the convex shunt
    current makes them converge from above."""
    current = np.asarray(current, dtype=float)
    on0 = relu(x, width)
    d = zt * current
    for _ in range(steps):
        on = relu(x + d, width)
        f = d / zt + 0.5 * k * (on * on - on0 * on0) - current
        slope = 1 / zt + k * on * 0.5 * (1 + (x + d) / np.sqrt((x + d) ** 2 + width * width))
        d = d - f / slope
    return d


def shunt_level(current, gc, zt, k, vshunt, fold):
    """A tia output against its level at zero light with the shunt at control gc."""
    line = -shunted(current, zt, k, gc - vshunt)
    return level(current, zt, fold["floor"], fold["slope"], fold["curve"], fold["knee"], line=line)


def fit_shunt(runs, zt, fold):
    """The shunt's square-law factor and threshold from tia transfers frozen at several controls,
    each run a (gc, current, output) triple, with zt and the fold from the control at vss."""
    if len(runs) < 2:
        raise FitError("the shunt needs tia transfers at two or more controls")
    checked = []
    for gc, current, output in runs:
        current, output = np.asarray(current, dtype=float), np.asarray(output, dtype=float)
        if len(current) < 50 or len(current) != len(output) or np.any(np.diff(current) <= 0) \
                or not np.all(np.isfinite(output)) or current[0] != 0:
            raise FitError(f"the tia transfer at gc = {gc:.4g} V needs 50 or more increasing, finite points from zero")
        checked.append((gc, current, output - output[0]))

    def residual(x):
        return np.concatenate([shunt_level(current, gc, zt, math.exp(x[0]), x[1], fold) - data
                               for gc, current, data in checked])

    best = None
    for k in (1e-3, 1e-2, 1e-1):
        for vshunt in (0.8, 1.2, 1.6):
            result = least_squares(residual, [math.log(k), vshunt], bounds=([math.log(1e-6), -1.0], [math.log(10.0), 3.0]))
            if best is None or result.cost < best.cost:
                best = result
    error = float(np.sqrt(np.mean(best.fun**2)))
    if not np.isfinite(error):
        raise FitError("the fit of the shunt did not converge")
    return {"kshunt": math.exp(best.x[0]), "vshunt": float(best.x[1])}, error


MODEL_KEYS = (
    "vin", "vref", "vcm", "vos", "idd", "zt", "rin", "tzero_slow", "tpole_slow", "tzero_fast", "tpole_fast",
    "m", "tau", "floor", "slope", "curve", "knee", "floor_ref", "slope_ref", "curve_ref", "knee_ref",
    "tref1", "tref2", "apost", "tpost1", "tpost2", "tbuffer", "vosat",
    "nwhite", "nflicker", "ncap", "nref", "nband", "tband_low", "tband_high",
    "rate", "gm_inject", "iclamp", "kshunt", "vshunt",
)

# the loop's parameters that have no range
SHARED_KEYS = ("vlin", "isink", *GC_KEYS)


def model_card(fits, name="clevo_fit", hold_net=None):
    """A .model line of clevo_model from the fits of both ranges, with the control held at the
    net current hold_net if one is given."""
    missing = [r for r in RANGES if r not in fits]
    if missing:
        raise FitError(f"no fit for the {' and '.join(missing)} range")
    lines = [f".model {name} clevo_model"]
    for key, value in PHOTODIODE.items():
        lines.append(f"+ {key}={value:.6g}")
    lines.append(f"+ rout={ROUT:.6g}")
    lines.append(f"+ shunt_width={SHUNT_WIDTH:.6g}")
    if hold_net is not None:
        lines.append(f"+ hold_net={hold_net:.6g}")
    for key in SHARED_KEYS:
        lines.append(f"+ {key}={np.mean([fits[r][key] for r in RANGES]):.8g}")
    for key, value in FAST.items():
        lines.append(f"+ {key}={value:.6g}")
    for range_name in RANGES:
        for key in MODEL_KEYS:
            lines.append(f"+ {key}_{SUFFIX[range_name]}={fits[range_name][key]:.8g}")
    return "\n".join(lines) + "\n"
