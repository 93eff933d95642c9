import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"

CLEAN = {
    "setup_slow.rpt": "setup_slow.rpt",
    "setup_fast.rpt": "setup_fast.rpt",
    "hold_slow.rpt": "hold_slow.rpt",
    "hold_fast.rpt": "hold_fast.rpt",
    "constraints_slow.rpt": "constraints.rpt",
    "constraints_fast.rpt": "constraints.rpt",
    "drc.rpt": "drc.rpt",
    "checks.log": "checks.log",
}


def reports(tmp_path, swap=None):
    """A report folder of the clean run, with some files replaced by other cases or left out (None)."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    files = {**CLEAN, **(swap or {})}
    for name, case in files.items():
        if case is not None:
            shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def garble(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_known_slacks(tmp_path):
    result = flow_figures.figures(reports(tmp_path))
    assert result["setup_slack_slow_ns"] == 24.158
    assert result["setup_slack_fast_ns"] == 24.650
    assert result["hold_slack_slow_ns"] == 0.380
    assert result["hold_slack_fast_ns"] == 0.131
    assert result["setup_slack_ns"] == 24.158
    assert result["hold_slack_ns"] == 0.131
    assert result["violations"] == 0


def test_worst_path_of_a_report():
    assert flow_figures.worst_slack(CASES / "setup_slow.rpt", "max") == 24.158
    assert flow_figures.worst_slack(CASES / "hold_fast.rpt", "min") == 0.131


@pytest.mark.parametrize("slow, fast", [("setup_slow.rpt", "setup_fast.rpt"),
                                        ("setup_fast.rpt", "setup_slow.rpt")])
def test_worst_setup_either_order(tmp_path, slow, fast):
    result = flow_figures.figures(reports(tmp_path, {"setup_slow.rpt": slow, "setup_fast.rpt": fast}))
    assert result["setup_slack_ns"] == 24.158
    assert {result["setup_slack_slow_ns"], result["setup_slack_fast_ns"]} == {24.158, 24.650}


@pytest.mark.parametrize("slow, fast", [("hold_slow.rpt", "hold_fast.rpt"),
                                        ("hold_fast.rpt", "hold_slow.rpt")])
def test_worst_hold_either_order(tmp_path, slow, fast):
    result = flow_figures.figures(reports(tmp_path, {"hold_slow.rpt": slow, "hold_fast.rpt": fast}))
    assert result["hold_slack_ns"] == 0.131


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_negative_slack_keeps_its_sign(tmp_path, corner):
    folder = reports(tmp_path, {f"setup_{corner}.rpt": "setup_violated.rpt",
                                f"hold_{corner}.rpt": "hold_violated.rpt"})
    result = flow_figures.figures(folder)
    assert result["setup_slack_ns"] == -0.412
    assert result["hold_slack_ns"] == -0.052
    assert result[f"setup_slack_{corner}_ns"] == -0.412


def test_violations_add_up(tmp_path):
    result = flow_figures.figures(reports(tmp_path, {"drc.rpt": "drc_two.rpt", "checks.log": "checks_dirty.log"}))
    assert result["drc_violations"] == 2
    assert result["antenna_violations"] == 3
    assert result["unrouted_nets"] == 1
    assert result["violations"] == 6


def test_known_areas(tmp_path):
    clean = flow_figures.figures(reports(tmp_path / "clean"))
    assert clean["die_area_um2"] == pytest.approx(9025.0)
    assert clean["core_area_um2"] == pytest.approx(59.52 * 56.7)
    assert clean["cell_area_um2"] == pytest.approx(830.995)
    assert clean["cells"] == 46
    dirty = flow_figures.figures(reports(tmp_path / "dirty", {"drc.rpt": "drc_two.rpt", "checks.log": "checks_dirty.log"}))
    # unequal width and height: a swapped coordinate would give another area
    assert dirty["die_area_um2"] == pytest.approx(8000.0)
    assert dirty["core_area_um2"] == pytest.approx(4800.0)
    assert dirty["cells"] == 40


def test_printed_figures(tmp_path, capsys):
    assert flow_figures.main([str(reports(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 24.158" in lines
    assert "hold_slack_ns = 0.131" in lines
    assert "violations = 0" in lines
    assert "die_area_um2 = 9025.000" in lines
    assert "cell_area_um2 = 830.995" in lines


@pytest.mark.parametrize("missing", sorted(CLEAN))
def test_missing_report_fails(tmp_path, capsys, missing):
    folder = reports(tmp_path, {missing: None})
    assert flow_figures.main([str(folder)]) == 1
    assert capsys.readouterr().out == ""


GARBLED = [
    ("setup_slow.rpt", "24.158   slack (MET)", "24.1.58   slack (MET)"),
    ("setup_slow.rpt", "24.158   slack (MET)", "-24.158   slack (MET)"),
    ("hold_fast.rpt", "Path Type: min", "Path Type: max"),
    ("hold_fast.rpt", "0.131   slack (MET)", "slack not computed"),
    ("constraints_slow.rpt", "Found 0 unannotated", "Found 2 unannotated"),
    ("constraints_fast.rpt", "Found 0 partially", "Warning: There is 1 unclocked register/latch pin.\nFound 0 partially"),
    ("checks.log", "[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0002] Found net violations."),
    ("checks.log", "unrouted nets: 0 of 48", "unrouted nets: 1 of 48"),
    ("checks.log", "drc markers: 0", "drc markers: 2"),
    ("checks.log", "die box um: 0.000 0.000 95.000 95.000\n", ""),
    ("checks.log", "cell area um2: 830.995 in 46 cells", "cell area um2: 830.995"),
    ("checks.log", "core box um: 17.760", "core box um: 177.760"),
    ("checks.log", "cell area um2: 830.995 in 46", "cell area um2: 8300.995 in 46"),
]


@pytest.mark.parametrize("name, old, new", GARBLED)
def test_garbled_report_fails(tmp_path, capsys, name, old, new):
    folder = reports(tmp_path)
    garble(folder, name, old, new)
    assert flow_figures.main([str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_no_paths_fails(tmp_path):
    folder = reports(tmp_path)
    (folder / "setup_fast.rpt").write_text("No paths found.\n")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(folder)


def test_unknown_drc_line_fails(tmp_path):
    folder = reports(tmp_path, {"drc.rpt": "drc_two.rpt", "checks.log": "checks_dirty.log"})
    garble(folder, "drc.rpt", "violation type: Short", "violation: Short")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(folder)
