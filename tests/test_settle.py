import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import settle  # noqa: E402

TAU = 1e-6
T_EN = 1e-6
FINAL = 1.22


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def wake_table(tmp_path, tau=TAU, t_ready=12e-6, current=30e-6):
    time = np.linspace(0, 30e-6, 30001)
    rise = np.clip(time - T_EN, 0, None)
    vref = FINAL * (1 - np.exp(-rise / tau))
    enable = np.where(time >= T_EN, 1.2, 0.0)
    ready = np.where(time >= t_ready, 1.2, 0.0)
    return write(tmp_path / "wake.dat", {
        "time": time, "v(vref)": vref, "v(en)": enable, "v(ready)": ready,
        "i(vdda)": np.full_like(time, -current),
    })


def test_wake_exponential(tmp_path):
    figures = settle.wake(wake_table(tmp_path))
    expected = TAU * np.log(1 / settle.BAND) * 1e6
    assert figures["t_vref_us"] == pytest.approx(expected, rel=1e-3)
    assert figures["t_ready_us"] == pytest.approx(11.0, abs=2e-3)
    assert figures["ready_margin_us"] == pytest.approx(11.0 - expected, abs=5e-3)
    assert figures["vref_v"] == pytest.approx(FINAL, rel=1e-6)
    assert figures["idda_ua"] == pytest.approx(30.0)


def test_wake_doubled_tau_doubles_time(tmp_path):
    single = settle.wake(wake_table(tmp_path, tau=TAU))["t_vref_us"]
    double = settle.wake(wake_table(tmp_path, tau=2 * TAU))["t_vref_us"]
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_wake_early_ready_gives_negative_margin(tmp_path):
    figures = settle.wake(wake_table(tmp_path, tau=2 * TAU, t_ready=3e-6))
    assert figures["ready_margin_us"] < 0


def test_wake_falling_enable_fails(tmp_path):
    time = np.linspace(0, 30e-6, 3001)
    path = write(tmp_path / "wake.dat", {
        "time": time, "v(vref)": np.full_like(time, FINAL),
        "v(en)": np.where(time >= T_EN, 0.0, 1.2), "v(ready)": np.zeros_like(time),
        "i(vdda)": np.full_like(time, -1e-6),
    })
    with pytest.raises(settle.MeasureError):
        settle.wake(path)


@pytest.mark.parametrize("first,second", [(0.05, 0.02), (0.02, 0.05)])
def test_last_entry_takes_the_later_excursion(first, second):
    time = np.linspace(0, 10, 10001)
    value = np.ones_like(time)
    value[(time > 2) & (time < 3)] += first
    value[(time > 6) & (time < 7)] -= second
    assert settle.last_entry(time, value, 1.0) == pytest.approx(7.0, abs=2e-3)


@pytest.mark.parametrize("first,second", [(0.3, 0.7), (0.7, 0.3)])
def test_rising_edge_takes_the_first_crossing(first, second):
    time = np.linspace(0, 10, 1001)
    value = np.where((time >= 2) & (time < 4), first, 0.0) + np.where(time >= 6, second, 0.0)
    level = 0.5
    expected = 2.0 if first > level else 6.0
    assert settle.rising_edge(time, value, level) == pytest.approx(expected, abs=0.02)


def test_last_entry_fails_when_never_settled():
    time = np.linspace(0, 10, 101)
    with pytest.raises(settle.MeasureError):
        settle.last_entry(time, time, 5.0)


def ramp_tables(tmp_path, end, tramp=100e-6, vdd=3.3, delay=5e-6):
    ref_time = np.linspace(0, 30e-6, 3001)
    reference = write(tmp_path / "ref.dat", {"time": ref_time, "v(vref)": np.full_like(ref_time, FINAL)})
    time = np.linspace(0, tramp + 40e-6, 20001)
    supply = np.clip(time / tramp, 0, 1) * vdd
    t_zero = tramp * 3.0 / vdd
    vref = np.where(time < t_zero + delay, 0.5 * end, end)
    table = write(tmp_path / "ramp.dat", {"time": time, "v(vref)": vref, "v(vdda)": supply})
    return reference, table, t_zero


def test_ramp_delay_from_three_volts(tmp_path):
    reference, table, _ = ramp_tables(tmp_path, FINAL)
    assert settle.ramp(reference, table)["t_vref_us"] == pytest.approx(5.0, abs=0.01)


