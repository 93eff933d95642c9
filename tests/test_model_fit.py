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


def test_crossings_both_edges():
    time = np.linspace(0, 10e-6, 1001)
    en = np.where((time > 1e-6) & (time < 4e-6), 1.2, 0.0)
    en[time > 4.5e-6] = 1.2
    edges = fit.crossings(time, en, 0.6)
    assert [rising for _, rising in edges] == [True, False, True]
    assert [t for t, _ in edges] == pytest.approx([1.005e-6, 3.995e-6, 4.505e-6], abs=1e-9)
    assert fit.crossings(time, np.zeros(len(time)), 0.6) == []


def restart_time(t_cold, tau, depth, recover, x_fall, t_low):
    # x = 1 - (1 - x0) exp(-t / tau) from x0 reaches the settled state (1 - x0) times later
    x0 = -depth * x_fall * math.exp(-t_low / recover)
    return t_cold + tau * math.log(1 - x0)


def test_power_down_fit_recovers_depth_and_recovery():
    tau, t_cold, x_fall = 0.6e-6, 6.6e-6, 0.993
    pulses = [(t_low, restart_time(t_cold, tau, 2.5, 4e-6, x_fall, t_low)) for t_low in (0.5e-6, 2e-6)]
    # either order of the two runs
    for runs in (pulses, pulses[::-1]):
        got = fit.fit_power_down(t_cold, tau, x_fall, runs)
        assert got["pd_depth"] == pytest.approx(2.5, rel=1e-9)
        assert got["tau_recover"] == pytest.approx(4e-6, rel=1e-9)
    for t_low, t_vref in pulses:
        assert fit.restart_settle_time(t_cold, tau, 2.5, 4e-6, x_fall, t_low) == pytest.approx(t_vref, rel=1e-12)
    # the restart 0.74 us slower than the cold start: depth e^(0.74 / 0.6) - 1 = 2.433 at EN's fall
    assert fit.restart_depth(0.74e-6, 0.6e-6) == pytest.approx(2.43265, rel=1e-5)


def test_power_down_fit_without_recovery_or_hold():
    tau, t_cold = 0.6e-6, 6.6e-6
    # both restarts as slow: no recovery seen, the depth of both kept
    got = fit.fit_power_down(t_cold, tau, 1.0, [(0.5e-6, 7.3e-6), (2e-6, 7.3e-6)])
    assert got["tau_recover"] == fit.TAU_RECOVER_MAX
    assert got["pd_depth"] == pytest.approx(math.expm1(0.7 / 0.6), rel=1e-9)
    # the longer one slower: the depth of their mean settling time, 0.05 us from each, in either order
    for runs in ([(0.5e-6, 7.2e-6), (2e-6, 7.3e-6)], [(2e-6, 7.3e-6), (0.5e-6, 7.2e-6)]):
        got = fit.fit_power_down(t_cold, tau, 1.0, runs)
        assert got["pd_depth"] == pytest.approx(math.expm1(0.65 / 0.6), rel=1e-9)
        assert got["tau_recover"] == fit.TAU_RECOVER_MAX
    # the shorter one faster than the cold start and the longer one slower: the depth of their mean,
    # 6.55 us, 0.05 us faster than from zero, so a negative depth
    got = fit.fit_power_down(t_cold, tau, 1.0, [(0.5e-6, 6.4e-6), (2e-6, 6.7e-6)])
    assert got["pd_depth"] == pytest.approx(math.expm1(-0.05 / 0.6), rel=1e-9)
    assert got["pd_depth"] < 0
    # both faster than the cold one, in either order: the depth of their mean, 1.05 us faster
    for runs in ([(0.5e-6, 5.5e-6), (2e-6, 5.6e-6)], [(0.5e-6, 5.6e-6), (2e-6, 5.5e-6)]):
        got = fit.fit_power_down(t_cold, tau, 1.0, runs)
        assert got["pd_depth"] == pytest.approx(math.expm1(-1.05 / 0.6), rel=1e-9)
        assert got["tau_recover"] == fit.TAU_RECOVER_MAX
        # the model restarts 1.05 us faster than from zero after either EN-low time
        assert fit.restart_settle_time(t_cold, tau, got["pd_depth"], got["tau_recover"], 1.0, 0.5e-6) \
            == pytest.approx(5.55e-6, rel=1e-3)


