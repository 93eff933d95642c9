import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_noise  # noqa: E402
import plot_psrr  # noqa: E402
import plot_wake  # noqa: E402
import plotpng  # noqa: E402


def png_size(path):
    content = Path(path).read_bytes()
    assert content[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", content[16:24])


def write_table(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in table]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_save_plot_writes_a_small_png(tmp_path):
    x = np.logspace(0, 7, 50)
    curves = [plotpng.Curve(x, 80 - np.log10(x), "tt"), plotpng.Curve(x, 75 - np.log10(x), "ss_cold", "--")]
    path = plotpng.save_plot(tmp_path / "doc" / "a.png", curves, xlabel="f", ylabel="dB", logx=True,
                             engineering_x=True, title="t", note="n")
    assert png_size(path) == (600, 360)
    assert path.stat().st_size < 150_000


@pytest.mark.parametrize("x,y,logx", [([1, 2, 3], [1, 2], False), ([1, np.nan], [1, 2], False),
                                      ([0, 1, 2], [1, 2, 3], True), ([1], [1], False)])
def test_bad_curves_fail(tmp_path, x, y, logx):
    with pytest.raises(ValueError):
        plotpng.save_plot(tmp_path / "a.png", [plotpng.Curve(x, y)], xlabel="x", ylabel="y", logx=logx)


def test_no_curves_fail(tmp_path):
    with pytest.raises(ValueError):
        plotpng.save_plot(tmp_path / "a.png", [], xlabel="x", ylabel="y")


def test_labelled_runs():
    assert plotpng.labelled(["tt=a/b", "ff_hot=c"]) == [("tt", Path("a/b")), ("ff_hot", Path("c"))]
    with pytest.raises(ValueError):
        plotpng.labelled(["a/b"])


def psrr_folder(tmp_path, corner, gain_db):
    frequency = np.logspace(0, 7, 141)
    write_table(tmp_path / corner / "psrr.dat", {"frequency": frequency, "vdb(VREF)": np.full_like(frequency, gain_db)})
    return f"{corner}={tmp_path / corner}"


def test_psrr_is_the_gain_negated(tmp_path):
    psrr_folder(tmp_path, "tt", -87.0)
    _, psrr = plot_psrr.load(tmp_path / "tt")
    assert np.allclose(psrr, 87.0)


def test_psrr_plot(tmp_path):
    runs = [psrr_folder(tmp_path, "tt", -87.0), psrr_folder(tmp_path, "ss_cold", -82.5)]
    assert plot_psrr.main(runs + ["-o", str(tmp_path / "psrr.png")]) == 0
    assert png_size(tmp_path / "psrr.png") == (600, 360)


def test_psrr_plot_missing_or_garbled_fails(tmp_path):
    assert plot_psrr.main([f"tt={tmp_path / 'none'}", "-o", str(tmp_path / "p.png")]) == 1
    psrr_folder(tmp_path, "tt", -87.0)
    path = tmp_path / "tt" / "psrr.dat"
    path.write_text(path.read_text().replace("vdb(VREF)", "v(VREF)"))
    assert plot_psrr.main([f"tt={tmp_path / 'tt'}", "-o", str(tmp_path / "p.png")]) == 1
    assert not (tmp_path / "p.png").exists()


def test_wake_plot(tmp_path):
    time = np.linspace(0, 26e-6, 2601)
    write_table(tmp_path / "wake.dat", {"time": time, "v(VREF)": 1.22 * (time > 2e-6), "v(EN)": 1.2 * (time > 1e-6),
                                        "v(READY)": 1.2 * (time > 13e-6), "i(vdda)": np.full_like(time, -44e-6)})
    assert plot_wake.main([str(tmp_path), "-o", str(tmp_path / "wake.png")]) == 0
    assert png_size(tmp_path / "wake.png") == (600, 360)


def test_wake_plot_without_ready_fails(tmp_path):
    time = np.linspace(0, 26e-6, 261)
    write_table(tmp_path / "wake.dat", {"time": time, "v(VREF)": time, "v(EN)": time})
    assert plot_wake.main([str(tmp_path), "-o", str(tmp_path / "wake.png")]) == 1


def test_noise_plot(tmp_path):
    frequency = np.logspace(-2, 7, 181)
    for corner in ("tt", "ff_hot"):
        write_table(tmp_path / corner / "noise.dat",
                    {"frequency": frequency, "onoise_spectrum": np.sqrt(1e-12 / frequency + 1e-15)})
    runs = [f"{corner}={tmp_path / corner}" for corner in ("tt", "ff_hot")]
    assert plot_noise.main(runs + ["-o", str(tmp_path / "noise.png")]) == 0
    assert plot_noise.main([f"ss_cold={tmp_path / 'none'}", "-o", str(tmp_path / "n.png")]) == 1


def test_plot_model_reads_transistor_points_and_fails_on_garbled(tmp_path):
    import plot_model
    from model_bench import BenchError
    (tmp_path / "block.log").write_text("blk temp -40 221.0 2e-6\nblk temp 25 221.5 3e-6\nblk temp 85 220.0 3.6e-6\n")
    temp, vref = plot_model.load_transistors(str(tmp_path))
    assert list(temp) == [-40.0, 25.0, 85.0]
    assert vref[1] == pytest.approx(1.2215)
    (tmp_path / "block.log").write_text("blk temp -40 2x21.0 2e-6\n")
    with pytest.raises(BenchError):
        plot_model.load_transistors(str(tmp_path))
    (tmp_path / "block.log").write_text("nothing\n")
    with pytest.raises(BenchError):
        plot_model.load_transistors(str(tmp_path))
