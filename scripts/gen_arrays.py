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
# the trim: 64 taps on L R, about 7/32 of a unit apart, so that code 32's tap lies near L R's 127th
# unit from D; 120 whole units lie below code 0's tap; 63 segments above it end on leg 3's cascode (VBG)
TRIM_BITS = 6
TAPS = 2 ** TRIM_BITS
LR_BASE = LR_UNITS - 7
# a segment and its drawn link read 254.6 Ohm at 1.65 um (extraction, 7/32 of a drawn unit is
# 249.4); the step is VT ln 8 / 16 a unit through the buffer's 1.175, so it grows with T: at
# 1.65 um the trim bench read a largest step of 1.120 mV at ff_hot (85 C) against 1.1, and a least
# range of 27.65 mV at ss_cold (27 C) against 26. 1.57 um takes both by 0.96, which leaves each
# about 2 % of margin; code 32's tap lies 0.28 of a unit below L R's 127 units, about 1.1 mV of VREF
SEGMENT = "w=2u l=1.57u b=0"
# tap tree switches: no dc current flows in the tree, so only settling and leakage size them
SWITCH = "w=1u l=0.5u"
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


def tap_tree() -> list[tuple[str, str, str, str]]:
    """The tap tree's switches as (name, drain, gate, source): level n passes the lower input of each
    pair on TBn and the upper on Tn, so bit n of the code picks between them; its last node is INP."""
    switches = []
    inputs = [f"tap{index}" for index in range(TAPS)]
    for level in range(TRIM_BITS):
        outputs = ["INP"] if len(inputs) == 2 else [f"t{level + 1}_{index}" for index in range(len(inputs) // 2)]
        for index, node in enumerate(inputs):
            gate = f"T{level}" if index % 2 else f"TB{level}"
            switches.append((f"xms{level}_{index:02d}", outputs[index // 2], gate, node))
        inputs = outputs
    return switches


def rarray() -> str:
    ports = " ".join(["B", "C", "VBG", "D", "VSSA", "INP"] + [f"T{bit}" for bit in range(TRIM_BITS)]
                     + [f"TB{bit}" for bit in range(TRIM_BITS)])
    lines = [
        "* nr_rarray: rppd strings of nr_core and the trim's tap tree (written by scripts/gen_arrays.py,",
        "* do not edit)",
        f"* R is {R_UNITS} units from B to C; L R is {LR_BASE} units from D to tap0 and {TAPS - 1} segments of",
        f"* about 7/32 of a unit from tap0 up to tap{TAPS - 1}, which is VBG, on leg 3's cascode; tap32",
        f"* lies about {LR_UNITS} units above D",
        "* the tree's switches join tap k to INP when T5..T0 spell k (TBn is Tn's complement)",
        f".subckt nr_rarray {ports}",
    ]
    lines += series("r", "B", "C", R_UNITS)
    lines += series("lr", f"tap0", "D", LR_BASE)
    nodes = ["VBG"] + [f"tap{index}" for index in range(TAPS - 2, -1, -1)]
    lines += [f"xseg_{index:03d} {nodes[index]} {nodes[index + 1]} VSSA rppd {SEGMENT}" for index in range(TAPS - 1)]
    lines.append("* tap tree, sg13_hv nMOS; their gates swing to VQ, the level shifters' supply")
    for name, drain, gate, source in tap_tree():
        source = "VBG" if source == f"tap{TAPS - 1}" else source
        lines.append(f"{name} {drain} {gate} {source} VSSA sg13_hv_nmos {SWITCH}")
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
