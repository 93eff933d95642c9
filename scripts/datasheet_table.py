#!/usr/bin/env python3
"""The datasheet's table of figures: every row of a sign-off configuration at every corner, with
the source of its figure, from the spec/values.csv that `signoff run` leaves.

    datasheet_table.py CONFIG.toml VALUES.csv [CONFIG.toml VALUES.csv ...] --run "TEXT"

Rows come from each configuration and the files it includes, in their order. A row with several
values at one corner (at = {...}, normal and boost) shows the least and the greatest.
"""

import argparse
import csv
import math
import os
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")


class TableError(Exception):
    pass


def load_rows(config):
    """[[spec]] rows of a configuration and of the files it includes, in order."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from error
    rows = []
    include = data.get("include")
    if include:
        root = os.path.dirname(os.path.dirname(os.path.abspath(config)))
        for path in include if isinstance(include, list) else [include]:
            rows += load_rows(os.path.join(root, path))
    rows += data.get("spec", [])
    return rows


def load_values(path):
    """{row: {corner: [values]}} and the netlist labels of each row."""
    values = {}
    netlists = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values.csv (row, where, value, unit, netlist)")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise TableError(f"{path}: row {line['row']}: {line['value']!r} is not a number") from error
                if not math.isfinite(value):
                    raise TableError(f"{path}: row {line['row']}: a value is not finite")
                corner = line["where"].split()[0].rstrip(",")
                values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
                netlists.setdefault(line["row"], set()).add(line["netlist"])
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    return values, netlists


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("unit"):
        text += f" {row['unit']}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def cell(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    if low == high:
        return f"{low:.5g}"
    return f"{low:.5g} to {high:.5g}"


def bench_decks(config):
    """{bench: deck path} of a configuration."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from error
    root = os.path.dirname(os.path.dirname(os.path.abspath(config)))
    return {entry["name"]: os.path.join(root, entry["deck"])
            for entry in data.get("bench", []) if "deck" in entry}


def core_in_deck(path):
    """Whether a deck simulates the core: it instantiates nr_analog, nr_top or nr_core."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    return any(name in text for name in ("nr_analog", "nr_top", "nr_core"))


def source(row, netlists, config_name, has_core=True):
    figure = row["figure"]
    if figure.startswith("model.params_"):
        return "committed model parameters against schematic, core extracted"
    if figure.startswith("model."):
        return "model against schematic, core extracted"
    if figure.startswith("seq_bench."):
        return "RTL, model's wake-up"
    if figure.startswith("seq_reset."):
        return "RTL and gate netlist"
    if figure.startswith("seq_flow."):
        return "routed layout (OpenROAD)"
    if not netlists:
        return "not measured"
    if netlists == {"layout"}:
        return "extracted core, other blocks schematic"
    if netlists == {"schematic"} and config_name == "needref":
        # needref.toml lists nr_core with its extracted netlist; signoff labels the whole run
        # by the other blocks
        return "schematic, core extracted" if has_core else "schematic (no core in the bench)"
    return ", ".join(sorted(netlists))


def table(pairs, run):
    lines = [f"Figures from {run}.", "",
             "| Row | What | Limit | tt | ss_cold | ff_hot | Source |",
             "|---|---|---|---|---|---|---|"]
    for config, values_path in pairs:
        name = os.path.splitext(os.path.basename(config))[0]
        values, netlists = load_values(values_path)
        decks = bench_decks(config)
        # each deck is read once, for the first row that its bench prints
        has_core_of = {}
        for row in load_rows(config):
            found = values.get(row["name"], {})
            cells = [cell(found.get(corner, [])) for corner in CORNERS]
            about = row.get("about", "").replace("|", "/")
            deck = decks.get(row["figure"].split(".")[0])
            if deck is not None and deck not in has_core_of:
                has_core_of[deck] = core_in_deck(deck)
            has_core = deck is None or has_core_of[deck]
            lines.append(f"| {row['name']} | {about} | {limit_text(row)} | " + " | ".join(cells)
                         + f" | {source(row, netlists.get(row['name'], set()), name, has_core)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+", help="pairs of CONFIG.toml and VALUES.csv")
    parser.add_argument("--run", required=True, help="the run the figures come from")
    args = parser.parse_args(argv)
    if len(args.files) % 2:
        print("datasheet_table: give CONFIG.toml VALUES.csv pairs", file=sys.stderr)
        return 2
    pairs = list(zip(args.files[::2], args.files[1::2]))
    try:
        sys.stdout.write(table(pairs, args.run))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
