#!/usr/bin/env python3
"""Write a yosys JSON gate netlist as a SPICE subcircuit of kit standard cells.

Each instance lists its pins in the order of the cell's own .subckt line in the
kit's transistor-level SPICE, with the cell's VDD and VSS on the given supplies.
"""

import argparse
import json
import math
import re
import sys


class Gate2SpiceError(Exception):
    pass


# cap_cmim in the kit: 1.5 fF/um2 of area and 0.04 fF/um of edge
CMIM_AREA_FF = 1.5
CMIM_EDGE_FF = 0.04


def cmim_side_um(capacitance_ff):
    """Side of the square cap_cmim that has the given capacitance."""
    if not capacitance_ff > 0:
        raise Gate2SpiceError(f"wire load of {capacitance_ff} fF; it must be positive")
    edge = 4 * CMIM_EDGE_FF
    return (-edge + math.sqrt(edge * edge + 4 * CMIM_AREA_FF * capacitance_ff)) / (2 * CMIM_AREA_FF)


def read_cell_pins(text):
    """Map each .subckt name in a SPICE text to its list of pins."""
    cells = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if not line.lower().startswith(".subckt"):
            continue

        # continuation lines start with '+'
        while index < len(lines) and lines[index].lstrip().startswith("+"):
            line += " " + lines[index].lstrip()[1:]
            index += 1

        words = [word for word in line.split()[1:] if "=" not in word]
        if not words:
            raise Gate2SpiceError(f"empty .subckt line: {line!r}")
        cells[words[0]] = words[1:]
    return cells


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"


def bit_names(module, ports, power):
    """Name every net bit: ports by the given upper-case names, then public wires, then n<bit>."""
    names = {}
    taken = {name.lower() for name in power}

    # bit i of a vector port is NAMEi, the least significant bit first as yosys lists it
    port_bits = []
    for port_name, port in module.get("ports", {}).items():
        bits = port["bits"]
        if not bits:
            raise Gate2SpiceError(f"port {port_name} has no bits")
        if len(bits) == 1:
            port_bits.append((port_name.upper(), bits[0]))
        else:
            port_bits.extend((f"{port_name.upper()}{index}", bit) for index, bit in enumerate(bits))
    if sorted(name for name, _ in port_bits) != sorted(ports):
        raise Gate2SpiceError(
            f"ports {ports} do not match the module's ports {[name for name, _ in port_bits]}")
    for port_name, bit in port_bits:
        if isinstance(bit, str):
            raise Gate2SpiceError(f"port {port_name} is tied to constant {bit!r}; map it to a tie cell")
        if bit in names:
            raise Gate2SpiceError(
                f"ports {names[bit]} and {port_name} share one net; insert a buffer")
        names[bit] = port_name
        taken.add(port_name.lower())

    for net_name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name", 0):
            continue
        bits = net["bits"]
        for position, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = spice_name(net_name if len(bits) == 1 else f"{net_name}_{position}")
            candidate = name
            suffix = 1
            while candidate.lower() in taken:
                candidate = f"{name}_{suffix}"
                suffix += 1
            names[bit] = candidate
            taken.add(candidate.lower())
    return names, taken


def convert(netlist, cell_pins, top, ports, power, source="", wire_ff_per_pin=None):
    """Return the SPICE text of module top; raise Gate2SpiceError on anything unmapped.

    With wire_ff_per_pin, every signal net gets a cap_cmim to the low supply as its
    estimated wire load: that many fF for each cell pin on the net, and one more for a port.
    """
    high, low = power
    try:
        module = netlist["modules"][top]
    except (KeyError, TypeError):
        raise Gate2SpiceError(f"no module {top!r} in the netlist") from None

    names, taken = bit_names(module, ports, power)

    def net(bit):
        if bit == "1":
            return high
        if bit == "0":
            return low
        if isinstance(bit, str):
            raise Gate2SpiceError(f"undefined bit {bit!r} in the netlist")
        if bit not in names:
            name = f"n{bit}"
            while name.lower() in taken:
                name += "_"
            names[bit] = name
            taken.add(name.lower())
        return names[bit]

    lines = [f"* {top} gate netlist{', from ' + source if source else ''}, written by gate2spice.py",
             f".subckt {top} {' '.join(ports)} {high} {low}"]
    pin_counts = {port: 1 for port in ports}

    for number, (cell_name, cell) in enumerate(module.get("cells", {}).items(), start=1):
        cell_type = cell.get("type", "")
        if not cell_type.startswith("sg13g2_") or cell_type not in cell_pins:
            raise Gate2SpiceError(f"cell {cell_name}: {cell_type!r} is not a kit cell")
        connections = cell.get("connections", {})
        pins = cell_pins[cell_type]

        extra = sorted(set(connections) - set(pins))
        if extra:
            raise Gate2SpiceError(f"cell {cell_name} ({cell_type}): pins {extra} are not in the kit's cell")

        nodes = []
        supplies = {"VDD": high, "VSS": low}
        for pin in pins:
            if pin in supplies:
                nodes.append(supplies[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise Gate2SpiceError(f"cell {cell_name} ({cell_type}): pin {pin} is not connected")
            if len(bits) != 1:
                raise Gate2SpiceError(f"cell {cell_name} ({cell_type}): pin {pin} has {len(bits)} bits")
            node = net(bits[0])
            nodes.append(node)
            if node not in (high, low):
                pin_counts[node] = pin_counts.get(node, 0) + 1
        lines.append(f"X{number} {' '.join(nodes)} {cell_type}")

    if wire_ff_per_pin is not None:
        lines.append(f"* estimated wire loads, {wire_ff_per_pin:g} fF a pin")
        for number, node in enumerate(sorted(pin_counts), start=1):
            side = cmim_side_um(wire_ff_per_pin * pin_counts[node])
            lines.append(f"XW{number} {node} {low} cap_cmim w={side:.2f}u l={side:.2f}u")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="yosys write_json output")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE file")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit signal ports in order, upper case")
    parser.add_argument("--power", nargs=2, default=["VDDD", "VSSD"], metavar=("HIGH", "LOW"))
    parser.add_argument("--wire-ff", type=float, metavar="FF_PER_PIN",
                        help="add an estimated wire load to every net, this many fF a pin")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.cells) as handle:
            cell_pins = read_cell_pins(handle.read())
        if not cell_pins:
            raise Gate2SpiceError(f"no .subckt in {args.cells}")
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        text = convert(netlist, cell_pins, args.top, args.ports.split(), args.power,
                       source=args.netlist, wire_ff_per_pin=args.wire_ff)
    except (OSError, ValueError, Gate2SpiceError) as error:
        print(f"gate2spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
