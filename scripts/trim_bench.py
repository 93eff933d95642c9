#!/usr/bin/env python3
"""The trim bench: VREF at every trim code, the trim procedure and the trimmed VREF over temperature.

Run by signoff as a command bench, once a corner and once a mismatch sample (SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP). Its decks (benches/trim_codes.sp and
benches/trim_temps.sp) include the header and the cell netlist that signoff writes.

A corner run: VREF at all 64 codes at the trim temperature, 27 C, and again at the corner's own
temperature; the code nearest the target at 27 C; VREF at that code from -40 to 85 C.
A mismatch sample (the header loads the kit's mismatch libraries): VREF at code 32 at 27 C, the code
that the procedure picks from it, the operating point at that code (the check), and VREF at that
code at -40 and 85 C.

Prints figures as "name = value"; each simulation's log stays in the run folder. Exits non-zero,
printing no figure, when a run fails or its output is incomplete.
"""
import math
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CODES = 64
MID_CODE = 32
TRIM_TEMP_C = 27.0
# the trimmed value: the specification's 1.22 V
TARGET_V = 1.2200
# the step the procedure divides by: the nominal step at 27 C, the mean of the tt corner run's 63
# steps on the extracted core
STEP_NOMINAL_V = 0.86e-3
SAMPLE_TEMPS_C = (-40.0, 85.0)
# the code staircase of benches/trim_codes.sp: code 32 from the operating point until CODES_START,
# then code k from CODES_START + k CODE_HOLD on; bits change in CODE_EDGE; VREF is read as its
# mean over the last CODE_READ of each code (INP settles through the string's 140 kOhm into its
# 3.75 pF, about 0.5 us, and the tree)
CODES_START = 4e-6
CODE_HOLD = 1.5e-6
CODE_EDGE = 10e-9
CODE_READ = 0.3e-6
CORNER_TEMPS_C = (-40.0, -27.5, -15.0, -2.5, 10.0, 22.5, 35.0, 47.5, 60.0, 72.5, 85.0)
RUN_TIMEOUT_S = 1200


class BenchError(Exception):
    pass


def run_ngspice(deck, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{deck}: no end after {RUN_TIMEOUT_S} s") from error
    with open(os.path.join(folder, log)) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exit status {result.returncode} (see {log})")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation interrupted" in low or "timestep too small" in low:
            raise BenchError(f"{deck}: {line.strip()} (see {log})")
    return text


def tagged(text, tag):
    """(key, value) pairs of the lines 'trim TAG KEY VALUE'."""
    pairs = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) < 2 or parts[0] != "trim" or parts[1] != tag:
            continue
        if len(parts) != 4:
            raise BenchError(f"unparsed line: {line.strip()}")
        try:
            key, value = float(parts[2]), float(parts[3])
        except ValueError as error:
            raise BenchError(f"unparsed line: {line.strip()}") from error
        if not (math.isfinite(key) and math.isfinite(value)):
            raise BenchError(f"a value is not finite: {line.strip()}")
        pairs.append((key, value))
    return pairs


