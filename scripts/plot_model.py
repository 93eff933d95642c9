#!/usr/bin/env python3
"""VREF against temperature at each corner: the transistors every 5 C beside the model, from the
model bench's run folders, and the model's long sweep to 125 C where make sweeps has run."""

import argparse
import os
import sys

import numpy as np

import plotpng
from model_bench import BenchError, read_table, tagged_lines, vref_rows


def load_transistors(folder):
    with open(os.path.join(folder, "block.log")) as handle:
        rows = tagged_lines(handle.read(), "blk").get("temp", [])
    if len(rows) < 3:
        raise BenchError(f"{folder}: no temperature points in block.log")
    table = np.array(vref_rows(rows))
    return table[:, 0], table[:, 1]


def load_model(path):
    table = read_table(path, 2)
    return table[:, 0], table[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, the model bench's run folder")
    parser.add_argument("--sweeps", help="make sweeps' output folder (CORNER/sweep_temp.dat)")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        curves = []
        for index, (corner, folder) in enumerate(plotpng.labelled(args.runs)):
            colour = f"C{index}"
            temp, vref = load_transistors(folder)
            curves.append(plotpng.Curve(temp, 1e3 * vref, corner, colour + "o"))
            mtemp, mvref = load_model(os.path.join(folder, "model_temp.dat"))
            curves.append(plotpng.Curve(mtemp, 1e3 * mvref, "", colour + "-"))
            if args.sweeps:
                stemp, svref = load_model(os.path.join(args.sweeps, corner, "sweep_temp.dat"))
                past = stemp >= 85
                curves.append(plotpng.Curve(stemp[past], 1e3 * svref[past], "", colour + ":"))
        plotpng.save_plot(args.output, curves, xlabel="Temperature (C)", ylabel="VREF (mV)",
                          title="VREF: transistors (dots), model (line), model past 85 C (dotted)",
                          note="signoff sim model (make model-params); make sweeps; whole macro, extracted core")
    except (BenchError, OSError, ValueError) as error:
        print(f"plot_model.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
