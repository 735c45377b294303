"""gm/ID tables of the sky130 1.8 V transistors, swept in ngspice, and a look-up.

Generate the committed tables with

    python3 -m clevo.gmid --out clevo/tables

Each device is swept over VGS at VDS = 0.9 V (magnitudes for pFETs), W = 10 um,
tt corner, 27 C, and the operating point is read from ngspice's device vectors.
"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"
PREFIX = "sky130_fd_pr__"
COMMAND = "python3 -m clevo.gmid --out {out}"

# device: polarity and swept lengths (um); pfet_01v8_lvt has no bin below L = 0.35 um
DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.25, 0.5, 1.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.25, 0.5, 1.0)),
    "pfet_01v8": ("p", (0.15, 0.25, 0.5, 1.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0)),
}
VDS = 0.9
WIDTH = 10.0
VGS_MAX = 1.8
VGS_STEP = 0.01
PARAMETERS = ("gm", "gds", "cgg", "id", "vdsat")
COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "gm_cgg", "ft_ghz", "gm_gds", "delay_ps", "vdsat")


def short_name(device):
    """'sky130_fd_pr__nfet_01v8' or 'nfet_01v8' -> 'nfet_01v8'."""
    name = device[len(PREFIX):] if device.startswith(PREFIX) else device
    if name not in DEVICES:
        raise ValueError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    return name


def vector(index, name, parameter):
    """ngspice vector of the transistor inside the kit's subcircuit x{index}."""
    return f"@m.xm{index}.m{PREFIX}{name}[{parameter}]"