def code_at(time):
    """The code that the staircase holds at a time."""
    if time < CODES_START:
        return MID_CODE
    return min(CODES - 1, int((time - CODES_START) // CODE_HOLD))


def staircase_pwl(vddd):
    """The six bit sources of the staircase as ngspice lines (vtq0 to vtq5)."""
    bounds = [CODES_START + code * CODE_HOLD for code in range(CODES)]
    lines = []
    for bit in range(6):
        level = [vddd * ((code >> bit) & 1) for code in range(CODES)]
        points = [(0.0, level[MID_CODE])]
        previous = MID_CODE
        for code, start in enumerate(bounds):
            if level[code] != level[previous]:
                points += [(start, level[previous]), (start + CODE_EDGE, level[code])]
            previous = code
        text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
        lines.append(f"vtq{bit} TQ{bit} 0 pwl({text})")
    return lines


def read_columns(path, names):
    """A wrdata table written with wr_singlescale and wr_vecnames, as {name: column}."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    if not rows or any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path}: expected {len(header)} columns in every row")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise BenchError(f"{path}: no column {missing}")
    return {name: columns[name.lower()] for name in names}


def code_table(time, vref, bits, vddd):
    """VREF at the operating point (code 32) and at codes 0 to 63 from the staircase's waveforms,
    each the mean over the last CODE_READ of its hold; the code is read back from the bits there."""
    time, vref = np.asarray(time, dtype=float), np.asarray(vref, dtype=float)
    bits = [np.asarray(bit, dtype=float) for bit in bits]
    if len(bits) != 6 or any(bit.shape != time.shape for bit in bits) or vref.shape != time.shape:
        raise BenchError("the waveforms differ in length")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("the time column does not rise")
    if time[-1] < CODES_START + CODES * CODE_HOLD - 1e-12:
        raise BenchError(f"the run ends at {time[-1]:.3g} s, before the last code's hold")

    def window(end):
        mask = (time > end - CODE_READ) & (time <= end)
        if np.count_nonzero(mask) < 2:
            raise BenchError(f"fewer than two points in the window ending at {end:.3g} s")
        read = sum(int(np.all(bits[bit][mask] > vddd / 2)) << bit for bit in range(6))
        if any(np.any(bits[bit][mask] > vddd / 2) != np.all(bits[bit][mask] > vddd / 2) for bit in range(6)):
            raise BenchError(f"a code bit moves in the window ending at {end:.3g} s")
        return float(np.mean(vref[mask])), read

    start, start_code = window(CODES_START)
    if start_code != MID_CODE:
        raise BenchError(f"the operating point's code reads {start_code}, not {MID_CODE}")
    values = []
    for code in range(CODES):
        value, read = window(CODES_START + (code + 1) * CODE_HOLD)
        if read != code:
            raise BenchError(f"code {code} reads {read} from its bits")
        values.append(value)
    return start, values


def temp_table(text, temps):
    """VREF at each temperature of temps, from 'trim temp T V' lines."""
    pairs = tagged(text, "temp")
    if len(pairs) != len(temps) or any(abs(key - temp) > 1e-6 for (key, _), temp in zip(pairs, temps)):
        raise BenchError(f"expected the temperatures {list(temps)}; read {[key for key, _ in pairs]}")
    return [value for _, value in pairs]


def steps(vref):
    """VREF's step from each code to the next, in volts (63 of them)."""
    return [high - low for low, high in zip(vref, vref[1:])]


def procedure_code(vref_mid, target=TARGET_V, step=STEP_NOMINAL_V):
    """The code that the trim procedure picks from a measurement at code 32."""
    if step <= 0:
        raise BenchError("the nominal step must be positive")
    code = MID_CODE + int(math.floor((target - vref_mid) / step + 0.5))
    return min(CODES - 1, max(0, code))


def nearest_code(vref, target=TARGET_V):
    """The code whose VREF lies nearest the target (the lower on a tie)."""
    return min(range(len(vref)), key=lambda code: (abs(vref[code] - target), code))


def deviation_pct(values, target=TARGET_V):
    """Largest distance of any value from the target, in % of the target."""
    if not values:
        raise BenchError("no trimmed values")
    return 100.0 * max(abs(value - target) for value in values) / target


def deck_copy(folder, deck, name, replace):
    """A copy of a deck with each unique line that starts with a key of replace set to its value."""
    with open(os.path.join(folder, deck)) as handle:
        lines = handle.read().splitlines()
    for start, line in replace.items():
        hits = [number for number, text in enumerate(lines) if text.strip().startswith(start)]
        if len(hits) != 1:
            raise BenchError(f"{deck}: no single line starting with '{start}'")
        lines[hits[0]] = line
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return name


def codes_run(folder, temp, vddd):
    pwl = staircase_pwl(vddd)
    replace = {"option temp=": f"option temp={temp:g}"}
    replace.update({f"vtq{bit} ": line for bit, line in enumerate(pwl)})
    replace["tran "] = f"tran 100n {CODES_START + CODES * CODE_HOLD:.6g}"
    deck = deck_copy(folder, "trim_codes.sp", f"trim_codes_{temp:g}.sp", replace)
    table = f"trim_codes_{temp:g}.dat"
    with open(os.path.join(folder, deck)) as handle:
        text = handle.read()
    if text.count("trim_codes.dat") != 1:
        raise BenchError(f"{deck}: no single trim_codes.dat")
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text.replace("trim_codes.dat", table))
    run_ngspice(deck, folder, f"trim_codes_{temp:g}.log")
    names = ["v(vref)"] + [f"v(tq{bit})" for bit in range(6)]
    columns = read_columns(os.path.join(folder, table), ["time"] + names)
    return code_table(columns["time"], columns["v(vref)"], [columns[f"v(tq{bit})"] for bit in range(6)], vddd)


def temps_run(folder, code, temps, name):
    deck = deck_copy(folder, "trim_temps.sp", f"{name}.sp", {
        ".param trim_code=": f".param trim_code={code}",
        "foreach t ": "foreach t " + " ".join(f"{temp:g}" for temp in temps),
    })
    return temp_table(run_ngspice(deck, folder, f"{name}.log"), temps)


def corner_figures(codes_trim, codes_corner, trimmed):
    """Figures of a corner run, from the code tables at 27 C and at the corner's temperature."""
    all_steps = steps(codes_trim) + (steps(codes_corner) if codes_corner is not None else [])
    return {
        "range_low_mv": 1e3 * (codes_trim[MID_CODE] - codes_trim[0]),
        "range_high_mv": 1e3 * (codes_trim[CODES - 1] - codes_trim[MID_CODE]),
        "step_min_mv": 1e3 * min(all_steps),
        "step_max_mv": 1e3 * max(all_steps),
        "step_mean_27c_mv": 1e3 * (codes_trim[-1] - codes_trim[0]) / (CODES - 1),
        "vref32_mv": 1e3 * codes_trim[MID_CODE],
    } | trimmed


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"trim_bench: environment: {error}", file=sys.stderr)
        return 2
    try:
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise BenchError(f"{path}: missing")
        with open(header) as handle:
            # the kit's mismatch libraries are what make a run a mismatch sample
            sample = "_mismatch" in handle.read()
        if os.path.abspath(header) != os.path.join(os.path.abspath(folder), "header.spice"):
            shutil.copy(header, os.path.join(folder, "header.spice"))
        if os.path.abspath(netlist) != os.path.join(os.path.abspath(folder), "cells.spice"):
            shutil.copy(netlist, os.path.join(folder, "cells.spice"))
        shutil.copy(os.path.join(ROOT, "circuits", "nr_analog.sp"), folder)
        for deck in ("trim_codes.sp", "trim_temps.sp"):
            shutil.copy(os.path.join(ROOT, "benches", deck), folder)

        op_trim, codes_trim = codes_run(folder, TRIM_TEMP_C, vddd)
        if sample:
            # the procedure: a measurement at code 32 (the operating point), the code from the
            # nominal step, and one check: the staircase's value at that code
            code = procedure_code(op_trim)
            check = codes_trim[code]
            ends = temps_run(folder, code, SAMPLE_TEMPS_C, "trim_temps_sample")
            figures = corner_figures(codes_trim, None, {
                "trim_code": code,
                "trimmed_mv": 1e3 * check,
                "trimmed_err_mv": 1e3 * (check - TARGET_V),
                "trimmed_dev_pct": deviation_pct(ends + [check]),
            })
        else:
            codes_corner = None if abs(corner_temp - TRIM_TEMP_C) < 1e-6 else codes_run(folder, corner_temp, vddd)[1]
            code = nearest_code(codes_trim)
            values = temps_run(folder, code, CORNER_TEMPS_C, "trim_temps_corner")
            figures = corner_figures(codes_trim, codes_corner, {
                "trim_code": code,
                "trimmed_mv": 1e3 * codes_trim[code],
                "trimmed_err_mv": 1e3 * (codes_trim[code] - TARGET_V),
                "trimmed_dev_pct": deviation_pct(values + [codes_trim[code]]),
            })
    except BenchError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
