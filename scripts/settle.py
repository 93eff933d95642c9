#!/usr/bin/env python3
"""Settling figures of the wake and ramp benches from ngspice wrdata tables.

wake FILE: VREF's last entry into +-0.5 % of its final value after EN rises, READY's edge and the
active supply current. ramp REF RAMP: the same last entry on a supply ramp, against the final value
of a started, settled run at the same corner. dip FILE: the same last entry after a supply dip and
its return, against the settled value before the dip. restart FILE: the same last entry after EN
falls and returns, against the settled value before the fall, and READY's margin at a fixed count
after the return.
"""

import argparse
import sys

import numpy as np

BAND = 0.005
WINDOW = 2e-6
VREF_RANGE = (1.15, 1.30)
# a final value still drifting by this much would leave the band within the 20 us of the wake row
HORIZON = 20e-6


class MeasureError(Exception):
    pass


def load(path, names):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row does not match the header's {len(header)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    time = table[:, 0]
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, {name: columns[name.lower()] for name in names}


def last_window(time, value, window=WINDOW):
    """Time from the window's start and the value on 401 even steps over the last window."""
    start = time[-1] - window
    grid = np.linspace(start, time[-1], 401)
    return grid - start, np.interp(grid, time, value)


def final_value(time, value, window=WINDOW):
    """Mean over the last window, weighted by the time steps."""
    if time[-1] - time[0] <= window:
        raise MeasureError("run shorter than the final-value window")
    _, values = last_window(time, value, window)
    return float(np.mean(values))


def check_settled(time, value, final, band=BAND, window=WINDOW, horizon=HORIZON):
    """Fails when the last window still drifts: a run cut short of its end passes no settling figure."""
    slope = np.polyfit(*last_window(time, value, window), 1)[0]
    limit = band * abs(final) / horizon
    if abs(slope) > limit:
        raise MeasureError(
            f"the last {window * 1e6:g} us still drift by {slope * 1e-3:.3g} mV/us "
            f"(at most {limit * 1e-3:.3g} mV/us)")
    return float(slope)


def last_entry(time, value, final, band=BAND):
    """Time at which value last enters final +- band * |final|."""
    tolerance = band * abs(final)
    outside = np.abs(value - final) > tolerance
    if outside[-1]:
        raise MeasureError("the waveform ends outside the band")
    if not outside.any():
        return float(time[0])
    index = int(np.flatnonzero(outside)[-1])
    edge = final + np.sign(value[index] - final) * tolerance
    before, after = value[index] - edge, value[index + 1] - edge
    share = before / (before - after) if before != after else 1.0
    return float(time[index] + share * (time[index + 1] - time[index]))


def rising_edge(time, value, level, after=None):
    """First time value crosses level upward, at or after the given time."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    if start < len(value) and value[start] >= level:
        return float(time[start]) if after is None else float(after)
    above = np.flatnonzero(value[start:] >= level)
    if not above.size:
        raise MeasureError(f"no rising crossing of {level:g}")
    index = start + int(above[0])
    lower, upper = value[index - 1], value[index]
    share = (level - lower) / (upper - lower)
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def falling_edge(time, value, level, after=None):
    """First time value crosses level downward, at or after the given time."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    below = np.flatnonzero(value[start:] < level)
    if not below.size:
        raise MeasureError(f"no falling crossing of {level:g}")
    index = start + int(below[0])
    if index == 0:
        raise MeasureError(f"the waveform starts below {level:g}")
    upper, lower = value[index - 1], value[index]
    share = (upper - level) / (upper - lower)
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def enable_rise(time, enable):
    """EN's logic-high level and its first rise, from a run that starts with EN low."""
    logic_high = float(np.max(enable))
    if logic_high < 0.5:
        raise MeasureError("EN never rises")
    if enable[0] > logic_high / 2:
        raise MeasureError("EN starts high")
    return logic_high, rising_edge(time, enable, logic_high / 2)


def value_before(time, vref, t_event, event):
    """VREF's settled value up to an event, which must lie in VREF_RANGE."""
    before = time <= t_event
    reference = final_value(time[before], vref[before])
    check_settled(time[before], vref[before], reference)
    if not VREF_RANGE[0] <= reference <= VREF_RANGE[1]:
        raise MeasureError(f"VREF before {event} is {reference:.4f} V, outside {VREF_RANGE}")
    return reference


def wake(path):
    time, data = load(path, ["v(vref)", "v(en)", "v(ready)", "i(vdda)"])
    vref, enable, ready = data["v(vref)"], data["v(en)"], data["v(ready)"]
    logic_high, t_enable = enable_rise(time, enable)
    final = final_value(time, vref)
    check_settled(time, vref, final)
    t_settled = last_entry(time, vref, final)
    t_ready = rising_edge(time, ready, logic_high / 2, after=t_enable)
    if ready[-1] < logic_high / 2:
        raise MeasureError("READY is low at the end of the run")
    supply = -final_value(time, data["i(vdda)"])
    if supply <= 0:
        raise MeasureError("the analog supply delivers no current")
    return {
        "vref_v": final,
        "t_vref_us": (t_settled - t_enable) * 1e6,
        "t_ready_us": (t_ready - t_enable) * 1e6,
        "ready_margin_us": (t_ready - t_settled) * 1e6,
        "idda_ua": supply * 1e6,
        "vref_peak_v": float(np.max(vref[time >= t_enable])),
    }


