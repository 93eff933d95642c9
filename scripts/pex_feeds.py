#!/usr/bin/env python3
"""Add the drawn resistance of the npn13G2 feeds to nr_core's extracted netlist.

Magic's rc extraction gives no resistance to a net that touches an npn13G2 unit
(`signoff help drawn`): in nr_core those are A, C, D and E5, each one node.  The
layout script writes the routes of these nets as drawn (build/gds/nr_core.routes):
every wire piece with its layer, width and length, every via and contact bar with
its cut count, and every device terminal with its share of the net's current (an
npn13G2 unit 1, a power-down clamp 0).  For each net this script builds the resistor
network of its route from the kit's sheet and cut resistances, drives the net's
current in at its other devices and out of its npn13G2 units (on B and VBG, which
have none, out of the rppd string's end), each in proportion to its share, and takes
the difference of the two groups' current-weighted mean voltages as the feed's
resistance.  In the netlist the units' terminals on the net's node N move to a node
N_feed, joined to N by one resistor Rfeed_N of that value.

--corner max takes the kit's high-end sheet and cut resistances for the feeds and
multiplies Magic's own wire resistors (lines Rw<n>, which mix layers and cuts) by
the largest ratio of high-end to typical value among the layers and cuts below
(2.22, the cuts'), so that no wire of the netlist lies below its high-end
resistance; --corner max_metal multiplies them by the largest of the metals' ratios
alone (1.23), which leaves the cuts in Magic's wires below theirs.  The two bracket
the kit's high-end corner.

The kit's values, in milliohms a square and a cut, are those of Magic's extraction
rules, $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech: entries
'resist (allmN)/metalN', 'contact pc' (poly to Metal1) and 'contact viaN' under 'variants (),(lvs)' (typical) and
'variants (hrhc),(hrlc)' (high-end corner).
"""

import argparse
import collections
import re
import sys

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from pex_rbody import subckt_span

SHEET_MOHM = {
    "typ": {"m1": 110, "m2": 88, "m3": 88, "m4": 88, "m5": 88},
    "max": {"m1": 135, "m2": 103, "m3": 103, "m4": 103, "m5": 103},
}
CUT_MOHM = {
    "typ": {"pc": 15000, "v1": 9000, "v2": 9000, "v3": 9000, "v4": 9000},
    "max": {"pc": 20000, "v1": 20000, "v2": 20000, "v3": 20000, "v4": 20000},
}
WIRE_SCALE = {
    "typ": 1.0,
    "max": max([SHEET_MOHM["max"][k] / SHEET_MOHM["typ"][k] for k in SHEET_MOHM["typ"]]
               + [CUT_MOHM["max"][k] / CUT_MOHM["typ"][k] for k in CUT_MOHM["typ"]]),
    "max_metal": max(SHEET_MOHM["max"][k] / SHEET_MOHM["typ"][k] for k in SHEET_MOHM["typ"]),
}
# the kit's values each corner takes
TABLE = {"typ": "typ", "max": "max", "max_metal": "max"}
MAGIC_WIRE = re.compile(r"^(rw\d+\s+\S+\s+\S+\s+)([0-9.]+(?:e[-+]?\d+)?)(\s*)$", re.IGNORECASE)


class FeedError(Exception):
    pass


def net_of(node):
    """The net of a node of Magic's rc extraction, NET__SUFFIX."""
    return node.split("__", 1)[0]


def number(text, what, line):
    try:
        result = float(text)
    except ValueError:
        raise FeedError(f"{what} '{text}' is not a number: {line}") from None
    if not result > 0 or result == float("inf"):
        raise FeedError(f"{what} {text} is not positive: {line}")
    return result


def read_routes(text, corner):
    """{net: (edges [(node, node, ohms)], ends [(kind, node, weight)])} of a routes file."""
    sheet, cut = SHEET_MOHM[TABLE[corner]], CUT_MOHM[TABLE[corner]]
    nets = collections.defaultdict(lambda: ([], []))
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        kind = fields[0]
        if kind == "wire" and len(fields) == 7:
            _, net, first, second, layer, width, length = fields
            if layer not in sheet:
                raise FeedError(f"no sheet resistance for layer {layer}: {line}")
            ohms = sheet[layer] * 1e-3 * number(length, "length", line) / number(width, "width", line)
            nets[net][0].append((first, second, ohms))
        elif kind == "via" and len(fields) == 6:
            _, net, first, second, layer, cuts = fields
            if layer not in cut:
                raise FeedError(f"no cut resistance for {layer}: {line}")
            if not cuts.isdigit() or int(cuts) < 1:
                raise FeedError(f"cut count '{cuts}' is not a positive integer: {line}")
            nets[net][0].append((first, second, cut[layer] * 1e-3 / int(cuts)))
        elif kind in ("npn", "mos", "rppd") and len(fields) == 4:
            _, net, node, weight = fields
            share = float(weight) if re.fullmatch(r"[0-9.]+", weight) else -1.0
            if share < 0:
                raise FeedError(f"weight '{weight}' is not a number of zero or more: {line}")
            nets[net][1].append((kind, node, share))
        else:
            raise FeedError(f"routes line not read: {line}")
    if not nets:
        raise FeedError("no routes")
    return dict(nets)


