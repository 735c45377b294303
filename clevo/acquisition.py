"""Acquisition records of the offset-cancellation loop on the fitted behavioural model.

    python3 -m clevo.acquisition --set largest=ss_cold:high:DIR --set smallest=ff_cold:low:DIR \\
        --offset-mv 11 --out build/records/acquisition

DIR is a folder of the model bench, which holds the fitted card clevo_fit.lib. Each set runs
six cases with ref_in open: power-up and dcoc_en rising from reset, a range change at 2 mApp
and at 10 uApp, and the mean stepping from 25 uA to 1 mA and from 1 mA to 5 uA. Acquisition
is the time from the case's event to the first window of decisions from which every later
window decides every bit right with the threshold inside the central half of the eye.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from clevo import prbs
from clevo.decide import decide
from clevo.modelbench import SPICEINIT, BenchError, run_deck
from clevo.modeleye import RATES, corner_vdd

ORDER = 7
PATTERN = prbs.bits(ORDER, (1 << ORDER) - 1)

# each window holds four periods of the pattern
WINDOW = 4 * len(PATTERN)

# print grid and fixed maximum step, as fractions of a UI; coarser than the eyes' 64 and 160
PRINT_STEPS = 4
MAX_STEPS = 8

# the record runs this long after the event; range changes and steps come after a settled start
RECORD = 1e-3
SETTLE = 50e-6

# the threshold must sit in the central half of the eye, and the null is reached when the
# mean output stays within this share of the limited level
CENTRAL = (0.25, 0.75)
NULL_SHARE = 0.05

OTHER = {"high": "low", "low": "high"}


class AcquisitionError(ValueError):
    """A record that cannot be judged."""


@dataclass
class Case:
    name: str
    range_name: str
    supply: str
    range_schedule: str
    enable: str
    amplitude: str
    event: float
    stop: float


def cases(range_name, vdd, record=RECORD):
    """The six cases of one set, which ends each case in range_name."""
    level = {"high": vdd, "low": 0.0}
    final, other = level[range_name], level[OTHER[range_name]]
    held = f"0 {vdd}"
    fixed = f"0 {final}"
    switch = f"0 {other} {SETTLE} {other} {SETTLE + 1e-9} {final}"

    def step(first, second):
        return f"0 {first} {SETTLE} {first} {SETTLE + 1e-9} {second}"

    return [
        Case("powerup", range_name, f"0 0 100n 0 1.1u {vdd}", fixed, held, "0 10u", 100e-9, 100e-9 + record),
        Case("enable", range_name, held, fixed, f"0 0 2u 0 2.001u {vdd}", "0 10u", 2e-6, 2e-6 + record),
        Case("range_2m", range_name, held, switch, held, "0 2m", SETTLE, SETTLE + record),
        Case("range_10u", range_name, held, switch, held, "0 10u", SETTLE, SETTLE + record),
        Case("step_up", range_name, held, fixed, held, step("50u", "2m"), SETTLE, SETTLE + record),
        Case("step_down", range_name, held, fixed, held, step("2m", "10u"), SETTLE, SETTLE + record),
    ]


def read_raw(path):
    """Vectors of an ngspice binary raw file with real data, by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise AcquisitionError(f"{path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise AcquisitionError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise AcquisitionError(f"{path}: the raw file's header is incomplete") from None
    if any("complex" in line for line in header if line.startswith("Flags:")):
        raise AcquisitionError(f"{path}: complex data")
    names = [line.split()[1] for line in header[start:start + count]]
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if len(names) != count or len(values) != count * points:
        raise AcquisitionError(f"{path}: holds {len(values)} numbers, not {count} vectors of {points} points")
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise AcquisitionError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def judge_window(time, output, tia, start, ui, count):
    """Errors and the threshold's place in the eye of one window at the tia difference.

    The place is 0 at the highest sample of a one and 1 at the lowest sample of a zero
    (a one lowers tia_out - ref_out); None when the eye at the tia is closed."""
    first, last = np.searchsorted(time, [start - ui, start + (count + 1) * ui])
    time, output, tia = time[first:last], output[first:last], tia[first:last]
    try:
        result = decide(time, output, start, ui, count, PATTERN)
    except (ValueError, IndexError, ZeroDivisionError):
        return count, None
    # the tia difference leads the output by the post-amplifier's delay, so it is sampled at its own centre
    try:
        own = decide(time, -tia, start, ui, count, PATTERN)
    except (ValueError, IndexError, ZeroDivisionError):
        return result["errors"], None
    instants = start + (np.arange(count) + own["centre"]) * ui
    samples = np.interp(instants, time, tia)
    nominal = np.floor(instants / ui + 1e-9).astype(int)
    ones = PATTERN[np.mod(nominal - own["latency"], len(PATTERN))] > 0
    if ones.all() or not ones.any():
        return result["errors"], None
    top_of_ones, bottom_of_zeros = samples[ones].max(), samples[~ones].min()
    if bottom_of_zeros <= top_of_ones:
        return result["errors"], None
    return result["errors"], float(-top_of_ones / (bottom_of_zeros - top_of_ones))


def judge(time, output, tia, event, rate, limit):
    """Acquisition and null-settling times after event, and the last window's figures."""
    ui = 1 / rate
    if time[-1] < event + 2 * WINDOW * ui:
        raise AcquisitionError(f"the record ends {(time[-1] - event) * 1e6:.3g} us after the event, too short to judge")
    first = math.ceil(event / ui)
    starts = (first + WINDOW * np.arange(int((time[-1] / ui - first) // WINDOW))) * ui
    good, near = [], []
    for start in starts:
        errors, place = judge_window(time, output, tia, start, ui, WINDOW)
        good.append(errors == 0 and place is not None and CENTRAL[0] <= place <= CENTRAL[1])
        first, last = np.searchsorted(time, [start, start + WINDOW * ui])
        near.append(abs(np.mean(output[first:last])) <= NULL_SHARE * limit)
    last_errors, last_place = errors, place

    def settled(flags):
        flags = np.asarray(flags)
        if not flags[-1]:
            return None
        bad = np.nonzero(~flags)[0]
        index = 0 if len(bad) == 0 else bad[-1] + 1
        return float(starts[index] - event)

    return {"acquisition": settled(good), "null": settled(near), "errors": last_errors, "place": last_place}


def simulate(case, card, vdd, folder, osdi, rate, offset):
    """Run one case and judge it; its raw file is removed once judged."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    pattern = folder / "pattern.spice"
    if prbs.main(["--order", str(ORDER), "--rate", str(rate), "--low", "0", "--high", "1", "--repeat",
                  "--behavioural", "--name", "unit", "--out", str(pattern)]) != 0:
        raise BenchError(f"{pattern}: the pattern was not written")
    ui = 1 / rate
    run_deck(Path("benches/model_acquisition.sp"), {
        "MODEL_CARD": card, "PATTERN": pattern, "OSDI": Path(osdi).resolve(),
        "SUPPLY": case.supply, "RANGE": case.range_schedule, "ENABLE": case.enable, "AMPLITUDE": case.amplitude,
        "PRINT_STEP": f"{ui / PRINT_STEPS:.6e}", "MAX_STEP": f"{ui / MAX_STEPS:.6e}", "STOP": f"{case.stop:.6e}",
    }, folder, "acquisition")
    raw = folder / "acquisition.raw"
    vectors = read_raw(raw)
    try:
        time = vectors["time"]
        output = vectors["v(outp)"] - vectors["v(outn)"]
        tia = vectors["v(nrx#filtered)"] - vectors["v(nrx#peak)"] + offset
    except KeyError as missing:
        raise AcquisitionError(f"{raw}: no vector {missing}") from None
    limit = float(np.percentile(np.abs(output), 99))
    result = judge(time, output, tia, case.event, rate, limit)
    raw.unlink()
    return result


def card_with(folder, out, offset):
    """The fitted card with the forward path's offset at the tia difference."""
    text = (Path(folder) / "clevo_fit.lib").read_text().rstrip("\n")
    card = out / "clevo_fit.lib"
    card.parent.mkdir(parents=True, exist_ok=True)
    card.write_text(f"{text}\n+ offset={offset:.6g}\n")
    return card


def parse_sets(items):
    sets = {}
    for item in items:
        name, _, rest = item.partition("=")
        parts = rest.split(":", 2)
        if len(parts) != 3 or parts[1] not in RATES or not name:
            raise BenchError(f"--set {item!r}: give NAME=CORNER:RANGE:FOLDER")
        sets[name] = tuple(parts)
    return sets


def main(argv=None):
    parser = argparse.ArgumentParser(description="Acquisition records of the loop on the behavioural model.")
    parser.add_argument("--set", action="append", required=True, help="NAME=CORNER:RANGE:FOLDER of the model bench")
    parser.add_argument("--offset-mv", type=float, default=11.0, help="offset at tia_out - ref_out, mV")
    parser.add_argument("--config", default="signoff/clevo.toml")
    parser.add_argument("--osdi", default="build/model/clevo.osdi")
    parser.add_argument("--out", required=True)
    parser.add_argument("--only", action="append", help="this case alone, by name")
    parser.add_argument("--record-us", type=float, default=RECORD * 1e6, help="record after the event, us")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    try:
        if not Path(args.osdi).is_file():
            raise BenchError(f"{args.osdi}: no compiled model (make model)")
        out = Path(args.out).resolve()
        tasks = []
        for set_name, (corner, range_name, folder) in parse_sets(args.set).items():
            vdd = corner_vdd(args.config, corner)
            card = card_with(folder, out / set_name, args.offset_mv * 1e-3)
            for case in cases(range_name, vdd, args.record_us * 1e-6):
                if not args.only or case.name in args.only:
                    tasks.append((f"{set_name}_{case.name}", case, card, vdd, out / set_name / case.name,
                                  args.osdi, RATES[range_name], args.offset_mv * 1e-3))
        if not tasks:
            raise BenchError("no case chosen")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [(task[0], pool.submit(simulate, *task[1:])) for task in tasks]
    except (BenchError, AcquisitionError, ValueError, OSError) as error:
        print(f"clevo.acquisition: {error}", file=sys.stderr)
        return 1

    # a case whose run or record fails counts as not acquired, and the others still print
    failed = False
    for name, future in futures:
        try:
            result = future.result()
        except (BenchError, AcquisitionError, ValueError, OSError) as error:
            print(f"clevo.acquisition: {name}: {error}", file=sys.stderr)
            print(f"{name}_acquired = 0")
            failed = True
            continue
        for key in ("acquisition", "null"):
            value = result[key]
            print(f"{name}_{key}_us = {value * 1e6:.4g}" if value is not None else f"{name}_{key}_us = none")
        print(f"{name}_last_window_errors = {result['errors']}")
        place = result["place"]
        print(f"{name}_last_window_threshold_place = {place:.3f}" if place is not None else
              f"{name}_last_window_threshold_place = none")
        acquired = result["acquisition"] is not None and result["acquisition"] <= args.record_us * 1e-6
        failed |= not acquired
        print(f"{name}_acquired = {int(acquired)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
