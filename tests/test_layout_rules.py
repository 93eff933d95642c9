import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"
STEP = 0.005

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
GATPOLY = (5, 0)
METAL = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}

# a tied nMOS area and a narrow Metal1 line, far from everything else
BASE = [(ACTIV, (-200, -200, -199, -199)), (ACTIV, (-197, -200, -196, -199)), (PSD, (-197, -200, -196, -199)),
        (CONT, (-196.58, -199.58, -196.42, -199.42)), (METAL["m1"], (-200, -210, -190, -209.84))]


def cont(x, y):
    """A 0.16 um contact centred on x, y."""
    return (CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08))


def tie(x1, y1, x2, y2):
    """A contacted p+ tie."""
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2)), cont((x1 + x2) / 2, (y1 + y2) / 2)]


def write(path, shapes, base=True, top="nr_test"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, shape in (BASE if base else []) + shapes:
        if isinstance(shape, tuple):
            shape = db.DBox(*shape)
        cell.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def check(tmp_path, shapes, **options):
    return run(write(tmp_path / "case.gds", shapes, **options))


# LU.b

@pytest.mark.parametrize("distance, passes", [(20.0, True), (20.0 + STEP, False)])
def test_lub_tie_at_limit(tmp_path, distance, passes):
    code, figures, _ = check(tmp_path, [(ACTIV, (0, 0, 1, 1))] + tie(distance, 0, distance + 1, 1))
    assert figures["lub_nplus_areas"] == 2
    assert figures["lub_worst_um"] == pytest.approx(distance, abs=1e-3)
    assert figures["lub_violations"] == (0 if passes else 1)
    assert code == (0 if passes else 1)


@pytest.mark.parametrize("dy, passes", [(16.0 - STEP, True), (16.0 + STEP, False)])
def test_lub_tie_on_a_diagonal(tmp_path, dy, passes):
    code, figures, _ = check(tmp_path, [(ACTIV, (0, 0, 1, 1))] + tie(12, dy, 13, dy + 1))
    assert figures["lub_worst_um"] == pytest.approx(math.hypot(12, dy), abs=2e-3)
    assert code == (0 if passes else 1)


def test_lub_worst_inside_a_strip(tmp_path):
    # both ends are close to a tie; the middle is 20 um from either
    code, figures, _ = check(tmp_path, [(ACTIV, (0, 0, 38, 1))] + tie(-2, 0, -1, 1) + tie(39, 0, 40, 1))
    assert figures["lub_worst_um"] == pytest.approx(20.0, abs=1e-3)
    assert code == 0


def test_lub_ring_around_nplus(tmp_path):
    ring = db.Region(db.Box(0, 0, 50000, 50000)) - db.Region(db.Box(5000, 5000, 45000, 45000))
    shapes = [(ACTIV, (24, 24, 26, 26))] + [(layer, polygon) for polygon in ring.each() for layer in (ACTIV, PSD)]
    code, figures, _ = check(tmp_path, shapes + [cont(2.5, 2.5)])
    assert figures["lub_worst_um"] == pytest.approx(20.0, abs=1e-3)
    assert code == 0


@pytest.mark.parametrize("contact", [None, (25, 25), (2.5, -2.0)])
def test_lub_uncontacted_ring_is_no_tie(tmp_path, contact):
    # the same ring without a contact on it (none, one on the n+ area, one beside the ring) ties
    # nothing: the nearest tie is then the base's, some 250 um away
    ring = db.Region(db.Box(0, 0, 50000, 50000)) - db.Region(db.Box(5000, 5000, 45000, 45000))
    shapes = [(ACTIV, (24, 24, 26, 26))] + [(layer, polygon) for polygon in ring.each() for layer in (ACTIV, PSD)]
    code, figures, _ = check(tmp_path, shapes + ([cont(*contact)] if contact else []))
    assert figures["lub_worst_um"] > 200
    assert figures["lub_violations"] == 1
    assert code == 1


@pytest.mark.parametrize("tip, passes", [(19.99, True), (20.0, False)])
def test_lub_diamond_tie(tmp_path, tip, passes):
    diamond = db.DPolygon([db.DPoint(tip, 0), db.DPoint(tip + 10, 10), db.DPoint(tip + 20, 0),
                           db.DPoint(tip + 10, -10)])
    code, figures, _ = check(tmp_path, [(ACTIV, (0, -0.5, 1, 0.5)), (ACTIV, diamond), (PSD, diamond),
                                        cont(tip + 10, 0)])
    assert figures["lub_worst_um"] == pytest.approx(math.hypot(tip, 0.5), abs=2e-3)
    assert code == (0 if passes else 1)


def test_lub_ignores_nplus_in_nwell_and_under_nsd_block(tmp_path):
    shapes = [(ACTIV, (100, 100, 101, 101)), (NWELL, (99, 99, 102, 102)),
              (ACTIV, (0, 100, 1, 101)), (NSD_BLOCK, (-1, 99, 2, 102))]
    code, figures, _ = check(tmp_path, shapes)
    assert figures["lub_nplus_areas"] == 1
    assert code == 0


def test_lub_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = ([(ACTIV, (0, 0, 1, 1)), (NWELL, (4, -1, 7, 2))] + tie(5, 0, 6, 1) + tie(21 + STEP, 0, 22, 1))
    code, figures, _ = check(tmp_path, shapes)
    assert figures["lub_worst_um"] == pytest.approx(21 + STEP, abs=1e-3)
    assert figures["lub_violations"] == 1
    assert code == 1


@pytest.mark.parametrize("gaps", [(12, 18), (18, 12)])
def test_lub_worst_of_two_both_orders(tmp_path, gaps):
    shapes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (0, 50, 1, 51))]
    shapes += tie(gaps[0], 0, gaps[0] + 1, 1) + tie(gaps[1], 50, gaps[1] + 1, 51)
    code, figures, _ = check(tmp_path, shapes)
    assert figures["lub_worst_um"] == pytest.approx(18, abs=1e-3)
    assert code == 0


