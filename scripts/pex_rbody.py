#!/usr/bin/env python3
"""Leave each rppd body's substrate capacitance to the kit's model, its couplings to the resistor's ends.

Magic's extraction of nr_core leaves the body of every rppd resistor on a node of
its own, tied off through 1e15 Ohm (lines Rfloat<n> NODE 0 1e15), with its
capacitance to the substrate and to its neighbours.  The kit's rppd model already
holds the capacitance from the resistor to its body terminal: in
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib, .subckt rppd puts
an area (cax = 90e-18 F/um2 on a1 = a2 = 0.5 (leff + lhead) w) and a perimeter
(cpx = 25e-18 F/um on p1 = p2 = leff + lhead + w) capacitance at each end of NR1
to bn, 2.25 fF a 2 um x 8.5 um unit (postsim=1 takes the part near the heads
out).  So a capacitor from a body to the net of its own resistor's body terminal
(the substrate, VSSA) is the model's and is dropped; every other capacitor of a
body, its coupling to another net, goes to the two ends of that body's resistor,
half to each (the first-order pi model of a uniform RC line).  A capacitor whose
two ends become one node is dropped and counted, and so is a device with every
terminal on one net (a dummy), which carries no current.
--param MODEL NAME=VALUE gives every device of MODEL an instance parameter that
the schematic gives it and Magic does not write (npn13G2's selft=0).
--prune REGEX prunes the dangling wires of every net whose whole name matches: a
node that is not the cell's port, touches no rppd terminal and hangs on one wire
resistor joins the node at its other end, again until none is left, so that only
the wires between the net's port and rppd terminals stay (a net with one of them,
or none, becomes one node).  The joined node's device terminals and capacitors go
to the node it joins, and capacitors between the same two nodes are summed.  It is
meant for nets whose dangling wires carry no dc current and end on gates or on
switches that pass none, nr_core's tap wires (from the segments' links to the tap
tree), tree and trim code: Magic's rc extraction splits each narrow wire into many
nodes with small couplings, which slow every transient, and their resistance is
small beside a switch's or a driver's.

With wire resistance (signoff's parasitics = "rc") Magic splits a net into nodes
NET__SUFFIX joined by lines Rw<n> A B OHMS; those lines are kept, and a node's net
is the part of its name before the first "__".

Which resistor a body belongs to comes from Magic's own .ext of the same flat
layout: each line 'device rsubckt rppd X Y ... "SUB" "BODY" l a "END1" l a "END2" l a'
names the body and the two ends.  Magic's local names a_X_Y# are the netlist's
net_X_Y with X and Y in um (0.005 um a unit); labels keep their names.  Every body
of the netlist must be found there, and each body's ends must be those of one
rppd instance of the netlist, or the script fails.
"""

import argparse
import collections
import re
import sys


class RBodyError(Exception):
    pass


FLOAT = re.compile(r"^rfloat\S*\s+(\S+)\s+0\s+1e\+?15\s*$", re.IGNORECASE)
WIRE = re.compile(r"^rw\d+\s+(\S+)\s+(\S+)\s+[0-9.]+(e[-+]?\d+)?\s*$", re.IGNORECASE)


def net_of(node):
    """The net of a node of Magic's rc extraction, NET__SUFFIX."""
    return node.split("__", 1)[0]
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise RBodyError(f"capacitance '{text}' is not a number")
    try:
        number = float(match.group(1))
    except ValueError as err:
        raise RBodyError(f"capacitance '{text}' is not a number") from err
    return number * UNIT.get(match.group(2), 1.0)


EXT_DEVICE = re.compile(r'^device\s+rsubckt\s+rppd\s')
EXT_UNIT_UM = 0.005