def test_ramp_crossing_at_low_supply(tmp_path):
    reference, table, _ = ramp_tables(tmp_path, FINAL, vdd=3.0)
    figures = settle.ramp(reference, table)
    assert figures["t_vref_us"] == pytest.approx(5.0 + 1e-3 / 3.0 * 100, abs=0.05)


def test_ramp_stuck_core_fails(tmp_path):
    reference, table, _ = ramp_tables(tmp_path, 0.1)
    with pytest.raises(settle.MeasureError):
        settle.ramp(reference, table)


def test_ramp_reference_out_of_range_fails(tmp_path):
    time = np.linspace(0, 30e-6, 301)
    reference = write(tmp_path / "ref.dat", {"time": time, "v(vref)": np.full_like(time, 0.1)})
    _, table, _ = ramp_tables(tmp_path, 0.1)
    with pytest.raises(settle.MeasureError):
        settle.ramp(reference, table)


def test_missing_file_fails(tmp_path):
    assert settle.main(["wake", str(tmp_path / "none.dat")]) == 1


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 30e-6, 301)
    path = write(tmp_path / "wake.dat", {"time": time, "v(vref)": time})
    with pytest.raises(settle.MeasureError):
        settle.wake(path)


def test_garbled_number_fails(tmp_path):
    path = Path(wake_table(tmp_path))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert settle.main(["wake", str(path)]) == 1


def creeping_wake(tmp_path, slope, tau=TAU):
    time = np.linspace(0, 30e-6, 30001)
    rise = np.clip(time - T_EN, 0, None)
    vref = FINAL * (1 - np.exp(-rise / tau)) + slope * rise
    enable = np.where(time >= T_EN, 1.2, 0.0)
    return write(tmp_path / "wake.dat", {
        "time": time, "v(vref)": vref, "v(en)": enable, "v(ready)": np.where(time >= 12e-6, 1.2, 0.0),
        "i(vdda)": np.full_like(time, -30e-6),
    })


@pytest.mark.parametrize("slope", [0.8e3, -0.8e3])
def test_wake_creeping_to_its_end_fails(tmp_path, slope):
    with pytest.raises(settle.MeasureError, match="drift"):
        settle.wake(creeping_wake(tmp_path, slope))


def test_wake_slow_drift_under_the_limit_passes(tmp_path):
    limit = settle.BAND * FINAL / settle.HORIZON
    figures = settle.wake(creeping_wake(tmp_path, 0.5 * limit))
    assert figures["vref_v"] == pytest.approx(FINAL + 0.5 * limit * 28e-6, rel=1e-4)


def test_wake_peak_is_the_highest_value_after_enable(tmp_path):
    time = np.linspace(0, 30e-6, 30001)
    vref = np.where(time >= T_EN, FINAL, 0.0)
    vref[(time > 3e-6) & (time < 3.5e-6)] = 1.31
    vref[time < 0.5e-6] = 1.5
    path = write(tmp_path / "wake.dat", {
        "time": time, "v(vref)": vref, "v(en)": np.where(time >= T_EN, 1.2, 0.0),
        "v(ready)": np.where(time >= 12e-6, 1.2, 0.0), "i(vdda)": np.full_like(time, -30e-6),
    })
    assert settle.wake(path)["vref_peak_v"] == pytest.approx(1.31)


def test_wake_ready_falling_before_the_end_fails(tmp_path):
    time = np.linspace(0, 30e-6, 30001)
    path = write(tmp_path / "wake.dat", {
        "time": time, "v(vref)": np.where(time >= T_EN, FINAL, 0.0),
        "v(en)": np.where(time >= T_EN, 1.2, 0.0),
        "v(ready)": np.where((time >= 12e-6) & (time < 20e-6), 1.2, 0.0),
        "i(vdda)": np.full_like(time, -30e-6),
    })
    with pytest.raises(settle.MeasureError, match="READY"):
        settle.wake(path)


