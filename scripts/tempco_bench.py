#!/usr/bin/env python3
"""The temperature benches: one operating point a temperature from -40 to 85 C, the box TC of the
voltage and the least current of the buffer's bias leg.

  tempco  benches/tempco.sp, the whole macro (needref.toml): VREF
  core    benches/core.sp, the drawn core with schematic level shifters, start-up and buffer
          (nr_core.toml): the bandgap voltage at INP, the buffer's input at trim code 32

Each point is the operating point that a start-up from zero reaches at that temperature (ngspice's
transient operating point, KICK low). That transient stops ('timestep too small') at some
temperatures, and which ones changes with the step, the points run before it in the same process
and the order of the extracted netlist, which Magic's wire extraction does not keep from one build
to the next: so each temperature runs alone, and a run that stops runs again with the next optran
step of the model bench (model_bench.run_with_retries; each attempt's log stays in the run folder).

Run by signoff as a command bench (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST). Prints figures as
"name = value". Exits non-zero, printing no figure, when a point gives no value.
"""
import argparse
import os
import shutil
import sys

# model_bench puts model/ on the path, where fit.py is
from model_bench import BenchError, run_with_retries, stage_inputs

import fit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# 21 points, 27 C among them
TEMPS_C = (-40.0, -33.3, -26.6, -19.9, -13.2, -6.5, 0.2, 6.9, 13.6, 20.3, 27.0,
           32.8, 38.6, 44.4, 50.2, 56.0, 61.8, 67.6, 73.4, 79.2, 85.0)
REF_TEMP_C = 27.0
SPAN_C = 125.0
# each bench: its deck, the circuit files it includes from the run folder, its figures' prefix
BENCHES = {
    "tempco": ("tempco.sp", ("nr_analog.sp",), "vref"),
    "core": ("core.sp", ("nr_analog.sp", "nr_ls.sp", "nr_lsq.sp", "nr_startup.sp", "nr_prereg.sp",
                         "nr_buffer.sp", "nr_divider.sp", "nr_ptat.sp"), "vbg"),
}


def point(text, temp_c):
    """(volts, leg current in A) of the one line 'tc point TEMP MV UA' of a run: the voltage as mV
    above 1 V, the leg current in uA."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts[:2] != ["tc", "point"]:
            continue
        try:
            if len(parts) != 5:
                raise ValueError
            temp, mv, ua = (float(p) for p in parts[2:])
        except ValueError:
            raise BenchError(f"unparsed line: {line.strip()}") from None
        rows.append((temp, mv, ua))
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} point lines at {temp_c:g} C, not one")
    temp, mv, ua = rows[0]
    if abs(temp - temp_c) > 1e-6:
        raise BenchError(f"the point at {temp_c:g} C says {temp:g} C")
    return 1.0 + 1e-3 * mv, 1e-6 * ua


def figures(temps, volts, legs, prefix):
    """Box TC (ppm/C over 125 C) of the points, the value at 27 C, the least and most, the least
    leg current (uA)."""
    if len(temps) != len(volts) or len(temps) != len(legs) or not temps:
        raise BenchError("the points and their values differ in number")
    if REF_TEMP_C not in temps:
        raise BenchError(f"no point at {REF_TEMP_C:g} C")
    return {
        "tc_ppm": fit.box_tc_ppm(volts, SPAN_C),
        f"{prefix}_27c_v": volts[temps.index(REF_TEMP_C)],
        f"{prefix}_min_v": min(volts),
        f"{prefix}_max_v": max(volts),
        "ileg_min_ua": 1e6 * min(legs),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    deck, circuits, prefix = BENCHES[args.bench]
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"tempco_bench: environment: {error}", file=sys.stderr)
        return 2
    try:
        stage_inputs(folder, header, netlist)
        for name in circuits:
            shutil.copy(os.path.join(ROOT, "circuits", name), folder)
        shutil.copy(os.path.join(ROOT, "benches", deck), folder)
        volts, legs = [], []
        for temp_c in TEMPS_C:
            text = run_with_retries(folder, deck, f"{args.bench}_{temp_c:g}", {"set tc =": f"set tc = {temp_c:g}"})
            volt, leg = point(text, temp_c)
            volts.append(volt)
            legs.append(leg)
        result = figures(list(TEMPS_C), volts, legs, prefix)
    except (BenchError, OSError) as error:
        print(f"tempco_bench: {error}", file=sys.stderr)
        return 1
    for temp_c, volt, leg in zip(TEMPS_C, volts, legs):
        print(f"tempco_bench: {temp_c:g} C: {volt:.7f} V, leg {1e6 * leg:.4f} uA", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
