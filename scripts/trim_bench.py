#!/usr/bin/env python3
"""The trim bench: VREF at every trim code, the trim procedure and the trimmed VREF over temperature.

Run by signoff as a command bench, once a corner and once a mismatch sample (SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP, SIGNOFF_VDDD). Its decks include the header and the
cell netlist that signoff writes:
  benches/trim_op.sp    the whole macro's operating point at one code and temperature
  benches/trim_tree.sp  the core alone, held at an operating point of the macro, INP at all 64 codes

A corner run, at 27 C (the trim temperature) and again at the corner's own temperature:
  - the macro at code 32; the core held there gives INP at every code through the drawn tap tree
    (the tree carries no dc current, so INP at a code is that code's tap in the macro);
  - the macro at codes 0 and 63 (27 C): the range, the buffer's gain from INP to VREF, and a check
    that the held core gives the macro's INP at both codes;
  - VREF at every code = VREF(0) + gain (INP(code) - INP(0)); its 63 steps;
  - the code whose VREF lies nearest the procedure's aim at 27 C (AIM_V), and the macro at that
    code at 27 C and at -40, -15, 10, 35, 60 and 85 C.
A mismatch sample (the header loads the kit's mismatch libraries), the trim procedure: the macro at
code 32 at 27 C, the code that the nominal step gives from it towards the aim, the macro at that
code at 27 C (the check), which moves the code by whole steps where it lies more than half a step
from the aim; then the macro at the final code at 27 C (where the check moved it), -40 and 85 C.
Every distance is judged from the target, 1.220 V.

Prints figures as "name = value"; each simulation's log stays in the run folder. Exits non-zero,
printing no figure, when a run fails or its output is incomplete.
"""
import math
import os
import shutil
import sys

# ngspice runs and their errors as the model bench has them
from model_bench import BenchError, run_ngspice, run_with_retries, stage_inputs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CODES = 64
MID_CODE = 32
TRIM_TEMP_C = 27.0
# the trimmed value: the specification's 1.22 V
TARGET_V = 1.2200
# the procedure's aim at 27 C: 0.80 mV above the target, so that the typical curve from -40 to
# 85 C centres on it (the tempco bench at tt, untrimmed code 32 on the extracted core, 2026-12-26:
# 1218.68 to 1220.81 mV, 1220.55 mV at 27 C); the curve droops about 2 mV from 27 to 85 C
AIM_V = 1.2208
# the step the procedure divides by: the nominal step at 27 C, the mean of the 63 steps of
# `signoff sim signoff/needref.toml trim --corner tt` on the extracted core (2026-12-26, 0.8652 mV)
STEP_NOMINAL_V = 0.865e-3
SAMPLE_TEMPS_C = (-40.0, 85.0)
CORNER_TEMPS_C = (-40.0, -15.0, 10.0, 35.0, 60.0, 85.0)
# the held core's INP must move from code 0 to 63 as the macro's does within this (it sits about
# 0.1 mV below the macro's at every code at tt, the same at each code to 4 uV)
TREE_CHECK_V = 20e-6
OP_FIELDS = ("vref", "inp", "vq", "ng", "pg", "pc", "ibuf")


def tagged(text, tag):
    """(key, value in volts) of the lines 'trim TAG KEY MV UV': whole mV and the uV beyond them."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) < 2 or parts[0] != "trim" or parts[1] != tag:
            continue
        if len(parts) != 5:
            raise BenchError(f"unparsed line: {line.strip()}")
        try:
            millivolts, microvolts = float(parts[3]), float(parts[4])
        except ValueError as error:
            raise BenchError(f"unparsed line: {line.strip()}") from error
        if not (math.isfinite(millivolts) and math.isfinite(microvolts)) or not -1e-6 <= microvolts < 1e3 + 1e-6:
            raise BenchError(f"a value is not finite or not whole mV and uV: {line.strip()}")
        rows.append((parts[2], 1e-3 * millivolts + 1e-6 * microvolts))
    return rows


def op_values(text):
    """The operating point's voltages, one 'trim op NODE MV UV' line for each field."""
    rows = tagged(text, "op")
    nodes = [node.lower().split(".")[-1] for node, _ in rows]
    if nodes != list(OP_FIELDS):
        raise BenchError(f"expected the operating point's {list(OP_FIELDS)}, read {nodes}")
    return {field: value for field, (_, value) in zip(OP_FIELDS, rows)}


def tree_table(text):
    """INP at codes 0 to 63, in code order, from 'trim tree K MV UV' lines."""
    rows = tagged(text, "tree")
    try:
        codes = [float(code) for code, _ in rows]
    except ValueError as error:
        raise BenchError(f"a code is not a number: {error}") from error
    if codes != list(range(CODES)):
        raise BenchError(f"expected codes 0 to {CODES - 1} once each, in order; read {len(rows)} lines")
    return [value for _, value in rows]


def code_vref(inp, vref0, vref63, inp0, inp63, check=TREE_CHECK_V):
    """VREF at every code from INP at every code and the macro at codes 0 and 63.
    The held core's INP must move from code 0 to 63 as the macro's does."""
    if inp63 == inp0:
        raise BenchError("INP does not move from code 0 to code 63")
    moved = (inp[-1] - inp[0]) - (inp63 - inp0)
    if abs(moved) > check:
        raise BenchError(f"the held core's INP moves {1e6 * moved:.1f} uV more from code 0 to 63 than the macro's")
    gain = (vref63 - vref0) / (inp63 - inp0)
    return gain, [vref0 + gain * (value - inp[0]) for value in inp]


