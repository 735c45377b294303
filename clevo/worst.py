"""Run folder of the sample with the least figure of a row, from a signoff sim output folder."""

import argparse
import re
import sys
from pathlib import Path

from clevo.datasheet import DatasheetError, read_values


def least(folder, row, bench):
    """(run folder, where, value) of the smallest value of one row."""
    folder = Path(folder)
    values = [(where, value) for name, where, value, _ in read_values(folder / "spec" / "values.csv") if name == row]
    if not values:
        raise DatasheetError(f"{folder}: no values of row {row!r}")
    where, value = min(values, key=lambda item: item[1])

    # signoff names each run's folder after its corner, sample and conditions
    run = folder / "spec" / bench / re.sub(r"[ =,]+", "_", where)
    if not run.is_dir():
        raise DatasheetError(f"{run}: no run folder for {row} at {where}")
    return run, where, value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the run folder of the sample with the least figure of a row.")
    parser.add_argument("folder", help="--out folder of signoff sim")
    parser.add_argument("row", help="[[spec]] name, e.g. eye_low")
    parser.add_argument("--bench", required=True, help="bench whose run folders hold the waveforms")
    args = parser.parse_args(argv)
    try:
        run, where, value = least(args.folder, args.row, args.bench)
    except (DatasheetError, OSError) as error:
        print(f"clevo.worst: {error}", file=sys.stderr)
        return 1
    print(f"{args.row}: least {value:g} at {where}", file=sys.stderr)
    print(run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
