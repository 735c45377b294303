"""TIA sizing figures: feedback and peaking resistors from the netlist, m for each range.

    python3 -m clevo.sizing ip/clevo_tia.spice --load-gm-ms 1.75 --load-cgs-ff 31.5 --gain-node-ff 173

The operating-point figures come from the dcop bench (load_gm_ms, load_cgs_ff,
gain_node_ff). Resistances use the nominal res_high_po law of the kit's model:
a head of 345.8312 ohm um over (weff + 0.1558) and a body of 325 ohm/sq over
(l + 0.247) / weff, with weff = w - 0.001 (w of 0.69 um or more).
"""

import argparse
import re
import sys
from pathlib import Path

from clevo.gmid import Table
from clevo.peaking import active_inductance, normalized_bandwidth, peaking_factor

HEAD_OHM_UM = 345.8312
SHEET_OHM = 325.0

# feedback and peaking segments of clevo_tia: (kept in both ranges, added in the high range)
SEGMENTS = {"rf": ("xrfa", "xrfb"), "rg": ("xrga", "xrgb")}


def res_high_po(width, length):
    """Nominal resistance of one res_high_po, ohm, for w and l in um."""
    if width < 0.69 or length <= 0:
        raise ValueError(f"res_high_po needs w of 0.69 um or more and a positive l, got w={width} l={length}")
    effective = width - 0.001
    return HEAD_OHM_UM / (effective + 0.1558) + SHEET_OHM * (length + 0.247) / effective


def resistor_sizes(path):
    """{instance: (w, l)} of every res_high_po in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    sizes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("$")[0].split()
        if len(words) < 5 or words[4] != "sky130_fd_pr__res_high_po":
            continue
        found = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", " ".join(words[5:])))
        try:
            sizes[words[0].lower()] = (float(found["w"]), float(found["l"]))
        except (KeyError, ValueError):
            raise ValueError(f"{path}:{number}: res_high_po without a numeric w and l") from None
    return sizes


def range_resistors(path):
    """{'rf': (low, high), 'rg': (low, high)} in ohm; the switch is taken as a short."""
    sizes = resistor_sizes(path)
    result = {}
    for name, (kept, added) in SEGMENTS.items():
        missing = [instance for instance in (kept, added) if instance not in sizes]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)} in the netlist")
        low = res_high_po(*sizes[kept])
        result[name] = (low, low + res_high_po(*sizes[added]))
    return result


def gain_device(current, gm_id, length=0.15, device="nfet_01v8_lvt"):
    """Width (um), gm (S) and Cgg (F) of a gain device at a gm/ID, from the tables."""
    point = Table.load(device).at(l=length, gm_id=gm_id)
    gm = gm_id * current
    return {"width_um": current / point["id_per_um"], "gm": gm, "cgg": gm / point["gm_cgg"]}


def peaking(rg, load_gm, load_cgs, gain_node):
    """L (H), m and normalised bandwidth of the active-inductor load for one Rg."""
    inductance = active_inductance(rg, load_cgs, load_gm)
    m = peaking_factor(1 / load_gm, inductance, gain_node)
    return {"l_nh": inductance * 1e9, "m": m, "bandwidth": normalized_bandwidth(m)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Feedback, peaking resistors and m of the TIA.")
    parser.add_argument("netlist", help="clevo_tia netlist")
    parser.add_argument("--load-gm-ms", type=float, required=True)
    parser.add_argument("--load-cgs-ff", type=float, required=True)
    parser.add_argument("--gain-node-ff", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        values = range_resistors(args.netlist)
        rows = []
        for index, name in enumerate(("low", "high")):
            shaped = peaking(values["rg"][index], args.load_gm_ms * 1e-3, args.load_cgs_ff * 1e-15,
                             args.gain_node_ff * 1e-15)
            rows.append((name, values["rf"][index], values["rg"][index], shaped))
    except ValueError as error:
        print(f"clevo.sizing: {error}", file=sys.stderr)
        return 1
    print("| Range | RF (ohm) | Rg (ohm) | L (nH) | m | Normalised bandwidth |")
    print("|---|---|---|---|---|---|")
    for name, rf, rg, shaped in rows:
        print(f"| {name} | {rf:.0f} | {rg:.0f} | {shaped['l_nh']:.0f} | {shaped['m']:.2f} | {shaped['bandwidth']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