def ext_name(name):
    """Magic's local node name a_X_Y# (or w_X_Y#) as the netlist writes it, net_X_Y in um."""
    match = re.fullmatch(r"[a-z]_(n?\d+)_(n?\d+)#", name)
    if not match:
        if "#" in name or "/" in name:
            raise RBodyError(f"node name {name} of the .ext is not read")
        return name

    def um(text):
        number = int(text.replace("n", "-")) * EXT_UNIT_UM
        if number < 0:
            raise RBodyError(f"node name {name}: negative coordinates are not read")
        text = f"{number:.2f}".rstrip("0")
        if text.endswith("."):
            text += "0"
        return text.replace(".", "_")

    return f"net_{um(match.group(1))}_{um(match.group(2))}"


def read_ext_bodies(text):
    """(body, end1, end2) of every rppd device line of a Magic .ext file."""
    bodies = []
    for line in text.splitlines():
        if not EXT_DEVICE.match(line):
            continue
        names = re.findall(r'"([^"]*)"', line)
        if len(names) != 4:
            raise RBodyError(f"rppd device line not read: {line}")
        _, body, end1, end2 = names
        bodies.append((ext_name(body), ext_name(end1), ext_name(end2)))
    if not bodies:
        raise RBodyError("no rppd device lines in the .ext")
    return bodies


def match_bodies(floats, resistors, ext_bodies):
    """Map each body node to the two end nets of its resistor in the netlist.

    The netlist keeps Magic's names except where the layout-versus-schematic match
    gave a net the schematic's name; such ends are found from the other end of the
    same resistor, and each found name must hold for every resistor it ends.
    """
    terminals = {name for r in resistors for name in r[1:]}
    partners = collections.defaultdict(set)
    for _, a, b in resistors:
        partners[a].add(b)
        partners[b].add(a)
    ext_names = {name for _, a, b in ext_bodies for name in (a, b)}
    free_targets = terminals - ext_names
    known = {name: name for name in ext_names if name in terminals}
    unknown = sorted(ext_names - set(known))
    candidates = {name: set(free_targets) for name in unknown}
    changed = True
    while changed:
        changed = False
        for _, a, b in ext_bodies:
            for this, other in ((a, b), (b, a)):
                if this in candidates and other in known:
                    narrowed = candidates[this] & partners[known[other]]
                    if narrowed != candidates[this]:
                        candidates[this] = narrowed
                        changed = True
        for name in list(candidates):
            if len(candidates[name]) == 1:
                target = candidates.pop(name).pop()
                known[name] = target
                for rest in candidates.values():
                    rest.discard(target)
                changed = True
            elif not candidates[name]:
                raise RBodyError(f"end {name} of the .ext matches no net of the netlist")
    if candidates:
        name = sorted(candidates)[0]
        raise RBodyError(f"end {name} of the .ext matches {len(candidates[name])} nets of the netlist")

    pairs = {tuple(sorted(r[1:])) for r in resistors}
    owner = {}
    for body, a, b in ext_bodies:
        if body not in floats:
            raise RBodyError(f"body {body} of the .ext is not a tied-off node of the netlist")
        if body in owner:
            raise RBodyError(f"body {body} twice in the .ext")
        ends = (known[a], known[b])
        if tuple(sorted(ends)) not in pairs:
            raise RBodyError(f"body {body}: no rppd instance between {ends[0]} and {ends[1]}")
        owner[body] = ends
    missing = sorted(floats - set(owner))
    if missing:
        raise RBodyError(f"{len(missing)} bodies not in the .ext, first {missing[0]}")
    return owner


def device_terminals(fields):
    """Index range of a device line's terminals: after its name, before its model and NAME=VALUE."""
    params = [index for index, field in enumerate(fields) if "=" in field]
    return 1, (params[0] if params else len(fields)) - 1


