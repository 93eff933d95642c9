import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import area_estimate  # noqa: E402

NETLIST = """
.subckt nr_core A B
xm1 A B B B sg13_hv_nmos w=9u l=1u ng=1
xc1 A B cap_cmim w=9u l=9u
.ends nr_core
.subckt nr_inner A B
xq A B B B npn13G2 Nx=2 selft=0
.ends nr_inner
.subckt nr_block A B
xr A B B rppd w=1u l=8u b=0
xm2 A B B B sg13_hv_pmos w=20u l=4u ng=2
xi A B nr_inner
xcwa A B cap_cmim w=100u l=100u
.ends nr_block
"""


def test_known_areas():
    blocks = area_estimate.subckt_areas(NETLIST)
    # 10 x 2 + 10 x 10
    assert area_estimate.total(blocks, "nr_core") == pytest.approx(120.0)
    # rppd 2 x 10, pmos 2 fingers of 11 x 5, npn 2 units, the wire load left out
    assert area_estimate.total(blocks, "nr_block") == pytest.approx(20 + 110 + 2 * 6.3 * 6.71)


def test_script_scales_by_the_drawn_core(tmp_path):
    path = tmp_path / "n.sp"
    path.write_text(NETLIST)
    out = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "area_estimate.py"),
                          "--drawn", "240", "--block", "nr_block*2", str(path)],
                         capture_output=True, text=True, check=True).stdout
    assert "factor 2.000" in out
    assert f"estimate {2 * 2 * (130 + 2 * 6.3 * 6.71):.0f} um2" in out


def test_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "n.sp"
    path.write_text(NETLIST.replace("w=9u l=1u", "w=9u"))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "area_estimate.py"),
                          "--drawn", "240", str(path)], capture_output=True, text=True)
    assert run.returncode != 0
    run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "area_estimate.py"),
                          "--drawn", "240", "--block", "nr_none", str(tmp_path / "n.sp")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    with pytest.raises(area_estimate.AreaError):
        area_estimate.parse_value("9q")
