#!/usr/bin/env python3
"""Slack and violation figures of the routed sequencer from the reports of flow/run.sh."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$")
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
DRC_ENTRY = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\s+(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+)$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
DRC_MARKERS = re.compile(r"^drc markers: (\d+)$")
UNROUTED_NET = re.compile(r"^unrouted net: \S+$")
UNROUTED_SUM = re.compile(r"^unrouted nets: (\d+) of (\d+)$")
NUMBER = r"(-?\d+(?:\.\d+)?)"
DIE_BOX = re.compile(rf"^die box um: {NUMBER} {NUMBER} {NUMBER} {NUMBER}$")
CORE_BOX = re.compile(rf"^core box um: {NUMBER} {NUMBER} {NUMBER} {NUMBER}$")
CELL_AREA = re.compile(rf"^cell area um2: {NUMBER} in (\d+) cells$")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text().splitlines()


def worst_slack(path, path_type):
    """Worst slack of an OpenSTA report_checks report whose paths are all of path_type (max or min)."""
    slacks = []
    types = 0
    for number, line in enumerate(read(path), 1):
        match = PATH_TYPE.match(line)
        if match:
            if match.group(1) != path_type:
                raise ReportError(f"{path}:{number}: path type {match.group(1)}, expected {path_type}")
            types += 1
            continue
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{path}:{number}: unparsed slack line: {line.strip()}")
        value = float(match.group(1))
        if (match.group(2) == "MET") != (value >= 0):
            raise ReportError(f"{path}:{number}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{path}: no slack")
    if types != len(slacks):
        raise ReportError(f"{path}: {len(slacks)} slacks for {types} paths")
    return min(slacks)


def check_constraints(path):
    """check_setup must be silent, and every driver annotated from the SPEF."""
    found = set()
    for number, line in enumerate(read(path), 1):
        if not line.strip():
            continue
        match = ANNOTATION.match(line)
        if not match:
            raise ReportError(f"{path}:{number}: {line.strip()}")
        if int(match.group(1)) != 0:
            raise ReportError(f"{path}:{number}: {line.strip()}")
        found.add(match.group(2))
    if found != {"unannotated", "partially unannotated"}:
        raise ReportError(f"{path}: parasitic annotation not reported")


def count_drc(path):
    """Entries of the detailed router's DRC report (empty when clean)."""
    count = 0
    for number, line in enumerate(read(path), 1):
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            count += 1
        elif not (count and DRC_DETAIL.match(line)):
            raise ReportError(f"{path}:{number}: unparsed line: {line.strip()}")
    return count


def one(pattern, lines, path, what):
    matches = [m for m in map(pattern.match, lines) if m]
    if len(matches) != 1:
        raise ReportError(f"{path}: {len(matches)} lines of {what}, expected 1")
    return matches[0]


def read_checks(path):
    """Antenna violations, DRC markers and unrouted nets from the checks session's log."""
    lines = read(path)
    antenna = int(one(ANTENNA_NETS, lines, path, "antenna net violations").group(1))
    markers = int(one(DRC_MARKERS, lines, path, "drc markers").group(1))
    summary = one(UNROUTED_SUM, lines, path, "unrouted nets")
    unrouted, nets = int(summary.group(1)), int(summary.group(2))
    listed = sum(1 for line in lines if UNROUTED_NET.match(line))
    if listed != unrouted:
        raise ReportError(f"{path}: {listed} unrouted nets listed, {unrouted} counted")
    if nets == 0:
        raise ReportError(f"{path}: no signal net checked")
    return antenna, markers, unrouted


def box_area(match, path, what):
    x0, y0, x1, y1 = (float(match.group(i)) for i in range(1, 5))
    if x1 <= x0 or y1 <= y0:
        raise ReportError(f"{path}: empty {what}")
    return (x1 - x0) * (y1 - y0)


def read_area(path):
    """Die, core-row and logic-cell area of the routed design (flow/checks.tcl reads 6_final.odb)."""
    lines = read(path)
    die = box_area(one(DIE_BOX, lines, path, "die box"), path, "die box")
    core = box_area(one(CORE_BOX, lines, path, "core box"), path, "core box")
    cells = one(CELL_AREA, lines, path, "cell area")
    cell_area, count = float(cells.group(1)), int(cells.group(2))
    if count == 0 or cell_area <= 0:
        raise ReportError(f"{path}: no placed logic cell")
    if not cell_area <= core <= die:
        raise ReportError(f"{path}: cells {cell_area} um2, core {core} um2, die {die} um2 do not nest")
    return {"die_area_um2": die, "core_area_um2": core, "cell_area_um2": cell_area, "cells": count}


def figures(folder):
    folder = Path(folder)
    result = {}
    for corner in CORNERS:
        check_constraints(folder / f"constraints_{corner}.rpt")
        result[f"setup_slack_{corner}_ns"] = worst_slack(folder / f"setup_{corner}.rpt", "max")
        result[f"hold_slack_{corner}_ns"] = worst_slack(folder / f"hold_{corner}.rpt", "min")
    result["setup_slack_ns"] = min(result[f"setup_slack_{c}_ns"] for c in CORNERS)
    result["hold_slack_ns"] = min(result[f"hold_slack_{c}_ns"] for c in CORNERS)

    drc = count_drc(folder / "drc.rpt")
    antenna, markers, unrouted = read_checks(folder / "checks.log")
    if markers != drc:
        raise ReportError(f"{folder}: {drc} entries in drc.rpt, {markers} markers")
    result["drc_violations"] = drc
    result["antenna_violations"] = antenna
    result["unrouted_nets"] = unrouted
    result["violations"] = drc + antenna + unrouted
    result.update(read_area(folder / "checks.log"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the reports of flow/run.sh (build/flow/check)")
    args = parser.parse_args(argv)
    try:
        result = figures(args.folder)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
