#!/usr/bin/env python3
"""VREF's output noise from the noise bench's run folder.

run DIR: integrates the density that the deck wrote (noise.dat) over the two bands, splits the
output noise by device (noise_devices.raw) and lists every MOS that sits fully on (mos_op.txt).
summary ROOT RUN... --units RUN...: the same for each run by `make noise`, with the deck's own
figures and ngspice's integrals beside, and the single-device checks, as Markdown tables.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

BANDS = {"lf": (0.1, 10.0), "wide": (0.1, 1e6)}
SPOT_HZ = 1e3
# ngspice integrates on its own grid; more than this between the two is a broken integral
AGREEMENT = 0.02
# a mos in its linear region with this much gate overdrive counts as fully on
OVERDRIVE_V = 0.1
MOS_PARAMS = ("ids", "vds", "vgs", "vth", "vdss")
UNIT_RATIOS = ("rppd_core_ratio", "rppd_div_ratio", "nmos_switch_ratio", "pmos_switch_ratio")
THERMAL_RANGE = (0.9, 1.1)
BLOCKS = ("xana.xcore", "xana.xbuf", "xana.xpre", "xana.xstart", "xana.xlsen", "xana.xlskick",
          "xana.xlsboost", "xana")


class MeasureError(Exception):
    pass


def load_density(path):
    """Frequency and output density of a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if header != ["frequency", "onoise_spectrum"]:
        raise MeasureError(f"{path}: header is {' '.join(header) or 'empty'}, not frequency onoise_spectrum")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    if any(len(row) != 2 for row in rows):
        raise MeasureError(f"{path}: a row does not have two columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    frequency, density = table[:, 0], table[:, 1]
    check_spectrum(frequency, density, path)
    return frequency, density


def check_spectrum(frequency, density, what):
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError(f"{what}: a value is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: frequency is not positive and increasing")
    if np.any(density < 0):
        raise MeasureError(f"{what}: a negative density")


def segment_power(f_a, f_b, s_a, s_b):
    """Integral of a power density between two points, as a power law between them."""
    if s_a <= 0 or s_b <= 0:
        return 0.5 * (s_a + s_b) * (f_b - f_a)
    ratio = f_b / f_a
    slope = math.log(s_b / s_a) / math.log(ratio)
    if abs(slope + 1) < 1e-9:
        return s_a * f_a * math.log(ratio)
    return s_a * f_a / (slope + 1) * (ratio ** (slope + 1) - 1)


def power_at(f_a, f_b, s_a, s_b, frequency):
    """Power density inside a segment, on the same power law."""
    if s_a <= 0 or s_b <= 0:
        return s_a + (s_b - s_a) * (frequency - f_a) / (f_b - f_a)
    share = math.log(frequency / f_a) / math.log(f_b / f_a)
    return s_a * (s_b / s_a) ** share


def band_power(frequency, density, low, high):
    """Integral of density squared from low to high, power law between the points."""
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:g} to {high:g} Hz is not inside {frequency[0]:g} to {frequency[-1]:g} Hz")
    power = np.asarray(density, dtype=float) ** 2
    total = 0.0
    for index in range(len(frequency) - 1):
        f_a, f_b = frequency[index], frequency[index + 1]
        start, stop = max(f_a, low), min(f_b, high)
        if stop <= start:
            continue
        s_a, s_b = power[index], power[index + 1]
        total += segment_power(start, stop, power_at(f_a, f_b, s_a, s_b, start),
                               power_at(f_a, f_b, s_a, s_b, stop))
    return total


def band_rms(frequency, density, low, high):
    return math.sqrt(band_power(frequency, density, low, high))


def density_at(frequency, density, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point:g} Hz is outside the sweep")
    index = min(int(np.searchsorted(frequency, point, side="right")) - 1, len(frequency) - 2)
    power = np.asarray(density, dtype=float) ** 2
    return math.sqrt(power_at(frequency[index], frequency[index + 1], power[index], power[index + 1], point))


