"""Decisions of the channel with the offset-cancellation loop on and ref_in open.

    python3 -m clevo.rangebench --case high_10u --case low_2m
    python3 -m clevo.rangebench --case high_2m --eye eye_high

It runs as a signoff command bench, in the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set. Every case drives PRBS7 (ideal extinction,
zeros at no light) at its range's rate and decides one whole period. A linear case
(10 or 50 uApp) starts from the operating point with the photocurrent at the pattern
mean, which is the loop's settled state. At 2 mApp the compressed levels do not average
to the level at the mean current, so the integrator's start (set by .ic, the circuit
unchanged) is searched for a zero mean of outp - outn over the decided period, and the
clamp is returned when the mean never changes sign. Any failed simulation exits non-zero.
"""

import argparse
import re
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


@dataclass(frozen=True)
class Case:
    range_hi: int
    rate: float
    amplitude: float

    @property
    def ui(self):
        return 1.0 / self.rate

    @property
    def mean(self):
        return self.amplitude / 2

    @property
    def overload(self):
        return self.amplitude > 1e-3


CASES = {
    "high_10u": Case(1, 622.08e6, 10e-6),
    "high_50u": Case(1, 622.08e6, 50e-6),
    "high_2m": Case(1, 622.08e6, 2e-3),
    "low_10u": Case(0, 1.25e9, 10e-6),
    "low_50u": Case(0, 1.25e9, 50e-6),
    "low_2m": Case(0, 1.25e9, 2e-3),
}


def pattern_points(case):
    """PWL corners: the pattern mean for HOLD, then LEAD_IN bits and one decided period.

    The first edge ramps from the mean into the first bit, so the operating point
    of the transient is the one at the mean photocurrent.
    """
    pattern = bits(ORDER, PERIOD)
    sent = np.concatenate((pattern[PERIOD - LEAD_IN:], pattern, pattern[:1]))
    points = pwl_points(sent, case.ui, 0.0, case.amplitude, delay=HOLD)
    ramp = 0.2 * case.ui
    return [(0.0, case.mean), (HOLD - ramp / 2, case.mean), (HOLD + ramp / 2, points[0][1])] + points[2:]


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


def bisect(evaluate, low, high, runs):
    """Integrator start with zero mean, from a sign change between low and high.

    evaluate(x) returns the mean error at start x. With no sign change the high end,
    the clamp, is returned. Regula falsi with the Illinois step, at most runs calls;
    the start with the least error is returned, with its error and whether a null was
    bracketed.
    """
    f_low, f_high = evaluate(low), evaluate(high)
    tried = [(abs(f_low), low, f_low), (abs(f_high), high, f_high)]
    if np.sign(f_low) == np.sign(f_high):
        return high, f_high, False
    side = 0
    for _ in range(runs - 2):
        x = high - f_high * (high - low) / (f_high - f_low)
        f_x = evaluate(x)
        tried.append((abs(f_x), x, f_x))
        if np.sign(f_x) == np.sign(f_high):
            high, f_high = x, f_x
            if side == 1:
                f_low /= 2
            side = 1
        else:
            low, f_low = x, f_x
            if side == -1:
                f_high /= 2
            side = -1
    _, best, f_best = min(tried)
    return best, f_best, True


class Runner:
    """Writes and runs the decks of one corner in SIGNOFF_DIR."""

    def __init__(self, root, folder):
        self.root, self.folder = root, folder
        self.template = root / "benches/range.sp"
        self.count = 0

    def run(self, name, case, source, analysis, pattern="", initial=""):
        self.count += 1
        run_deck(self.template, {
            "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
            "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
            "ROOT": self.root,
            "PATTERN_INCLUDE": pattern,
            "RANGE_HI": case.range_hi,
            "SOURCE": source,
            "INITIAL": initial,
            "ANALYSIS": analysis,
        }, self.folder, name)
        return self.folder / f"{name}.log"

    def integrator_at(self, name, case, current):
        """Integrator voltage at the operating point with a steady photocurrent."""
        log = self.run(name, case, f"ipd 0 pd {current:.6e}", f"op\nprint v({INTEGRATOR})")
        match = re.search(r"v\(" + re.escape(INTEGRATOR) + r"\)\s*=\s*(\S+)", log.read_text(), re.I)
        if not match:
            raise BenchError(f"{log}: no integrator voltage printed")
        return float(match.group(1))

    def transient(self, name, case, step, start=None, extra=()):
        """PRBS transient of one case; returns the waveform file's vectors."""
        pattern = self.folder / f"{name}_pattern.spice"
        pattern.write_text(subcircuit(f"pattern_{name}", pattern_points(case), "clevo.rangebench"))
        begin, length = window(case)
        stop = begin + length + case.ui
        vectors = " ".join(["v(outp)", "v(outn)", *extra])
        analysis = "\n".join([
            f"save {vectors}",
            f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {name}.txt {vectors}",
        ])
        initial = "" if start is None else f".ic v({INTEGRATOR})={start:.6f}"
        self.run(name, case, f"xpattern 0 pd pattern_{name}", analysis, f".include {pattern.name}", initial)
        return read_wrdata(self.folder / f"{name}.txt")


