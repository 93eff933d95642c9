import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import trim_bench as tb  # noqa: E402


def mv_uv(value):
    millivolts = int(value * 1e3 // 1)
    return f"{millivolts} {(value * 1e3 - millivolts) * 1e3:.6f}"


def tree_lines(values):
    return "\n".join(f"trim tree {code} {mv_uv(value)}" for code, value in enumerate(values))


def inp_ramp(start=1.0194, step=0.7354e-3):
    return [start + step * code for code in range(tb.CODES)]


def test_tree_table_and_code_vref_known_ramp():
    inp = tb.tree_table("noise\n" + tree_lines(inp_ramp()) + "\nmore\n")
    assert inp == pytest.approx(inp_ramp())
    # the macro at codes 0 and 63 with a gain of 1.175 and an offset of 2 mV
    vref0 = 1.175 * inp[0] + 2e-3
    vref63 = 1.175 * inp[63] + 2e-3
    gain, vref = tb.code_vref(inp, vref0, vref63, inp[0], inp[63])
    assert gain == pytest.approx(1.175, rel=1e-9)
    steps = tb.steps(vref)
    assert len(steps) == 63
    assert min(steps) == pytest.approx(1.175 * 0.7354e-3, rel=1e-6)
    assert max(steps) == pytest.approx(1.175 * 0.7354e-3, rel=1e-6)
    assert vref[32] == pytest.approx(1.175 * inp[32] + 2e-3, rel=1e-9)


def test_held_core_must_agree_with_the_macro():
    inp = inp_ramp()
    with pytest.raises(tb.BenchError):
        tb.code_vref(inp, 1.19, 1.25, inp[0] + 50e-6, inp[63])
    with pytest.raises(tb.BenchError):
        tb.code_vref(inp, 1.19, 1.25, inp[0], inp[63] - 50e-6)
    # an offset the same at every code is allowed
    gain, vref = tb.code_vref(inp, 1.19, 1.25, inp[0] + 100e-6, inp[63] + 100e-6)
    assert vref[0] == pytest.approx(1.19) and vref[63] == pytest.approx(1.25)
    flat = [1.0] * tb.CODES
    with pytest.raises(tb.BenchError):
        tb.code_vref(flat, 1.19, 1.25, 1.0, 1.0)


def test_reversed_tree_levels_give_a_negative_step():
    # the fault: the code's bits reversed on the tree, so code k reaches the tap of reversed(k)
    taps = inp_ramp()
    reverse = [int(f"{code:06b}"[::-1], 2) for code in range(tb.CODES)]
    inp = [taps[reverse[code]] for code in range(tb.CODES)]
    _, vref = tb.code_vref(inp, 1.175 * inp[0], 1.175 * inp[63], inp[0], inp[63])
    steps = tb.steps(vref)
    assert min(steps) < 0
    assert max(steps) > 10 * 1.175 * 0.7354e-3


def op_text(values):
    nodes = ("VREF", "xana.INP", "xana.VQ", "xana.NG", "xana.PG", "xana.PC", "xana.IBUF")
    return "".join(f"trim op {node} {mv_uv(value)}\n" for node, value in zip(nodes, values))


def test_op_values():
    numbers = [1.2217201327, 1.0399612, 2.489460, 1.475461, 1.458642, 1.085563, 0.7807253]
    values = tb.op_values("x\n" + op_text(numbers))
    assert values["vref"] == pytest.approx(1.2217201327, abs=1e-9)
    assert values["ibuf"] == pytest.approx(0.7807253, abs=1e-9)
    assert values["inp"] == pytest.approx(1.0399612, abs=1e-9)
    with pytest.raises(tb.BenchError):
        tb.op_values("")
    with pytest.raises(tb.BenchError):
        tb.op_values(op_text(numbers) + op_text(numbers))
    with pytest.raises(tb.BenchError):
        tb.op_values(op_text(numbers[:6]))
    with pytest.raises(tb.BenchError):
        tb.op_values(op_text(numbers).replace("1221 720", "1221 nan"))
    # a fraction outside 0 to 1000 uV is not what the deck prints
    with pytest.raises(tb.BenchError):
        tb.op_values(op_text(numbers).replace("trim op VREF 1221 ", "trim op VREF 1221 1")
                     .replace("trim op VREF 1221 1720", "trim op VREF 1221 1720"))


def test_procedure_code_both_directions_and_clipping():
    # 2 mV low at code 32 asks for about 2.3 steps up; 2 mV high for as many down
    assert tb.procedure_code(tb.AIM_V - 2e-3, step=0.86e-3) == 34
    assert tb.procedure_code(tb.AIM_V + 2e-3, step=0.86e-3) == 30
    assert tb.procedure_code(tb.AIM_V, step=0.86e-3) == 32
    assert tb.procedure_code(tb.AIM_V - 0.1, step=0.86e-3) == 63
    assert tb.procedure_code(tb.AIM_V + 0.1, step=0.86e-3) == 0
    # the aim, not the target: 0.8 mV above it, one step from 1.220 V at a 0.8 mV step
    assert tb.AIM_V - tb.TARGET_V == pytest.approx(0.8e-3, abs=1e-9)
    assert tb.procedure_code(tb.TARGET_V, step=0.8e-3) == 33
    with pytest.raises(tb.BenchError):
        tb.procedure_code(tb.TARGET_V, step=0)


def test_checked_code_moves_only_beyond_half_a_step():
    step = 0.86e-3
    # within half a step either side: the code stays
    assert tb.checked_code(20, tb.AIM_V + 0.4e-3, step=step) == 20
    assert tb.checked_code(20, tb.AIM_V - 0.4e-3, step=step) == 20
    # 0.5 and 1.9 steps low: one and two codes up; as far high: as many down
    assert tb.checked_code(20, tb.AIM_V - 0.5 * step - 1e-6, step=step) == 21
    assert tb.checked_code(20, tb.AIM_V - 1.9 * step, step=step) == 22
    assert tb.checked_code(20, tb.AIM_V + 1.9 * step, step=step) == 18
    # clipped at the ends
    assert tb.checked_code(63, tb.AIM_V - 5 * step, step=step) == 63
    assert tb.checked_code(0, tb.AIM_V + 5 * step, step=step) == 0
    with pytest.raises(tb.BenchError):
        tb.checked_code(20, tb.AIM_V, step=-step)


def test_nearest_code():
    step = 0.86e-3
    for offset, code in ((10.0, 10), (10.4, 10), (10.6, 11)):
        values = [tb.AIM_V - offset * step + step * k for k in range(tb.CODES)]
        assert tb.nearest_code(values) == code


def test_deviation_worst_of_either_sign():
    target = tb.TARGET_V
    assert tb.deviation_pct([target + 1e-3, target - 3e-3]) == pytest.approx(100 * 3e-3 / target)
    assert tb.deviation_pct([target - 3e-3, target + 1e-3]) == pytest.approx(100 * 3e-3 / target)
    assert tb.deviation_pct([target + 2e-3]) == pytest.approx(100 * 2e-3 / target)
    with pytest.raises(tb.BenchError):
        tb.deviation_pct([])


@pytest.mark.parametrize("text", [
    "",
    tree_lines(inp_ramp()[:63]),
    tree_lines(inp_ramp()).replace("trim tree 5 ", "trim tree 6 "),
    tree_lines(inp_ramp()).replace("trim tree 7 1", "trim tree 7 x"),
    tree_lines(inp_ramp()).replace("trim tree 9 ", "trim tree 9 nan "),
    tree_lines(inp_ramp()) + "\ntrim tree 64 1300 0.0",
])
def test_garbled_or_missing_tree_tables_fail(text):
    with pytest.raises(tb.BenchError):
        tb.tree_table(text)


def test_deck_copy_needs_a_single_line(tmp_path):
    (tmp_path / "d.sp").write_text("title\n.param trim_code=32\noption temp=27\n")
    name = tb.deck_copy(str(tmp_path), "d.sp", "e.sp", {".param trim_code=": ".param trim_code=5"})
    assert ".param trim_code=5" in (tmp_path / name).read_text()
    (tmp_path / "f.sp").write_text("title\noption temp=27\noption temp=27\n")
    with pytest.raises(tb.BenchError):
        tb.deck_copy(str(tmp_path), "f.sp", "g.sp", {"option temp=": "option temp=85"})
