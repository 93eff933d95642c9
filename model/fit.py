#!/usr/bin/env python3
"""Parameters of model/needref.va from block runs at one corner.

VREF(T) = v0 + a1 (T - T0) - a2 (T ln(T/T0) - (T - T0)), T in kelvin, solved through three
temperatures. The supply path k0 H(s), H(s) = (1 + s/wz)/(1 + s/wp3) (1 + s/(qz wz2) + s^2/wz2^2) /
(1 + s/(qp wp2) + s^2/wp2^2), fitted to the ac run's complex VREF/VDDA by least squares on log H.
Wake-up: VREF = x^n VREF_final with tau dx/dt = 1 - x from EN's edge. For each n the time constant is
the one whose 0.5 % settling time equals the transistors', tau = t_vref / -ln(1 - 0.995^(1/n)); n is
then chosen for the least squared error of the waveform after EN.

Power-down: EN low drives x to -pd_depth m, where m holds the highest x of the last run and decays
with tau_recover. A restart from x = -D settles tau ln(1 + D) later than one from zero, so D of each
EN-pulse run follows from its extra settling time, and pd_depth and tau_recover from two such runs
with different EN-low times. Where the longer run restarts no faster than the shorter, no recovery
is seen: one depth serves both, that of their mean settling time. A negative depth (above -1) is a
restart faster than the cold start: the state that EN's fall leaves holds part of the wake-up while
the clamps keep VREF, the supply current and IPTAT at zero.

Trim: VREF gains s_code (T/T0) (code - 32), the code's share of L I R with I R = VT ln 8, so s_code
is VREF(63) - VREF(0) over 63 codes, run at temperature T and referred to T0. IPTAT(T) =
i0 (T/T0) (1 + c1 (T - T0)): IPTAT T0/T is a straight line in T - T0, fitted by least squares on
its relative error.
"""

import argparse
import math
import sys

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

KELVIN = 273.15
T0_C = 27.0
FIT_TEMPS_C = (-40.0, 25.0, 85.0)
BAND = 0.005
SUPPLY_NAMES = ("k0", "fz", "fp3", "fz2", "qz", "fp2", "qp")
# order of the parameter file, as model/needref.va names them
PARAM_NAMES = ("vdd0", "t0", "v0", "a1", "a2") + SUPPLY_NAMES + ("tau_wake", "n_wake", "pd_depth",
                                                                 "tau_recover", "idda", "s_code",
                                                                 "i0", "c1")
N_WAKE_MAX = 1000.0
# the trim code's ends and its untrimmed middle, as model/needref.va takes them
TRIM_CODES = (0, 63)
TRIM_MID = 32
# the longest recovery a fit gives: no EN-pulse run sees one slower than a millisecond
TAU_RECOVER_MAX = 1e-3


class FitError(Exception):
    pass


# ---- temperature ----

def curvature_term(temp_c, t0_c=T0_C):
    tk = np.asarray(temp_c, dtype=float) + KELVIN
    tk0 = t0_c + KELVIN
    return tk * np.log(tk / tk0) - (tk - tk0)


def vref_of_temp(temp_c, v0, a1, a2, t0_c=T0_C):
    temp_c = np.asarray(temp_c, dtype=float)
    return v0 + a1 * (temp_c - t0_c) - a2 * curvature_term(temp_c, t0_c)


