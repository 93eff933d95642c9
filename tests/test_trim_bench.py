import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import trim_bench as tb  # noqa: E402


def staircase(values, op=None, vddd=1.2, swap=None):
    """Synthetic waveforms of the staircase: VREF and the six bits, 20 points a hold."""
    op = values[tb.MID_CODE] if op is None else op
    time, vref, bits = [], [], [[] for _ in range(6)]
    segments = [(0.0, tb.CODES_START, tb.MID_CODE, op)]
    for code in range(tb.CODES):
        start = tb.CODES_START + code * tb.CODE_HOLD
        segments.append((start, start + tb.CODE_HOLD, code, values[code]))
    for start, end, code, value in segments:
        shown = swap.get(code, code) if swap else code
        for step in range(1, 21):
            time.append(start + (end - start) * step / 20)
            vref.append(value)
            for bit in range(6):
                bits[bit].append(vddd * ((shown >> bit) & 1))
    return time, vref, bits


def ramp(start=1.193, step=0.86e-3):
    return [start + step * code for code in range(tb.CODES)]


def test_code_table_and_steps_known_ramp():
    values = ramp()
    op, table = tb.code_table(*staircase(values, op=1.2345), 1.2)
    assert op == pytest.approx(1.2345)
    assert table == pytest.approx(values)
    steps = tb.steps(table)
    assert len(steps) == 63
    assert min(steps) == pytest.approx(0.86e-3, rel=1e-6)
    assert max(steps) == pytest.approx(0.86e-3, rel=1e-6)


def test_code_table_reads_the_code_back():
    # bits that spell another code in a hold fail the run
    with pytest.raises(tb.BenchError):
        tb.code_table(*staircase(ramp(), swap={5: 6}), 1.2)


def test_code_table_short_or_garbled_runs_fail():
    time, vref, bits = staircase(ramp())
    cut = len(time) - 30
    with pytest.raises(tb.BenchError):
        tb.code_table(time[:cut], vref[:cut], [bit[:cut] for bit in bits], 1.2)
    backwards = list(time)
    backwards[100], backwards[101] = backwards[101], backwards[100]
    with pytest.raises(tb.BenchError):
        tb.code_table(backwards, vref, bits, 1.2)


def test_staircase_pwl_matches_code_at():
    lines = tb.staircase_pwl(1.2)
    assert len(lines) == 6
    for bit, line in enumerate(lines):
        assert line.startswith(f"vtq{bit} TQ{bit} 0 pwl(")
        numbers = [float(x) for x in line[line.index("(") + 1:-1].split()]
        points = list(zip(numbers[::2], numbers[1::2]))
        for code in (0, 1, 31, 32, 33, 62, 63):
            middle = tb.CODES_START + (code + 0.5) * tb.CODE_HOLD
            level = np.interp(middle, [p[0] for p in points], [p[1] for p in points])
            assert level == pytest.approx(1.2 * ((code >> bit) & 1))
            assert tb.code_at(middle) == code
        assert np.interp(1e-6, [p[0] for p in points], [p[1] for p in points]) == pytest.approx(1.2 * ((32 >> bit) & 1))


