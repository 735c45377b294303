"""Decisions of the channel with the offset-cancellation loop on and ref_in open.

    python3 -m clevo.rangebench --case high_10u --case low_500u_9db
    python3 -m clevo.rangebench --case high_2m --case low_2m --eye-case high_2m --eye eye_high

It runs as a signoff command bench, in the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set. Every case drives PRBS7 at its range's rate, from
P0 (no light at an ideal extinction ratio) to P1, and decides one whole period. It starts
from the operating point with the photocurrent held at the pattern mean, and prints the mean
of outp - outn over the decided period. Where that mean exceeds the residual-offset budget,
the start was not the loop's settled state, so the held current is searched between P0 and
P1 for a zero mean and the case is decided again from the state found. The start is set
through the operating point, by the steady photocurrent that the source holds before the
pattern, because .ic on the integrator stalls ngspice's first steps at some corners; the
circuit is unchanged. Any failed simulation exits non-zero.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from clevo.decide import decide
from clevo.eye import EyeError, eye_opening, inner_eye
from clevo.modelbench import SPICEINIT, BenchError, environment, run_deck
from clevo.prbs import bits, pwl_points, subcircuit
from clevo.waveform import WaveformError, read_wrdata, vector

ORDER = 7
PERIOD = (1 << ORDER) - 1
HOLD = 3e-9
LEAD_IN = 24
INTEGRATOR = "xdut.xdcoc.vint"
TAIL = "@m.xdut.xpost.xm1t.msky130_fd_pr__nfet_01v8[vdsat]"
SETTLED_MV = 4.6
NINE_DB = 10 ** 0.9


@dataclass(frozen=True)
class Case:
    range_hi: int
    rate: float
    amplitude: float
    extinction: float = float("inf")

    @property
    def ui(self):
        return 1.0 / self.rate

    @property
    def low(self):
        """P0, the zeros' photocurrent, from the extinction ratio P1/P0."""
        return self.amplitude / (self.extinction - 1)

    @property
    def high(self):
        return self.low + self.amplitude

    @property
    def mean(self):
        return self.low + self.amplitude / 2

    @property
    def overload(self):
        return self.amplitude > 1e-3

    @property
    def group(self):
        if self.overload:
            return "overload"
        return "medium" if self.amplitude > 100e-6 else "small"


def cases():
    table = {}
    for prefix, range_hi, rate in (("high", 1, 622.08e6), ("low", 0, 1.25e9)):
        for label, amplitude in (("10u", 10e-6), ("50u", 50e-6), ("500u", 500e-6), ("2m", 2e-3)):
            table[f"{prefix}_{label}"] = Case(range_hi, rate, amplitude)
            if amplitude > 100e-6:
                table[f"{prefix}_{label}_9db"] = Case(range_hi, rate, amplitude, NINE_DB)
    return table


CASES = cases()


def pattern_points(case, hold=None):
    """PWL corners: a steady current for HOLD, then LEAD_IN bits and one decided period.

    The steady current (the pattern mean unless hold is given) sets the operating point of
    the transient, and the first edge ramps from it into the first bit.
    """
    hold = case.mean if hold is None else hold
    pattern = bits(ORDER, PERIOD)
    sent = np.concatenate((pattern[PERIOD - LEAD_IN:], pattern, pattern[:1]))
    points = pwl_points(sent, case.ui, case.low, case.high, delay=HOLD)
    ramp = 0.2 * case.ui
    return [(0.0, hold), (HOLD - ramp / 2, hold), (HOLD + ramp / 2, points[0][1])] + points[2:]


def window(case):
    """Start and length (s) of the decided period; bit 0 of the pattern starts there."""
    return HOLD + LEAD_IN * case.ui, PERIOD * case.ui


def period_mean(time, value, start, length):
    """Time average of value over [start, start + length], trapezoidal on the simulator's steps."""
    end = start + length
    if time[0] > start or time[-1] < end:
        raise WaveformError(f"waveform covers {time[0]:.4g} s to {time[-1]:.4g} s, not {start:.4g} s to {end:.4g} s")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / length)


