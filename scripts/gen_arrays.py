#!/usr/bin/env python3
"""Type out the unit arrays: nr_qarray and nr_rarray of nr_core, nr_divider of nr_buffer."""

import argparse
from pathlib import Path

Q1_UNITS = 32
Q2_UNITS = 8 * Q1_UNITS
Q3_UNITS = Q1_UNITS
R_UNITS = 16
LR_UNITS = 127
RPPD_UNIT = "w=2u l=8.5u b=0"
RF_UNITS = 7
RG_UNITS = 40
DIVIDER_UNIT = "w=1u l=50u b=0"


def qarray() -> str:
    lines = [
        "* nr_qarray: npn13G2 unit array of nr_core (written by scripts/gen_arrays.py, do not edit)",
        "* every unit is its own instance, so each draws its own mismatch",
        "* selft=0: 94 nA at about 0.7 V is 66 nW a unit, under 1 mK of self-heating,",
        "* and the kit's self-heating network stalls at zero current and cold",
        ".subckt nr_qarray A C D VSSA",
    ]
    for name, node, count in (("q1", "A", Q1_UNITS), ("q2", "C", Q2_UNITS), ("q3", "D", Q3_UNITS)):
        lines.append(f"* {name}: {count} units")
        for index in range(count):
            lines.append(f"x{name}_{index:03d} {node} {node} VSSA VSSA npn13G2 Nx=1 selft=0")
    lines.append(".ends nr_qarray")
    return "\n".join(lines) + "\n"


def series(prefix: str, top: str, bottom: str, count: int, unit: str = RPPD_UNIT) -> list[str]:
    nodes = [top] + [f"{prefix}{index}" for index in range(1, count)] + [bottom]
    return [
        f"x{prefix}_{index:03d} {nodes[index]} {nodes[index + 1]} VSSA rppd {unit}"
        for index in range(count)
    ]


def rarray() -> str:
    lines = [
        "* nr_rarray: rppd unit strings of nr_core (written by scripts/gen_arrays.py, do not edit)",
        f"* R is {R_UNITS} units from B to C, L R is {LR_UNITS} units from VBG to D",
        ".subckt nr_rarray B C VBG D VSSA",
    ]
    lines += series("r", "B", "C", R_UNITS)
    lines += series("lr", "VBG", "D", LR_UNITS)
    lines.append(".ends nr_rarray")
    return "\n".join(lines) + "\n"


def divider() -> str:
    lines = [
        "* nr_divider: feedback divider of nr_buffer (written by scripts/gen_arrays.py, do not edit)",
        f"* gain 1 + {RF_UNITS}/{RG_UNITS} = {1 + RF_UNITS / RG_UNITS:.4f}, about 13 kOhm a unit",
        ".subckt nr_divider OUT FB VSSA",
    ]
    lines += series("rf", "OUT", "FB", RF_UNITS, DIVIDER_UNIT)
    lines += series("rg", "FB", "VSSA", RG_UNITS, DIVIDER_UNIT)
    lines.append(".ends nr_divider")
    return "\n".join(lines) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="circuits", help="folder for the two netlists")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "nr_qarray.sp").write_text(qarray())
    (out / "nr_rarray.sp").write_text(rarray())
    (out / "nr_divider.sp").write_text(divider())


if __name__ == "__main__":
    main()