def ramp(reference_path, ramp_path):
    ref_time, ref = load(reference_path, ["v(vref)"])
    reference = final_value(ref_time, ref["v(vref)"])
    check_settled(ref_time, ref["v(vref)"], reference)
    if not VREF_RANGE[0] <= reference <= VREF_RANGE[1]:
        raise MeasureError(f"the started run settles at {reference:.4f} V, outside {VREF_RANGE}")
    time, data = load(ramp_path, ["v(vref)", "v(vdda)"])
    vref, supply = data["v(vref)"], data["v(vdda)"]
    end = final_value(time, vref)
    check_settled(time, vref, end)
    if abs(end - reference) > BAND * reference:
        raise MeasureError(f"the ramp ends at {end:.4f} V, not within 0.5 % of the started {reference:.4f} V")
    crossing = min(3.0, float(np.max(supply)) - 1e-3)
    t_zero = rising_edge(time, supply, crossing)
    t_settled = last_entry(time, vref, reference)
    return {
        "vref_ref_v": reference,
        "vref_end_v": end,
        "t_vref_us": max(0.0, t_settled - t_zero) * 1e6,
        "vref_peak_v": float(max(np.max(vref), np.max(ref["v(vref)"]))),
    }


def dip(path):
    time, data = load(path, ["v(vref)", "v(vdda)"])
    vref, supply = data["v(vref)"], data["v(vdda)"]
    top = float(np.max(supply))
    crossing = min(3.0, top - 1e-3)
    t_up = rising_edge(time, supply, top - 1e-3)
    t_down = falling_edge(time, supply, top - 1e-3, after=t_up)
    if float(np.min(supply[time >= t_down])) >= 3.0:
        raise MeasureError("the supply never dips below 3.0 V")
    reference = value_before(time, vref, t_down, "the dip")
    low = np.flatnonzero(supply < crossing)
    if low[-1] == len(supply) - 1:
        raise MeasureError(f"the supply ends below {crossing:g} V")
    t_back = rising_edge(time, supply, crossing, after=time[low[-1]])
    end = final_value(time, vref)
    check_settled(time, vref, end)
    if abs(end - reference) > BAND * reference:
        raise MeasureError(f"the run ends at {end:.4f} V, not within 0.5 % of {reference:.4f} V before the dip")
    t_settled = last_entry(time, vref, reference)
    return {
        "vref_before_v": reference,
        "vref_end_v": end,
        "vdda_min_v": float(np.min(supply[time >= t_down])),
        "t_vref_us": max(0.0, t_settled - t_back) * 1e6,
        "vref_peak_v": float(np.max(vref[time >= t_down])),
    }


def restart(path, ready_after):
    time, data = load(path, ["v(vref)", "v(en)"])
    vref, enable = data["v(vref)"], data["v(en)"]
    logic_high, t_enable = enable_rise(time, enable)
    t_fall = falling_edge(time, enable, logic_high / 2, after=t_enable)
    t_back = rising_edge(time, enable, logic_high / 2, after=t_fall)
    if enable[-1] < logic_high / 2:
        raise MeasureError("EN is low at the end of the run")
    reference = value_before(time, vref, t_fall, "EN falls")
    after = time >= t_fall
    t_settled = last_entry(time[after], vref[after], reference)
    return {
        "vref_before_v": reference,
        "t_low_us": (t_back - t_fall) * 1e6,
        "vref_least_v": float(np.min(vref[after & (time <= t_back + ready_after)])),
        "t_vref_us": max(0.0, t_settled - t_back) * 1e6,
        "ready_margin_us": (t_back + ready_after - t_settled) * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="mode", required=True)
    sub.add_parser("wake").add_argument("table")
    ramp_parser = sub.add_parser("ramp")
    ramp_parser.add_argument("reference")
    ramp_parser.add_argument("table")
    sub.add_parser("dip").add_argument("table")
    restart_parser = sub.add_parser("restart")
    restart_parser.add_argument("table")
    restart_parser.add_argument("--ready-after", type=float, required=True,
                                help="READY's shortest delay after EN returns, in seconds")
    args = parser.parse_args(argv)
    try:
        if args.mode == "wake":
            figures = wake(args.table)
        elif args.mode == "ramp":
            figures = ramp(args.reference, args.table)
        elif args.mode == "restart":
            figures = restart(args.table, args.ready_after)
        else:
            figures = dip(args.table)
    except MeasureError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