def decisions(time, value, case):
    """Bit errors and margin over the decided period; a stuck output errs on every bit of the other value."""
    start, _ = window(case)
    pattern = bits(ORDER, PERIOD)
    try:
        return decide(time, value, start, case.ui, PERIOD, pattern, origin=start)
    except EyeError:
        received = np.interp(start + (np.arange(PERIOD) + 0.5) * case.ui, time, value) > 0
        if received.any() and not received.all():
            raise
        errors = int(np.count_nonzero(pattern != received))
        return {"errors": errors, "margin_mv": 0.0, "latency": 0, "centre": 0.5}


def bisect(evaluate, low, high, runs, known=None, tolerance=0.0):
    """Held current with zero mean, from a sign change between low and high.

    evaluate(x) returns the mean error at x; known maps ends already evaluated to their
    errors, which cost no call. With no sign change the end with the smaller error is
    returned. Plain bisection, at most runs calls, since the mean of a limited output can
    jump by most of the swing over a few microamperes; it stops early at an error of
    tolerance or less.
    The end of the last bracket with the smaller error is returned, with its error and
    whether a null was bracketed.
    """
    known = dict(known or {})
    calls = 0

    def error_at(x):
        nonlocal calls
        if x not in known:
            calls += 1
            known[x] = evaluate(x)
        return known[x]

    f_low, f_high = error_at(low), error_at(high)
    if np.sign(f_low) == np.sign(f_high):
        return (low, f_low, False) if abs(f_low) <= abs(f_high) else (high, f_high, False)
    while calls < runs and min(abs(f_low), abs(f_high)) > tolerance:
        middle = (low + high) / 2
        f_middle = error_at(middle)
        if np.sign(f_middle) == np.sign(f_high):
            high, f_high = middle, f_middle
        else:
            low, f_low = middle, f_middle
    if abs(f_low) <= abs(f_high):
        return low, f_low, True
    return high, f_high, True


class Runner:
    """Writes and runs the decks of one corner in SIGNOFF_DIR."""

    def __init__(self, root, folder):
        self.root, self.folder = root, folder
        self.template = root / "benches/range.sp"
        self.count = 0

    def transient(self, name, case, step, hold=None, extra=()):
        """PRBS transient of one case from the operating point at the hold current; its vectors."""
        pattern = self.folder / f"{name}_pattern.spice"
        points = pattern_points(case, hold)
        pattern.write_text(subcircuit(f"pattern_{name}", points, "clevo.rangebench"))
        begin, length = window(case)
        stop = begin + length + case.ui
        vectors = " ".join(["v(outp)", "v(outn)", f"v({INTEGRATOR})", *extra])
        analysis = "\n".join([
            f"save {vectors}",
            f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {name}.txt {vectors}",
        ])
        self.count += 1
        run_deck(self.template, {
            "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
            "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
            "ROOT": self.root,
            "PATTERN_FILE": pattern.name,
            "PATTERN_SUBCKT": f"pattern_{name}",
            "RANGE_HI": case.range_hi,
            "ANALYSIS": analysis,
        }, self.folder, name)
        return read_wrdata(self.folder / f"{name}.txt")


def difference(waveform):
    time = next(iter(waveform.values()))
    return time, vector(waveform, "v(outp)") - vector(waveform, "v(outn)")


def settled_start(runner, name, case, step, runs, start_error):
    """Held current near the mean whose operating point starts the loop at its null.

    A held current is matched by the same current from the loop, and the control follows
    it, so the held current sets the slicing level. A threshold that decides the case sits
    in the central half of the eye, so the search runs a quarter of the amplitude to the
    side that the mean's own error picks. Beyond that a held current can pass the loop's
    clamp, where the loop does not follow it.
    """
    begin, length = window(case)
    trial = iter(range(1, runs + 1))

    def evaluate(hold):
        time, value = difference(runner.transient(f"{name}_search{next(trial)}", case, step, hold))
        return period_mean(time, value, begin, length)

    reach = case.amplitude / 4
    low, high = (case.mean, case.mean + reach) if start_error > 0 else (case.mean - reach, case.mean)
    return bisect(evaluate, low, high, runs, known={case.mean: start_error}, tolerance=SETTLED_MV * 1e-3)