def fit_temperature(temp_c, vref, fit_temps=FIT_TEMPS_C, t0_c=T0_C):
    """v0, a1, a2 through VREF at the three fit temperatures, which must be in the run."""
    temp_c = np.asarray(temp_c, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if temp_c.shape != vref.shape or temp_c.ndim != 1:
        raise FitError("temperature and VREF columns differ in length")
    if not np.all(np.isfinite(vref)):
        raise FitError("a VREF value is not finite")
    rows = []
    values = []
    for temp in fit_temps:
        hit = np.flatnonzero(np.abs(temp_c - temp) < 1e-6)
        if len(hit) != 1:
            raise FitError(f"the temperature run has no single point at {temp:g} C")
        rows.append([1.0, temp - t0_c, -float(curvature_term(temp, t0_c))])
        values.append(vref[hit[0]])
    v0, a1, a2 = np.linalg.solve(np.array(rows), np.array(values))
    return {"v0": float(v0), "a1": float(a1), "a2": float(a2), "t0": t0_c}


def box_tc_ppm(vref, span_c):
    vref = np.asarray(vref, dtype=float)
    return float((vref.max() - vref.min()) / ((vref.max() + vref.min()) / 2) / span_c * 1e6)


# ---- trim and IPTAT ----

def trim_offset(code, temp_c, s_code, t0_c=T0_C):
    """VREF's move from code 32 at code and temp_c: s_code (T/T0) (code - 32)."""
    tk = np.asarray(temp_c, dtype=float) + KELVIN
    return s_code * tk / (t0_c + KELVIN) * (np.asarray(code, dtype=float) - TRIM_MID)


def fit_trim(codes, vref, temp_c, t0_c=T0_C):
    """s_code from VREF at codes 0 and 63 (in either order), both run at temp_c."""
    codes = [float(code) for code in codes]
    vref = np.asarray(vref, dtype=float)
    if sorted(codes) != [float(code) for code in TRIM_CODES] or vref.shape != (2,):
        raise FitError(f"the trim fit needs VREF at codes {TRIM_CODES[0]} and {TRIM_CODES[1]} once each")
    if not np.all(np.isfinite(vref)) or not math.isfinite(temp_c) or temp_c + KELVIN <= 0:
        raise FitError("a trim code's VREF or its temperature is not finite")
    low, high = (vref[0], vref[1]) if codes[0] < codes[1] else (vref[1], vref[0])
    if high == low:
        raise FitError("VREF is the same at codes 0 and 63: the code does not reach the tap")
    step = (high - low) / (TRIM_CODES[1] - TRIM_CODES[0])
    return {"s_code": float(step * (t0_c + KELVIN) / (temp_c + KELVIN))}


def iptat_of_temp(temp_c, i0, c1, t0_c=T0_C):
    """i0 (T/T0) (1 + c1 (T - T0)), T in kelvin."""
    tk = np.asarray(temp_c, dtype=float) + KELVIN
    tk0 = t0_c + KELVIN
    return i0 * tk / tk0 * (1 + c1 * (tk - tk0))


def fit_iptat(temp_c, iptat, t0_c=T0_C):
    """i0 and c1 from the current the IPTAT pin sinks at each temperature."""
    temp_c = np.asarray(temp_c, dtype=float)
    iptat = np.asarray(iptat, dtype=float)
    if temp_c.ndim != 1 or temp_c.shape != iptat.shape or len(np.unique(temp_c)) < 3:
        raise FitError("the IPTAT fit needs three or more temperatures, one current each")
    if not (np.all(np.isfinite(temp_c)) and np.all(np.isfinite(iptat))):
        raise FitError("an IPTAT value or its temperature is not finite")
    if np.any(iptat <= 0):
        raise FitError("the IPTAT pin does not sink current at every temperature")
    tk = temp_c + KELVIN
    tk0 = t0_c + KELVIN
    scaled = iptat * tk0 / tk
    # weights 1/scaled: each point's residual relative to its own current
    slope, i0 = np.polyfit(tk - tk0, scaled, 1, w=1 / scaled)
    if i0 <= 0:
        raise FitError("the fitted IPTAT at T0 is not positive")
    return {"i0": float(i0), "c1": float(slope / i0)}


def relative_error_pct(model, reference):
    """Largest |model / reference - 1| in per cent, point by point."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.shape != reference.shape or model.size == 0 or np.any(reference == 0):
        raise FitError("the currents to compare differ in length or one is zero")
    return float(100 * np.max(np.abs(model / reference - 1)))


# ---- supply path ----

def supply_response(freq, k0, fz, fp3, fz2, qz, fp2, qp):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wz, wp3, wz2, wp2 = (2 * np.pi * f for f in (fz, fp3, fz2, fp2))
    first = (1 + s / wz) / (1 + s / wp3)
    second = (1 + s / (qz * wz2) + (s / wz2) ** 2) / (1 + s / (qp * wp2) + (s / wp2) ** 2)
    return k0 * first * second


def _start_values(freq, h):
    mag = np.abs(h)
    k0 = float(np.real(h[0]))
    if k0 == 0:
        raise FitError("the supply gain at the lowest frequency is zero")
    rise = np.flatnonzero(mag > math.sqrt(2) * abs(k0))
    fz = float(freq[rise[0]]) if len(rise) else float(freq[-1])
    peak = int(np.argmax(mag))
    fp2 = float(freq[peak])
    above = np.arange(peak, len(freq))
    notch = int(above[np.argmin(mag[above])])
    fz2 = float(freq[notch]) if notch > peak else 3 * fp2
    return [k0, fz, 10 * float(freq[-1]), fz2, 1.0, fp2, 1.0]


def fit_supply(freq, h):
    """The seven supply-path parameters from complex VREF/VDDA on rising frequencies."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape or len(freq) < 20:
        raise FitError("the ac run has too few points or mismatched columns")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(h)) or np.any(h == 0):
        raise FitError("the ac run's frequencies do not rise or a value is not finite")
    start = _start_values(freq, h)
    sign = 1.0 if start[0] > 0 else -1.0
    logh = np.log(h * sign)

    def residual(p):
        model = supply_response(freq, sign * math.exp(p[0]), *np.exp(p[1:]))
        diff = np.log(model * sign) - logh
        diff = diff.real + 1j * np.angle(np.exp(1j * diff.imag))
        return np.concatenate([diff.real, diff.imag])

    best = None
    x_start = np.log(np.abs(start))
    # the pairs' quality factors stay within 0.05 to 50: a notch on the axis fits no better
    lower = np.full(7, -np.inf)
    upper = np.full(7, np.inf)
    lower[[4, 6]] = math.log(0.05)
    upper[[4, 6]] = math.log(50.0)
    # a few starts around the guessed pairs; the fit is cheap
    for scale_z2, scale_p2 in ((1, 1), (0.5, 1), (2, 1), (1, 0.5), (1, 2)):
        x0 = x_start.copy()
        x0[3] += math.log(scale_z2)
        x0[5] += math.log(scale_p2)
        result = least_squares(residual, x0, bounds=(lower, upper), method="trf", max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    values = [sign * math.exp(best.x[0])] + list(np.exp(best.x[1:]))
    params = dict(zip(SUPPLY_NAMES, (float(v) for v in values)))
    model = supply_response(freq, *values)
    params_err = float(np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(h)))))
    return params, params_err


