import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise  # noqa: E402

GRID = np.logspace(-2, 7, 181)
WHITE = 40e-9
FLICKER_K = 1e-12


def write_density(path, frequency, density, header="frequency onoise_spectrum"):
    lines = [header] + [f"{f:.12e} {e:.12e}" for f, e in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_white_noise_band():
    density = np.full_like(GRID, WHITE)
    rms = noise.band_rms(GRID, density, 0.1, 1e6)
    assert rms == pytest.approx(WHITE * math.sqrt(1e6 - 0.1), rel=1e-9)


def test_flicker_band_is_exact_on_a_coarse_grid():
    grid = np.logspace(-2, 7, 10)
    density = np.sqrt(FLICKER_K / grid)
    assert noise.band_rms(grid, density, 0.1, 10) == pytest.approx(math.sqrt(FLICKER_K * math.log(100)), rel=1e-9)
    assert noise.band_rms(grid, density, 0.15, 7.3) == pytest.approx(
        math.sqrt(FLICKER_K * math.log(7.3 / 0.15)), rel=1e-9)


def test_flicker_and_white_add_in_power():
    density = np.sqrt(FLICKER_K / GRID + WHITE ** 2)
    expected = math.sqrt(FLICKER_K * math.log(1e7) + WHITE ** 2 * (1e6 - 0.1))
    assert noise.band_rms(GRID, density, 0.1, 1e6) == pytest.approx(expected, rel=1e-3)


def test_rising_spectrum_band():
    density = 1e-9 * GRID
    # integral of f^2 from 1 to 100
    assert noise.band_rms(GRID, density, 1, 100) == pytest.approx(1e-9 * math.sqrt((100 ** 3 - 1) / 3), rel=1e-9)


def test_density_between_points():
    grid = np.logspace(-2, 7, 10)
    density = np.sqrt(FLICKER_K / grid)
    assert noise.density_at(grid, density, 3.7e3) == pytest.approx(math.sqrt(FLICKER_K / 3.7e3), rel=1e-9)


def test_band_outside_the_sweep_fails():
    with pytest.raises(noise.MeasureError):
        noise.band_rms(GRID, np.full_like(GRID, WHITE), 1e-3, 10)
    with pytest.raises(noise.MeasureError):
        noise.band_rms(GRID, np.full_like(GRID, WHITE), 1, 1e8)


def test_load_density_reads_wrdata(tmp_path):
    frequency, density = noise.load_density(write_density(tmp_path / "noise.dat", GRID, np.full_like(GRID, WHITE)))
    assert frequency[0] == pytest.approx(0.01)
    assert density[-1] == pytest.approx(WHITE)


@pytest.mark.parametrize("garble", ["missing", "header", "text", "nan", "negative", "order", "short", "columns"])
def test_load_density_garbled_fails(tmp_path, garble):
    path = tmp_path / "noise.dat"
    density = np.full_like(GRID, WHITE)
    frequency = GRID.copy()
    if garble == "missing":
        path = tmp_path / "none.dat"
    elif garble == "header":
        write_density(path, frequency, density, header="frequency v(vref)")
    elif garble == "text":
        write_density(path, frequency, density)
        path.write_text(path.read_text().replace("1.000000000000e+00", "one", 1))
    elif garble == "nan":
        density[5] = np.nan
        write_density(path, frequency, density)
    elif garble == "negative":
        density[5] = -WHITE
        write_density(path, frequency, density)
    elif garble == "order":
        frequency[[3, 4]] = frequency[[4, 3]]
        write_density(path, frequency, density)
    elif garble == "short":
        write_density(path, frequency[:1], density[:1])
    elif garble == "columns":
        write_density(path, frequency, density)
        path.write_text(path.read_text().replace("\n1.0", "\n7 1.0", 1))
    with pytest.raises(noise.MeasureError):
        noise.load_density(path)


def write_raw(path, names, data, binary=True):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    if binary:
        head = "\n".join(lines + ["Binary:"]) + "\n"
        path.write_bytes(head.encode() + np.asarray(data, dtype="<f8").tobytes())
    else:
        values = []
        for index, row in enumerate(data):
            values.append(f" {index}\t{row[0]:.12e}")
            values += [f"\t{value:.12e}" for value in row[1:]]
        path.write_text("\n".join(lines + ["Values:"] + values) + "\n")
    return path


def device_table(first, second):
    """Two devices: a has a source pair, b one source; densities a and b at every frequency."""
    grid = np.logspace(-1, 6, 36)
    a, b = np.full_like(grid, first), np.full_like(grid, second)
    names = ["frequency", "inoise_spectrum", "onoise_n.x.a.nsg13_hv_nmos", "onoise_n.x.a.nsg13_hv_nmos_flicker",
             "onoise_n.x.a.nsg13_hv_nmos_idid", "onoise_r.x.b", "onoise_r.x.b_thermal", "onoise_spectrum"]
    columns = [grid, a, a, a / 2, a * math.sqrt(3) / 2, b, b, np.sqrt(a ** 2 + b ** 2)]
    return names, np.column_stack(columns)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    names, data = device_table(3e-9, 4e-9)
    read_names, read_data = noise.read_raw(write_raw(tmp_path / "d.raw", names, data, binary))
    assert read_names == names
    assert np.allclose(read_data, data, rtol=1e-12)


@pytest.mark.parametrize("first,second", [(3e-9, 4e-9), (4e-9, 3e-9)])
def test_device_shares_in_both_orders(first, second):
    frequency, devices = noise.device_densities(*device_table(first, second))
    assert sorted(devices) == ["n.x.a.nsg13_hv_nmos", "r.x.b"]
    shares = noise.device_shares(frequency, devices, 0.1, 1e6)
    larger = "r.x.b" if second > first else "n.x.a.nsg13_hv_nmos"
    assert shares[0][0] == larger
    assert shares[0][1] == pytest.approx(16 / 25, rel=1e-9)


def test_devices_that_do_not_add_up_fail():
    names, data = device_table(3e-9, 4e-9)
    data[:, -1] *= 2
    with pytest.raises(noise.MeasureError):
        noise.device_densities(names, data)


def test_negative_device_density_fails():
    names, data = device_table(3e-9, 4e-9)
    data[4, 2] = -data[4, 2]
    with pytest.raises(noise.MeasureError):
        noise.device_densities(names, data)


@pytest.mark.parametrize("cut", ["length", "text", "garbled"])
def test_garbled_raw_fails(tmp_path, cut):
    names, data = device_table(3e-9, 4e-9)
    path = write_raw(tmp_path / "d.raw", names, data)
    content = path.read_bytes()
    if cut == "length":
        path.write_bytes(content[:-8])
    elif cut == "text":
        path.write_bytes(content[:content.find(b"Variables:")])
    else:
        path.write_bytes(content.replace(b"No. Points: 36", b"No. Points: x"))
    with pytest.raises(noise.MeasureError):
        noise.read_raw(path)


SHOWN = """ PSP103VA: A simulator independent device loaded with OSDI
     device n.x.xsw.nsg13_hv_n n.x.xamp.nsg13_hv_n
      model x.xsw:sg13g2_hv_nmo x.xamp:sg13g2_hv_nm
        ids                 1e-06               2e-06
        vds                 0.002                 1.1
        vgs                   3.3                0.75
        vth                  0.65                0.56
       vdss                   1.5                0.21

 r3_cmc: A simulator independent device loaded with OSDI
     device             n.x.xr.nr1
      model          x.xr:res_rppd
        ids             ?????????
"""


def test_fully_on_lists_the_switch_only(tmp_path):
    path = tmp_path / "mos_op.txt"
    path.write_text(SHOWN)
    points = noise.read_mos_op(path)
    assert sorted(points) == ["n.x.xamp.nsg13_hv_n", "n.x.xsw.nsg13_hv_n"]
    found = noise.fully_on(points, ["n.x.xsw.nsg13_hv_nmos", "n.x.xamp.nsg13_hv_nmos", "n.x.xr.nr1"])
    assert [name for name, _ in found] == ["n.x.xsw.nsg13_hv_nmos"]


def test_ambiguous_shown_name_fails():
    with pytest.raises(noise.MeasureError):
        noise.full_name("n.x.xsw.nsg13_hv_n", ["n.x.xsw.nsg13_hv_nmos", "n.x.xsw.nsg13_hv_nmos2"])


@pytest.mark.parametrize("garble", ["values", "line", "missing"])
def test_garbled_operating_points_fail(tmp_path, garble):
    path = tmp_path / "mos_op.txt"
    if garble == "values":
        path.write_text(SHOWN.replace("0.65                0.56", "0.65"))
    elif garble == "line":
        path.write_text(SHOWN.replace("       vdss", "       oops"))
    else:
        path = tmp_path / "none.txt"
    with pytest.raises(noise.MeasureError):
        noise.read_mos_op(path)


def make_run(root, corner, lf_uv, status=0, solver="SPARSE 1.3"):
    folder = root / corner / "spec" / "noise" / corner
    folder.mkdir(parents=True)
    write_density(folder / "noise.dat", GRID, np.full_like(GRID, WHITE))
    write_raw(folder / "noise_devices.raw", *device_table(3e-9, 4e-9))
    (folder / "mos_op.txt").write_text(SHOWN.replace("n.x.xsw.nsg13_hv_n", "n.x.a.nsg13_hv_nmo"))
    wide = WHITE * math.sqrt(1e6 - 0.1) * 1e6
    (folder / "run.log").write_text(f"Using {solver} as Direct Linear Solver\ndensity_1k_nv = 40\n"
                                    f"onoise_lf_uv = {lf_uv}\nonoise_wide_uv = {wide}\nileg_ua = 3.03\n")
    (root / f"{corner}.log").write_text(f"noise {corner}: ...\nexit status {status}\nwall time 31 s\n")


def test_summary_of_two_corners(tmp_path):
    lf = WHITE * math.sqrt(9.9) * 1e6
    make_run(tmp_path, "tt", lf)
    make_run(tmp_path, "ff_hot", lf)
    text, failures = noise.summary(tmp_path, ["tt", "ff_hot"])
    assert failures == []
    assert "| tt | 40.0 nV/rtHz | 0.13 uV (0.13) | 40.0 uV (40.0) | 3.030 uA | 1 (" in text
    assert "n.x.a.nsg13_hv_nmos" in text


def test_summary_flags_a_band_that_disagrees_with_ngspice(tmp_path):
    make_run(tmp_path, "tt", 2 * WHITE * math.sqrt(9.9) * 1e6)
    _, failures = noise.summary(tmp_path, ["tt"])
    assert len(failures) == 1 and "lf" in failures[0]


def test_summary_flags_a_failed_run(tmp_path):
    make_run(tmp_path, "tt", 1.0, status=1)
    _, failures = noise.summary(tmp_path, ["tt"])
    assert failures == ["tt: signoff sim exited with 1"]


def test_summary_flags_a_run_with_klu(tmp_path):
    make_run(tmp_path, "tt", WHITE * math.sqrt(9.9) * 1e6, solver="KLU")
    _, failures = noise.summary(tmp_path, ["tt"])
    assert failures == ["tt: not every analysis ran on Sparse 1.3"]


def test_summary_of_a_missing_run_fails(tmp_path):
    with pytest.raises(noise.MeasureError):
        noise.summary(tmp_path, ["tt"])


UNITS_LOG = ("rppd_core_ratio = 0.999998\nrppd_div_ratio = 1.00001\nnmos_switch_ratio = 1.00674\n"
             "pmos_switch_ratio = 1.00338\nrppd_3ua_ratio_1hz = 8.19579\n")


def make_units(root, run, text=UNITS_LOG):
    folder = root / run / "spec" / "noise_units" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    (root / f"{run}.log").write_text("exit status 0\nwall time 1 s\n")


def test_units_table(tmp_path):
    make_units(tmp_path, "units_tt")
    failures = []
    text = noise.unit_table(tmp_path, ["units_tt"], failures)
    assert failures == []
    assert "| units_tt | 1.0000 | 1.0000 | 1.0067 | 1.0034 | 8.20 | 1 s |" in text


@pytest.mark.parametrize("old,new", [("nmos_switch_ratio = 1.00674", "nmos_switch_ratio = -1.00674"),
                                     ("rppd_core_ratio = 0.999998", "rppd_core_ratio = 0"),
                                     ("rppd_3ua_ratio_1hz = 8.19579", "rppd_3ua_ratio_1hz = 1.0"),
                                     ("pmos_switch_ratio = 1.00338\n", "")])
def test_units_that_are_not_thermal_noise_fail(tmp_path, old, new):
    make_units(tmp_path, "units_tt", UNITS_LOG.replace(old, new))
    failures = []
    noise.unit_table(tmp_path, ["units_tt"], failures)
    assert len(failures) == 1


def test_kinds_of_devices():
    shares = [("n.xana.xcore.xmp2.nsg13_hv_pmos", 0.5), ("n.xana.xcore.xr.xr_000.nr1", 0.3),
              ("q.xana.xcore.xq.xq1_000.qnpn13g2", 0.15), ("r.xana.xcore.xq.xq1_000.rsub", 0.05)]
    assert noise.grouped_shares(shares, noise.kind_of) == [("MOS", 0.5), ("rppd", 0.3), ("npn13G2", 0.15),
                                                           ("other", 0.05)]
    assert noise.grouped_shares(shares, noise.block_of) == [("xana.xcore", 1.0)]


def test_device_names_that_extend_each_other():
    grid = np.logspace(-1, 6, 8)
    one, two = np.full_like(grid, 1e-9), np.full_like(grid, 2e-9)
    names = ["frequency", "onoise_r.x.rt", "onoise_r.x.rt1", "onoise_r.x.rt1_thermal", "onoise_r.x.rt_thermal",
             "onoise_spectrum"]
    data = np.column_stack([grid, one, two, two, one, np.sqrt(one ** 2 + two ** 2)])
    _, devices = noise.device_densities(names, data)
    assert sorted(devices) == ["r.x.rt", "r.x.rt1"]
