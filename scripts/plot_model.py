#!/usr/bin/env python3
"""VREF against temperature at each corner: the transistors every 5 C beside the model, from the
model bench's run folders, and the model's long sweep to 125 C where make sweeps has run; with
--wake-output, the wake-up and EN-pulse runs of the first corner, transistors beside the model."""

import argparse
import os
import sys

import numpy as np

import plotpng
from model_bench import PULSES, BenchError, read_table, tagged_lines, vref_rows


def load_transistors(folder):
    with open(os.path.join(folder, "block.log")) as handle:
        rows = tagged_lines(handle.read(), "blk").get("temp", [])
    if len(rows) < 3:
        raise BenchError(f"{folder}: no temperature points in block.log")
    table = np.array(vref_rows(rows))
    return table[:, 0], table[:, 1]


def load_model(path, columns=2):
    """Temperature and VREF, the first two of a table's columns."""
    table = read_table(path, columns)
    return table[:, 0], table[:, 1]


def from_last_rise(path, level):
    """Time after EN's last rise (us) and VREF (V) of a wake or EN-pulse table."""
    table = read_table(path, 3)
    time, vref, en = table[:, 0], table[:, 1], table[:, 2]
    rises = np.flatnonzero((en[:-1] < level) & (en[1:] >= level))
    if len(rises) == 0:
        raise BenchError(f"{path}: EN never rises")
    return 1e6 * (time - time[rises[-1] + 1]), vref


def wake_curves(folder, level):
    runs = [("block_wake.dat", "model_wake.dat", "first wake-up")]
    runs += [(f"block_pulse_{index}.dat", f"model_pulse_{index}.dat", f"after {1e6 * t_low:g} us low")
             for index, (t_low, _) in enumerate(PULSES)]
    curves = []
    for index, (block, model, label) in enumerate(runs):
        colour = f"C{index}"
        time, vref = from_last_rise(os.path.join(folder, block), level)
        keep = (time >= -0.5) & (time <= 16)
        curves.append(plotpng.Curve(time[keep], vref[keep], label, colour + "-"))
        time, vref = from_last_rise(os.path.join(folder, model), level)
        keep = (time >= -0.5) & (time <= 16)
        curves.append(plotpng.Curve(time[keep], vref[keep], "", colour + "--"))
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, the model bench's run folder")
    parser.add_argument("--sweeps", help="make sweeps' output folder (CORNER/sweep_temp.dat)")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--wake-output", help="PNG of the first corner's wake-up and EN-pulse runs")
    parser.add_argument("--core", choices=["extracted", "schematic"], default="extracted",
                        help="what the runs simulated of nr_core (signoff sim --schematic)")
    parser.add_argument("--vddd", type=float, default=1.2, help="the first corner's logic supply (V)")
    args = parser.parse_args(argv)
    try:
        curves = []
        for index, (corner, folder) in enumerate(plotpng.labelled(args.runs)):
            colour = f"C{index}"
            temp, vref = load_transistors(folder)
            curves.append(plotpng.Curve(temp, 1e3 * vref, corner, colour + "o"))
            # the model bench's sweep also holds IPTAT
            mtemp, mvref = load_model(os.path.join(folder, "model_temp.dat"), 3)
            curves.append(plotpng.Curve(mtemp, 1e3 * mvref, "", colour + "-"))
            if args.sweeps:
                stemp, svref = load_model(os.path.join(args.sweeps, corner, "sweep_temp.dat"))
                past = stemp >= 85
                curves.append(plotpng.Curve(stemp[past], 1e3 * svref[past], "", colour + ":"))
        plotpng.save_plot(args.output, curves, xlabel="Temperature (C)", ylabel="VREF (mV)",
                          title="VREF: transistors (dots), model (line), model past 85 C (dotted)",
                          note=f"signoff sim model (make model-params); make sweeps; nr_analog, {args.core} core")
        if args.wake_output:
            corner, folder = plotpng.labelled(args.runs)[0]
            plotpng.save_plot(args.wake_output, wake_curves(folder, 0.5 * args.vddd),
                              xlabel="Time after EN rises (us)", ylabel="VREF (V)",
                              title=f"Wake-up at {corner}: transistors (solid), model (dashed)",
                              note=f"signoff sim model --corner {corner}; nr_analog, {args.core} core")
    except (BenchError, OSError, ValueError) as error:
        print(f"plot_model.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    if args.wake_output:
        print(f"wrote {args.wake_output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