def dip_table(tmp_path, delay, vdd=3.3, vdip=0.9, end=FINAL, before=FINAL):
    time = np.linspace(0, 67e-6, 67001)
    supply = np.interp(time, [0, 1e-6, 20e-6, 21e-6, 41e-6, 42e-6, 67e-6],
                       [0, vdd, vdd, vdip, vdip, vdd, vdd])
    t_back = 41e-6 + 1e-6 * (min(3.0, vdd - 1e-3) - vdip) / (vdd - vdip)
    vref = np.where(time < 21e-6, before, 0.2)
    vref = np.where(time >= t_back + delay, end, vref)
    return write(tmp_path / "dip.dat", {"time": time, "v(vref)": vref, "v(vdda)": supply}), t_back


def test_dip_delay_from_the_return_through_three_volts(tmp_path):
    path, _ = dip_table(tmp_path, 7e-6)
    figures = settle.dip(path)
    assert figures["t_vref_us"] == pytest.approx(7.0, abs=0.01)
    assert figures["vdda_min_v"] == pytest.approx(0.9)
    assert figures["vref_before_v"] == pytest.approx(FINAL)


def test_dip_doubled_delay_doubles_time(tmp_path):
    single = settle.dip(dip_table(tmp_path, 4e-6)[0])["t_vref_us"]
    double = settle.dip(dip_table(tmp_path, 8e-6)[0])["t_vref_us"]
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_dip_at_low_supply_crosses_just_below_the_top(tmp_path):
    path, t_back = dip_table(tmp_path, 5e-6, vdd=3.0)
    assert settle.dip(path)["t_vref_us"] == pytest.approx(5.0, abs=0.01)
    assert t_back == pytest.approx(41e-6 + 1e-6 * 2.099 / 2.1)


@pytest.mark.parametrize("first,second", [(0.02, 0.05), (0.05, 0.02)])
def test_dip_takes_the_later_excursion(tmp_path, first, second):
    path, t_back = dip_table(tmp_path, 2e-6)
    table = np.genfromtxt(path, names=True)
    time = table["time"]
    vref = table["vvref"]
    vref[(time > t_back + 4e-6) & (time < t_back + 5e-6)] += first
    vref[(time > t_back + 9e-6) & (time < t_back + 10e-6)] -= second
    write(tmp_path / "dip.dat", {"time": time, "v(vref)": vref, "v(vdda)": table["vvdda"]})
    assert settle.dip(str(tmp_path / "dip.dat"))["t_vref_us"] == pytest.approx(10.0, abs=0.01)


def test_dip_without_a_dip_fails(tmp_path):
    path, _ = dip_table(tmp_path, 5e-6, vdip=3.2)
    with pytest.raises(settle.MeasureError, match="dips"):
        settle.dip(path)


def test_dip_ending_away_from_the_value_before_fails(tmp_path):
    path, _ = dip_table(tmp_path, 5e-6, end=0.98 * FINAL)
    with pytest.raises(settle.MeasureError, match="before the dip"):
        settle.dip(path)


def test_dip_supply_not_back_fails(tmp_path):
    time = np.linspace(0, 67e-6, 6701)
    supply = np.interp(time, [0, 1e-6, 20e-6, 21e-6], [0, 3.3, 3.3, 0.9])
    path = write(tmp_path / "dip.dat", {"time": time, "v(vref)": np.full_like(time, FINAL),
                                        "v(vdda)": supply})
    with pytest.raises(settle.MeasureError, match="ends below"):
        settle.dip(path)


def test_dip_missing_column_fails(tmp_path):
    time = np.linspace(0, 67e-6, 671)
    path = write(tmp_path / "dip.dat", {"time": time, "v(vref)": np.full_like(time, FINAL)})
    assert settle.main(["dip", path]) == 1


READY_AFTER = 12.25e-6


def restart_table(tmp_path, tau=TAU, t_low=50e-9, before=FINAL, t_fall=21e-6, end_high=True, tau_wake=TAU):
    time = np.linspace(0, 37e-6, 37001)
    t_back = t_fall + t_low
    rise = np.clip(time - T_EN, 0, None)
    again = np.clip(time - t_back, 0, None)
    vref = np.where(time < t_fall, before * (1 - np.exp(-rise / tau_wake)), FINAL * (1 - np.exp(-again / tau)))
    enable = np.where((time >= T_EN) & ((time < t_fall) | (time >= t_back)), 1.2, 0.0)
    if not end_high:
        enable[time >= 30e-6] = 0.0
    path = write(tmp_path / "restart.dat", {"time": time, "v(vref)": vref, "v(en)": enable})
    return path, t_back


