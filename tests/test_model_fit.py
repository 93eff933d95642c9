import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import fit  # noqa: E402
import model_bench  # noqa: E402

TEMPS = np.arange(-40, 86, 5, dtype=float)
SUPPLY = {"k0": 3.6e-5, "fz": 1.4e3, "fp3": 2e6, "fz2": 9e5, "qz": 5.0, "fp2": 1.9e5, "qp": 0.75}


def test_temperature_fit_recovers_known_coefficients():
    curve = fit.vref_of_temp(TEMPS, 1.2215, 2e-6, 8e-6)
    got = fit.fit_temperature(TEMPS, curve)
    assert got["v0"] == pytest.approx(1.2215, abs=1e-9)
    assert got["a1"] == pytest.approx(2e-6, rel=1e-6)
    assert got["a2"] == pytest.approx(8e-6, rel=1e-6)


def test_temperature_fit_keeps_the_curvature_sign():
    for a2 in (8e-6, -8e-6):
        got = fit.fit_temperature(TEMPS, fit.vref_of_temp(TEMPS, 1.2, 0.0, a2))
        assert got["a2"] == pytest.approx(a2, rel=1e-6)
    # concave for a positive a2: the ends lie below the middle
    curve = fit.vref_of_temp(TEMPS, 1.2, 0.0, 8e-6)
    assert curve[0] < curve[13] and curve[-1] < curve[13]


def test_temperature_fit_needs_its_three_points():
    with pytest.raises(fit.FitError):
        fit.fit_temperature(TEMPS[1:], np.ones(len(TEMPS) - 1))
    with pytest.raises(fit.FitError):
        fit.fit_temperature(TEMPS, np.ones(len(TEMPS) - 1))
    values = np.ones(len(TEMPS))
    values[3] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_temperature(TEMPS, values)


def test_box_tc():
    # 1.5 mV over 125 C at 1.2 V: 10 ppm/C
    assert fit.box_tc_ppm([1.2 - 0.00075, 1.2, 1.2 + 0.00075], 125.0) == pytest.approx(10.0, rel=1e-9)


def test_supply_fit_recovers_known_poles_and_zeros():
    freq = np.logspace(0, 7, 141)
    got, err_db = fit.fit_supply(freq, fit.supply_response(freq, **SUPPLY))
    assert err_db < 0.01
    for name in ("k0", "fz", "fp2", "qp"):
        assert got[name] == pytest.approx(SUPPLY[name], rel=0.01)


def test_supply_fit_keeps_a_negative_gain():
    freq = np.logspace(0, 7, 141)
    params = dict(SUPPLY, k0=-3.6e-5)
    got, _ = fit.fit_supply(freq, fit.supply_response(freq, **params))
    assert got["k0"] == pytest.approx(-3.6e-5, rel=0.01)