def run_case(runner, name, case, args, eye):
    """Figures of one case, from the mean's operating point or, off balance there, the searched state."""
    step = (args.eye_step_ps if eye else args.step_ps) * 1e-12
    extra = ("v(xdut.tia_out)", "v(xdut.ref_out)", "v(xdut.xpost.t1)", TAIL) if case.overload else ()
    begin, length = window(case)
    waveform = runner.transient(name, case, step, None, extra)
    time, value = difference(waveform)
    start_mean = period_mean(time, value, begin, length)
    figures = {f"{name}_start_mean_mv": start_mean * 1e3, f"{name}_searched": 0, f"{name}_hold_ua": case.mean * 1e6}
    if abs(start_mean) * 1e3 > SETTLED_MV:
        hold, error, found = settled_start(runner, name, case, args.search_step_ps * 1e-12, args.search_runs, start_mean)
        figures.update({f"{name}_searched": 1, f"{name}_hold_ua": hold * 1e6, f"{name}_null": int(found)})
        if hold != case.mean:
            waveform = runner.transient(f"{name}_settled", case, step, hold, extra)
            time, value = difference(waveform)
    figures[f"{name}_mean_mv"] = period_mean(time, value, begin, length) * 1e3
    figures[f"{name}_vint_v"] = float(vector(waveform, f"v({INTEGRATOR})")[0])
    result = decisions(time, value, case)
    figures.update({f"{name}_bit_errors": result["errors"], f"{name}_margin_mv": result["margin_mv"]})

    if case.overload:
        level = (vector(waveform, "v(xdut.tia_out)") + vector(waveform, "v(xdut.ref_out)")) / 2
        headroom = vector(waveform, "v(xdut.xpost.t1)") - vector(waveform, TAIL)
        inside = (time >= begin) & (time <= begin + length)
        figures.update({
            f"{name}_postamp_input_v": period_mean(time, level, begin, length),
            f"{name}_tail1_headroom_mv": period_mean(time, headroom, begin, length) * 1e3,
            f"{name}_tail1_headroom_least_mv": float(headroom[inside].min()) * 1e3,
        })
    if eye:
        pattern = bits(ORDER, PERIOD)
        try:
            opening = eye_opening(time, value, begin, case.ui, PERIOD, pattern)
            height = inner_eye(time, value, begin, case.ui, pattern, PERIOD)["height"]
            figures.update({f"{eye}_ui": opening, f"{eye}_vertical_mv": height * 1e3})
        except EyeError as error:
            print(f"range: {name}: no eye: {error}", file=sys.stderr)
    return figures


def summary(names, figures):
    """Bit errors of each group of cases, and the least first-tail headroom of the overload cases."""
    totals = {}
    for name in names:
        group = CASES[name].group
        totals[f"{group}_bit_errors"] = totals.get(f"{group}_bit_errors", 0) + figures[f"{name}_bit_errors"]
    headrooms = [figures[f"{name}_tail1_headroom_least_mv"] for name in names if CASES[name].overload]
    if headrooms:
        totals["tail1_headroom_least_mv"] = min(headrooms)
    totals["bit_errors"] = sum(figures[f"{name}_bit_errors"] for name in names)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decide PRBS7 with the offset-cancellation loop on and ref_in open.")
    parser.add_argument("--case", action="append", required=True, choices=sorted(CASES))
    parser.add_argument("--eye-case", choices=sorted(CASES), help="case whose eye is also measured")
    parser.add_argument("--eye", help="figure name of that eye")
    parser.add_argument("--step-ps", type=float, default=8.0, help="largest step of a decided run")
    parser.add_argument("--eye-step-ps", type=float, default=6.0, help="largest step of a run whose eye is measured")
    parser.add_argument("--search-step-ps", type=float, default=10.0, help="largest step of a search run")
    parser.add_argument("--search-runs", type=int, default=7, help="transients of one search, at most")
    args = parser.parse_args(argv)
    if bool(args.eye) != bool(args.eye_case):
        parser.error("--eye and --eye-case go together")
    if args.eye_case and args.eye_case not in args.case:
        parser.error("--eye-case must be one of the cases")
    if args.search_runs < 1:
        parser.error("--search-runs must be 1 or more")

    try:
        root = Path.cwd().resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        (folder / ".spiceinit").write_text(SPICEINIT)
        runner = Runner(root, folder)
        figures = {}
        for name in args.case:
            eye = args.eye if name == args.eye_case else None
            figures.update(run_case(runner, name, CASES[name], args, eye))
    except (BenchError, WaveformError, EyeError, OSError) as error:
        print(f"range: {error}", file=sys.stderr)
        return 1

    figures.update(summary(args.case, figures))
    figures["simulations"] = runner.count
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