def read_raw(path):
    """Names and real values of an ngspice raw file, binary or ascii."""
    try:
        content = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    header = {}
    names = []
    position = 0
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: no Values or Binary section")
        line = content[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        if key == "Variables":
            count = int(header.get("No. Variables", 0))
            for _ in range(count):
                end = content.find(b"\n", position)
                fields = content[position:end].decode("latin-1").split("\t")
                position = end + 1
                if len(fields) < 4:
                    raise MeasureError(f"{path}: garbled variable line")
                names.append(fields[2])
            continue
        if key in ("Binary", "Values"):
            break
        header[key] = value.strip()
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no point count") from error
    if not names or "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: no real variables")
    if key == "Binary":
        data = np.frombuffer(content[position:], dtype="<f8")
    else:
        data = ascii_values(content[position:].decode("latin-1"), len(names), path)
    if data.size != points * len(names):
        raise MeasureError(f"{path}: {data.size} values for {points} points of {len(names)} variables")
    return names, data.reshape(points, len(names))


def ascii_values(text, count, path):
    """Values of an ascii raw file: each point starts with its index."""
    values = []
    tokens = text.split()
    step = count + 1
    if len(tokens) % step:
        raise MeasureError(f"{path}: values do not fill whole points")
    try:
        for start in range(0, len(tokens), step):
            values.extend(float(token) for token in tokens[start + 1:start + step])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    return np.array(values)