def test_supply_fit_rejects_garbled_runs():
    freq = np.logspace(0, 7, 141)
    h = fit.supply_response(freq, **SUPPLY)
    with pytest.raises(fit.FitError):
        fit.fit_supply(freq[::-1], h)
    bad = h.copy()
    bad[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_supply(freq, bad)
    with pytest.raises(fit.FitError):
        fit.fit_supply(freq[:10], h[:10])


def test_psrr_db_reads_the_gain_with_its_sign():
    freq = np.logspace(0, 7, 141)
    h = np.full(len(freq), 1e-4, dtype=complex)
    assert fit.psrr_db(freq, h, 1e3) == pytest.approx(80.0)


def wake_curve(tau, t_en=1e-6, final=1.22, stop=26e-6, n=1.0):
    time = np.linspace(0, stop, 26001)
    vref = fit.wake_response(time, t_en, tau, final, n)
    en = np.where(time >= t_en, 1.2, 0.0)
    return time, vref, en


def test_wake_fit_gives_the_time_constant():
    time, vref, en = wake_curve(1.3e-6)
    params, t_vref, t_en, final = fit.fit_wake(time, vref, en, 0.6)
    assert t_vref == pytest.approx(1.3e-6 * math.log(200), rel=0.002)
    assert params["tau_wake"] == pytest.approx(1.3e-6, rel=0.002)
    assert final == pytest.approx(1.22, rel=1e-4)
    assert params["n_wake"] == pytest.approx(1.0, rel=0.01)
    # twice the time constant is told apart; its final window is 1e-4 short of settled
    slow = fit.fit_wake(*wake_curve(2.6e-6), 0.6)[0]["tau_wake"]
    assert slow == pytest.approx(2.6e-6, rel=0.005)


def test_wake_fit_finds_the_exponent():
    # a start-up that holds VREF near zero, then a fast rise: n = 200
    params, t_vref, _, _ = fit.fit_wake(*wake_curve(0.65e-6, n=200.0), 0.6)
    assert params["n_wake"] == pytest.approx(200.0, rel=0.02)
    assert params["tau_wake"] == pytest.approx(0.65e-6, rel=0.01)
    assert t_vref == pytest.approx(fit.tau_for(t_vref, 200.0) * -math.log(1 - 0.995 ** (1 / 200)), rel=1e-9)
    # a half-way point of the fitted curve sits where the synthetic one does
    time = np.linspace(0, 26e-6, 26001)
    model = fit.wake_response(time, 1e-6, params["tau_wake"], 1.22, params["n_wake"])
    assert np.max(np.abs(model - fit.wake_response(time, 1e-6, 0.65e-6, 1.22, 200.0))) < 0.01


def test_wake_fit_fails_without_an_edge_or_settled_end():
    time, vref, en = wake_curve(1.3e-6)
    with pytest.raises(fit.FitError):
        fit.fit_wake(time, vref, np.zeros(len(time)), 0.6)
    with pytest.raises(fit.FitError):
        fit.fit_wake(time, 0.1 * vref, en, 0.6)
    rising = vref + np.linspace(0, 0.05, len(time))
    with pytest.raises(fit.FitError):
        fit.fit_wake(time, rising, en, 0.6)


def test_parameter_file_round_trip_and_garbled(tmp_path):
    params = {name: float(index + 1) for index, name in enumerate(fit.PARAM_NAMES)}
    path = tmp_path / "p.txt"
    fit.write_params(path, params, "a test")
    assert fit.read_params(path) == params
    assert "nrmodel needref vdd0=1 " in fit.model_card(params)
    with pytest.raises(fit.FitError):
        fit.read_params(tmp_path / "missing.txt")
    path.write_text(path.read_text().replace("tau_wake 13", "tau_wake x13"))
    with pytest.raises(fit.FitError):
        fit.read_params(path)
    path.write_text("v0 1.2\n")
    with pytest.raises(fit.FitError):
        fit.read_params(path)


def test_bench_reads_tagged_lines_and_fails_on_garbled():
    rows = model_bench.tagged_lines("blk temp -40 1.221 2.3e-6\nnoise\nblk op 3.3 1.2 3e-6 4e-5\n", "blk")
    assert rows["temp"] == [[-40.0, 1.221, 2.3e-6]]
    assert rows["op"] == [[3.3, 1.2, 3e-6, 4e-5]]
    with pytest.raises(model_bench.BenchError):
        model_bench.tagged_lines("blk temp -40 1.2x21 2e-6\n", "blk")


def test_bench_table_fails_on_missing_or_ragged(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(tmp_path / "none.dat", 3)
    path = tmp_path / "t.dat"
    path.write_text("time a b\n0 1 2\n1 2\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(path, 3)
    path.write_text("time a b\n0 1 2\n1 2 3\n")
    assert model_bench.read_table(path, 3).shape == (2, 3)


def test_sweep_summary_reads_known_tables():
    import model_sweeps
    temps = np.column_stack([np.arange(-40, 126, 1.0), np.full(166, 1.2)])
    temps[-1, 1] = 1.19  # 125 C, past the fit
    freq = np.logspace(0, 8, 401)
    h = np.full(len(freq), 1e-4, dtype=complex)
    h[freq > 2e7] = 1e-2
    ac = np.column_stack([freq, h.real, h.imag])
    row = model_sweeps.summarise("tt", temps, ac)
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1] == "1.20000 to 1.20000"
    assert cells[2] == "1.19000 to 1.20000"
    assert float(cells[4]) == pytest.approx(80.0)
    assert float(cells[7]) == pytest.approx(40.0)


def test_committed_drift_compares_settling_times(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    fresh = {name: 1.0 for name in fit.PARAM_NAMES}
    fresh.update(tau_wake=0.65e-6, n_wake=200.0)
    assert model_bench.committed_drift(fresh, "tt") is None
    (tmp_path / "model" / "params").mkdir(parents=True)
    committed = dict(fresh)
    # the same settling time by another pair: no drift
    committed.update(n_wake=1.0, tau_wake=fit.tau_for(6.886e-6, 1.0))
    fresh["tau_wake"] = fit.tau_for(6.886e-6, 200.0)
    fit.write_params(tmp_path / "model" / "params" / "tt.txt", committed, "test")
    assert model_bench.committed_drift(fresh, "tt") == pytest.approx(0.0, abs=1e-6)
    # a committed file 10 % slower reads +10, and 10 % faster -10
    for scale, drift in ((1.1, 10.0), (0.9, -10.0)):
        committed["tau_wake"] = scale * fit.tau_for(6.886e-6, 1.0)
        fit.write_params(tmp_path / "model" / "params" / "tt.txt", committed, "test")
        assert model_bench.committed_drift(fresh, "tt") == pytest.approx(drift, rel=1e-6)
    (tmp_path / "model" / "params" / "tt.txt").write_text("tau_wake 1e-6\n")
    assert model_bench.committed_drift(fresh, "tt") is None
