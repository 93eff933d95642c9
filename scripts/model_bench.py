#!/usr/bin/env python3
"""The model bench: block runs of nr_analog at one corner, the fit of model/needref.va, and the
compiled model run beside the transistors, once with this run's fit and once with the committed
parameter file of the corner, model/params/CORNER.txt.

Run by signoff as a command bench (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER,
SIGNOFF_TEMP, SIGNOFF_VDD, SIGNOFF_VDDD). Prints figures as "name = value"; each simulation's
log stays in the run folder. Exits non-zero, printing no figure, when a run or a fit fails.
"""

import argparse
import math
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402

TEMPS_C = np.arange(-40, 86, 5, dtype=float)
SUPPLY_ENDS = (3.0, 3.6)
# EN-pulse runs: EN low at 4 us for this long, and the second KICK edge of the 4 MHz clock after
# EN returns (benches/model_pulse.sp)
PULSES = ((0.5e-6, 4.85e-6), (2e-6, 6.35e-6))
BLOCK_DECKS = ("model_block.sp", "model_temp.sp", "model_wake.sp", "model_pulse.sp")
# the transient operating point stops ('timestep too small') at a few temperatures, and which ones
# changes with the step and with the points run before it in the same process; each temperature
# runs alone, and a run that stops is run again with the next step (each attempt's log stays)
OPTRAN = ("optran 0 0 0 100n 30u 0", "optran 0 0 0 30n 30u 0", "optran 0 0 0 10n 50u 0")
MODEL_DECKS = ("model_va.sp", "model_va_wake.sp", "model_va_pulse.sp")
# one ngspice run may take this long before the bench fails
RUN_TIMEOUT_S = 1200


class BenchError(Exception):
    pass


def run_ngspice(deck, folder, log, env=None):
    with open(os.path.join(folder, log), "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, env=env,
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


def tagged_lines(text, tag):
    """Rows of numbers after 'TAG KIND' on echo lines, by kind."""
    rows = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) < 3 or parts[0] != tag:
            continue
        try:
            values = [float(value) for value in parts[2:]]
        except ValueError as error:
            raise BenchError(f"unparsed line: {line.strip()}") from error
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"a value is not finite: {line.strip()}")
        rows.setdefault(parts[1], []).append(values)
    return rows


def vref_rows(rows):
    """Echoed rows with VREF in the second field, as the decks print it: mV above 1 V."""
    return [[row[0], 1.0 + 1e-3 * row[1]] + row[2:] for row in rows]