def difference(waveform):
    time = next(iter(waveform.values()))
    return time, vector(waveform, "v(outp)") - vector(waveform, "v(outn)")


def settled_start(runner, name, case, step, runs):
    """Integrator start of a 2 mApp case: its search between zero light and the clamp."""
    low = runner.integrator_at(f"{name}_op_dark", case, 0.0)
    high = runner.integrator_at(f"{name}_op_clamp", case, 1.5 * case.amplitude)
    begin, length = window(case)
    trial = iter(range(1, runs + 1))

    def evaluate(start):
        time, value = difference(runner.transient(f"{name}_search{next(trial)}", case, step, start))
        return period_mean(time, value, begin, length)

    return bisect(evaluate, low, high, runs)


def run_case(runner, name, case, args):
    """Figures of one case."""
    figures = {}
    start = None
    if case.overload:
        start, error, found = settled_start(runner, name, case, args.search_step_ps * 1e-12, args.search_runs)
        figures.update({f"{name}_vint_v": start, f"{name}_mean_mv": error * 1e3, f"{name}_null": int(found)})
    step = (args.eye_step_ps if args.eye else args.step_ps) * 1e-12
    extra = ("v(xdut.tia_out)", "v(xdut.ref_out)", "v(xdut.xpost.t1)", TAIL) if case.overload else ()
    waveform = runner.transient(name, case, step, start, extra)
    time, value = difference(waveform)
    result = decisions(time, value, case)
    figures.update({f"{name}_bit_errors": result["errors"], f"{name}_margin_mv": result["margin_mv"]})

    begin, length = window(case)
    if case.overload:
        level = (vector(waveform, "v(xdut.tia_out)") + vector(waveform, "v(xdut.ref_out)")) / 2
        headroom = vector(waveform, "v(xdut.xpost.t1)") - vector(waveform, TAIL)
        inside = (time >= begin) & (time <= begin + length)
        figures.update({
            f"{name}_postamp_input_v": period_mean(time, level, begin, length),
            f"{name}_tail1_headroom_mv": period_mean(time, headroom, begin, length) * 1e3,
            f"{name}_tail1_headroom_least_mv": float(headroom[inside].min()) * 1e3,
        })
    if args.eye:
        pattern = bits(ORDER, PERIOD)
        try:
            opening = eye_opening(time, value, begin, case.ui, PERIOD, pattern)
            height = inner_eye(time, value, begin, case.ui, pattern, PERIOD)["height"]
            figures.update({f"{args.eye}_ui": opening, f"{args.eye}_vertical_mv": height * 1e3})
        except EyeError as error:
            print(f"range: {name}: no eye: {error}", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decide PRBS7 with the offset-cancellation loop on and ref_in open.")
    parser.add_argument("--case", action="append", required=True, choices=sorted(CASES))
    parser.add_argument("--eye", help="also measure the eye of the (single) case under this figure name")
    parser.add_argument("--step-ps", type=float, default=5.0, help="largest step of a decided run")
    parser.add_argument("--eye-step-ps", type=float, default=2.0, help="largest step of a run whose eye is measured")
    parser.add_argument("--search-step-ps", type=float, default=10.0, help="largest step of a search run")
    parser.add_argument("--search-runs", type=int, default=8, help="transients of one 2 mApp search")
    args = parser.parse_args(argv)
    if args.eye and len(args.case) != 1:
        parser.error("--eye takes exactly one --case")
    if args.search_runs < 2:
        parser.error("--search-runs must be 2 or more")

    try:
        root = Path.cwd().resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        (folder / ".spiceinit").write_text(SPICEINIT)
        runner = Runner(root, folder)
        figures = {}
        for name in args.case:
            figures.update(run_case(runner, name, CASES[name], args))
    except (BenchError, WaveformError, EyeError, OSError) as error:
        print(f"range: {error}", file=sys.stderr)
        return 1

    small = [name for name in args.case if not CASES[name].overload]
    if small:
        figures["small_bit_errors"] = sum(figures[f"{name}_bit_errors"] for name in small)
    for name in args.case:
        if CASES[name].overload:
            figures[f"overload_{name.split('_')[0]}_bit_errors"] = figures[f"{name}_bit_errors"]
    figures["bit_errors"] = sum(figures[f"{name}_bit_errors"] for name in args.case)
    figures["simulations"] = runner.count
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