def psrr_db(freq, h, at):
    """Rejection in dB at one frequency, interpolated on log frequency."""
    gain_db = 20 * np.log10(np.abs(np.asarray(h)))
    return float(-np.interp(math.log10(at), np.log10(freq), gain_db))


# ---- wake-up ----

def settle_time(time, vref, t_en, band=BAND, window=2e-6):
    """Last entry of VREF into +-band of its final value (mean of the last window), after t_en."""
    time = np.asarray(time, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if len(time) < 3 or np.any(np.diff(time) < 0) or time[-1] - time[0] <= window:
        raise FitError("the wake run's time does not rise or is shorter than its window")
    tail = time >= time[-1] - window
    final = float(np.mean(vref[tail]))
    if not 1.15 <= final <= 1.30:
        raise FitError(f"the wake run ends at {final:.4g} V, outside 1.15 to 1.30 V")
    # a run cut short of its end gives no time constant: the last window must not drift
    # by the band within 20 us (as scripts/settle.py)
    slope = np.polyfit(time[tail] - time[tail][0], vref[tail], 1)[0]
    if abs(slope) > band * abs(final) / 20e-6:
        raise FitError(f"the wake run still drifts by {slope * 1e-3:.3g} mV/us at its end")
    outside = np.flatnonzero(np.abs(vref - final) > band * abs(final))
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last == len(time) - 1:
        raise FitError("VREF ends outside its band")
    # interpolate the entry between the last sample outside and the next
    t1, t2 = time[last], time[last + 1]
    e1 = abs(vref[last] - final) - band * abs(final)
    e2 = abs(vref[last + 1] - final) - band * abs(final)
    t_in = t1 + (t2 - t1) * e1 / (e1 - e2) if e1 != e2 else t2
    return float(max(0.0, t_in - t_en)), final


def edge_time(time, value, level):
    """First rising crossing of level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = np.flatnonzero(value >= level)
    if len(above) == 0 or above[0] == 0:
        raise FitError("EN never rises through its threshold")
    i = above[0]
    return float(time[i - 1] + (time[i] - time[i - 1]) * (level - value[i - 1]) / (value[i] - value[i - 1]))


def crossings(time, value, level):
    """Every crossing of level as (time, rising), interpolated between samples."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) >= level
    value = np.asarray(value, dtype=float)
    edges = []
    for i in np.flatnonzero(above[1:] != above[:-1]) + 1:
        t = time[i - 1] + (time[i] - time[i - 1]) * (level - value[i - 1]) / (value[i] - value[i - 1])
        edges.append((float(t), bool(above[i])))
    return edges


def tau_for(t_vref, n, band=BAND):
    """The time constant whose x^n enters the band at t_vref."""
    return t_vref / -math.log(1 - (1 - band) ** (1 / n))


def fit_wake(time, vref, en, en_level):
    """tau_wake and n_wake: the 0.5 % settling time kept, the waveform after EN fitted."""
    time = np.asarray(time, dtype=float)
    vref = np.asarray(vref, dtype=float)
    t_en = edge_time(time, en, en_level)
    t_vref, final = settle_time(time, vref, t_en)
    if t_vref <= 0:
        raise FitError("VREF was within its band before EN rose")
    after = time >= t_en

    def cost(log_n):
        n = math.exp(log_n)
        model = wake_response(time[after], t_en, tau_for(t_vref, n), final, n)
        return float(np.mean((model - vref[after]) ** 2))

    best = minimize_scalar(cost, bounds=(0.0, math.log(N_WAKE_MAX)), method="bounded",
                           options={"xatol": 1e-4})
    n = float(math.exp(best.x))
    return {"tau_wake": tau_for(t_vref, n), "n_wake": n}, t_vref, t_en, final


def wake_response(time, t_en, tau, final, n=1.0):
    time = np.asarray(time, dtype=float)
    x = np.where(time > t_en, 1 - np.exp(-(time - t_en) / tau), 0.0)
    return final * x ** n


def restart_depth(extra, tau_wake):
    """The state -D a restart starts from when it settles `extra` seconds after one from zero."""
    return math.expm1(extra / tau_wake)


def fit_power_down(t_cold, tau_wake, x_fall, pulses):
    """pd_depth and tau_recover from EN-pulse runs: x_fall is the wake state when EN fell, pulses
    (t_low, t_vref) pairs of EN-low time and settling time after EN's second rise."""
    if len(pulses) != 2 or pulses[0][0] == pulses[1][0]:
        raise FitError("the power-down fit needs two EN-pulse runs with different EN-low times")
    if not 0 < x_fall <= 1 or tau_wake <= 0 or t_cold <= 0:
        raise FitError("the wake state at EN's fall or the wake fit is out of range")
    (t_short, settle_short), (t_long, settle_long) = sorted(pulses)
    if min(t_short, settle_short, settle_long) <= 0:
        raise FitError("an EN-pulse run has no EN-low time or no settling time")
    depth_short = restart_depth(settle_short - t_cold, tau_wake)
    depth_long = restart_depth(settle_long - t_cold, tau_wake)
    # no recovery seen between the two runs, or a restart faster than from zero: one depth for every
    # EN-low time, that of the two runs' mean settling time, so that neither run's error exceeds
    # half their spread
    if depth_long >= depth_short or min(depth_short, depth_long) <= 0:
        middle = restart_depth(0.5 * (settle_short + settle_long) - t_cold, tau_wake)
        return {"pd_depth": middle / x_fall, "tau_recover": TAU_RECOVER_MAX}
    # a full recovery by the longer run bounds tau_recover from above at a hundredth of the depth
    depth_long = max(depth_long, 0.01 * depth_short)
    tau = min((t_long - t_short) / math.log(depth_short / depth_long), TAU_RECOVER_MAX)
    return {"pd_depth": depth_short * math.exp(t_short / tau) / x_fall, "tau_recover": tau}


def restart_settle_time(t_cold, tau_wake, pd_depth, tau_recover, x_fall, t_low):
    """The model's settling time after EN was low for t_low, having fallen with the state at x_fall."""
    depth = pd_depth * x_fall * math.exp(-t_low / tau_recover)
    return t_cold + tau_wake * math.log1p(depth)


# ---- parameter files ----

def write_params(path, params, source):
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write("# parameters of model/needref.va, generated by model/fit.py; do not edit\n")
        for line in source.splitlines():
            handle.write(f"# {line}\n")
        for name in PARAM_NAMES:
            handle.write(f"{name} {params[name]:.10g}\n")


def read_params(path):
    params = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from error
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split()
        if len(parts) != 2:
            raise FitError(f"{path}:{number}: not 'name value'")
        try:
            value = float(parts[1])
        except ValueError as error:
            raise FitError(f"{path}:{number}: {parts[1]} is not a number") from error
        if not math.isfinite(value):
            raise FitError(f"{path}:{number}: {parts[1]} is not finite")
        params[parts[0]] = value
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise FitError(f"{path}: parameters missing: {', '.join(missing)}")
    return params


def model_card(params, name="nrmodel"):
    """An ngspice .model line for the compiled needref module."""
    fields = " ".join(f"{key}={params[key]:.10g}" for key in PARAM_NAMES)
    return f".model {name} needref {fields}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="a parameter file to read and print as an ngspice .model line")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(model_card(read_params(args.params)))
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