def read_table(path, columns):
    """A wrdata table written with wr_singlescale and wr_vecnames: first column and the next ones."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    if len(header) != columns or not rows or any(len(row) != columns for row in rows):
        raise BenchError(f"{path}: expected {columns} columns in every row")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    return table


def block_runs(folder):
    """Transistor runs: operating points, supply ends, trim codes 0 and 63, every 5 C (VREF and
    IPTAT), ac and wake."""
    text = run_with_retries(folder, "model_block.sp", "block", {})
    for temp_c in TEMPS_C:
        text += run_with_retries(folder, "model_temp.sp", f"temp_{temp_c:g}", {"set tc =": f"set tc = {temp_c:g}"})
    # the runs that converged, in one file, for the plots (scripts/plot_model.py, plot_iptat.py)
    with open(os.path.join(folder, "block.log"), "w") as handle:
        handle.write(text)
    rows = tagged_lines(text, "blk")
    op = rows.get("op", [])
    if len(op) != 1 or len(op[0]) != 4:
        raise BenchError("block run: no single operating point line")
    vdd = rows.get("vdd", [])
    temp = rows.get("temp", [])
    if [row[0] for row in vdd] != list(SUPPLY_ENDS) or any(len(row) != 3 for row in vdd):
        raise BenchError("block run: the supply ends are missing")
    code = code_rows(rows, "block run")
    # each temperature point: VREF, the buffer's leg current and IPTAT (uA)
    if len(temp) != len(TEMPS_C) or any(len(row) != 4 for row in temp) \
            or not np.allclose([row[0] for row in temp], TEMPS_C):
        raise BenchError("block run: the temperature points are missing")
    op, vdd, temp = vref_rows(op), vref_rows(vdd), vref_rows(temp)
    ac = read_table(os.path.join(folder, "block_ac.dat"), 3)
    run_ngspice("model_wake.sp", folder, "wake.log")
    wake = read_table(os.path.join(folder, "block_wake.dat"), 3)
    pulses = []
    for index, (t_low, t_kick) in enumerate(PULSES):
        deck = pulse_deck(folder, "model_pulse.sp", index, "block_pulse",
                          f".param t_low={t_low:g} t_kick2={t_kick:g}")
        run_ngspice(deck, folder, f"pulse_{index}.log")
        pulses.append(read_table(os.path.join(folder, f"block_pulse_{index}.dat"), 3))
    return {
        "vdd0": op[0][0], "vref0": op[0][1], "ileg0": op[0][2], "idda0": op[0][3],
        "vdd": np.array(vdd), "temp": np.array(temp), "code": code,
        "iptat": 1e-6 * np.array(temp)[:, 3],
        "freq": ac[:, 0], "h": ac[:, 1] + 1j * ac[:, 2],
        "time": wake[:, 0], "vref": wake[:, 1], "en": wake[:, 2],
        "pulses": pulses,
    }


def code_rows(rows, run):
    """VREF at trim codes 0 and 63 from 'code K VREF' rows: an array of (code, VREF) in that order."""
    code = rows.get("code", [])
    if [row[0] for row in code] != [float(c) for c in fit.TRIM_CODES] or any(len(row) != 2 for row in code):
        raise BenchError(f"{run}: VREF at trim codes {fit.TRIM_CODES[0]} and {fit.TRIM_CODES[1]} is missing")
    return np.array(vref_rows(code))


def stage_inputs(folder, header, netlist):
    """signoff's header and cell netlist into the run folder as header.spice and cells.spice, which
    the decks include."""
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: missing")
    if os.path.abspath(header) != os.path.join(os.path.abspath(folder), "header.spice"):
        shutil.copy(header, os.path.join(folder, "header.spice"))
    if os.path.abspath(netlist) != os.path.join(os.path.abspath(folder), "cells.spice"):
        shutil.copy(netlist, os.path.join(folder, "cells.spice"))


def run_with_retries(folder, deck, name, replace):
    """A copy of a deck run with each optran line of OPTRAN in turn until one converges; its output.
    replace sets the copy's lines that start with each key."""
    with open(os.path.join(folder, deck)) as handle:
        lines = handle.read().splitlines()
    failures = []
    for attempt, optran in enumerate(OPTRAN):
        edited = list(lines)
        for start, line in {**replace, "optran ": optran}.items():
            hits = [number for number, text in enumerate(edited) if text.strip().startswith(start)]
            if len(hits) != 1:
                raise BenchError(f"{deck}: no single line starting with '{start}'")
            edited[hits[0]] = line
        copy = f"{name}_{attempt}.sp"
        with open(os.path.join(folder, copy), "w") as handle:
            handle.write("\n".join(edited) + "\n")
        try:
            return run_ngspice(copy, folder, f"{name}_{attempt}.log")
        except BenchError as error:
            failures.append(str(error))
    raise BenchError(f"{deck}: no run converged: " + "; ".join(failures))


def pulse_deck(folder, deck, index, table, param_line):
    """A copy of an EN-pulse deck with its first t_low .param line and its table's name replaced."""
    with open(os.path.join(folder, deck)) as handle:
        lines = handle.read().splitlines()
    hits = [number for number, line in enumerate(lines) if line.startswith(".param t_low=")]
    if len(hits) != 1 or sum(line.count(f"{table}.dat") for line in lines) != 1:
        raise BenchError(f"{deck}: no single '.param t_low=' line or {table}.dat")
    lines[hits[0]] = param_line
    name = f"{os.path.splitext(deck)[0]}_{index}.sp"
    text = "\n".join(lines).replace(f"{table}.dat", f"{table}_{index}.dat")
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text + "\n")
    return name


