#!/usr/bin/env python3
"""Reduce nr_core's extracted netlist where no figure can move: couplings lumped a net pair, wires eliminated.

Magic's rc extraction (signoff's parasitics = "rc") splits each net into nodes
NET__SUFFIX joined by wire resistors (lines Rw<n> A B OHMS) and hangs each
capacitor on the node where it was drawn: nr_core's drawn trim left 10,545
capacitors on 980 nodes, most of them fractions of a femtofarad between the tap
tree's narrow nets.  Every row's bench simulates this netlist, and a transient's
CPU grows with the count of capacitors and nodes.  The options:

--lump-couplings  Every capacitor goes from its two nodes to one node of each of
    their nets, the net's hub, and capacitors between the same two hubs are summed:
    one capacitor a net pair.  A capacitor between two nodes of one lumped net is
    dropped (it spans only wire).  Moving capacitance C across wire of resistance R
    moves a pole to about 1/(2 pi R C); for each net the script takes the largest
    effective resistance from any of its nodes to the hub times the net's whole
    moved capacitance, and lumps the net only if that stays within --max-rc (1 ps
    in mk/pex.mk: a pole above 150 GHz, against edges of 100 ps and more in the
    benches and a loop of a few MHz); a net above it keeps its capacitors where
    they are.  The hub is the net's port where the port fits (the benches drive the
    net there: VSSA's port is their ground, so its couplings become plain
    capacitors to ground), else the node with the least product.  No charge is
    lost: a coupling between two nets stays one between the same two nets (the
    supply couplings onto VDDA included), only its place along each wire moves.
--eliminate DEG  A node that holds no capacitor, no device terminal, no port and
    no resistor other than wires of its own net, and has at most DEG wire
    neighbours, is taken out by star-mesh elimination (each pair of its neighbours
    i, j joined by g_i g_j / sum g), lowest count first: exact at every
    frequency, since the node holds no charge, so the leg currents through the
    segments' links and the loop's feeds see the same resistance (values written
    with 9 digits).  Parallel wires are summed (exact).  A star of 3 becomes a
    triangle of 3; a larger DEG may add resistors where the drawn mesh does not
    already join the neighbours (mk/pex.mk's 10 leaves fewer on nr_core).

The device lines, the port list and every resistor that is not a Magic wire (the
feeds' Rfeed_N from scripts/pex_feeds.py) are copied as they are, and their nodes
are never eliminated.  A line not read, a wire joining two nets, a non-positive
value or a net with no node left fails the script.
"""

import argparse
import collections
import re
import sys

import numpy as np

from pex_rbody import subckt_span, value