def test_read_columns(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("time v(vref)\n0 1.2\n1e-6 1.21\n")
    columns = tb.read_columns(str(path), ["time", "v(vref)"])
    assert columns["v(vref)"] == pytest.approx([1.2, 1.21])
    with pytest.raises(tb.BenchError):
        tb.read_columns(str(path), ["time", "v(tq0)"])
    path.write_text("time v(vref)\n0 1.2\n1e-6\n")
    with pytest.raises(tb.BenchError):
        tb.read_columns(str(path), ["time", "v(vref)"])
    path.write_text("time v(vref)\n0 nan\n")
    with pytest.raises(tb.BenchError):
        tb.read_columns(str(path), ["time", "v(vref)"])
    with pytest.raises(tb.BenchError):
        tb.read_columns(str(tmp_path / "missing.dat"), ["time"])


def test_swapped_codes_give_a_negative_step():
    # codes 1 and 2 exchanged, as two swapped tree levels do to every pair
    values = ramp()
    values[1], values[2] = values[2], values[1]
    steps = tb.steps(values)
    assert min(steps) < 0
    assert max(steps) == pytest.approx(2 * 0.86e-3, rel=1e-6)


def test_corner_figures_range_and_steps():
    values = ramp()
    figures = tb.corner_figures(values, None, {})
    assert figures["range_low_mv"] == pytest.approx(32 * 0.86, rel=1e-6)
    assert figures["range_high_mv"] == pytest.approx(31 * 0.86, rel=1e-6)
    # the corner's own table joins the step extremes, in either order of size
    hot = ramp(step=1.0e-3)
    cold = ramp(step=0.7e-3)
    for first, second in ((hot, cold), (cold, hot)):
        both = tb.corner_figures(first, second, {})
        assert both["step_min_mv"] == pytest.approx(0.7, rel=1e-6)
        assert both["step_max_mv"] == pytest.approx(1.0, rel=1e-6)


def test_procedure_code_both_directions_and_clipping():
    # 2 mV low at code 32 asks for about 2.3 steps up; 2 mV high for as many down
    assert tb.procedure_code(tb.TARGET_V - 2e-3, step=0.86e-3) == 34
    assert tb.procedure_code(tb.TARGET_V + 2e-3, step=0.86e-3) == 30
    assert tb.procedure_code(tb.TARGET_V, step=0.86e-3) == 32
    assert tb.procedure_code(tb.TARGET_V - 0.1, step=0.86e-3) == 63
    assert tb.procedure_code(tb.TARGET_V + 0.1, step=0.86e-3) == 0
    with pytest.raises(tb.BenchError):
        tb.procedure_code(tb.TARGET_V, step=0)


def test_nearest_code():
    values = ramp(start=tb.TARGET_V - 10 * 0.86e-3)
    assert tb.nearest_code(values) == 10
    values = ramp(start=tb.TARGET_V - 10.4 * 0.86e-3)
    assert tb.nearest_code(values) == 10
    values = ramp(start=tb.TARGET_V - 10.6 * 0.86e-3)
    assert tb.nearest_code(values) == 11


def test_deviation_worst_of_either_sign():
    target = tb.TARGET_V
    assert tb.deviation_pct([target + 1e-3, target - 3e-3]) == pytest.approx(100 * 3e-3 / target)
    assert tb.deviation_pct([target - 3e-3, target + 1e-3]) == pytest.approx(100 * 3e-3 / target)
    assert tb.deviation_pct([target + 2e-3]) == pytest.approx(100 * 2e-3 / target)
    with pytest.raises(tb.BenchError):
        tb.deviation_pct([])


def test_temp_table():
    temps = (-40.0, 85.0)
    text = "trim temp -40 1.2201\ntrim temp 85 1.2195\n"
    assert tb.temp_table(text, temps) == pytest.approx([1.2201, 1.2195])
    with pytest.raises(tb.BenchError):
        tb.temp_table("trim temp -40 1.2201\n", temps)
    with pytest.raises(tb.BenchError):
        tb.temp_table("trim temp -40 1.2201\ntrim temp 27 1.2195\n", temps)


def test_deck_copy_needs_a_single_line(tmp_path):
    (tmp_path / "d.sp").write_text("title\n.param trim_code=32\noption temp=27\n")
    name = tb.deck_copy(str(tmp_path), "d.sp", "e.sp", {".param trim_code=": ".param trim_code=5"})
    assert ".param trim_code=5" in (tmp_path / name).read_text()
    (tmp_path / "f.sp").write_text("title\noption temp=27\noption temp=27\n")
    with pytest.raises(tb.BenchError):
        tb.deck_copy(str(tmp_path), "f.sp", "g.sp", {"option temp=": "option temp=85"})