def pulse_settle(table, vddd):
    """EN's first rise and its fall, its low time and VREF's settling time after its second rise,
    from an EN-pulse table."""
    time, vref, en = table[:, 0], table[:, 1], table[:, 2]
    edges = fit.crossings(time, en, 0.5 * vddd)
    if [rising for _, rising in edges] != [True, False, True]:
        raise BenchError("an EN-pulse run has no rise, fall and rise of EN")
    (t_rise, _), (t_fall, _), (t_again, _) = edges
    t_vref, _ = fit.settle_time(time, vref, t_again)
    return {"t_rise": t_rise, "t_fall": t_fall, "t_low": t_again - t_fall, "t_vref": t_vref}


# the parameters of the wake and EN-pulse runs
DYNAMIC_NAMES = ("tau_wake", "n_wake", "pd_depth", "tau_recover")


def fit_all(block, vddd, corner_temp):
    """The model's parameters from the block runs. A wake or EN-pulse run that gives no settling time
    (a run that still drifts at its end, say) leaves the static fits standing: extra["dynamic_error"]
    then says why, and the dynamic parameters are missing from params."""
    params = {"vdd0": block["vdd0"]}
    params.update(fit.fit_temperature(block["temp"][:, 0], block["temp"][:, 1]))
    # the codes were run at the corner's temperature and supply
    params.update(fit.fit_trim(block["code"][:, 0], block["code"][:, 1], corner_temp))
    params.update(fit.fit_iptat(block["temp"][:, 0], block["iptat"]))
    supply, supply_err_db = fit.fit_supply(block["freq"], block["h"])
    params.update(supply)
    params["idda"] = block["idda0"]
    extra = {"supply_fit_db": supply_err_db, "dynamic_error": None}
    try:
        wake, t_vref, t_en, final = fit.fit_wake(block["time"], block["vref"], block["en"], 0.5 * vddd)
        pulses = [pulse_settle(table, vddd) for table in block["pulses"]]
        # the wake state when EN fell, the same in both runs, which fall 3 us after the first rise
        on_time = pulses[0]["t_fall"] - pulses[0]["t_rise"]
        x_fall = -math.expm1(-on_time / wake["tau_wake"])
        power_down = fit.fit_power_down(t_vref, wake["tau_wake"], x_fall,
                                        [(pulse["t_low"], pulse["t_vref"]) for pulse in pulses])
    except fit.FitError as error:
        extra["dynamic_error"] = str(error)
        return params, extra
    params.update(wake)
    params.update(power_down)
    extra.update({"t_vref": t_vref, "t_en": t_en, "wake_final": final, "pulses": pulses})
    return params, extra


def write_card(folder, params, corner_temp, vdd, vddd):
    with open(os.path.join(folder, "model_card.spice"), "w") as handle:
        handle.write("* the fitted model at this corner, written by scripts/model_bench.py\n")
        handle.write(f".temp {corner_temp:g}\n.param vdd={vdd:g}\n.param vddd={vddd:g}\n")
        handle.write(fit.model_card(params))


def model_runs(folder):
    text = run_ngspice("model_va.sp", folder, "model.log")
    rows = tagged_lines(text, "mdl")
    op = rows.get("op", [])
    vdd = rows.get("vdd", [])
    if len(op) != 1 or [row[0] for row in vdd] != list(SUPPLY_ENDS):
        raise BenchError("model run: operating point or supply ends missing")
    op, vdd = vref_rows(op), vref_rows(vdd)
    code = code_rows(rows, "model run")
    # VREF and the current IPTAT sinks
    temp = read_table(os.path.join(folder, "model_temp.dat"), 3)
    if len(temp) != len(TEMPS_C) or not np.allclose(temp[:, 0], TEMPS_C):
        raise BenchError("model run: the temperature sweep is not -40 to 85 C by 5 C")
    ac = read_table(os.path.join(folder, "model_ac.dat"), 3)
    run_ngspice("model_va_wake.sp", folder, "model_wake.log")
    wake = read_table(os.path.join(folder, "model_wake.dat"), 3)
    pulses = []
    for index, (t_low, _) in enumerate(PULSES):
        deck = pulse_deck(folder, "model_va_pulse.sp", index, "model_pulse", f".param t_low={t_low:g}")
        run_ngspice(deck, folder, f"model_pulse_{index}.log")
        pulses.append(read_table(os.path.join(folder, f"model_pulse_{index}.dat"), 3))
    return {
        "vref0": op[0][1], "vdd": np.array(vdd), "temp": temp[:, 1], "code": code, "iptat": temp[:, 2],
        "freq": ac[:, 0], "h": ac[:, 1] + 1j * ac[:, 2],
        "time": wake[:, 0], "vref": wake[:, 1], "en": wake[:, 2],
        "pulses": pulses,
    }


