"""The model bench: transistor runs, the fit of model/clevo.va, and the model's own runs.

    python3 -m clevo.modelbench --config signoff/clevo.toml

It runs as signoff's command bench `model`, in the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set, and prints its figures as
"name = number". Any failure of a simulation or a fit exits non-zero.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from clevo import modelfit
from clevo.sensitivity import SensitivityError, band_rms
from clevo.waveform import WaveformError, complex_vector, read_wrdata, vector

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# the band of the noise row
NOISE_BAND = (1e6, 500e6)

# the tia levels are compared at the ones of a 2 mApp pattern, and the replica's at the 2 mApp mean
ONES = 2e-3
MEAN = 1e-3


class BenchError(RuntimeError):
    """A run of the bench that failed."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def osdi_path(config, root):
    """The compiled model that the configuration loads through [spice] osdi."""
    with open(config, "rb") as handle:
        osdi = tomllib.load(handle).get("spice", {}).get("osdi", [])
    if len(osdi) != 1:
        raise BenchError(f"{config}: [spice] osdi must list the one compiled model, has {osdi}")
    path = (root / osdi[0]).resolve()
    if not path.is_file():
        raise BenchError(f"{path}: no compiled model (make model)")
    return path


def run_deck(template, values, folder, name):
    """Write a deck from its template and run ngspice on it in folder."""
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"${key}", str(value))
    # ngspice's own $& and $var stay; an upper-case name is a placeholder that no value filled
    left = re.search(r"\$[A-Z][A-Z_]*", text)
    if left:
        raise BenchError(f"{template}: the placeholder {left.group(0)} is left in the deck")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if "error" in line.lower()]
    if status.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {status.returncode}"
        raise BenchError(f"{deck}: ngspice failed ({detail}); see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the behavioural model to the transistors and compare them.")
    parser.add_argument("--config", default="signoff/clevo.toml")
    args = parser.parse_args(argv)

    try:
        root = Path.cwd().resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        osdi = osdi_path(root / args.config, root)
        (folder / ".spiceinit").write_text(SPICEINIT)

        # transistors
        run_deck(root / "benches/model.sp", {
            "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
            "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
            "ROOT": root,
        }, folder, "transistors")
        runs = {name: modelfit.read_run(folder, name) for name in modelfit.RANGES}
        fits, errors = {}, {}
        for name, run in runs.items():
            fits[name], errors[name] = modelfit.fit_range(run)
        # the loop's block alone, at the channel's output and replica levels
        common, replica = fits["high"]["vcm"], fits["high"]["vref"]
        run_deck(root / "benches/model_dcoc.sp", {
            "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
            "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
            "VDD": environment("SIGNOFF_VDD"),
            "VCM": f"{common:.6f}", "VREF": f"{replica:.6f}",
            "SENSE_LOW": f"{common - 0.15:.6f}", "SENSE_HIGH": f"{common + 0.15:.6f}",
            "FREE_LOW": f"{common - 0.3:.6f}", "FREE_HIGH": f"{common + 0.3:.6f}", "FREE_STEP": "0.6",
        }, folder, "dcoc")
        limits = {}
        for name in modelfit.RANGES:
            free = vector(read_wrdata(folder / f"dcoc_free_{name}.txt"), "i(vinject)", f"dcoc_free_{name}.txt")
            reset = vector(read_wrdata(folder / f"dcoc_reset_{name}.txt"), "i(vinject)", f"dcoc_reset_{name}.txt")
            if len(free) != 2 or len(reset) != 2:
                raise BenchError(f"dcoc_free_{name}.txt and dcoc_reset_{name}.txt must hold the two ends of the error")
            limits.update({f"inject_top_{name}": float(free[-1]), f"inject_bottom_{name}": float(free[0]),
                           f"inject_reset_{name}": float(reset[np.argmax(np.abs(reset))])})
        for name in modelfit.RANGES:
            loop = read_wrdata(folder / f"loop_ac_{name}.txt")
            inject = read_wrdata(folder / f"dcoc_inject_{name}.txt")
            sense = read_wrdata(folder / f"dcoc_sense_{name}.txt")
            fits[name].update(modelfit.fit_loop(
                vector(loop, "frequency"), complex_vector(loop, "channel", f"loop_ac_{name}.txt"),
                vector(inject, "v(held)", f"dcoc_inject_{name}.txt"), vector(inject, "i(vinject)", f"dcoc_inject_{name}.txt"),
                next(iter(sense.values())) - common, vector(sense, "i(vforce)", f"dcoc_sense_{name}.txt"),
                limits, name))

        # gain control of the block against its net injection, one curve for both ranges
        nets, controls, frozen = [], [], {}
        for name in modelfit.RANGES:
            path = folder / f"dcoc_inject_{name}.txt"
            inject = read_wrdata(path)
            net, gc = vector(inject, "i(vinject)", path), vector(inject, "v(gc)", path)
            nets.append(net)
            controls.append(gc)
            order = np.argsort(net)
            frozen[name] = [float(np.interp(mean, net[order], gc[order])) for mean in modelfit.MEANS]
        gc_fit, gc_error = modelfit.fit_control(np.concatenate(nets), np.concatenate(controls))
        for name in modelfit.RANGES:
            fits[name].update(gc_fit)

        # both tias' transfers with the control frozen at each mean's value
        run_deck(root / "benches/model_control.sp", {
            "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
            "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
            "ROOT": root, "VDD": environment("SIGNOFF_VDD"),
            "GC_HIGH": " ".join(f"{gc:.4f}" for gc in frozen["high"]),
            "GC_LOW": " ".join(f"{gc:.4f}" for gc in frozen["low"]),
        }, folder, "control")
        held, shunt_errors = {}, {}
        for name in modelfit.RANGES:
            runs_frozen = []
            for gc in frozen[name]:
                path = folder / f"control_{name}_{gc:.4f}.txt"
                wave = read_wrdata(path)
                runs_frozen.append((gc, vector(wave, "current", path), vector(wave, "v(tia_out)", path)))
            shunt, shunt_errors[name] = modelfit.fit_shunt(runs_frozen, fits[name]["zt"], fits[name])
            fits[name].update(shunt)
            gc, current, output = runs_frozen[modelfit.MEANS.index(MEAN)]
            held[name] = (gc, float(np.interp(ONES, current, output) - output[0]))

        card = folder / "clevo_fit.lib"
        card.write_text(modelfit.model_card(fits) + modelfit.model_card(fits, "clevo_held", hold_net=MEAN))

        # the model with the fitted card
        run_deck(root / "benches/model_check.sp", {
            "MODEL_CARD": card, "OSDI": osdi, "VDD": environment("SIGNOFF_VDD"),
        }, folder, "model")

        figures = {}
        for name, run in runs.items():
            path = folder / f"model_ac_{name}.txt"
            model_ac = read_wrdata(path)
            model_frequency = vector(model_ac, "frequency", path)
            model_channel = complex_vector(model_ac, "channel", path)
            path = folder / f"model_noise_{name}.txt"
            model_noise = read_wrdata(path)

            transistors = modelfit.bandwidth(run.frequency, run.channel)
            model = modelfit.bandwidth(model_frequency, model_channel)
            noise_transistors = band_rms(run.noise_frequency, run.noise, NOISE_BAND, points=400)
            noise_model = band_rms(vector(model_noise, "frequency", path), vector(model_noise, "inoise_spectrum", path),
                                   NOISE_BAND, points=400)
            path = folder / f"model_dc_{name}.txt"
            model_dc = read_wrdata(path)
            model_level = -np.interp(ONES, next(iter(model_dc.values())), vector(model_dc, "nrx#peak", path))
            path = folder / f"model_dcref_{name}.txt"
            model_dcref = read_wrdata(path)
            model_ref_level = -np.interp(MEAN, next(iter(model_dcref.values())), vector(model_dcref, "nrx#filtered", path))
            level = np.interp(ONES, run.current, run.tia_dc) - run.tia_dc[0]
            path = folder / f"model_held_{name}.txt"
            model_held = read_wrdata(path)
            model_held_level = -np.interp(ONES, next(iter(model_held.values())), vector(model_held, "nheld#peak", path))
            held_gc, held_level = held[name]
            ref_level = np.interp(MEAN, run.ref_current, run.ref_sweep) - run.ref_sweep[0]

            path = folder / f"model_loop_ac_{name}.txt"
            model_loop = read_wrdata(path)
            model_corner = modelfit.highpass_corner(vector(model_loop, "frequency", path),
                                                    complex_vector(model_loop, "channel", path))

            fit = fits[name]
            figures.update({
                f"dcoc_corner_transistors_{name}_khz": fit["corner"] / 1e3,
                f"dcoc_corner_model_{name}_khz": model_corner / 1e3,
                f"dcoc_corner_error_{name}_pct": abs(model_corner - fit["corner"]) / fit["corner"] * 100,
                f"dcoc_rate_{name}_per_s": fit["rate"],
                f"dcoc_gm_inject_{name}_ua_per_v": fit["gm_inject"] * 1e6,
                f"dcoc_clamp_{name}_ua": fit["iclamp"] * 1e6,
                f"dcoc_sink_{name}_ua": fit["isink"] * 1e6,
                f"dcoc_vlin_{name}_mv": fit["vlin"] * 1e3,
                f"dcoc_slew_{name}_na_per_us": fit["rate"] * fit["vlin"] * fit["gm_inject"] * 1e3,
            })
            figures.update({
                f"bw_error_{name}_pct": abs(model - transistors) / transistors * 100,
                f"bw_transistors_{name}_mhz": transistors / 1e6,
                f"bw_model_{name}_mhz": model / 1e6,
                f"zt_{name}_ohm": fit["zt"],
                f"m_{name}": fit["m"],
                f"tau_{name}_ps": fit["tau"] * 1e12,
                f"rin_{name}_ohm": fit["rin"],
                f"post_gain_{name}": abs(fit["apost"]),
                f"level_2m_transistors_{name}_mv": held_level * 1e3,
                f"level_2m_model_{name}_mv": model_held_level * 1e3,
                f"level_2m_error_{name}_pct": abs(model_held_level - held_level) / abs(held_level) * 100,
                f"level_2m_nocontrol_transistors_{name}_mv": level * 1e3,
                f"level_2m_nocontrol_model_{name}_mv": model_level * 1e3,
                f"level_2m_nocontrol_error_{name}_pct": abs(model_level - level) / abs(level) * 100,
                f"gc_1m_transistors_{name}_v": held_gc,
                f"gc_1m_model_{name}_v": float(modelfit.control(MEAN, *(fit[key] for key in modelfit.GC_KEYS))),
                f"kshunt_{name}_ma_per_v2": fit["kshunt"] * 1e3,
                f"vshunt_{name}_v": fit["vshunt"],
                f"shunt_fit_error_{name}_mv": shunt_errors[name] * 1e3,
                f"gc_fit_error_mv": gc_error * 1e3,
                f"ref_level_1m_error_{name}_pct": abs(model_ref_level - ref_level) / abs(ref_level) * 100,
                f"dc_fit_error_{name}_mv": errors[name]["dc"] * 1e3,
                f"dc_ref_fit_error_{name}_mv": errors[name]["dc_ref"] * 1e3,
                f"floor_{name}_mv": fit["floor"] * 1e3,
                f"vosat_{name}_mv": fit["vosat"] * 1e3,
                f"noise_transistors_{name}_na": noise_transistors * 1e9,
                f"noise_model_{name}_na": noise_model * 1e9,
                f"noise_error_{name}_pct": abs(noise_model - noise_transistors) / noise_transistors * 100,
                f"fit_error_{name}_pct": errors[name]["signal"] * 100,
                f"noise_fit_error_{name}_pct": errors[name]["noise"] * 100,
            })
    except (BenchError, modelfit.FitError, SensitivityError, WaveformError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