WIRE = re.compile(r"^(rw\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
CAP = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


class ReduceError(Exception):
    pass


def net_of(node):
    """The net of a node of Magic's rc extraction, NET__SUFFIX."""
    return node.split("__", 1)[0]


def ohms(text, line):
    try:
        result = float(text)
    except ValueError:
        raise ReduceError(f"resistance '{text}' is not a number: {line}") from None
    if not result > 0 or result == float("inf"):
        raise ReduceError(f"resistance {text} is not positive: {line}")
    return result


def farads(text, line):
    try:
        result = value(text)
    except Exception as err:  # pex_rbody raises its own error type
        raise ReduceError(f"{err}: {line}") from None
    if not result >= 0 or result == float("inf"):
        raise ReduceError(f"capacitance {text} is negative: {line}")
    return result


def parse(lines, start, end):
    """The body's wires {(a, b): conductance}, capacitors [(a, b, F)], held nodes and kept lines."""
    ports = lines[start].split()[2:]
    held = set(ports)
    wires = collections.defaultdict(float)
    caps = []
    kept = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            kept.append(line)
            continue
        if line.startswith("+"):
            raise ReduceError("continuation lines are not read by this script")
        kind = fields[0][0].upper()
        if kind == "C":
            match = CAP.match(line)
            if not match:
                raise ReduceError(f"capacitor line not read: {line}")
            caps.append((match.group(2), match.group(3), farads(match.group(4), line)))
        elif kind == "R" and fields[0].lower().startswith("rw"):
            match = WIRE.match(line)
            if not match:
                raise ReduceError(f"wire line not read: {line}")
            a, b = match.group(2, 3)
            if net_of(a) != net_of(b):
                raise ReduceError(f"wire {match.group(1)} joins nets {net_of(a)} and {net_of(b)}")
            if a != b:
                wires[tuple(sorted((a, b)))] += 1.0 / ohms(match.group(4), line)
        elif kind in "RX":
            nodes = [field for field in fields[1:] if "=" not in field]
            if kind == "X":
                nodes = nodes[:-1]
            else:
                nodes = nodes[:2]
                ohms(fields[3] if len(fields) > 3 else "", line)
            if len(nodes) < 2:
                raise ReduceError(f"device line not read: {line}")
            held.update(nodes)
            kept.append(line)
        else:
            raise ReduceError(f"line not read: {line}")
    return ports, held, wires, caps, kept


def resistance_matrix(nodes, wires):
    """The effective resistance between every two of nodes (one net) over the wires among them."""
    index = {node: i for i, node in enumerate(nodes)}
    size = len(nodes)
    laplacian = np.zeros((size, size))
    for (a, b), g in wires.items():
        if a in index and b in index:
            i, j = index[a], index[b]
            laplacian[i, i] += g
            laplacian[j, j] += g
            laplacian[i, j] -= g
            laplacian[j, i] -= g
    if size > 1:
        # a net whose wires leave a node apart has a second zero eigenvalue
        if np.linalg.eigvalsh(laplacian)[1] <= 1e-12 * max(1.0, laplacian.diagonal().max()):
            raise ReduceError(f"net {net_of(nodes[0])} is not joined by its wires")
    inverse = np.linalg.pinv(laplacian)
    diagonal = inverse.diagonal()
    return diagonal[:, None] + diagonal[None, :] - 2 * inverse


def lump(caps, wires, max_rc, ports=()):
    """Caps moved to each net's hub and summed a hub pair.

    A net's hub is its port when the port's farthest wire resistance times the capacitance moved
    there is within max_rc (a port is where the benches drive the net: VSSA's is their ground),
    else the node with the least such product; a net whose least product exceeds max_rc keeps its
    capacitors where they are.  Returns the summed capacitors, the capacitance dropped within
    lumped nets, the worst lumped product (seconds, net, ohms) and the nets left as drawn.
    """
    load = collections.defaultdict(float)
    for a, b, c in caps:
        if net_of(a) != net_of(b):
            load[a] += c
            load[b] += c
    members = collections.defaultdict(set)
    for node in list(load) + [n for pair in wires for n in pair]:
        members[net_of(node)].add(node)
    hub, worst, left = {}, (0.0, None, 0.0), []
    for net in sorted(members):
        nodes = sorted(members[net])
        total = sum(load.get(n, 0.0) for n in nodes)
        if not total:
            continue
        reach = resistance_matrix(nodes, wires).max(axis=0)
        product = {n: reach[i] * (total - load.get(n, 0.0)) for i, n in enumerate(nodes)}
        fitting = [n for n in nodes if n in ports and product[n] <= max_rc]
        best = max(fitting, key=lambda n: (load.get(n, 0.0), n)) if fitting else min(
            nodes, key=lambda n: (product[n], n))
        if product[best] <= max_rc:
            hub[net] = best
            if product[best] >= worst[0]:
                worst = (product[best], net, reach[nodes.index(best)])
        else:
            left.append(net)
    summed = collections.defaultdict(float)
    same = 0.0
    for a, b, c in caps:
        if net_of(a) == net_of(b) and net_of(a) in hub:
            same += c
            continue
        a = hub.get(net_of(a), a)
        b = hub.get(net_of(b), b)
        if a == b:
            raise ReduceError(f"capacitor between {a} and itself")
        summed[tuple(sorted((a, b)))] += c
    return summed, same, worst, left


def eliminate(wires, fixed, degree):
    """Star-mesh elimination of every node outside fixed with at most degree wire neighbours."""
    adjacent = collections.defaultdict(dict)
    for (a, b), g in wires.items():
        adjacent[a][b] = adjacent[a].get(b, 0.0) + g
        adjacent[b][a] = adjacent[b].get(a, 0.0) + g
    gone = 0
    queue = sorted((n for n in adjacent if n not in fixed), key=lambda n: (len(adjacent[n]), n))
    pending = set(queue)
    while queue:
        node = queue.pop(0)
        pending.discard(node)
        if node not in adjacent or len(adjacent[node]) > degree:
            continue
        around = adjacent.pop(node)
        gone += 1
        total = sum(around.values())
        names = sorted(around)
        for n in names:
            del adjacent[n][node]
        for i, p in enumerate(names):
            for q in names[i + 1:]:
                g = around[p] * around[q] / total
                adjacent[p][q] = adjacent[p].get(q, 0.0) + g
                adjacent[q][p] = adjacent[q].get(p, 0.0) + g
        for n in names:
            if not adjacent[n] and n not in fixed:
                del adjacent[n]
                gone += 1
            elif n not in fixed and len(adjacent[n]) <= degree and n not in pending:
                queue.append(n)
                pending.add(n)
    result = {}
    for a, others in adjacent.items():
        for b, g in others.items():
            if a < b:
                result[(a, b)] = g
    return result, gone


def reduce_netlist(text, cell, lump_couplings=False, max_rc=1e-12, degree=0):
    """The reduced netlist and a summary dict."""
    lines = text.splitlines()
    start, end = subckt_span(lines, cell, ReduceError)
    ports, held, wires, caps, kept = parse(lines, start, end)
    nodes_in = set(held) | {n for pair in wires for n in pair} | {n for c in caps for n in c[:2]}
    summary = {"caps_in": len(caps), "wires_in": len(wires), "nodes_in": len(nodes_in),
               "cap_in_f": sum(c[2] for c in caps), "same_net_f": 0.0, "worst_rc": (0.0, None, 0.0),
               "eliminated": 0, "left": []}
    if lump_couplings:
        summed, summary["same_net_f"], summary["worst_rc"], summary["left"] = lump(caps, wires, max_rc, set(ports))
    else:
        summed = collections.defaultdict(float)
        for a, b, c in caps:
            if a != b:
                summed[tuple(sorted((a, b)))] += c
            else:
                summary["same_net_f"] += c
    if degree:
        fixed = set(held) | {n for pair in summed for n in pair}
        wires, summary["eliminated"] = eliminate(wires, fixed, degree)
    out = lines[:start + 1] + kept
    for number, ((a, b), g) in enumerate(sorted(wires.items())):
        out.append(f"Rw{number} {a} {b} {1.0 / g:.9g}")
    for number, ((a, b), c) in enumerate(sorted(summed.items())):
        out.append(f"C{number} {a} {b} {c:.6g}")
    out.extend(lines[end:])
    nodes_out = set(held) | {n for pair in wires for n in pair} | {n for pair in summed for n in pair}
    lost = sorted({net_of(n) for n in nodes_in} - {net_of(n) for n in nodes_out})
    if lost:
        raise ReduceError(f"net {lost[0]} has no node left")
    summary.update(caps_out=len(summed), wires_out=len(wires), nodes_out=len(nodes_out),
                   cap_out_f=sum(summed.values()))
    return "\n".join(out) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--lump-couplings", action="store_true",
                        help="one capacitor a net pair, on each net's hub node")
    parser.add_argument("--max-rc", type=float, default=1e-12, metavar="SECONDS",
                        help="largest wire resistance to a hub times the net's moved capacitance (1e-12)")
    parser.add_argument("--eliminate", type=int, default=0, metavar="DEG",
                        help="star-mesh elimination of charge-free wire nodes with at most DEG neighbours")
    args = parser.parse_args(argv)
    try:
        if args.eliminate < 0:
            raise ReduceError(f"--eliminate {args.eliminate}: a count of neighbours expected")
        if not args.max_rc > 0:
            raise ReduceError(f"--max-rc {args.max_rc}: a positive time expected")
        with open(args.netlist, encoding="utf-8") as handle:
            text = handle.read()
        result, summary = reduce_netlist(text, args.cell, args.lump_couplings, args.max_rc, args.eliminate)
    except (OSError, ReduceError) as err:
        print(f"pex_reduce: {err}", file=sys.stderr)
        return 1
    rc, net, r = summary["worst_rc"]
    steps = []
    if args.lump_couplings:
        left = summary["left"]
        steps.append(f"capacitors lumped a net pair on each net's hub, nets whose wire to the hub times their moved "
                     f"capacitance exceeds {args.max_rc:g} s left as drawn ({len(left)}: {' '.join(left) or 'none'}); "
                     f"worst lumped {rc:.3g} s (net {net}, {r:.4g} Ohm)")
    if args.eliminate:
        steps.append(f"{summary['eliminated']} charge-free wire nodes of at most {args.eliminate} neighbours "
                     "eliminated (star-mesh)")
    counts = (f"{summary['nodes_in']} nodes, {summary['caps_in']} capacitors, {summary['wires_in']} wires in; "
              f"{summary['nodes_out']} nodes, {summary['caps_out']} capacitors, {summary['wires_out']} wires out; "
              f"{summary['cap_in_f'] * 1e15:.2f} fF in, {summary['cap_out_f'] * 1e15:.2f} fF out, "
              f"{summary['same_net_f'] * 1e15:.2f} fF within one net dropped")
    header = (f"* written by scripts/pex_reduce.py from {args.netlist}: " + "; ".join(steps or ["parallel elements summed"])
              + "\n* " + counts + "\n")
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(header + result)
    print("pex_reduce: " + "; ".join(steps or ["parallel elements summed"]) + "; " + counts)
    return 0


if __name__ == "__main__":
    sys.exit(main())