def trim_error_mv(block, model):
    """Largest |model - transistors| of VREF at trim codes 0 and 63 (mV)."""
    if not np.array_equal(block["code"][:, 0], model["code"][:, 0]):
        raise BenchError("the model's trim codes differ from the transistors'")
    return 1e3 * float(np.max(np.abs(model["code"][:, 1] - block["code"][:, 1])))


def iptat_error_pct(block, model):
    """Largest relative IPTAT error of the model against the transistors, -40 to 85 C (%)."""
    try:
        return fit.relative_error_pct(model["iptat"], block["iptat"])
    except fit.FitError as error:
        raise BenchError(f"IPTAT: {error}") from error


def compare(block, model, params, extra, vddd):
    """Figures of the model against the transistors."""
    if len(model["freq"]) != len(block["freq"]) or not np.allclose(model["freq"], block["freq"]):
        raise BenchError("the model's ac points differ from the transistors'")
    figures = {}
    figures["vref_err_mv"] = 1e3 * float(np.max(np.abs(model["temp"] - block["temp"][:, 1])))
    figures["vdd_err_mv"] = 1e3 * float(np.max(np.abs(model["vdd"][:, 1] - block["vdd"][:, 1])))
    figures["trim_err_mv"] = trim_error_mv(block, model)
    figures["iptat_err_pct"] = iptat_error_pct(block, model)
    figures["vref_v"] = model["vref0"]
    figures["tc_ppm"] = fit.box_tc_ppm(model["temp"], 125.0)
    figures["psrr_1k_db"] = fit.psrr_db(model["freq"], model["h"], 1e3)
    figures["psrr_1k_err_db"] = figures["psrr_1k_db"] - fit.psrr_db(block["freq"], block["h"], 1e3)
    band = model["freq"] <= 1e6
    gain_err = 20 * np.log10(np.abs(model["h"][band]) / np.abs(block["h"][band]))
    figures["psrr_err_1m_db"] = float(np.max(np.abs(gain_err)))
    figures["ileg_min_ua"] = 1e6 * float(min(block["temp"][:, 2].min(), block["vdd"][:, 2].min(),
                                             block["ileg0"]))
    if extra["dynamic_error"] is not None:
        return figures
    t_en = fit.edge_time(model["time"], model["en"], 0.5 * vddd)
    t_model, _ = fit.settle_time(model["time"], model["vref"], t_en)
    figures["t_vref_us"] = 1e6 * t_model
    figures["t_vref_err_us"] = 1e6 * (t_model - extra["t_vref"])
    figures["tau_wake_us"] = 1e6 * params["tau_wake"]
    # the wake waveform against the transistors' on the transistors' time points
    resampled = np.interp(block["time"], model["time"], model["vref"])
    after = block["time"] >= extra["t_en"]
    figures["wake_rms_mv"] = 1e3 * float(np.sqrt(np.mean((resampled[after] - block["vref"][after]) ** 2)))
    # each EN-pulse run, shortest EN-low time first; a figure printed twice is judged twice
    figures["pulse_t_vref_us"] = [1e6 * pulse["t_vref"] for pulse in extra["pulses"]]
    figures["pulse_err_us"] = pulse_errors(model, extra, vddd)
    return figures


def pulse_errors(model, extra, vddd):
    errors = []
    for table, block_pulse in zip(model["pulses"], extra["pulses"]):
        model_pulse = pulse_settle(table, vddd)
        errors.append(1e6 * (model_pulse["t_vref"] - block_pulse["t_vref"]))
    return errors


