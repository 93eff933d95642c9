#!/usr/bin/env python3
"""IPTAT against temperature at one corner from the model bench's run folder: the transistors every
5 C (block.log), the model's curve from this run's fit (model_temp.dat), and a line proportional to
absolute temperature, T/300.15 K, through the transistors' current at 27 C."""

import argparse
import os
import sys

import numpy as np

import plotpng
from model_bench import BenchError, read_table, tagged_lines

KELVIN = 273.15
T_REF_C = 27.0


def load_transistors(folder):
    """Temperatures (C) and the current IPTAT sinks (A) from the block run's 'blk temp' lines."""
    path = os.path.join(folder, "block.log")
    try:
        with open(path) as handle:
            rows = tagged_lines(handle.read(), "blk").get("temp", [])
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    if len(rows) < 3 or any(len(row) != 4 for row in rows):
        raise BenchError(f"{path}: no temperature points with IPTAT")
    table = np.array(rows)
    # printed in uA
    return table[:, 0], 1e-6 * table[:, 3]


def load_model(folder):
    """Temperatures (C) and the model's IPTAT (A) from model_temp.dat."""
    table = read_table(os.path.join(folder, "model_temp.dat"), 3)
    return table[:, 0], table[:, 2]


def ptat_line(temp_c, iptat, t_ref_c=T_REF_C):
    """The current proportional to absolute temperature that equals IPTAT at t_ref_c (interpolated)."""
    temp_c = np.asarray(temp_c, dtype=float)
    iptat = np.asarray(iptat, dtype=float)
    order = np.argsort(temp_c)
    if not temp_c[order[0]] <= t_ref_c <= temp_c[order[-1]]:
        raise BenchError(f"the run does not reach {t_ref_c:g} C")
    at_ref = float(np.interp(t_ref_c, temp_c[order], iptat[order]))
    return at_ref * (temp_c + KELVIN) / (t_ref_c + KELVIN)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the model bench's run folder (OUT/spec/model/CORNER)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--core", choices=["extracted", "schematic"], default="extracted",
                        help="what the run simulated of nr_core (signoff sim --schematic)")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        temp, iptat = load_transistors(args.folder)
        mtemp, miptat = load_model(args.folder)
        curves = [
            plotpng.Curve(temp, 1e6 * iptat, "transistors", "C0o"),
            plotpng.Curve(mtemp, 1e6 * miptat, "model", "C1-"),
            plotpng.Curve(temp, 1e6 * ptat_line(temp, iptat), "T/300.15 K through 27 C", "C2--"),
        ]
        plotpng.save_plot(args.output, curves, xlabel="Temperature (C)", ylabel="IPTAT (uA)",
                          title=f"IPTAT sunk at 1.5 V, {args.corner}: transistors, model, PTAT line",
                          note=f"signoff sim signoff/needref.toml model --corner {args.corner}; "
                               f"nr_analog, {args.core} core; model from this run's fit")
    except (BenchError, OSError, ValueError) as error:
        print(f"plot_iptat.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
