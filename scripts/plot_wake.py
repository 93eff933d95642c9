#!/usr/bin/env python3
"""VREF, EN and READY during wake-up, from the wake bench's run folder (wake.dat)."""

import argparse
import sys
from pathlib import Path

import plotpng
import settle


def load(folder):
    time, columns = settle.load(Path(folder) / "wake.dat", ["v(vref)", "v(en)", "v(ready)"])
    return time, columns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder holding wake.dat")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        time, columns = load(args.folder)
        microseconds = time * 1e6
        curves = [plotpng.Curve(microseconds, columns["v(vref)"], "VREF"),
                  plotpng.Curve(microseconds, columns["v(en)"], "EN", "--"),
                  plotpng.Curve(microseconds, columns["v(ready)"], "READY", ":")]
        plotpng.save_plot(args.output, curves, xlabel="Time (us)", ylabel="Voltage (V)",
                          title=f"Wake-up at {args.corner}: supplies up by 0.2 us, EN at 1 us, 4 MHz clock",
                          note=f"signoff sim wake --corner {args.corner}, whole macro, extracted core")
    except (settle.MeasureError, ValueError) as error:
        print(f"plot_wake.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
