#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

EXIT_LINE = re.compile(r"^exit status (\d+)$")
ROW_LINE = re.compile(r"^row (\w+), (.+)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


class SummaryError(Exception):
    pass


def split_run(name):
    """BENCH_CORNER, where the corner starts at its process (ss, ff, sf or fs)."""
    match = re.match(r"^(\w+?)_((?:ss|ff|sf|fs)_\w+)$", name)
    if not match:
        raise SummaryError(f"{name}: not a BENCH_CORNER run name")
    return match.group(1), match.group(2)


def parse_figures(text):
    figures = {}
    for item in text.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            return None
        # a figure printed more than once comes as least..greatest
        try:
            values = [float(part) for part in match.group(2).split("..")]
        except ValueError:
            return None
        if len(values) > 2:
            return None
        figures.setdefault(match.group(1), []).extend(values)
    return figures


def netlists(folder):
    """Each cell's netlist in the run: schematic, or extracted (by its netlist's first line)."""
    kinds = {}
    for path in sorted((folder / "netlists").glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            kinds[path.name[: -len(".schematic.spice")]] = "schematic"
        else:
            first = path.read_text().split("\n", 1)[0].lower()
            kinds[path.stem] = "extracted" if "extracted" in first else "netlist"
    return kinds


def read_run(folder, name):
    bench, corner = split_run(name)
    path = folder / "sim.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SummaryError(f"{path}: {error.strerror}") from error
    lines = [line.rstrip() for line in lines if line.strip()]
    if not lines:
        raise SummaryError(f"{path}: empty")
    status = EXIT_LINE.match(lines[-1])
    if not status:
        raise SummaryError(f"{path}: last line is not the exit status")

    # one head line a run: 'BENCH CORNER: figures', or 'BENCH CORNER temp=-40: figures'
    # where a row's own values (at) add runs
    head = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]+)?: (.*)$")
    heads = []
    for line in lines[:-1]:
        match = head.match(line)
        if not match:
            break
        heads.append(match.group(1))
    if not heads:
        raise SummaryError(f"{path}: first line is not '{bench} {corner}: ...'")
    figures = {}
    message = ""
    for rest in heads:
        found = parse_figures(rest)
        if found is None:
            message = message or rest.split("; see ")[0]
            continue
        for key, values in found.items():
            figures.setdefault(key, []).extend(values)
    if message:
        figures = None

    rows = []
    for line in lines[len(heads):-1]:
        match = ROW_LINE.match(line)
        if match:
            rows.append((match.group(1), match.group(2).split("; see ")[0]))

    exit_status = int(status.group(1))
    if exit_status == 0 and figures is None:
        raise SummaryError(f"{path}: exit status 0 but no figures")
    return {
        "name": name, "bench": bench, "corner": corner, "exit": exit_status,
        "figures": figures or {}, "message": message, "rows": rows,
        "netlists": netlists(folder),
    }


def row_met(status):
    return status.startswith("met")


def run_ok(run):
    return run["exit"] == 0 and not run["message"] and all(row_met(s) for _, s in run["rows"])


def format_figures(figures):
    return ", ".join(f"{name} = {'..'.join(f'{v:.5g}' for v in values)}"
                     for name, values in figures.items())


def format_netlists(kinds):
    extracted = [cell for cell, kind in kinds.items() if kind == "extracted"]
    schematic = [cell for cell, kind in kinds.items() if kind == "schematic"]
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts)


def table(runs):
    lines = []
    for bench in dict.fromkeys(run["bench"] for run in runs):
        lines += [f"## {bench}", "",
                  "| Crossing | Run | Netlists | Figures | Rows | Result |",
                  "|---|---|---|---|---|---|"]
        for run in (r for r in runs if r["bench"] == bench):
            rows = "<br>".join(f"{name}: {status}" for name, status in run["rows"])
            if run["message"]:
                result = f"failed (exit {run['exit']}): {run['message']}"
            elif not all(row_met(status) for _, status in run["rows"]):
                result = f"ran, a row missed (exit {run['exit']})"
            elif run["exit"] != 0:
                result = f"failed (exit {run['exit']})"
            else:
                result = "ran, rows met"
            text = [run["corner"], f"build/crossings/{run['name']}", format_netlists(run["netlists"]),
                    format_figures(run["figures"]), rows, result]
            lines.append("| " + " | ".join(cell.replace("|", "/") for cell in text) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("runs", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        runs = [read_run(Path(args.folder) / name, name) for name in args.runs]
    except SummaryError as error:
        print(f"crossings_summary: {error}", file=sys.stderr)
        return 2
    text = "# Crossings\n\n" + table(runs)
    Path(args.output).write_text(text)
    print(text)
    failed = [run["name"] for run in runs if not run_ok(run)]
    if failed:
        print(f"failed or missed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