def library():
    """The kit's combined model library, or a clear error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must point at the folder holding sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"sky130 model library not found: {path}")
    return path


def deck(name, lengths, output):
    """The ngspice deck sweeping VGS for every length at once."""
    polarity = DEVICES[name][0]
    sign = 1 if polarity == "n" else -1
    lines = [
        f"* gm/ID sweep of {PREFIX}{name}",
        f".lib {library()} tt",
        ".temp 27",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
    ]
    for index, length in enumerate(lengths, 1):
        lines.append(f"xm{index} d g 0 0 {PREFIX}{name} l={length} w={WIDTH}")
    vectors = " ".join(vector(i, name, p) for i in range(1, len(lengths) + 1) for p in PARAMETERS)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        f"wrdata {output} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(text, folder):
    """Run a deck in batch mode inside folder, raising on any failure."""
    # the kit's spinit: BSIM 'nf' versus 'W' compatibility
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.cir").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise RuntimeError("ngspice not found on PATH") from None
    errors = [line for line in result.stderr.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or result.stderr.splitlines() or result.stdout.splitlines())[-10:])
        raise RuntimeError(f"ngspice failed (exit {result.returncode}):\n{tail}")


def sweep(device, lengths=None):
    """Sweep one device in ngspice; return the table columns as arrays."""
    name = short_name(device)
    lengths = tuple(lengths or DEVICES[name][1])
    with tempfile.TemporaryDirectory(prefix="clevo_gmid_") as temporary:
        folder = Path(temporary)
        output = folder / "sweep.txt"
        run_ngspice(deck(name, lengths, output.name), folder)
        if not output.is_file():
            raise RuntimeError(f"ngspice wrote no sweep data for {name}")
        lines = output.read_text().splitlines()
    header = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(header):
        raise RuntimeError(f"ngspice sweep of {name}: {len(header)} names but {data.shape[1]} columns")
    rows = []
    for index, length in enumerate(lengths, 1):
        values = {}
        for parameter in PARAMETERS:
            wanted = vector(index, name, parameter)
            if wanted not in header:
                raise RuntimeError(f"ngspice sweep of {name}: vector {wanted} missing")
            values[parameter] = np.abs(data[:, header.index(wanted)])
        vgs = np.abs(data[:, 0])
        keep = (values["id"] > 0) & (values["gm"] > 0) & (values["gds"] > 0) & (values["cgg"] > 0)
        gm, gds, cgg, current = (values[p][keep] for p in ("gm", "gds", "cgg", "id"))
        rows.append(np.column_stack([
            np.full(keep.sum(), length), vgs[keep], current / WIDTH, gm / current,
            gm / cgg, gm / cgg / (2 * np.pi) / 1e9, gm / gds, cgg / gm * 1e12, values["vdsat"][keep],
        ]))
    table = np.vstack(rows)
    return {column: table[:, i] for i, column in enumerate(COLUMNS)}


def write_table(path, name, columns, command):
    """Write one CSV (comment lines, header, rows) atomically."""
    lines = [
        f"# generated by {command}; do not edit",
        f"# {PREFIX}{name}, sky130A tt, 27 C, |VDS| = {VDS} V, W = {WIDTH} um; "
        "units A/um, rad/s, GHz, ps, V (magnitudes for pFETs)",
        ",".join(COLUMNS),
    ]
    table = np.column_stack([columns[c] for c in COLUMNS])
    lines += [",".join(f"{v:.6g}" for v in row) for row in table]
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


class Table:
    """gm/ID look-up of one device: interpolates in gm/ID, then linearly in L."""

    def __init__(self, device, columns):
        self.device = device
        self.columns = columns
        self.lengths = sorted(set(columns["l_um"].tolist()))

    @classmethod
    def load(cls, device, folder=TABLES):
        path = Path(folder) / f"{short_name(device)}.csv"
        if not path.is_file():
            raise FileNotFoundError(f"gm/ID table not found: {path}")
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
        header = lines[0].split(",")
        missing = [c for c in COLUMNS if c not in header]
        if missing:
            raise ValueError(f"{path}: missing columns {', '.join(missing)}")
        data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
        return cls(short_name(device), {c: data[:, header.index(c)] for c in COLUMNS})

    def branch(self, length):
        """Rows at one length on the falling branch of gm/ID that ends in strong inversion.

        Leakage can give a second, spurious maximum near VGS = 0, so the branch is
        followed back from the largest VGS while gm/ID keeps rising."""
        rows = np.isclose(self.columns["l_um"], length)
        order = np.argsort(self.columns["vgs"][rows])
        part = {c: v[rows][order] for c, v in self.columns.items()}
        gm_id = part["gm_id"]
        start = len(gm_id) - 1
        while start > 0 and gm_id[start - 1] > gm_id[start]:
            start -= 1
        return {c: v[start:] for c, v in part.items()}

    def at_length(self, length, gm_id):
        part = self.branch(length)
        low, high = part["gm_id"].min(), part["gm_id"].max()
        if not low <= gm_id <= high:
            raise ValueError(f"{self.device}: gm/ID = {gm_id} outside the table at L = {length} um "
                             f"({low:.3g} to {high:.3g})")
        x = part["gm_id"][::-1]
        return {c: float(np.interp(gm_id, x, v[::-1])) for c, v in part.items()}

    def at(self, l, gm_id):
        """Operating point at length l (um) and gm/ID (1/V): a dict of the table columns."""
        for length in self.lengths:
            if np.isclose(l, length):
                return self.at_length(length, gm_id)
        if not self.lengths[0] < l < self.lengths[-1]:
            raise ValueError(f"{self.device}: L = {l} um outside the table "
                             f"({self.lengths[0]} to {self.lengths[-1]} um)")
        upper = next(i for i, length in enumerate(self.lengths) if length > l)
        l0, l1 = self.lengths[upper - 1], self.lengths[upper]
        p0, p1 = self.at_length(l0, gm_id), self.at_length(l1, gm_id)
        weight = (l - l0) / (l1 - l0)
        return {c: p0[c] + weight * (p1[c] - p0[c]) for c in p0}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the sky130 1.8 V transistors into gm/ID tables.")
    parser.add_argument("--out", required=True, help="folder for the CSV tables")
    parser.add_argument("--device", action="append", help="one device (default: all four)")
    args = parser.parse_args(argv)
    try:
        names = [short_name(d) for d in (args.device or DEVICES)]
        tables = {name: sweep(name) for name in names}  # all sweeps before any write
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        for name, columns in tables.items():
            write_table(folder / f"{name}.csv", name, columns, COMMAND.format(out=args.out))
            print(f"wrote {folder / (name + '.csv')}")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"clevo.gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
