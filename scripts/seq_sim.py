#!/usr/bin/env python3
"""Icarus runs of the sequencer: the self-checking bench and the reset test.

    seq_sim.py bench [--params FILE ...]   prints failures = N, summed over the parameter files
                                            (default: every model/params/*.txt)
    seq_sim.py reset [--netlist FILE]      prints unknown_outputs = N, RTL and gate netlist summed

Exits non-zero, printing no figure, when a compile or run fails or a result line is missing.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "nr_seq.sv"
BENCH = ROOT / "benches" / "seq_bench.sv"
RESET = ROOT / "benches" / "seq_reset.sv"
NETLIST = ROOT / "build" / "nr_seq.v"
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

BENCH_LINE = re.compile(r"SEQ_BENCH checks=(\d+) failures=(\d+)")
RESET_LINE = re.compile(r"SEQ_RESET samples=(\d+) unknown_outputs=(\d+)")

# a zero-delay path under ifnone, which icarus 13 refuses on an edge-sensitive path
IFNONE = re.compile(r"\bifnone\s*(\([^;]*?\))\s*=\s*\(([^;]*?)\)\s*;")


class SimError(Exception):
    pass


def final_count(text, pattern):
    """Count on the log's last line; the count before it (checks, samples) must be nonzero."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimError("empty log")
    match = pattern.fullmatch(lines[-1])
    if not match:
        raise SimError(f"last line is not a result: {lines[-1]!r}")
    judged, count = int(match[1]), int(match[2])
    if judged == 0:
        raise SimError("nothing was checked")
    return count


def read_count(path, pattern):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimError(f"cannot read {path}: {error}") from error
    return final_count(text, pattern)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise SimError(f"{name} not found")
    return path


def run(command, log):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SimError(f"{Path(command[0]).name} exited with {result.returncode} (log {log})")
    return result.stdout


def compile_sim(sources, output, work):
    for source in sources:
        if not Path(source).is_file():
            raise SimError(f"missing {source}")
    run([tool("iverilog"), "-g2012", "-o", output, *sources], work / (Path(output).stem + ".compile.log"))


def icarus_cells(work):
    """The kit's cell models with the ifnone paths dropped; every one must be a zero delay."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimError("PDK_ROOT is not set")
    folder = Path(pdk) / CELLS
    cells, udp = folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"
    for path in (cells, udp):
        if not path.is_file():
            raise SimError(f"missing {path}")
    text = cells.read_text()
    for match in IFNONE.finditer(text):
        delays = [float(value) for value in match[2].split(",")]
        if any(delays):
            raise SimError(f"ifnone path with a delay in {cells}: {match[0]!r}")
    text, dropped = IFNONE.subn("", text)
    if dropped == 0 or "ifnone" in text:
        raise SimError(f"ifnone paths in {cells} not as expected")
    copy = work / "sg13g2_stdcell_icarus.v"
    copy.write_text(text)
    return [copy, udp]


def echo(text, result_line):
    for line in text.splitlines():
        if line.strip() and not result_line.fullmatch(line.strip()):
            print(line)


def bench(params, work):
    if not params:
        raise SimError("no parameter file: model/params/*.txt not found")
    for path in params:
        if not path.is_file():
            raise SimError(f"missing {path}")
    simulation = work / "seq_bench.vvp"
    compile_sim([BENCH, RTL], simulation, work)
    total = 0
    for path in params:
        log = work / f"seq_bench_{path.stem}.log"
        text = run([tool("vvp"), "-n", simulation, f"+params={path.resolve()}"], log)
        total += final_count(text, BENCH_LINE)
        echo(text, BENCH_LINE)
    return total


def reset(netlist, work):
    if not netlist.is_file():
        raise SimError(f"missing {netlist}: run make seq")
    if netlist.stat().st_mtime < RTL.stat().st_mtime:
        raise SimError(f"{netlist} is older than {RTL}: run make seq")
    total = 0
    for name, sources in (("rtl", [RTL]), ("gates", [netlist, *icarus_cells(work)])):
        simulation = work / f"seq_reset_{name}.vvp"
        compile_sim([RESET, *sources], simulation, work)
        text = run([tool("vvp"), "-n", simulation], work / f"seq_reset_{name}.log")
        count = final_count(text, RESET_LINE)
        echo(text, RESET_LINE)
        print(f"{name}: {count} unknown outputs")
        total += count
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("test", choices=["bench", "reset"])
    parser.add_argument("--params", nargs="+", type=Path, help="parameter files of the wake-up model")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--work", type=Path, help="folder for logs (default: $SIGNOFF_DIR or build/seq_sim)")
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_sim" / args.test)
    work.mkdir(parents=True, exist_ok=True)
    try:
        if args.test == "bench":
            params = args.params if args.params is not None else sorted(ROOT.glob("model/params/*.txt"))
            print(f"failures = {bench(params, work)}")
        else:
            print(f"unknown_outputs = {reset(args.netlist, work)}")
    except SimError as error:
        print(f"seq_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