def test_power_down_fit_rejects_garbled_runs():
    with pytest.raises(fit.FitError):
        fit.fit_power_down(6.6e-6, 0.6e-6, 0.99, [(0.5e-6, 7.3e-6)])
    with pytest.raises(fit.FitError):
        fit.fit_power_down(6.6e-6, 0.6e-6, 0.99, [(0.5e-6, 7.3e-6), (0.5e-6, 7.2e-6)])
    with pytest.raises(fit.FitError):
        fit.fit_power_down(6.6e-6, 0.6e-6, 0.0, [(0.5e-6, 7.3e-6), (2e-6, 7.2e-6)])
    with pytest.raises(fit.FitError):
        fit.fit_power_down(6.6e-6, 0.6e-6, 0.99, [(0.5e-6, 0.0), (2e-6, 7.2e-6)])


def pulse_table(t_again=4.5e-6, settle=7.3e-6, final=1.22):
    time = np.linspace(0, 32e-6, 32001)
    en = np.where(((time > 1e-6) & (time < 4e-6)) | (time > t_again), 1.2, 0.0)
    vref = fit.wake_response(time, t_again, fit.tau_for(settle, 1.0), final)
    return np.column_stack([time, vref, en])


def test_pulse_settle_reads_the_second_rise():
    got = model_bench.pulse_settle(pulse_table(), 1.2)
    assert got["t_low"] == pytest.approx(0.5e-6, abs=2e-9)
    assert got["t_rise"] == pytest.approx(1e-6, abs=2e-9)
    assert got["t_vref"] == pytest.approx(7.3e-6, rel=2e-3)
    # a later second rise moves the time it counts from, not the settling time
    assert model_bench.pulse_settle(pulse_table(t_again=6e-6), 1.2)["t_low"] == pytest.approx(2e-6, abs=2e-9)