def steps(vref):
    """VREF's step from each code to the next, in volts (63 of them)."""
    return [high - low for low, high in zip(vref, vref[1:])]


def code_towards(code, vref, aim=AIM_V, step=STEP_NOMINAL_V):
    """code moved by the whole nominal steps (rounded) that VREF at it lies from the aim, clipped."""
    if step <= 0:
        raise BenchError("the nominal step must be positive")
    return min(CODES - 1, max(0, code + int(math.floor((aim - vref) / step + 0.5))))


def procedure_code(vref_mid, aim=AIM_V, step=STEP_NOMINAL_V):
    """The code that the trim procedure picks from a measurement at code 32."""
    return code_towards(MID_CODE, vref_mid, aim, step)


def checked_code(code, vref_check, aim=AIM_V, step=STEP_NOMINAL_V):
    """The procedure's last step: the code moved towards the aim where the check run at code lies
    more than half a step from it (a sample whose step differs from the nominal one lands off the
    aim after a long trim)."""
    if step > 0 and abs(aim - vref_check) <= step / 2:
        return code
    return code_towards(code, vref_check, aim, step)


def nearest_code(vref, target=AIM_V):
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


def op_run(folder, temp, code):
    # a run that stops in its transient operating point runs again with a shorter optran step
    # (the model bench's OPTRAN); each attempt's log stays in the run folder
    text = run_with_retries(folder, "trim_op.sp", f"trim_op_{temp:g}C_{code}", {
        ".param trim_code=": f".param trim_code={code}",
        "option temp=": f"option temp={temp:g}",
    })
    return op_values(text)


def tree_run(folder, temp, state):
    name = f"trim_tree_{temp:g}C"
    params = " ".join(f"{key}={state[key]:.9g}" for key in ("vq", "ng", "pg", "pc", "ibuf"))
    deck = deck_copy(folder, "trim_tree.sp", f"{name}.sp", {
        ".param vq=": f".param {params}",
        "option temp=": f"option temp={temp:g}",
    })
    return tree_table(run_ngspice(deck, folder, f"{name}.log"))


def corner_run(folder, corner_temp):
    mid = op_run(folder, TRIM_TEMP_C, MID_CODE)
    low = op_run(folder, TRIM_TEMP_C, 0)
    high = op_run(folder, TRIM_TEMP_C, CODES - 1)
    gain, vref = code_vref(tree_run(folder, TRIM_TEMP_C, mid), low["vref"], high["vref"],
                           low["inp"], high["inp"])
    all_steps = steps(vref)
    figures = {
        "range_low_mv": 1e3 * (mid["vref"] - low["vref"]),
        "range_high_mv": 1e3 * (high["vref"] - mid["vref"]),
        "vref32_mv": 1e3 * mid["vref"],
        "buffer_gain": gain,
        "step_mean_27c_mv": 1e3 * (vref[-1] - vref[0]) / (CODES - 1),
    }
    if abs(corner_temp - TRIM_TEMP_C) > 1e-6:
        # at the corner's own temperature: the same buffer gain (a resistor ratio), INP through the
        # core held at the macro's code-32 point there
        mid_t = op_run(folder, corner_temp, MID_CODE)
        inp_t = tree_run(folder, corner_temp, mid_t)
        vref_t = [mid_t["vref"] + gain * (value - inp_t[MID_CODE]) for value in inp_t]
        all_steps += steps(vref_t)
    figures["step_min_mv"] = 1e3 * min(all_steps)
    figures["step_max_mv"] = 1e3 * max(all_steps)
    code = nearest_code(vref)
    trimmed = op_run(folder, TRIM_TEMP_C, code)["vref"]
    values = [trimmed] + [op_run(folder, temp, code)["vref"] for temp in CORNER_TEMPS_C]
    figures.update({
        "trim_code": code,
        "trimmed_mv": 1e3 * trimmed,
        "trimmed_err_mv": 1e3 * (trimmed - TARGET_V),
        "trimmed_dev_pct": deviation_pct(values),
    })
    return figures


def sample_run(folder):
    # the procedure: a measurement at code 32, the code from the nominal step, one check run that
    # moves the code where it lies more than half a step from the aim; then the trimmed VREF
    mid = op_run(folder, TRIM_TEMP_C, MID_CODE)["vref"]
    first = procedure_code(mid)
    check = op_run(folder, TRIM_TEMP_C, first)["vref"]
    code = checked_code(first, check)
    trimmed = check if code == first else op_run(folder, TRIM_TEMP_C, code)["vref"]
    ends = [op_run(folder, temp, code)["vref"] for temp in SAMPLE_TEMPS_C]
    return {
        "vref32_mv": 1e3 * mid,
        "trim_code": code,
        "check_move": code - first,
        "trimmed_mv": 1e3 * trimmed,
        "trimmed_err_mv": 1e3 * (trimmed - TARGET_V),
        "trimmed_dev_pct": deviation_pct([trimmed] + ends),
    }


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"trim_bench: environment: {error}", file=sys.stderr)
        return 2
    try:
        stage_inputs(folder, header, netlist)
        with open(header) as handle:
            # the kit's mismatch libraries are what make a run a mismatch sample
            sample = "_mismatch" in handle.read()
        shutil.copy(os.path.join(ROOT, "circuits", "nr_analog.sp"), folder)
        for deck in ("trim_op.sp", "trim_tree.sp"):
            shutil.copy(os.path.join(ROOT, "benches", deck), folder)
        figures = sample_run(folder) if sample else corner_run(folder, corner_temp)
    except BenchError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
