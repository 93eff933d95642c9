#!/usr/bin/env python3
"""VREF's output noise density at each corner, from the noise bench's run folders (noise.dat)."""

import argparse
import sys

import noise
import plotpng


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, the run folder holding noise.dat")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        curves = []
        for corner, folder in plotpng.labelled(args.runs):
            frequency, density = noise.load_density(folder / "noise.dat")
            curves.append(plotpng.Curve(frequency, density * 1e9, corner))
        plotpng.save_plot(args.output, curves, xlabel="Frequency (Hz)", ylabel="Density (nV/rtHz)",
                          logx=True, logy=True, engineering_x=True,
                          title="VREF output noise density, 10 pF load (.noise, an estimate)",
                          note="signoff sim noise (signoff/needref_noise.toml), whole macro, extracted core")
    except (noise.MeasureError, ValueError) as error:
        print(f"plot_noise.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
