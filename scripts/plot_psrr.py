#!/usr/bin/env python3
"""PSRR of VREF against frequency at each corner, from the psrr bench's run folders (psrr.dat)."""

import argparse
import sys

import plotpng
import settle


def load(folder):
    frequency, columns = settle.load(folder / "psrr.dat", ["vdb(vref)"])
    return frequency, -columns["vdb(vref)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, the run folder holding psrr.dat")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        curves = []
        for corner, folder in plotpng.labelled(args.runs):
            frequency, psrr = load(folder)
            curves.append(plotpng.Curve(frequency, psrr, corner))
        plotpng.save_plot(args.output, curves, xlabel="Frequency (Hz)", ylabel="PSRR (dB)", logx=True,
                          engineering_x=True, title="VREF supply rejection, VDDA to VREF, 10 pF load",
                          note="signoff sim psrr, whole macro, extracted core")
    except (settle.MeasureError, ValueError) as error:
        print(f"plot_psrr.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
