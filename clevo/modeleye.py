"""PRBS15 records of the behavioural model with a fitted card.

    python3 -m clevo.modeleye eyes --fit tt=DIR --out build/records/eyes --plots doc
    python3 -m clevo.modeleye sensitivity --fit tt=DIR --fit ss_hot=DIR ... --out build/records/sensitivity

DIR is a folder of the model bench (`signoff sim signoff/clevo.toml model --corner C`),
which holds the fitted card clevo_fit.lib and the transistor results.
"""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from clevo import eyeplot, prbs, sensitivity
from clevo.eye import eye_opening, inner_eye
from clevo.modelbench import SPICEINIT, BenchError, run_deck
from clevo.waveform import differential

ORDER = 15
PERIOD = (1 << ORDER) - 1

# bits sent ahead of the measured period, 205 ns or more, some 40 times the fits' slowest time constant
LEAD_IN = 256

# print grid and fixed maximum step, as fractions of a UI
PRINT_STEPS = 64
MAX_STEPS = 160

# the sensitivity runs are scaled from this amplitude, where the model's limiters are within 0.1% of linear
REFERENCE = 5e-6

RATES = {"high": 622.08e6, "low": 1.25e9}


@dataclass
class Eye:
    name: str
    range_name: str
    rate: float
    amplitude: float

    @property
    def label(self):
        rate = f"{self.rate / 1e9:g} Gb/s" if self.rate >= 1e9 else f"{self.rate / 1e6:g} Mb/s"
        current = f"{self.amplitude * 1e3:g} mApp" if self.amplitude >= 1e-3 else f"{self.amplitude * 1e6:g} uApp"
        return f"{self.range_name} range, {rate} PRBS15, {current}"


EYES = (
    Eye("low_1g25_50u", "low", 1.25e9, 50e-6),
    Eye("high_622m_50u", "high", 622.08e6, 50e-6),
    Eye("high_622m_2m", "high", 622.08e6, 2e-3),
)


