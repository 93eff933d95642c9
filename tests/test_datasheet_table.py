import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_table as dt  # noqa: E402

CONFIG = """
[[spec]]
name = "vref"
figure = "wake.vref_v"
min = 1.15
max = 1.3
unit = "V"
about = "Vref"

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "margin"

[[spec]]
name = "model_vref"
figure = "model.vref_err_mv"
max = 3
unit = "mV"

[[spec]]
name = "model_params_current"
figure = "model.params_vref_err_mv"
max = 3
unit = "mV"
"""

VALUES = """row,where,value,unit,netlist
vref,tt,1.2215,V,schematic
vref,ss_cold,1.226,V,schematic
pm,tt,108.09,deg,schematic
pm,tt,88.5863,deg,schematic
pm,ff_hot tramp=1e-06,86.6,deg,schematic
pm,ff_hot tramp=1e-05,104.4,deg,schematic
"""


def write(tmp_path, config=CONFIG, values=VALUES):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    c = tmp_path / "signoff" / "needref.toml"
    c.write_text(config)
    v = tmp_path / "values.csv"
    v.write_text(values)
    return str(c), str(v)


def test_table_rows_corners_and_sources(tmp_path):
    text = dt.table([write(tmp_path)], "a run")
    lines = {line.split("|")[1].strip(): [c.strip() for c in line.split("|")[1:-1]]
             for line in text.splitlines() if line.startswith("| ") and "---" not in line}
    assert lines["vref"][2:6] == ["at least 1.15 and at most 1.3 V", "1.2215", "1.226", ""]
    assert lines["vref"][6] == "schematic, core extracted"
    # least and greatest, whichever comes first
    assert lines["pm"][3] == "88.586 to 108.09"
    assert lines["pm"][5] == "86.6 to 104.4"
    assert lines["model_vref"][6] == "model against schematic, core extracted"
    assert lines["model_vref"][3] == ""
    assert lines["model_params_current"][6] == "committed model parameters against schematic, core extracted"


def test_layout_rows(tmp_path):
    c, v = write(tmp_path, values=VALUES.replace("schematic", "layout"))
    assert "extracted core, other blocks schematic" in dt.table([(c, v)], "a run")


def test_missing_or_garbled_fails(tmp_path):
    c, v = write(tmp_path)
    with pytest.raises(dt.TableError):
        dt.table([(c, str(tmp_path / "none.csv"))], "a run")
    c, v = write(tmp_path, values=VALUES.replace("1.226", "1.2x6"))
    with pytest.raises(dt.TableError):
        dt.table([(c, v)], "a run")
    c, v = write(tmp_path, values="a,b\n1,2\n")
    with pytest.raises(dt.TableError):
        dt.table([(c, v)], "a run")


def test_bench_without_the_core(tmp_path):
    config = CONFIG + '''
[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
'''
    c, v = write(tmp_path, config=config)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "wake.sp").write_text("x1 a b c nr_top\n")
    (tmp_path / "benches" / "loop.sp").write_text("x1 a b nr_ls\n")
    text = dt.table([(c, v)], "a run")
    rows = {line.split("|")[1].strip(): line.split("|")[7].strip() for line in text.splitlines()
            if line.startswith("| ") and "---" not in line}
    assert rows["vref"] == "schematic, core extracted"
    assert rows["pm"] == "schematic (no core in the bench)"
    (tmp_path / "benches" / "loop.sp").unlink()
    with pytest.raises(dt.TableError):
        dt.table([(c, v)], "a run")