@pytest.mark.parametrize("gaps", [(25, 30), (30, 25)])
def test_lub_counts_each_violating_area(tmp_path, gaps):
    shapes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (0, 80, 1, 81))]
    shapes += tie(gaps[0], 0, gaps[0] + 1, 1) + tie(gaps[1], 80, gaps[1] + 1, 81)
    code, figures, _ = check(tmp_path, shapes)
    assert figures["lub_worst_um"] == pytest.approx(30, abs=1e-3)
    assert figures["lub_violations"] == 2
    assert code == 1


def test_lub_without_any_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (METAL["m1"], (0, 5, 10, 5.16))]
    code, figures, _ = check(tmp_path, shapes, base=False)
    assert figures["lub_violations"] == 1
    assert math.isinf(figures["lub_worst_um"])
    assert code == 1


# wide-line spacing: name, metal, wider than, run above, space, width of the neighbour (um)

RULES = [("m1_wide", "m1", 0.3, 1.0, 0.22, 0.16), ("m1_wide10", "m1", 10.0, 10.0, 0.6, 0.16)]
for _metal in ("m2", "m3", "m4", "m5"):
    RULES += [(f"{_metal}_wide", _metal, 0.39, 1.0, 0.24, 0.2), (f"{_metal}_wide10", _metal, 10.0, 10.0, 0.6, 0.2)]
RULES += [("tm2_wide", "tm2", 5.0, 50.0, 5.0, 2.0)]


def lines(metal, width, gap, run, neighbour, length=None):
    length = length or 2 * run
    x = width + gap
    return [(METAL[metal], (0, 0, width, length)), (METAL[metal], (x, 0, x + neighbour, run))]


@pytest.mark.parametrize("rule", RULES, ids=[rule[0] for rule in RULES])
@pytest.mark.parametrize("case", ["at limit", "one step close", "narrow line close", "short run close"])
def test_wide_space(tmp_path, rule, case):
    name, metal, width, run_um, limit, neighbour = rule
    wide, gap, run = {
        "at limit": (width + STEP, limit, run_um + STEP),
        "one step close": (width + STEP, limit - STEP, run_um + STEP),
        "narrow line close": (width, limit - STEP, run_um + STEP),
        "short run close": (width + STEP, limit - STEP, run_um),
    }[case]
    code, figures, _ = check(tmp_path, lines(metal, wide, gap, run, neighbour))
    fails = case == "one step close"
    assert figures[f"{name}_space_violations"] == (1 if fails else 0)
    assert code == (1 if fails else 0)
    if case in ("at limit", "one step close"):
        assert figures[f"{name}_space_worst_um"] == pytest.approx(gap, abs=1e-4)
    else:
        assert math.isinf(figures[f"{name}_space_worst_um"])


@pytest.mark.parametrize("gaps", [(0.25, 0.30), (0.30, 0.25)])
def test_wide_space_worst_of_two_both_orders(tmp_path, gaps):
    shapes = lines("m2", 0.4, gaps[0], 2.0, 0.2) + [(METAL["m2"], (20, 0, 20.4, 4)),
                                                    (METAL["m2"], (20.4 + gaps[1], 0, 20.6 + gaps[1], 2))]
    code, figures, _ = check(tmp_path, shapes)
    assert figures["m2_wide_space_worst_um"] == pytest.approx(0.25, abs=1e-4)
    assert figures["m2_wide_space_violations"] == 0
    assert code == 0