def device_densities(names, data):
    """Frequency and each device's output density (its sources together), checked against the total."""
    columns = {name: index for index, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in columns:
            raise MeasureError(f"no {needed} in the device densities")
    frequency = data[:, columns["frequency"]]
    total = data[:, columns["onoise_spectrum"]]
    check_spectrum(frequency, total, "onoise_spectrum")
    sources = {name[len("onoise_"):] for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    # a device's total is the name that its sources extend by _SOURCE
    totals = {name[:index] for name in sources for index, letter in enumerate(name)
              if letter == "_" and name[:index] in sources}
    devices = {}
    for name in sorted(totals):
        values = data[:, columns["onoise_" + name]]
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasureError(f"{name}: density negative or not finite")
        devices[name] = values
    if not devices:
        raise MeasureError("no device densities: the noise run had no summary points")
    power = sum(values ** 2 for values in devices.values())
    if not np.allclose(power, total ** 2, rtol=1e-6, atol=0):
        raise MeasureError("the devices' densities do not add up to onoise_spectrum")
    return frequency, devices


def device_shares(frequency, devices, low, high):
    """Each device's share of the output power in a band, largest first."""
    powers = {name: band_power(frequency, values, low, high) for name, values in devices.items()}
    total = sum(powers.values())
    if total <= 0:
        raise MeasureError("no output noise in the band")
    return sorted(((name, power / total) for name, power in powers.items()), key=lambda item: -item[1])


def block_of(device):
    path = device.split(".", 1)[1] if "." in device else device
    for block in BLOCKS:
        if path.startswith(block + "."):
            return block
    return "bench"


def kind_of(device):
    if ".nsg13_" in device:
        return "MOS"
    if device.endswith(".nr1"):
        return "rppd"
    if device.startswith("q."):
        return "npn13G2"
    return "other"


def grouped_shares(shares, group):
    totals = {}
    for name, share in shares:
        totals[group(name)] = totals.get(group(name), 0.0) + share
    return sorted(totals.items(), key=lambda item: -item[1])


def read_mos_op(path):
    """Operating points from ngspice's `show n : ids vds vgs vth vdss`, by the shown (cut) names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    devices = {}
    shown = []
    model = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if ":" in fields[0] and "simulator" in line:
            # a block header names the model; r3_cmc resistors are also n devices
            model = fields[0].rstrip(":")
            shown = []
        elif model is None:
            raise MeasureError(f"{path}: a line before the first block: {line.strip()}")
        elif not model.startswith("PSP"):
            continue
        elif fields[0] == "device":
            shown = fields[1:]
            for name in shown:
                devices[name] = {}
        elif fields[0] == "model":
            continue
        elif fields[0] in MOS_PARAMS:
            if len(fields) != len(shown) + 1:
                raise MeasureError(f"{path}: {fields[0]} has {len(fields) - 1} values for {len(shown)} devices")
            try:
                for name, value in zip(shown, fields[1:]):
                    devices[name][fields[0]] = float(value)
            except ValueError as error:
                raise MeasureError(f"{path}: {error}") from error
        else:
            raise MeasureError(f"{path}: unread line: {line.strip()}")
    if not devices:
        raise MeasureError(f"{path}: no devices")
    for name, values in devices.items():
        missing = [parameter for parameter in MOS_PARAMS if parameter not in values]
        if missing:
            raise MeasureError(f"{path}: {name} has no {', '.join(missing)}")
    return devices


def full_name(shown, names):
    """The one device name that a shown name cuts short."""
    matches = [name for name in names if name == shown or name.startswith(shown)]
    if len(matches) != 1:
        raise MeasureError(f"shown name {shown} matches {len(matches)} devices")
    return matches[0]


def fully_on(operating_points, names):
    """MOS in their linear region with gate overdrive: full name and operating point."""
    found = []
    for shown, point in operating_points.items():
        if point["vgs"] - point["vth"] > OVERDRIVE_V and abs(point["vds"]) < point["vdss"]:
            found.append((full_name(shown, names), point))
    return sorted(found)


def analyse(folder):
    folder = Path(folder)
    frequency, density = load_density(folder / "noise.dat")
    figures = {"density_1k_nv": density_at(frequency, density, SPOT_HZ) * 1e9}
    for band, (low, high) in BANDS.items():
        figures[f"rms_{band}_uv"] = band_rms(frequency, density, low, high) * 1e6
    device_frequency, devices = device_densities(*read_raw(folder / "noise_devices.raw"))
    low, high = BANDS["wide"]
    shares = device_shares(device_frequency, devices, low, high)
    spot = {name: density_at(device_frequency, values, SPOT_HZ) ** 2 for name, values in devices.items()}
    spot_total = sum(spot.values())
    switches = fully_on(read_mos_op(folder / "mos_op.txt"), list(devices))
    share_of = dict(shares)
    figures["mos_fully_on"] = len(switches)
    figures["fully_on_share_pct"] = 100 * sum(share_of[name] for name, _ in switches)
    return {
        "figures": figures,
        "shares": shares,
        "spot": sorted(((name, power / spot_total) for name, power in spot.items()), key=lambda item: -item[1]),
        "blocks": grouped_shares(shares, block_of),
        "kinds": grouped_shares(shares, kind_of),
        "switches": [(name, point, share_of[name], spot[name] / spot_total) for name, point in switches],
    }


def devices_table(result, count=10):
    lines = ["| Device | Share 0.1 Hz to 1 MHz | Share at 1 kHz |", "|---|---|---|"]
    spot = dict(result["spot"])
    for name, share in result["shares"][:count]:
        lines.append(f"| {name} | {100 * share:.2f} % | {100 * spot[name]:.2f} % |")
    lines += ["", "| Block | Share 0.1 Hz to 1 MHz |", "|---|---|"]
    lines += [f"| {block} | {100 * share:.2f} % |" for block, share in result["blocks"]]
    lines += ["", "| Device kind | Share 0.1 Hz to 1 MHz |", "|---|---|"]
    lines += [f"| {kind} | {100 * share:.2f} % |" for kind, share in result["kinds"]]
    lines += ["", "| Fully-on MOS | Ids | Vds | Vgs - Vth | Vdsat | Share 0.1 Hz to 1 MHz | Share at 1 kHz |",
              "|---|---|---|---|---|---|---|"]
    for name, point, share, spot_share in result["switches"]:
        lines.append(f"| {name} | {point['ids']:.3g} A | {point['vds']:.3g} V | "
                     f"{point['vgs'] - point['vth']:.3g} V | {point['vdss']:.3g} V | "
                     f"{100 * share:.3g} % | {100 * spot_share:.3g} % |")
    return "\n".join(lines) + "\n"


def printed_figures(path):
    """Every `name = number` line of a log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def sparse_only(path):
    """ngspice names its solver before each analysis; .noise needs Sparse 1.3, not KLU."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    return "Using SPARSE 1.3 as Direct Linear Solver" in text and "Using KLU" not in text


def run_log(path):
    """Exit status and wall time that the make target appends to each run's log."""
    figures = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    status = re.search(r"^exit status (\d+)$", text, re.MULTILINE)
    wall = re.search(r"^wall time (\d+) s$", text, re.MULTILINE)
    if not status or not wall:
        raise MeasureError(f"{path}: no exit status or wall time")
    figures["status"] = int(status.group(1))
    figures["seconds"] = int(wall.group(1))
    return figures


def run_folder(root, run, bench):
    """The one corner folder that `signoff sim --out ROOT/RUN` made for a bench."""
    folders = sorted(path for path in (Path(root) / run / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise MeasureError(f"{root}/{run}: {len(folders)} run folders of {bench}")
    return folders[0]


def summary(root, runs, units=()):
    root = Path(root)
    rows = ["| Run | Density at 1 kHz | RMS 0.1 to 10 Hz | RMS 0.1 Hz to 1 MHz | Leg current | "
            "Fully-on MOS (share) | Run time |", "|---|---|---|---|---|---|---|"]
    details = []
    failures = []
    for run in runs:
        log = run_log(root / f"{run}.log")
        if log["status"]:
            failures.append(f"{run}: signoff sim exited with {log['status']}")
            continue
        folder = run_folder(root, run, "noise")
        if not sparse_only(folder / "run.log"):
            failures.append(f"{run}: not every analysis ran on Sparse 1.3")
            continue
        deck = printed_figures(folder / "run.log")
        missing = [name for name in ("density_1k_nv", "onoise_lf_uv", "onoise_wide_uv", "ileg_ua") if name not in deck]
        if missing:
            failures.append(f"{run}: the deck printed no {', '.join(missing)}")
            continue
        result = analyse(folder)
        figures = result["figures"]
        for band in BANDS:
            ours, theirs = figures[f"rms_{band}_uv"], deck[f"onoise_{band}_uv"]
            if abs(ours - theirs) > AGREEMENT * theirs:
                failures.append(f"{run}: rms {band} {ours:.4g} uV against ngspice's {theirs:.4g} uV")
        rows.append(f"| {run} | {figures['density_1k_nv']:.1f} nV/rtHz | {figures['rms_lf_uv']:.2f} uV "
                    f"({deck['onoise_lf_uv']:.2f}) | {figures['rms_wide_uv']:.1f} uV ({deck['onoise_wide_uv']:.1f}) | "
                    f"{deck['ileg_ua']:.3f} uA | {figures['mos_fully_on']} ({figures['fully_on_share_pct']:.2g} %) | "
                    f"{log['seconds']} s |")
        details += [f"## {run}", "", devices_table(result)]
    text = "\n".join(rows) + "\n\nIn parentheses: ngspice's own integral over the band, from its own run.\n\n"
    if units:
        text += unit_table(root, units, failures) + "\n"
    text += "\n".join(details)
    return text, failures


def unit_table(root, runs, failures):
    """Single devices against 4kTR: thermal ratios near 1, and the rppd's flicker above it."""
    rows = ["| Run | rppd core unit | rppd divider unit | hv nMOS switch | hv pMOS switch | "
            "rppd at 3 uA, 1 Hz | Run time |", "|---|---|---|---|---|---|---|"]
    for run in runs:
        log = run_log(root / f"{run}.log")
        if log["status"]:
            failures.append(f"{run}: signoff sim exited with {log['status']}")
            continue
        figures = printed_figures(run_folder(root, run, "noise_units") / "run.log")
        missing = [name for name in UNIT_RATIOS + ("rppd_3ua_ratio_1hz",) if name not in figures]
        if missing:
            failures.append(f"{run}: the deck printed no {', '.join(missing)}")
            continue
        for name in UNIT_RATIOS:
            if not THERMAL_RANGE[0] <= figures[name] <= THERMAL_RANGE[1]:
                failures.append(f"{run}: {name} = {figures[name]:.4g}, not thermal noise")
        if not figures["rppd_3ua_ratio_1hz"] > THERMAL_RANGE[1]:
            failures.append(f"{run}: the rppd unit shows no flicker noise at 3 uA")
        cells = " | ".join(f"{figures[name]:.4f}" for name in UNIT_RATIOS)
        rows.append(f"| {run} | {cells} | {figures['rppd_3ua_ratio_1hz']:.2f} | {log['seconds']} s |")
    return ("Density squared over 4kTR at 1 kHz, each device alone with no dc current (R from the ac "
            "transfer), and the rppd core unit at 1 Hz with 3 uA:\n\n" + "\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="mode", required=True)
    run_parser = sub.add_parser("run")
    run_parser.add_argument("folder")
    summary_parser = sub.add_parser("summary")
    summary_parser.add_argument("root")
    summary_parser.add_argument("runs", nargs="+")
    summary_parser.add_argument("--units", nargs="*", default=[])
    summary_parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        if args.mode == "run":
            result = analyse(args.folder)
            Path(args.folder, "noise_devices.md").write_text(devices_table(result))
            # the deck prints the density itself
            for name, value in result["figures"].items():
                if name != "density_1k_nv":
                    print(f"{name} = {value:.6g}")
            return 0
        text, failures = summary(args.root, args.runs, args.units)
    except MeasureError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text + "".join(f"\nFailed: {failure}\n" for failure in failures))
    print(text)
    for failure in failures:
        print(f"noise.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
