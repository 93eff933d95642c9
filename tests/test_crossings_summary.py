import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings_summary  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


def summarize(tmp_path, *runs, folder=CASES):
    output = tmp_path / "summary.md"
    status = crossings_summary.main([str(folder), *runs, "-o", str(output)])
    return status, output


def test_run_figures_rows_and_netlists():
    run = crossings_summary.read_run(CASES / "mc_ss_cold_hi", "mc_ss_cold_hi")
    assert run["bench"] == "mc" and run["corner"] == "ss_cold_hi"
    assert run["exit"] == 0
    assert run["figures"]["kill_margin"] == [pytest.approx(8.7188)]
    assert run["figures"]["vref_mv"] == [pytest.approx(1229.2)]
    assert run["rows"] == [("kill_margin", "met on the schematic: 8.7188 (at least 4) at ss_cold_hi")]
    assert run["netlists"] == {"nr_core": "extracted", "nr_ls": "schematic"}
    assert crossings_summary.run_ok(run)


def test_figure_printed_twice_keeps_least_and_greatest():
    run = crossings_summary.read_run(CASES / "loop_ff_hot_lo", "loop_ff_hot_lo")
    assert run["figures"]["pm_deg"] == [pytest.approx(55.1), pytest.approx(80.5)]
    assert run["figures"]["ugf_mhz"] == [pytest.approx(1.02)]
    assert not crossings_summary.run_ok(run)


def test_range_of_three_fails(tmp_path):
    assert crossings_summary.parse_figures("pm_deg=55.1..60..80.5") is None
    assert crossings_summary.parse_figures("pm_deg=55.1..80.5")["pm_deg"] == [55.1, 80.5]


def test_bench_name_with_underscore():
    assert crossings_summary.split_run("seq_por_ff_passives_wcs") == ("seq_por", "ff_passives_wcs")
    with pytest.raises(crossings_summary.SummaryError):
        crossings_summary.split_run("seq_por_tt")


def test_level_shifter_corner_with_one_mos_type_slow():
    assert crossings_summary.split_run("ls_cross_sf_cold_hi") == ("ls_cross", "sf_cold_hi")
    assert crossings_summary.split_run("ls_cross_fs_cold_hi") == ("ls_cross", "fs_cold_hi")


def test_all_met_exits_zero(tmp_path):
    status, output = summarize(tmp_path, "mc_ss_cold_hi")
    assert status == 0
    assert "| ss_cold_hi | build/crossings/mc_ss_cold_hi | extracted nr_core; schematic nr_ls |" in output.read_text()


def test_failed_and_missed_runs_are_written_and_exit_one(tmp_path):
    status, output = summarize(tmp_path, "mc_ss_cold_hi", "loop_ff_hot_lo", "states_ss_hot_lo")
    text = output.read_text()
    assert status == 1
    assert "ran, a row missed" in text
    assert "pm_deg = 55.1..80.5" in text
    assert "failed (exit 1): ngspice: doAnalyses: DC:  Timestep too small;  vforce = 0.936" in text
    assert "see build/" not in text


def test_missing_run_fails(tmp_path):
    status, output = summarize(tmp_path, "mc_ss_cold_hi", "wake_ff_cold_hi")
    assert status == 2
    assert not output.exists()


def test_log_without_exit_status_fails(tmp_path):
    shutil.copytree(CASES / "mc_ss_cold_hi", tmp_path / "mc_ss_cold_hi")
    log = tmp_path / "mc_ss_cold_hi" / "sim.log"
    log.write_text("\n".join(log.read_text().splitlines()[:-1]) + "\n")
    status, _ = summarize(tmp_path, "mc_ss_cold_hi", folder=tmp_path)
    assert status == 2


def test_garbled_figure_fails(tmp_path):
    shutil.copytree(CASES / "mc_ss_cold_hi", tmp_path / "mc_ss_cold_hi")
    log = tmp_path / "mc_ss_cold_hi" / "sim.log"
    log.write_text(log.read_text().replace("kill_margin=8.7188", "kill_margin=8.7x"))
    with pytest.raises(crossings_summary.SummaryError):
        crossings_summary.read_run(tmp_path / "mc_ss_cold_hi", "mc_ss_cold_hi")


def test_run_of_another_bench_fails(tmp_path):
    shutil.copytree(CASES / "mc_ss_cold_hi", tmp_path / "loop_ss_cold_hi")
    with pytest.raises(crossings_summary.SummaryError):
        crossings_summary.read_run(tmp_path / "loop_ss_cold_hi", "loop_ss_cold_hi")


def test_runs_added_by_a_rows_values_are_all_read():
    run = crossings_summary.read_run(CASES / "states_ss_cold_hi", "states_ss_cold_hi")
    assert run["figures"]["vref_v"] == [pytest.approx(1.2293), pytest.approx(1.232)]
    assert run["figures"]["ileg_high_ua"] == [pytest.approx(2.1578), pytest.approx(3.3234)]
    assert run["rows"][0][0] == "false_states"
    assert crossings_summary.run_ok(run)


def test_one_failed_run_among_several_is_a_failure(tmp_path):
    folder = tmp_path / "states_ss_cold_hi"
    shutil.copytree(CASES / "states_ss_cold_hi", folder)
    log = folder / "sim.log"
    log.write_text(log.read_text().replace("vref_v=1.232, ileg_high_ua=3.3234",
                                           "ngspice: timestep too small; see run.log")
                   .replace("exit status 0", "exit status 1"))
    run = crossings_summary.read_run(folder, "states_ss_cold_hi")
    assert run["message"] == "ngspice: timestep too small"
    assert not crossings_summary.run_ok(run)