def committed_figures(block, extra, model, vddd):
    """A model run from a committed parameter file against the transistors: VREF every 5 C, box TC,
    PSRR at 1 kHz, the settling times of the wake and EN-pulse runs, VREF at trim codes 0 and 63 and
    IPTAT every 5 C."""
    figures = {}
    figures["params_vref_err_mv"] = 1e3 * float(np.max(np.abs(model["temp"] - block["temp"][:, 1])))
    figures["params_trim_err_mv"] = trim_error_mv(block, model)
    figures["params_iptat_err_pct"] = iptat_error_pct(block, model)
    figures["params_tc_err_ppm"] = fit.box_tc_ppm(model["temp"], 125.0) - fit.box_tc_ppm(block["temp"][:, 1], 125.0)
    figures["params_psrr_err_db"] = fit.psrr_db(model["freq"], model["h"], 1e3) - \
        fit.psrr_db(block["freq"], block["h"], 1e3)
    if extra["dynamic_error"] is not None:
        return figures
    t_en = fit.edge_time(model["time"], model["en"], 0.5 * vddd)
    t_model, _ = fit.settle_time(model["time"], model["vref"], t_en)
    figures["params_wake_err_us"] = 1e6 * (t_model - extra["t_vref"])
    figures["params_pulse_err_us"] = pulse_errors(model, extra, vddd)
    return figures


def committed_params(corner):
    """The committed parameter file of the corner; None, with the reason on stderr, when there is no
    readable file (the rows on its figures then have no figure and fail)."""
    path = os.path.join(ROOT, "model", "params", f"{corner}.txt")
    if not os.path.exists(path):
        print(f"model_bench: no committed model/params/{corner}.txt to compare with", file=sys.stderr)
        return None
    try:
        return fit.read_params(path)
    except fit.FitError as error:
        print(f"model_bench: committed parameters unread: {error}", file=sys.stderr)
        return None


def print_figures(figures):
    for name, value in figures.items():
        for item in (value if isinstance(value, list) else [value]):
            print(f"{name} = {item:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"model_bench: environment: {error}", file=sys.stderr)
        return 2
    try:
        stage_inputs(folder, header, netlist)
        shutil.copy(os.path.join(ROOT, "circuits", "nr_analog.sp"), folder)
        for deck in BLOCK_DECKS + MODEL_DECKS:
            shutil.copy(os.path.join(ROOT, "benches", deck), folder)

        block = block_runs(folder)
        params, extra = fit_all(block, vddd, corner_temp)
        committed = committed_params(corner)
        if extra["dynamic_error"] is None:
            source = (f"fitted at corner {corner} ({corner_temp:g} C, {vdd:g} V) by scripts/model_bench.py "
                      f"from its block runs of nr_analog")
            fit.write_params(os.path.join(folder, "params.txt"), params, source)
        else:
            # the static figures still compare the model with the transistors; the wake and pulse
            # rows get no figure and fail, and no parameter file is written
            print(f"model_bench: {extra['dynamic_error']}: no wake, pulse or power-down figure, and "
                  f"no params.txt; the model's static runs take those parameters from the committed "
                  f"model/params/{corner}.txt", file=sys.stderr)
            if committed is None:
                raise BenchError("no committed parameters stand in for the unfitted dynamic ones")
            params.update({name: committed[name] for name in DYNAMIC_NAMES})
        write_card(folder, params, corner_temp, vdd, vddd)
        model = model_runs(folder)
        figures = compare(block, model, params, extra, vddd)
        figures["supply_fit_db"] = extra["supply_fit_db"]
        if extra["dynamic_error"] is None:
            figures["pd_depth"] = params["pd_depth"]
            figures["tau_recover_us"] = 1e6 * params["tau_recover"]
        # the fitted trim step and IPTAT at T0, and IPTAT's departure from T/T0
        figures["s_code_mv"] = 1e3 * params["s_code"]
        figures["iptat_t0_ua"] = 1e6 * params["i0"]
        figures["iptat_c1_ppm"] = 1e6 * params["c1"]

    except (BenchError, fit.FitError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # a committed file that is missing or fails its runs leaves out only its own figures
    if committed is not None:
        try:
            check = os.path.join(folder, "committed")
            os.makedirs(check, exist_ok=True)
            for deck in MODEL_DECKS:
                shutil.copy(os.path.join(ROOT, "benches", deck), check)
            write_card(check, committed, corner_temp, vdd, vddd)
            figures.update(committed_figures(block, extra, model_runs(check), vddd))
        except (BenchError, fit.FitError) as error:
            print(f"model_bench: committed model/params/{corner}.txt: {error}", file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