@pytest.mark.parametrize("gaps", [(0.20, 0.23), (0.23, 0.20)])
def test_wide_space_counts_both_orders(tmp_path, gaps):
    shapes = lines("m3", 0.4, gaps[0], 2.0, 0.2) + [(METAL["m3"], (20, 0, 20.4, 4)),
                                                    (METAL["m3"], (20.4 + gaps[1], 0, 20.6 + gaps[1], 2))]
    code, figures, _ = check(tmp_path, shapes)
    assert figures["m3_wide_space_worst_um"] == pytest.approx(0.20, abs=1e-4)
    assert figures["m3_wide_space_violations"] == 2
    assert code == 1


def test_wide_space_between_two_wide_lines(tmp_path):
    shapes = [(METAL["m4"], (0, 0, 0.4, 5)), (METAL["m4"], (0.635, 0, 1.035, 5))]
    code, figures, _ = check(tmp_path, shapes)
    assert figures["m4_wide_space_worst_um"] == pytest.approx(0.235, abs=1e-4)
    assert figures["m4_wide_space_violations"] == 1
    assert code == 1


def test_wide_space_is_shielded_by_a_narrow_line(tmp_path):
    # 0.52 um to the far line, behind the near one: only the near one counts
    shapes = [(METAL["m1"], (0, 0, 10.005, 20)), (METAL["m1"], (10.185, 0, 10.345, 20)),
              (METAL["m1"], (10.525, 0, 10.685, 20))]
    code, figures, _ = check(tmp_path, shapes)
    assert figures["m1_wide10_space_worst_um"] == pytest.approx(0.18, abs=1e-4)
    assert figures["m1_wide10_space_violations"] == 1
    assert code == 1


def test_wide_space_notch_in_one_shape(tmp_path):
    shapes = [(METAL["m1"], (0, 0, 0.4, 5)), (METAL["m1"], (0.615, 0, 1.015, 5)), (METAL["m1"], (0, -1, 1.015, 0))]
    code, figures, _ = check(tmp_path, shapes)
    assert figures["m1_wide_space_worst_um"] == pytest.approx(0.215, abs=1e-4)
    assert figures["m1_wide_space_violations"] == 1
    assert code == 1


@pytest.mark.parametrize("wide_run, passes", [(1.0, True), (1.0 + STEP, False)])
def test_wide_space_run_along_the_wide_part(tmp_path, wide_run, passes):
    # one straight edge, wide for wide_run only, then narrow
    shapes = [(METAL["m1"], (0, 0, 0.4, wide_run)), (METAL["m1"], (0, wide_run, 0.2, 5)),
              (METAL["m1"], (-0.375, 0, -0.215, 5))]
    code, figures, _ = check(tmp_path, shapes)
    assert figures["m1_wide_space_violations"] == (0 if passes else 1)
    assert code == (0 if passes else 1)


@pytest.mark.parametrize("inductor", [True, False])
def test_topmetal2_inductor_is_not_a_wide_line(tmp_path, inductor):
    shapes = lines("tm2", 6.0, 4.0, 60.0, 2.0) + ([(IND, (-1, -1, 7, 121))] if inductor else [])
    code, figures, _ = check(tmp_path, shapes)
    assert figures["tm2_wide_space_violations"] == (0 if inductor else 1)
    assert code == (0 if inductor else 1)


# inputs that cannot be judged

def test_missing_file(tmp_path):
    code, figures, message = run(tmp_path / "absent.gds")
    assert code == 2 and not figures and "no such file" in message


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, figures, message = run(path)
    assert code == 2 and not figures and "cannot read" in message


def test_truncated_file(tmp_path):
    path = write(tmp_path / "whole.gds", [(ACTIV, (0, 0, 1, 1))])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:-40])
    code, figures, _ = run(cut)
    assert code == 2 and not figures


def test_empty_layout(tmp_path):
    code, figures, message = check(tmp_path, [], base=False)
    assert code == 2 and not figures and "no Activ" in message


def test_no_judged_layers(tmp_path):
    code, figures, _ = check(tmp_path, [(GATPOLY, (0, 0, 1, 1))], base=False)
    assert code == 2 and not figures


def test_no_metal(tmp_path):
    code, figures, message = check(tmp_path, [(ACTIV, (0, 0, 1, 1))] + tie(2, 0, 3, 1), base=False)
    assert code == 2 and not figures and "no metal" in message


def test_no_such_top_cell(tmp_path):
    code, figures, message = run(write(tmp_path / "case.gds", []), "--top", "nokit_core")
    assert code == 2 and not figures and "no cell nokit_core" in message


def test_named_top_cell(tmp_path):
    code, figures, _ = run(write(tmp_path / "case.gds", [], top="nr_core"), "--top", "nr_core")
    assert code == 0 and figures["lub_violations"] == 0


def test_two_top_cells_need_a_name(tmp_path):
    path = write(tmp_path / "case.gds", [])
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare")
    layout.write(str(path))
    code, figures, message = run(path)
    assert code == 2 and not figures and "--top" in message
