#!/usr/bin/env python3
"""Area estimate of the blocks not drawn yet, scaled by the drawn core.

Each device's footprint is summed from its schematic: a MOS finger (w/ng + 1 um) by (l + 1 um), a
cap_cmim or rppd (w + 1 um) by (l + 1 um, rppd 2 um), an npn13G2 unit at the drawn core's array pitch
(6.3 by 6.71 um a unit of Nx=1). Wire loads (instances named xcw*) are not devices and are left out.
The drawn core's area over its own schematic sum gives the factor for wiring, wells and spacing,
which is applied to every other block. An estimate, not a layout.
"""

import argparse
import re
import sys

NPN_UNIT_UM2 = 6.3 * 6.71


class AreaError(Exception):
    pass


def parse_value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n|m)?", text)
    if not match:
        raise AreaError(f"not a length: {text}")
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def device_area(line):
    """Footprint in um2 of one instance line, 0 for a subcircuit of the project or a wire load."""
    parts = line.split()
    name = parts[0].lower()
    if name.startswith("xcw"):
        return 0.0, None
    params = {}
    positional = []
    for part in parts[1:]:
        if "=" in part:
            key, value = part.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(part)
    model = positional[-1].lower()
    try:
        if model.startswith(("sg13_hv_", "sg13_lv_")):
            w, l = parse_value(params["w"]), parse_value(params["l"])
            ng = int(params.get("ng", "1"))
            return ng * (w / ng + 1.0) * (l + 1.0), model
        if model == "cap_cmim":
            return (parse_value(params["w"]) + 1.0) * (parse_value(params["l"]) + 1.0), model
        if model == "rppd":
            return (parse_value(params["w"]) + 1.0) * (parse_value(params["l"]) + 2.0), model
        if model == "npn13g2":
            return NPN_UNIT_UM2 * int(params.get("nx", "1")), model
    except KeyError as error:
        raise AreaError(f"{parts[0]}: no {error.args[0]}") from error
    return 0.0, model


def subckt_areas(text):
    """Device area of each subcircuit in a netlist, with the names of the subcircuits it calls."""
    blocks = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            current = line.split()[1]
            blocks[current] = [0.0, []]
            continue
        if low.startswith(".ends"):
            current = None
            continue
        if current is None or not low.startswith("x"):
            continue
        area, model = device_area(line)
        blocks[current][0] += area
        if model is not None and model.startswith("nr_"):
            # a subcircuit of the project: its last positional field
            blocks[current][1].append([p for p in line.split()[1:] if "=" not in p][-1])
    return blocks


def total(blocks, name, seen=()):
    if name not in blocks:
        raise AreaError(f"no subcircuit {name}")
    if name in seen:
        raise AreaError(f"{name} calls itself")
    area, calls = blocks[name]
    return area + sum(total(blocks, call, seen + (name,)) for call in calls)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drawn", type=float, required=True, help="drawn area of nr_core in um2")
    parser.add_argument("--block", action="append", default=[],
                        help="NAME or NAME*COUNT, a block to estimate")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    try:
        text = ""
        for path in args.netlists:
            with open(path) as handle:
                text += handle.read() + "\n"
        blocks = subckt_areas(text)
        core = total(blocks, "nr_core")
        if core <= 0 or args.drawn <= 0:
            raise AreaError("no device area in nr_core or no drawn area")
        factor = args.drawn / core
        print(f"nr_core: devices {core:.0f} um2, drawn {args.drawn:.0f} um2, factor {factor:.3f}")
        rest = 0.0
        for entry in args.block:
            name, _, count = entry.partition("*")
            count = int(count or 1)
            area = total(blocks, name) * factor * count
            rest += area
            print(f"{name} x{count}: devices {total(blocks, name) * count:.0f} um2, estimate {area:.0f} um2")
        print(f"estimate for the blocks listed: {rest:.0f} um2")
    except (AreaError, OSError, ValueError) as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