def prune_nets(text, cell, pattern):
    """Prune the dangling wires of each net whose name fully matches pattern: the rewritten netlist
    and a summary {nets, nodes, wires, capacitors_in, capacitors_out}."""
    try:
        wanted = re.compile(pattern)
    except re.error as err:
        raise RBodyError(f"--prune {pattern}: {err}") from err
    lines = text.splitlines()
    start, end = subckt_span(lines, cell, RBodyError)
    body = lines[start + 1:end]
    if any(line.startswith("+") for line in body):
        raise RBodyError("continuation lines are not read by this script")

    # the wire resistors of matching nets, and their anchors: the cell's ports and nodes on an rppd terminal
    edges, anchors = {}, set(lines[start].split()[2:])
    for index, line in enumerate(body):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Rr" and WIRE.match(line):
            a, b = WIRE.match(line).group(1, 2)
            if wanted.fullmatch(net_of(a)) or wanted.fullmatch(net_of(b)):
                if net_of(a) != net_of(b):
                    raise RBodyError(f"wire resistor {fields[0]} joins nets {net_of(a)} and {net_of(b)}")
                edges[index] = (a, b)
        elif fields[0][0] in "Xx" and len(fields) >= 5 and fields[4].lower() == "rppd":
            anchors.update(node for node in fields[1:3] if wanted.fullmatch(net_of(node)))
    neighbours = collections.defaultdict(dict)
    for index, (a, b) in edges.items():
        neighbours[a].setdefault(b, []).append(index)
        neighbours[b].setdefault(a, []).append(index)

    # a net with one anchor or none becomes one node, its anchor or its first node; elsewhere a node
    # that is no anchor and hangs on one neighbour (through one wire or parallel ones) joins it
    parent, removed = {}, set()
    nets = collections.defaultdict(set)
    for node in neighbours:
        nets[net_of(node)].add(node)
    for net, nodes in nets.items():
        held = sorted(nodes & anchors)
        if len(held) <= 1:
            keep = held[0] if held else min(nodes, key=lambda node: (len(node), node))
            parent.update({node: keep for node in nodes if node != keep})
            removed.update(index for node in nodes for found in neighbours[node].values() for index in found)
            for node in nodes:
                del neighbours[node]
    leaves = [node for node, found in neighbours.items() if len(found) == 1 and node not in anchors]
    while leaves:
        node = leaves.pop()
        if node in parent or len(neighbours[node]) != 1:
            continue
        (other, indices), = neighbours[node].items()
        removed.update(indices)
        parent[node] = other
        del neighbours[node]
        del neighbours[other][node]
        if len(neighbours[other]) == 1 and other not in anchors:
            leaves.append(other)

    def root(node):
        while node in parent:
            node = parent[node]
        return node

    out, merged, order, caps_in = lines[:start + 1], {}, [], 0
    for index, line in enumerate(body):
        if index in removed:
            continue
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            out.append(line)
            continue
        if fields[0][0] in "Cc":
            if len(fields) < 4:
                raise RBodyError(f"capacitor line not read: {line}")
            a, b = root(fields[1]), root(fields[2])
            if (a, b) != (fields[1], fields[2]):
                caps_in += 1
                if a == b:
                    raise RBodyError(f"capacitor {fields[0]} joins two nodes of one net")
                key = tuple(sorted((a, b)))
                if key not in merged:
                    order.append(key)
                merged[key] = merged.get(key, 0.0) + value(fields[3])
                continue
        elif fields[0][0] in "Xx":
            first, last = device_terminals(fields)
            if any(field in parent for field in fields[first:last]):
                line = " ".join(fields[:first] + [root(field) for field in fields[first:last]] + fields[last:])
        out.append(line)
    for number, key in enumerate(order):
        out.append(f"Cprune{number} {key[0]} {key[1]} {merged[key]:.6g}")
    out.extend(lines[end:])
    summary = {"nets": len({net_of(node) for node in parent}), "nodes": len(parent), "wires": len(removed),
               "capacitors_in": caps_in, "capacitors_out": len(order)}
    return "\n".join(out) + "\n", summary