@dataclass
class Record:
    time: np.ndarray
    value: np.ndarray
    start: float
    ui: float

    def width(self):
        return eye_opening(self.time, self.value, self.start, self.ui, PERIOD)

    def inner(self):
        return inner_eye(self.time, self.value, self.start, self.ui, prbs.bits(ORDER, PERIOD))

    def settling(self):
        """Largest difference between the lead-in's second half and the same bits at the period's end.

        The lead-in's last two bits are left out, because the edge into the period starts
        there, while the source holds its level after the period.
        """
        offsets = np.arange((LEAD_IN // 2 - 2) * PRINT_STEPS) * self.ui / PRINT_STEPS
        lead = np.interp(self.start - LEAD_IN // 2 * self.ui + offsets, self.time, self.value)
        tail = np.interp(self.start + (PERIOD - LEAD_IN // 2) * self.ui + offsets, self.time, self.value)
        return float(np.abs(lead - tail).max())


def corner_vdd(config, corner):
    """Supply of a corner, from the configuration or a file that it includes."""
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for entry in data.get("corner", []):
            if entry.get("name") == corner:
                return float(entry["vdd"])
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
    raise BenchError(f"{config}: no corner {corner!r}")


def simulate(eye, card, vdd, folder, osdi, max_steps=MAX_STEPS, loop=False):
    """One period of PRBS15 after the lead-in, through the model; the differential output.
    With loop, ref_in is open and dcoc_en high, and the run starts from the loop's balance at the pattern mean."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    ui = 1 / eye.rate
    status = prbs.main([
        "--order", str(ORDER), "--rate", f"{eye.rate:.10g}", "--low", "0", "--high", f"{eye.amplitude:.10g}",
        "--periods", "1", "--lead-in", str(LEAD_IN), "--behavioural", "--name", "pattern",
        "--out", str(folder / "pattern.spice"),
    ])
    if status != 0:
        raise BenchError(f"{folder}: no pattern written")

    run_deck(Path(__file__).resolve().parent.parent / "benches/model_eye.sp", {
        "MODEL_CARD": Path(card).resolve(),
        "PATTERN": "pattern.spice",
        "VDD": vdd,
        "HIGH": 1 if eye.range_name == "high" else 0,
        "SOURCE": "pattern",
        "REFERENCE": f"{eye.amplitude / 2:.10g}",
        "LOOP": 1 if loop else 0,
        "OSDI": Path(osdi).resolve(),
        "PRINT_STEP": f"{ui / PRINT_STEPS:.12e}",
        "STOP": f"{(LEAD_IN + PERIOD + 1) * ui:.9e}",
        "MAX_STEP": f"{ui / max_steps:.12e}",
        "WAVEFORM": "eye.txt",
    }, folder, "model_eye")
    time, value = differential(folder / "eye.txt", "output")
    return Record(time, value, LEAD_IN * ui, ui)


def measure(*arguments):
    """Inner eye and settling of one run, which leaves its waveform behind in the run's folder."""
    record = simulate(*arguments)
    return record.inner(), record.settling()


def run_all(jobs, tasks):
    """Run (function, arguments) pairs, at most jobs at once, in order of the results."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        return [future.result() for future in futures]


def parse_fits(items):
    fits = {}
    for item in items:
        corner, _, folder = item.partition("=")
        if not corner or not folder:
            raise BenchError(f"--fit {item!r}: give CORNER=FOLDER")
        card = Path(folder) / "clevo_fit.lib"
        if not card.is_file():
            raise BenchError(f"{card}: no fitted card (run the model bench at {corner})")
        fits[corner] = Path(folder)
    return fits


def eyes(args, fits):
    (corner, folder), = fits.items()
    vdd = corner_vdd(args.config, corner)
    unknown = set(args.only or []) - {eye.name for eye in EYES}
    if unknown:
        raise BenchError(f"no eye {', '.join(sorted(unknown))}; the eyes are {', '.join(eye.name for eye in EYES)}")
    chosen = [eye for eye in EYES if not args.only or eye.name in args.only]
    out = Path(args.out)
    records = run_all(args.jobs, [
        (simulate, (eye, folder / "clevo_fit.lib", vdd, out / eye.name, args.osdi, args.max_steps, args.loop)) for eye in chosen
    ])

    for eye, record in zip(chosen, records):
        inner = record.inner()
        print(f"model_eye_{eye.name}_width_ui = {record.width():.4f}")
        print(f"model_eye_{eye.name}_height_mv = {inner['height'] * 1e3:.4g}")
        print(f"model_eye_{eye.name}_phase_ui = {inner['latency'] + inner['phase']:.4f}")
        print(f"model_eye_{eye.name}_settling_mv = {record.settling() * 1e3:.3g}")
        if args.plots:
            path = Path(args.plots) / f"eye_model_{eye.name}_{corner}.png"
            title = f"{eye.label}, {corner} fit, behavioural model"
            eyeplot.plot(record.time, record.value, record.start, record.ui, PERIOD, path, title)
            print(f"model_eye_{eye.name}_png_kb = {path.stat().st_size / 1024:.0f}")


def sensitivities(args, fits):
    out = Path(args.out)
    band = f"{sensitivity.BAND[0] / 1e6:g} MHz to {sensitivity.BAND[1] / 1e6:g} MHz"
    print(f"estimate_band = {band}")
    print(f"estimate_q = {sensitivity.Q_TARGET}")

    # transistors' rms at the channel output, and referred to the input through the low-frequency gain
    noise = {}
    for corner, folder in fits.items():
        for range_name in RATES:
            frequency, onoise, channel = sensitivity.read_transistors(folder, range_name)
            sigma = sensitivity.band_rms(frequency, onoise)
            noise[corner, range_name] = (sigma, sensitivity.input_equivalent(sigma, channel))

    # model at the reference amplitude, then scaled
    keys = list(noise)
    results = run_all(args.jobs, [
        (measure, (Eye(f"{range_name}_{corner}", range_name, RATES[range_name], REFERENCE),
                    fits[corner] / "clevo_fit.lib", corner_vdd(args.config, corner),
                    out / f"{range_name}_{corner}", args.osdi, args.max_steps, args.loop))
        for corner, range_name in keys
    ])
    estimates = {}
    for (corner, range_name), (inner, settling) in zip(keys, results):
        sigma, rms = noise[corner, range_name]
        estimate = sensitivity.amplitude_for_q(inner["height"], REFERENCE, sigma)
        estimates[corner, range_name] = estimate
        stem = f"estimate_{range_name}_{corner}"
        print(f"{stem}_sigma_mv = {sigma * 1e3:.4g}")
        print(f"{stem}_input_equivalent_na = {rms * 1e9:.4g}")
        print(f"{stem}_height_mv_at_{REFERENCE * 1e6:g}uapp = {inner['height'] * 1e3:.4g}")
        print(f"{stem}_sensitivity_uapp = {estimate * 1e6:.4g}")
        print(f"{stem}_simple_uapp = {2 * sensitivity.Q_TARGET * rms * 1e6:.4g}")
        print(f"{stem}_settling_mv = {settling * 1e3:.3g}")

    for range_name in RATES:
        corner = max((c for c, r in estimates if r == range_name), key=lambda c: estimates[c, range_name])
        print(f"estimate_{range_name}_worst_sensitivity_uapp = {estimates[corner, range_name] * 1e6:.4g} at {corner}")

    # one run at the estimate itself, to confirm the scaling
    if "tt" in fits:
        checks = list(RATES)
        results = run_all(args.jobs, [
            (measure, (Eye(f"{range_name}_tt_check", range_name, RATES[range_name], estimates["tt", range_name]),
                        fits["tt"] / "clevo_fit.lib", corner_vdd(args.config, "tt"),
                        out / f"{range_name}_tt_check", args.osdi, args.max_steps, args.loop))
            for range_name in checks
        ])
        for range_name, (inner, _) in zip(checks, results):
            sigma, _ = noise["tt", range_name]
            print(f"estimate_{range_name}_tt_check_uapp = {estimates['tt', range_name] * 1e6:.4g}")
            print(f"estimate_{range_name}_tt_check_height_mv = {inner['height'] * 1e3:.4g}")
            print(f"estimate_{range_name}_tt_check_q = {sensitivity.q_factor(inner['height'], sigma):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="PRBS15 eyes and sensitivity estimates of the behavioural model.")
    parser.add_argument("task", choices=("eyes", "sensitivity"))
    parser.add_argument("--fit", action="append", required=True, help="CORNER=FOLDER of the model bench")
    parser.add_argument("--config", default="signoff/clevo.toml")
    parser.add_argument("--osdi", default="build/model/clevo.osdi")
    parser.add_argument("--out", required=True, help="folder for the runs")
    parser.add_argument("--plots", help="folder for the eye PNGs")
    parser.add_argument("--only", action="append", help="this eye alone, by name")
    parser.add_argument("--max-steps", type=int, default=MAX_STEPS, help="the fixed maximum step is UI over this")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--loop", action="store_true", help="offset-cancellation loop on, ref_in open")
    args = parser.parse_args(argv)
    try:
        fits = parse_fits(args.fit)
        if not Path(args.osdi).is_file():
            raise BenchError(f"{args.osdi}: no compiled model (make model)")
        if args.task == "eyes":
            if len(fits) != 1:
                raise BenchError("the eyes take one fit")
            eyes(args, fits)
        else:
            sensitivities(args, fits)
    except (BenchError, ValueError, OSError) as error:
        print(f"clevo.modeleye: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