def test_pulse_settle_needs_three_edges():
    table = pulse_table()
    table[:, 2] = np.where(table[:, 0] > 1e-6, 1.2, 0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.pulse_settle(table, 1.2)


def test_pulse_deck_replaces_its_parameters(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.param t_low=0.5u t_kick2=4.85u\nwrdata block_pulse.dat v(x)\n")
    name = model_bench.pulse_deck(str(tmp_path), "d.sp", 1, "block_pulse", ".param t_low=2e-06 t_kick2=6.35e-06")
    text = (tmp_path / name).read_text()
    assert ".param t_low=2e-06 t_kick2=6.35e-06" in text and "block_pulse_1.dat" in text
    assert "0.5u" not in text
    deck.write_text("title\nwrdata block_pulse.dat v(x)\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.pulse_deck(str(tmp_path), "d.sp", 1, "block_pulse", ".param t_low=2e-06")


def test_committed_params_missing_or_garbled(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    assert model_bench.committed_params("tt") is None
    (tmp_path / "model" / "params").mkdir(parents=True)
    # a file of the form before the power-down parameters
    (tmp_path / "model" / "params" / "tt.txt").write_text(
        "\n".join(f"{name} 1" for name in fit.PARAM_NAMES if name != "pd_depth") + "\n")
    assert model_bench.committed_params("tt") is None
    assert "pd_depth" in capsys.readouterr().err
    params = {name: float(index + 1) for index, name in enumerate(fit.PARAM_NAMES)}
    fit.write_params(tmp_path / "model" / "params" / "tt.txt", params, "test")
    assert model_bench.committed_params("tt") == params


def run_of(temp_vref, psrr_db, t_wake, t_pulses, vddd=1.2, codes=(1.1935, 1.2475), i0=3e-6):
    freq = np.logspace(0, 7, 141)
    h = np.full(len(freq), 10 ** (-psrr_db / 20), dtype=complex)
    time = np.linspace(0, 26e-6, 26001)
    wake = fit.wake_response(time, 1e-6, fit.tau_for(t_wake, 1.0), 1.22)
    return {"temp": np.asarray(temp_vref), "freq": freq, "h": h, "time": time, "vref": wake,
            "code": np.array([[0.0, codes[0]], [63.0, codes[1]]]),
            "iptat": fit.iptat_of_temp(TEMPS, i0, -1.7e-4),
            "en": np.where(time >= 1e-6, vddd, 0.0),
            "pulses": [pulse_table(t_again=4e-6 + t_low, settle=t) for t_low, t in zip((0.5e-6, 2e-6), t_pulses)]}


def test_committed_figures_known_errors():
    # transistors: 1.22 V with 1.5 mV of bow (10 ppm/C), 85 dB, wake 6.6 us, pulses 7.3 and 7.2 us
    bow = 1.22 + 1.5e-3 * (1 - ((TEMPS - 22.5) / 62.5) ** 2)
    block = run_of(bow, 85.0, 6.6e-6, (7.3e-6, 7.2e-6))
    block["temp"] = np.column_stack([TEMPS, bow, np.full(len(TEMPS), 3e-6)])
    extra = {"t_vref": 6.6e-6, "pulses": [model_bench.pulse_settle(t, 1.2) for t in block["pulses"]],
             "dynamic_error": None}
    # the committed model: 26 mV high (the buffer-gain case), twice the bow, 84 dB, 0.3 us early
    # after EN and 0.5 us early after the short pulse, 0.1 us late after the long one
    # its code 0 0.4 mV low and code 63 0.1 mV high, IPTAT 3 % high
    model = run_of(bow + 0.026 + (bow - 1.22), 84.0, 6.3e-6, (6.8e-6, 7.3e-6), codes=(1.1931, 1.2476),
                   i0=3.09e-6)
    got = model_bench.committed_figures(block, extra, model, 1.2)
    assert got["params_vref_err_mv"] == pytest.approx(27.5, rel=1e-3)
    assert got["params_trim_err_mv"] == pytest.approx(0.4, rel=1e-6)
    assert got["params_iptat_err_pct"] == pytest.approx(3.0, rel=1e-6)
    tc_block = fit.box_tc_ppm(bow, 125.0)
    assert got["params_tc_err_ppm"] == pytest.approx(fit.box_tc_ppm(model["temp"], 125.0) - tc_block)
    # twice the bow over a 2 % higher mean: 2 / 1.02 - 1 of the transistors' TC
    assert got["params_tc_err_ppm"] == pytest.approx(tc_block * (2 * 1.2207 / 1.2475 - 1), rel=0.01)
    assert got["params_psrr_err_db"] == pytest.approx(-1.0, abs=1e-9)
    assert got["params_wake_err_us"] == pytest.approx(-0.3, abs=0.01)
    assert got["params_pulse_err_us"] == pytest.approx([-0.5, 0.1], abs=0.01)


def test_figures_print_each_value(capsys):
    model_bench.print_figures({"a_mv": 1.5, "pulse_err_us": [-0.25, 0.125]})
    assert capsys.readouterr().out.splitlines() == ["a_mv = 1.5", "pulse_err_us = -0.25", "pulse_err_us = 0.125"]


def test_plot_model_counts_from_the_last_rise(tmp_path):
    import plot_model
    path = tmp_path / "pulse.dat"
    table = pulse_table(t_again=6e-6)
    np.savetxt(path, table, header="time v(vref) v(en)", comments="")
    time, vref = plot_model.from_last_rise(str(path), 0.6)
    assert time[np.argmin(np.abs(table[:, 0] - 6e-6))] == pytest.approx(0.0, abs=1e-3)
    assert vref[-1] == pytest.approx(1.22, rel=1e-4)
    table[:, 2] = 0.0
    np.savetxt(path, table, header="time v(vref) v(en)", comments="")
    with pytest.raises(model_bench.BenchError):
        plot_model.from_last_rise(str(path), 0.6)
    with pytest.raises(model_bench.BenchError):
        plot_model.from_last_rise(str(tmp_path / "none.dat"), 0.6)


# ---- trim and IPTAT ----

def test_trim_fit_refers_the_step_to_t0():
    # 0.85 mV a code at 27 C: at -40 C the step is 233.15/300.15 of that
    for temp in (27.0, -40.0, 85.0):
        vref = 1.22 + fit.trim_offset(np.array([0, 63]), temp, 0.85e-3)
        got = fit.fit_trim([0, 63], vref, temp)["s_code"]
        assert got == pytest.approx(0.85e-3, rel=1e-9)
    vref = 1.22 + fit.trim_offset(np.array([0, 63]), -40.0, 0.85e-3)
    assert vref[1] - vref[0] == pytest.approx(63 * 0.85e-3 * 233.15 / 300.15, rel=1e-9)
    # either order of the two codes, and a falling tap keeps its sign
    assert fit.fit_trim([63, 0], vref[::-1], -40.0)["s_code"] == pytest.approx(0.85e-3, rel=1e-9)
    assert fit.fit_trim([0, 63], vref[::-1], -40.0)["s_code"] == pytest.approx(-0.85e-3, rel=1e-9)
    # code 32 is the untrimmed tap: no move there, a step a code either side
    assert fit.trim_offset(32, 85.0, 1e-3) == 0.0
    assert fit.trim_offset(31, 27.0, 1e-3) == pytest.approx(-1e-3)


def test_trim_fit_rejects_garbled_codes():
    with pytest.raises(fit.FitError):
        fit.fit_trim([0], [1.19], 27.0)
    with pytest.raises(fit.FitError):
        fit.fit_trim([1, 63], [1.19, 1.25], 27.0)
    with pytest.raises(fit.FitError):
        fit.fit_trim([0, 0], [1.19, 1.25], 27.0)
    with pytest.raises(fit.FitError):
        fit.fit_trim([0, 63], [1.19, np.nan], 27.0)
    with pytest.raises(fit.FitError):
        fit.fit_trim([0, 63], [1.22, 1.22], 27.0)


def test_iptat_fit_recovers_known_current():
    for c1 in (-1.7e-4, 2e-4, 0.0):
        current = fit.iptat_of_temp(TEMPS, 3e-6, c1)
        got = fit.fit_iptat(TEMPS, current)
        assert got["i0"] == pytest.approx(3e-6, rel=1e-9)
        assert got["c1"] == pytest.approx(c1, abs=1e-12)
    # plain T/T0: 85 C gives 358.15/300.15 of the current at 27 C
    assert fit.iptat_of_temp(85.0, 3e-6, 0.0) == pytest.approx(3e-6 * 358.15 / 300.15, rel=1e-12)
    # the order of the points does not matter
    current = fit.iptat_of_temp(TEMPS, 3e-6, -1.7e-4)
    got = fit.fit_iptat(TEMPS[::-1], current[::-1])
    assert got["i0"] == pytest.approx(3e-6, rel=1e-9)


def test_iptat_fit_rejects_garbled_runs():
    current = fit.iptat_of_temp(TEMPS, 3e-6, -1.7e-4)
    with pytest.raises(fit.FitError):
        fit.fit_iptat(TEMPS, -current)
    with pytest.raises(fit.FitError):
        fit.fit_iptat(TEMPS[:2], current[:2])
    with pytest.raises(fit.FitError):
        fit.fit_iptat(TEMPS, current[1:])
    bad = current.copy()
    bad[4] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_iptat(TEMPS, bad)


def test_relative_error_takes_the_worst_point_either_way():
    reference = np.array([2.5e-6, 3e-6, 3.5e-6])
    assert fit.relative_error_pct(reference * [1.0, 1.0, 1.02], reference) == pytest.approx(2.0)
    assert fit.relative_error_pct(reference * [0.98, 1.0, 1.0], reference) == pytest.approx(2.0)
    assert fit.relative_error_pct(reference * [0.99, 1.0, 1.04], reference) == pytest.approx(4.0)
    assert fit.relative_error_pct(reference * [1.04, 1.0, 0.99], reference) == pytest.approx(4.0)
    with pytest.raises(fit.FitError):
        fit.relative_error_pct(reference[:2], reference)
    with pytest.raises(fit.FitError):
        fit.relative_error_pct(reference, np.zeros(3))


def test_trim_and_iptat_errors_of_the_bench():
    block = {"code": np.array([[0.0, 1.1935], [63.0, 1.2475]]), "iptat": np.array([2.5e-6, 3e-6])}
    # 0.3 mV low at code 0, 0.5 mV high at code 63, and the other way round
    for low, high, worst in ((-0.3e-3, 0.5e-3, 0.5), (0.5e-3, -0.3e-3, 0.5), (0.0, -0.2e-3, 0.2)):
        model = {"code": block["code"] + [[0.0, low], [0.0, high]], "iptat": block["iptat"] * 1.01}
        assert model_bench.trim_error_mv(block, model) == pytest.approx(worst, rel=1e-6)
        assert model_bench.iptat_error_pct(block, model) == pytest.approx(1.0, rel=1e-9)
    model = {"code": block["code"][::-1], "iptat": block["iptat"]}
    with pytest.raises(model_bench.BenchError):
        model_bench.trim_error_mv(block, model)
    with pytest.raises(model_bench.BenchError):
        model_bench.iptat_error_pct(block, {"iptat": block["iptat"][:1]})


def test_bench_reads_the_trim_codes():
    rows = model_bench.tagged_lines("blk code 0 193.5\nblk code 63 247.5\n", "blk")
    got = model_bench.code_rows(rows, "block run")
    assert got[:, 0].tolist() == [0.0, 63.0]
    assert got[:, 1] == pytest.approx([1.1935, 1.2475], abs=1e-12)
    for text in ("blk code 0 193.5\n", "blk code 63 247.5\nblk code 0 193.5\n", "blk code 0 193.5 1\nblk code 63 247.5\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.code_rows(model_bench.tagged_lines(text, "blk"), "block run")


def block_of(wake_vref=None):
    """A transistor run as block_runs returns it: a 1.22 V bow, the SUPPLY response, a 6.6 us wake."""
    bow = 1.22 + 1.5e-3 * (1 - ((TEMPS - 22.5) / 62.5) ** 2)
    block = run_of(bow, 85.0, 6.6e-6, (7.3e-6, 7.2e-6))
    block["h"] = fit.supply_response(block["freq"], *SUPPLY.values())
    block["temp"] = np.column_stack([TEMPS, bow, np.full(len(TEMPS), 3e-6)])
    block.update({"vdd0": 3.3, "idda0": 4.5e-5})
    if wake_vref is not None:
        block["vref"] = wake_vref
    return block


def test_fit_all_keeps_the_static_fits_when_the_wake_drifts():
    settled = block_of()
    params, extra = model_bench.fit_all(settled, 1.2, 27.0)
    assert extra["dynamic_error"] is None
    assert params["tau_wake"] == pytest.approx(fit.tau_for(6.6e-6, 1.0), rel=0.01)
    assert set(model_bench.DYNAMIC_NAMES) <= set(params)
    # the clamp fault's wake: still rising by 0.5 mV/us at its end
    drifting = block_of(settled["vref"] + 0.5e3 * settled["time"])
    params, extra = model_bench.fit_all(drifting, 1.2, 27.0)
    assert "drifts" in extra["dynamic_error"]
    assert not set(model_bench.DYNAMIC_NAMES) & set(params)
    assert params["v0"] == pytest.approx(fit.fit_temperature(TEMPS, settled["temp"][:, 1])["v0"], rel=1e-12)
    assert params["idda"] == 4.5e-5


def test_compare_gives_only_static_figures_without_a_wake_fit():
    block = block_of()
    params, extra = model_bench.fit_all(block, 1.2, 27.0)
    block["vdd"] = np.array([[3.0, 1.2199, 3e-6], [3.6, 1.2201, 3e-6]])
    block["ileg0"] = 3e-6
    model = dict(block, temp=block["temp"][:, 1] + 2e-3, vdd=block["vdd"], vref0=1.22,
                 iptat=block["iptat"])
    extra_static = {"supply_fit_db": 0.0, "dynamic_error": "the wake run still drifts"}
    got = model_bench.compare(block, model, params, extra_static, 1.2)
    assert got["vref_err_mv"] == pytest.approx(2.0, rel=1e-6)
    assert "t_vref_us" not in got and "pulse_err_us" not in got
    full = model_bench.compare(block, model, params, extra, 1.2)
    assert full["t_vref_err_us"] == pytest.approx(0.0, abs=0.01)
    assert full["vref_err_mv"] == pytest.approx(2.0, rel=1e-6)
