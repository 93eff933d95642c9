import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
import plot_iptat  # noqa: E402

TEMPS = np.arange(-40, 86, 5, dtype=float)


def run_folder(tmp_path, current_ua, model_a):
    lines = ["noise", "blk op 3.3 221.06 3e-6 4.4e-5"]
    lines += [f"blk temp {t:g} 221.0 3e-06 {i:.6g}" for t, i in zip(TEMPS, current_ua)]
    (tmp_path / "block.log").write_text("\n".join(lines) + "\n")
    table = np.column_stack([TEMPS, np.full(len(TEMPS), 1.221), model_a])
    np.savetxt(tmp_path / "model_temp.dat", table, header="temp-sweep v(vref) iptat", comments="")
    return tmp_path


def test_ptat_line_passes_through_27_c():
    # a current proportional to T is its own line; twice the current, twice the line
    current = 3e-6 * (TEMPS + 273.15) / 300.15
    assert plot_iptat.ptat_line(TEMPS, current) == pytest.approx(current, rel=1e-9)
    assert plot_iptat.ptat_line(TEMPS, 2 * current) == pytest.approx(2 * current, rel=1e-9)
    # a flat current: the line meets it at 27 C, lies below it when colder, above when hotter
    flat = np.full(len(TEMPS), 3e-6)
    line = plot_iptat.ptat_line(TEMPS[::-1], flat)
    assert line[0] > 3e-6 and line[-1] < 3e-6
    assert plot_iptat.ptat_line([27.0], [3e-6])[0] == pytest.approx(3e-6)
    with pytest.raises(model_bench.BenchError):
        plot_iptat.ptat_line([30.0, 85.0], [3e-6, 3.5e-6])


def test_loads_the_run_and_draws(tmp_path):
    current = 3.0 * (TEMPS + 273.15) / 300.15
    folder = run_folder(tmp_path, current, 1e-6 * current)
    temp, iptat = plot_iptat.load_transistors(folder)
    assert temp.tolist() == TEMPS.tolist()
    # printed in uA, read in A
    assert iptat[0] == pytest.approx(3e-6 * 233.15 / 300.15, rel=1e-5)
    out = tmp_path / "iptat.png"
    assert plot_iptat.main([str(folder), "-o", str(out)]) == 0
    content = out.read_bytes()
    assert content[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", content[16:24]) == (600, 360)


def test_missing_or_garbled_run_fails(tmp_path):
    assert plot_iptat.main([str(tmp_path), "-o", str(tmp_path / "x.png")]) == 1
    folder = run_folder(tmp_path, np.full(len(TEMPS), 3.0), np.full(len(TEMPS), 3e-6))
    # a block run of the form before IPTAT: three fields a temperature point
    (folder / "block.log").write_text("blk temp -40 221.0 3e-06\nblk temp -35 221.0 3e-06\nblk temp -30 221 3e-6\n")
    with pytest.raises(model_bench.BenchError):
        plot_iptat.load_transistors(folder)
    (folder / "block.log").write_text("blk temp -40 221.0 3e-06 3.x\n")
    with pytest.raises(model_bench.BenchError):
        plot_iptat.load_transistors(folder)
    assert not (tmp_path / "x.png").exists()