def feed_resistance(edges, ends, net="net"):
    """Weighted mean voltage of the near terminals less that of the far ones, 1 A through.

    The far terminals are the npn13G2 units, or on a net without them the rppd string's end;
    the near ones are all others.
    """
    far = "npn" if any(kind == "npn" for kind, _, _ in ends) else "rppd"
    groups = {"far": [(node, weight) for kind, node, weight in ends if kind == far and weight > 0],
              "near": [(node, weight) for kind, node, weight in ends if kind != far and weight > 0]}
    for side, members in groups.items():
        if not members:
            raise FeedError(f"{net}: no {side} terminal carries current")
    nodes = sorted({node for edge in edges for node in edge[:2]} | {node for _, node, _ in ends})
    index = {node: number for number, node in enumerate(nodes)}
    # connected as drawn: every terminal reaches every other through the pieces
    neighbours = collections.defaultdict(set)
    for first, second, _ in edges:
        neighbours[first].add(second)
        neighbours[second].add(first)
    seen, todo = {nodes[0]}, [nodes[0]]
    while todo:
        for other in neighbours[todo.pop()] - seen:
            seen.add(other)
            todo.append(other)
    if len(seen) != len(nodes):
        lost = sorted(set(nodes) - seen)[0]
        raise FeedError(f"{net}: the route is in pieces; {lost} is not joined to {nodes[0]}")

    size = len(nodes)
    rows, columns, values = [], [], []
    for first, second, ohms in edges:
        a, b, g = index[first], index[second], 1.0 / ohms
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [g, g, -g, -g]
    matrix = scipy.sparse.csr_matrix((values, (rows, columns)), shape=(size, size))
    current = np.zeros(size)
    for kind, sign in (("far", -1.0), ("near", 1.0)):
        total = sum(weight for _, weight in groups[kind])
        for node, weight in groups[kind]:
            current[index[node]] += sign * weight / total
    # the last node is the reference
    voltage = np.zeros(size)
    voltage[:-1] = scipy.sparse.linalg.spsolve(matrix[:-1, :-1].tocsc(), current[:-1])

    def mean(kind):
        total = sum(weight for _, weight in groups[kind])
        return sum(weight * voltage[index[node]] for node, weight in groups[kind]) / total

    return mean("near") - mean("far")


def add_feeds(text, cell, values, corner):
    """The netlist with each net's npn13G2 terminals behind its feed resistor."""
    lines = text.splitlines()
    start, end = subckt_span(lines, cell, FeedError)
    wanted = {net.lower(): net for net in values}
    found = {net: {"npn": set(), "other": set(), "wire": 0} for net in values}
    body = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0].startswith("+"):
            raise FeedError("continuation lines are not read by this script")
        if fields and fields[0][0] in "Rr":
            match = MAGIC_WIRE.match(line)
            if match is None:
                if re.match(r"^rfloat", line, re.IGNORECASE):
                    raise FeedError(f"tied-off body left in the netlist (run pex_rbody.py first): {line}")
                raise FeedError(f"resistor line not read: {line}")
            for node in fields[1:3]:
                if net_of(node).lower() in wanted:
                    found[wanted[net_of(node).lower()]]["wire"] += 1
            ohms = float(match.group(2)) * WIRE_SCALE[corner]
            line = f"{match.group(1)}{ohms:.6g}{match.group(3)}"
        elif fields and fields[0][0] in "Xx":
            nodes = [f for f in fields[1:] if "=" not in f]
            model = nodes.pop().lower()
            for number_, node in enumerate(nodes):
                net = wanted.get(net_of(node).lower())
                if net is None:
                    continue
                if model == "npn13g2":
                    found[net]["npn"].add(node)
                    nodes[number_] = f"{node}_feed"
                else:
                    found[net]["other"].add(node)
            if model == "npn13g2":
                params = [f for f in fields[1:] if "=" in f]
                line = " ".join([fields[0], *nodes, fields[1 + len(nodes)], *params])
        body.append(line)
    added = []
    for net, value in values.items():
        seen = found[net]
        if seen["wire"]:
            raise FeedError(f"net {net} has {seen['wire']} wire resistors of Magic's; the feed step expects none")
        if len(seen["npn"]) != 1:
            raise FeedError(f"net {net}: npn13G2 terminals on {len(seen['npn'])} nodes; one expected")
        node = seen["npn"].pop()
        if node not in seen["other"]:
            raise FeedError(f"net {net}: no other device on node {node}")
        added.append(f"Rfeed_{node} {node} {node}_feed {value:.6g}")
    return "\n".join(lines[:start + 1] + body + added + lines[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the extracted netlist, its rppd bodies already moved (pex_rbody.py)")
    parser.add_argument("--routes", required=True, help="the layout's routes (layout/nr_core.py)")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--nets", nargs="+", required=True, help="nets whose npn13G2 feeds get their resistance")
    parser.add_argument("--corner", choices=sorted(TABLE), default="typ")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.routes, encoding="utf-8") as handle:
            routes = read_routes(handle.read(), args.corner)
        with open(args.netlist, encoding="utf-8") as handle:
            text = handle.read()
        values = {}
        for net in sorted(routes):
            values[net] = feed_resistance(*routes[net], net)
        missing = [net for net in args.nets if net not in routes]
        if missing:
            raise FeedError(f"no routes for {' '.join(missing)}")
        result = add_feeds(text, args.cell, {net: values[net] for net in args.nets}, args.corner)
    except (OSError, FeedError, np.linalg.LinAlgError, RuntimeError) as err:
        print(f"pex_feeds: {err}", file=sys.stderr)
        return 1
    header = (f"* written by scripts/pex_feeds.py from {args.netlist} and {args.routes} ({args.corner} sheet and "
              f"cut resistance): the npn13G2 feeds of {' '.join(args.nets)} as drawn\n")
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(header + result)
    print("pex_feeds: " + ", ".join(f"{net} {value:.2f} Ohm{'' if net in args.nets else ' (not added)'}"
                                    for net, value in values.items())
          + f" at {args.corner}; Magic's wires x {WIRE_SCALE[args.corner]:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