def test_restart_exponential(tmp_path):
    path, _ = restart_table(tmp_path)
    figures = settle.restart(path, READY_AFTER)
    expected = TAU * np.log(1 / settle.BAND) * 1e6
    assert figures["t_vref_us"] == pytest.approx(expected, rel=2e-3)
    assert figures["ready_margin_us"] == pytest.approx(12.25 - expected, abs=5e-3)
    assert figures["t_low_us"] == pytest.approx(0.05, abs=2e-3)
    assert figures["vref_before_v"] == pytest.approx(FINAL, rel=1e-6)
    assert figures["vref_least_v"] == pytest.approx(0.0, abs=1e-3)


def test_restart_doubled_tau_doubles_time(tmp_path):
    single = settle.restart(restart_table(tmp_path, tau=TAU)[0], READY_AFTER)["t_vref_us"]
    double = settle.restart(restart_table(tmp_path, tau=2 * TAU)[0], READY_AFTER)["t_vref_us"]
    assert double == pytest.approx(2 * single, rel=2e-3)


def test_restart_slow_recovery_gives_negative_margin(tmp_path):
    figures = settle.restart(restart_table(tmp_path, tau=3 * TAU)[0], 12.25e-6 / 2)
    assert figures["ready_margin_us"] < 0


def test_restart_time_counts_from_the_return(tmp_path):
    short = settle.restart(restart_table(tmp_path, t_low=20e-9)[0], READY_AFTER)["t_vref_us"]
    long = settle.restart(restart_table(tmp_path, t_low=1e-6)[0], READY_AFTER)["t_vref_us"]
    assert short == pytest.approx(long, abs=2e-3)


@pytest.mark.parametrize("first,second", [(0.02, 0.05), (0.05, 0.02)])
def test_restart_takes_the_later_excursion(tmp_path, first, second):
    path, t_back = restart_table(tmp_path, tau=0.2 * TAU)
    table = np.genfromtxt(path, names=True)
    time, vref = table["time"], table["vvref"]
    vref[(time > t_back + 4e-6) & (time < t_back + 5e-6)] += first
    vref[(time > t_back + 8e-6) & (time < t_back + 9e-6)] -= second
    write(tmp_path / "restart.dat", {"time": time, "v(vref)": vref, "v(en)": table["ven"]})
    figures = settle.restart(str(tmp_path / "restart.dat"), READY_AFTER)
    assert figures["t_vref_us"] == pytest.approx(9.0, abs=0.01)


def test_restart_unsettled_before_the_fall_fails(tmp_path):
    path, _ = restart_table(tmp_path, tau_wake=4 * TAU, t_fall=10e-6)
    with pytest.raises(settle.MeasureError, match="drift"):
        settle.restart(path, READY_AFTER)


def test_restart_value_before_out_of_range_fails(tmp_path):
    path, _ = restart_table(tmp_path, before=1.0)
    with pytest.raises(settle.MeasureError, match="outside"):
        settle.restart(path, READY_AFTER)


def test_restart_en_low_at_the_end_fails(tmp_path):
    path, _ = restart_table(tmp_path, end_high=False)
    with pytest.raises(settle.MeasureError, match="EN is low"):
        settle.restart(path, READY_AFTER)


def test_restart_without_a_fall_fails(tmp_path):
    time = np.linspace(0, 37e-6, 3701)
    path = write(tmp_path / "restart.dat", {"time": time, "v(vref)": FINAL * (1 - np.exp(-np.clip(time - T_EN, 0, None) / TAU)),
                                            "v(en)": np.where(time >= T_EN, 1.2, 0.0)})
    with pytest.raises(settle.MeasureError, match="falling"):
        settle.restart(path, READY_AFTER)


def test_restart_missing_column_fails(tmp_path):
    time = np.linspace(0, 37e-6, 371)
    path = write(tmp_path / "restart.dat", {"time": time, "v(vref)": np.full_like(time, FINAL)})
    assert settle.main(["restart", path, "--ready-after", "12.25e-6"]) == 1


def test_restart_garbled_number_fails(tmp_path):
    path, _ = restart_table(tmp_path)
    text = Path(path).read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    Path(path).write_text("\n".join(text) + "\n")
    assert settle.main(["restart", path, "--ready-after", "12.25e-6"]) == 1
