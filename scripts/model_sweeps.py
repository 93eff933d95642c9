#!/usr/bin/env python3
"""Long sweeps on the model: VREF from -40 to 125 C and PSRR from 1 Hz to 100 MHz at each corner,
from the committed parameter files model/params/CORNER.txt, outside ci (make sweeps).

Writes OUT/CORNER/sweep_temp.dat and sweep_ac.dat and a summary OUT/summary.md that marks what
lies past the transistors' runs that the fit was made on (above 85 C, above 10 MHz).
"""

import argparse
import os
import shutil
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import fit  # noqa: E402
from model_bench import BenchError, read_table, run_ngspice  # noqa: E402

FIT_TEMP_MAX = 85.0
FIT_FREQ_MAX = 10e6


def corners(limits_path):
    with open(limits_path, "rb") as handle:
        data = tomllib.load(handle)
    return {c["name"]: (float(c["temp"]), float(c["vdd"]), float(c["params"]["vddd"]))
            for c in data["corner"]}


def sweep(corner, temp, vdd, vddd, params, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "model_card.spice"), "w") as handle:
        handle.write(f"* model/params/{corner}.txt, written by scripts/model_sweeps.py\n")
        handle.write(f".temp {temp:g}\n.param vdd={vdd:g}\n.param vddd={vddd:g}\n")
        handle.write(fit.model_card(params))
    shutil.copy(os.path.join(ROOT, "benches", "model_sweeps.sp"), folder)
    osdi = os.path.join(ROOT, "build", "model", "needref.osdi")
    if not os.path.isfile(osdi):
        raise BenchError(f"{osdi}: missing (make model)")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(folder))
    run_ngspice("model_sweeps.sp", folder, "sweeps.log", env=env)
    temps = read_table(os.path.join(folder, "sweep_temp.dat"), 2)
    ac = read_table(os.path.join(folder, "sweep_ac.dat"), 3)
    return temps, ac


def summarise(corner, temps, ac):
    t, v = temps[:, 0], temps[:, 1]
    freq = ac[:, 0]
    h = ac[:, 1] + 1j * ac[:, 2]
    psrr = -20 * np.log10(np.abs(h))
    inside = t <= FIT_TEMP_MAX
    past = freq > FIT_FREQ_MAX
    worst = int(np.argmin(psrr))
    return (f"| {corner} | {v[inside].min():.5f} to {v[inside].max():.5f} | "
            f"{v.min():.5f} to {v.max():.5f} | {fit.box_tc_ppm(v, 165.0):.1f} | "
            f"{fit.psrr_db(freq, h, 1.0):.1f} | {fit.psrr_db(freq, h, 1e3):.1f} | "
            f"{psrr[worst]:.1f} at {freq[worst]:.3g} Hz | {psrr[past].min():.1f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/sweeps")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "needref.limits.toml"))
    parser.add_argument("corner", nargs="+")
    args = parser.parse_args(argv)
    table = corners(args.limits)
    lines = ["| corner | VREF -40 to 85 C (V) | VREF -40 to 125 C (V) | box TC -40 to 125 C (ppm/C) | "
             "PSRR 1 Hz (dB) | PSRR 1 kHz (dB) | least PSRR to 100 MHz | least PSRR above 10 MHz (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    sources = []
    try:
        for corner in args.corner:
            if corner not in table:
                raise BenchError(f"no corner {corner} in {args.limits}")
            path = os.path.join(ROOT, "model", "params", f"{corner}.txt")
            params = fit.read_params(path)
            with open(path) as handle:
                sources.append(f"- {corner}: " + " ".join(
                    line[2:].strip() for line in handle if line.startswith("# ")))
            temp, vdd, vddd = table[corner]
            temps, ac = sweep(corner, temp, vdd, vddd, params, os.path.join(args.out, corner))
            lines.append(summarise(corner, temps, ac))
    except (BenchError, fit.FitError, OSError, KeyError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n\nParameters:\n" + "\n".join(sources) + (
        f"\n\nThe fit was made on transistor runs from -40 to {FIT_TEMP_MAX:g} C and from 1 Hz to "
        f"{FIT_FREQ_MAX / 1e6:g} MHz: above those the figures are the model's extrapolation.\n")
    with open(os.path.join(args.out, "summary.md"), "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