def set_params(fields, wanted):
    """The device line with each NAME=VALUE of wanted set."""
    kept = [f for f in fields if "=" not in f or f.split("=", 1)[0].lower() not in wanted]
    return " ".join(kept + [f"{name}={value}" for name, value in wanted.items()])


def subckt_span(lines, cell, error):
    """Line indices of cell's one .subckt line and of the .ends after it; error is raised otherwise."""
    starts = [i for i, line in enumerate(lines)
              if re.match(rf"^\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise error(f"{len(starts)} .subckt lines for {cell}; one expected")
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines))
                if re.match(r"^\.ends\b", lines[i], re.IGNORECASE)), None)
    if end is None:
        raise error(f"no .ends after .subckt {cell}")
    return start, end


def split_bodies(text, cell, ext_bodies, settings=None):
    """Return the rewritten netlist and a summary dict."""
    lines = text.splitlines()
    start, end = subckt_span(lines, cell, RBodyError)
    body = lines[start + 1:end]
    if any(line.startswith("+") for line in body):
        raise RBodyError("continuation lines are not read by this script")

    floats = set()
    resistors = []
    caps = []
    wires = []
    for index, line in enumerate(body):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        match = FLOAT.match(line)
        if match:
            floats.add(match.group(1))
            continue
        if fields[0][0] in "Cc":
            if len(fields) < 4:
                raise RBodyError(f"capacitor line not read: {line}")
            caps.append((index, fields[0], fields[1], fields[2], value(fields[3])))
            continue
        if fields[0][0] in "Xx" and len(fields) >= 5 and fields[4].lower() == "rppd":
            resistors.append((fields[0], fields[1], fields[2], fields[3]))
        elif fields[0][0] in "Rr":
            match = WIRE.match(line)
            if not match:
                raise RBodyError(f"resistor line not read: {line}")
            wires.extend(match.group(1, 2))
    if not floats:
        raise RBodyError("no Rfloat lines: no resistor body to move")
    if touched := sorted(floats & set(wires)):
        raise RBodyError(f"body {touched[0]} is on a wire resistor")

    owner = match_bodies(floats, [(name, net_of(a), net_of(b)) for name, a, b, _ in resistors], ext_bodies)

    # each body's resistor: its two end nodes and the net of its body terminal
    instances = collections.defaultdict(list)
    for _, a, b, bn in resistors:
        instances[tuple(sorted((net_of(a), net_of(b))))].append((a, b, bn))
    ends_of, bulk_of = {}, {}
    for node, (first, second) in owner.items():
        found = instances[tuple(sorted((first, second)))]
        bulks = {net_of(bn) for _, _, bn in found}
        if len(bulks) != 1:
            raise RBodyError(f"body {node}: its resistor's body terminal is on {len(bulks)} nets")
        bulk_of[node] = bulks.pop()
        if len(found) == 1:
            a, b, _ = found[0]
            ends_of[node] = (a, b) if net_of(a) == first else (b, a)
        else:
            # several instances between the same nets (dummies): their nets' own nodes
            ends_of[node] = (first, second)

    def ends(node):
        if node in ends_of:
            a, b = ends_of[node]
            return [(a, 0.5), (b, 0.5)]
        return [(node, 1.0)]

    moved = {}
    dropped = 0.0
    model = 0.0
    total_in = sum(c[4] for c in caps)
    replaced = set()
    for index, name, a, b, cap in caps:
        if a not in floats and b not in floats:
            continue
        replaced.add(index)
        if (a in floats) != (b in floats):
            body_node, other = (a, b) if a in floats else (b, a)
            if net_of(other) == bulk_of[body_node]:
                model += cap
                continue
        for na, wa in ends(a):
            for nb, wb in ends(b):
                part = cap * wa * wb
                if na == nb:
                    dropped += part
                    continue
                key = tuple(sorted((na, nb)))
                moved[key] = moved.get(key, 0.0) + part

    out = lines[:start + 1]
    shorted = collections.Counter()
    for index, line in enumerate(body):
        if index in replaced or FLOAT.match(line):
            continue
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            nodes = [f for f in fields[1:] if "=" not in f]
            if len(nodes) < 3:
                raise RBodyError(f"device line not read: {line}")
            if len({net_of(node) for node in nodes[:-1]}) == 1:
                shorted[nodes[-1]] += 1
                continue
            wanted = (settings or {}).get(nodes[-1].lower())
            if wanted:
                line = set_params(fields, wanted)
        out.append(line)
    for number, ((a, b), cap) in enumerate(sorted(moved.items())):
        out.append(f"Cbody{number} {a} {b} {cap:.6g}")
    out.extend(lines[end:])
    total_out = total_in - dropped - model
    summary = {
        "model_f": model,
        "bodies": len(floats),
        "dummy_bodies": sum(1 for a, b in owner.values() if a == b),
        "capacitance_in_f": total_in,
        "capacitance_out_f": total_out,
        "dropped_f": dropped,
        "shorted": dict(shorted),
    }
    return "\n".join(out) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Magic's extracted netlist (signoff extract)")
    parser.add_argument("--ext", required=True, help="Magic's .ext of the same flat layout")
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--param", nargs=2, action="append", default=[], metavar=("MODEL", "NAME=VALUE"),
                        help="instance parameter for every device of MODEL, as the schematic gives it")
    parser.add_argument("--prune", metavar="REGEX",
                        help="prune the dangling wires of every net whose whole name matches")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist, encoding="utf-8") as handle:
            text = handle.read()
        with open(args.ext, encoding="utf-8") as handle:
            bodies = read_ext_bodies(handle.read())
        settings = {}
        for model, assignment in args.param:
            name, sep, setting = assignment.partition("=")
            if not sep or not name or not setting:
                raise RBodyError(f"--param {model} {assignment}: NAME=VALUE expected")
            settings.setdefault(model.lower(), {})[name.lower()] = setting
        pruned = None
        if args.prune:
            text, pruned = prune_nets(text, args.cell, args.prune)
            if not pruned["wires"]:
                raise RBodyError(f"--prune {args.prune}: no dangling wire of a matching net")
        result, summary = split_bodies(text, args.cell, bodies, settings)
    except (OSError, RBodyError) as err:
        print(f"pex_rbody: {err}", file=sys.stderr)
        return 1
    header = ("* written by scripts/pex_rbody.py from " + args.netlist +
              ": rppd body-to-substrate capacitance left to the kit's model, "
              "the bodies' couplings split between each resistor's two ends\n")
    if pruned:
        header += (f"* dangling wires of the nets matching {args.prune} pruned: {pruned['nodes']} nodes of "
                   f"{pruned['nets']} nets joined to their neighbours, {pruned['wires']} wire resistors gone, "
                   f"{pruned['capacitors_in']} capacitors summed into {pruned['capacitors_out']}\n")
        print(f"pex_rbody: dangling wires of {pruned['nets']} nets pruned ({pruned['nodes']} nodes, "
              f"{pruned['wires']} wire resistors), {pruned['capacitors_in']} of their capacitors summed into "
              f"{pruned['capacitors_out']}")
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(header + result)
    print(f"pex_rbody: {summary['bodies']} bodies ({summary['dummy_bodies']} on dummies), "
          f"{summary['capacitance_in_f'] * 1e15:.1f} fF in, "
          f"{summary['capacitance_out_f'] * 1e15:.1f} fF out, "
          f"{summary['model_f'] * 1e15:.1f} fF from bodies to their own body terminal's net left to the kit's model, "
          f"{summary['dropped_f'] * 1e15:.2f} fF between a body and its own resistor's ends dropped; "
          "shorted devices dropped: " +
          (", ".join(f"{count} {model}" for model, count in sorted(summary["shorted"].items())) or "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
