import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import tempco_bench as tb  # noqa: E402


def test_point_reads_volts_and_leg():
    text = "noise\ntc point -40 220.5 3.25\nmore\n"
    volts, leg = tb.point(text, -40.0)
    assert volts == pytest.approx(1.2205, abs=1e-12)
    assert leg == pytest.approx(3.25e-6, rel=1e-12)
    # a voltage below 1 V (the core's INP) reads as a negative mV figure
    assert tb.point("tc point 27 -38.2 2.1\n", 27.0)[0] == pytest.approx(0.9618, abs=1e-12)


@pytest.mark.parametrize("text", [
    "",                                          # no point line: the run gave no value
    "tc point 27 220.5\n",                       # a field short
    "tc point 27 220.5x 3.2\n",                  # garbled number
    "tc point 27 220.5 3.2\ntc point 27 220.6 3.2\n",  # two lines
    "tc point 85 220.5 3.2\n",                   # another temperature
])
def test_point_fails_on_missing_or_garbled(text):
    with pytest.raises(tb.BenchError):
        tb.point(text, 27.0)


def test_figures_box_tc_and_worst_in_either_order():
    temps = [-40.0, 27.0, 85.0]
    volts = [1.2200, 1.2210, 1.2185]
    legs = [3.1e-6, 3.0e-6, 2.4e-6]
    got = tb.figures(temps, volts, legs, "vref")
    # 2.5 mV over 1.21975 V and 125 C: 16.4 ppm/C
    assert got["tc_ppm"] == pytest.approx(2.5e-3 / 1.21975 / 125 * 1e6, rel=1e-9)
    assert got["tc_ppm"] == pytest.approx(16.397, abs=0.01)
    assert got["vref_27c_v"] == 1.2210
    assert (got["vref_min_v"], got["vref_max_v"]) == (1.2185, 1.2210)
    assert got["ileg_min_ua"] == pytest.approx(2.4, rel=1e-12)
    flipped = tb.figures(temps[::-1], volts[::-1], legs[::-1], "vbg")
    assert flipped["tc_ppm"] == pytest.approx(got["tc_ppm"], rel=1e-12)
    assert flipped["vbg_27c_v"] == 1.2210 and flipped["ileg_min_ua"] == pytest.approx(2.4, rel=1e-12)


def test_figures_need_27c_and_equal_lengths():
    with pytest.raises(tb.BenchError):
        tb.figures([-40.0, 85.0], [1.22, 1.221], [3e-6, 3e-6], "vref")
    with pytest.raises(tb.BenchError):
        tb.figures([-40.0, 27.0], [1.22], [3e-6, 3e-6], "vref")
    with pytest.raises(tb.BenchError):
        tb.figures([], [], [], "vref")


def test_temperatures_span_the_range_with_27c():
    assert tb.TEMPS_C[0] == -40.0 and tb.TEMPS_C[-1] == 85.0 and tb.REF_TEMP_C in tb.TEMPS_C
    assert len(tb.TEMPS_C) == 21 and list(tb.TEMPS_C) == sorted(tb.TEMPS_C)


def test_main_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert tb.main(["tempco"]) == 2
    assert "environment" in capsys.readouterr().err


def test_main_fails_on_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none_cells.spice"))
    assert tb.main(["core"]) == 1
    captured = capsys.readouterr()
    assert "missing" in captured.err and captured.out == ""
