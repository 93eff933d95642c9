import copy
import json
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gate2spice  # noqa: E402

CASE = ROOT / "tests" / "cases" / "gate2spice" / "tiny.json"
PORTS = ["CLK", "RST_N", "A", "Q"]

# pin order of the kit's own .subckt lines, typed in from sg13g2_stdcell.spice
KIT_ORDER = {
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
}


@pytest.fixture(scope="module")
def kit_cells():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = pathlib.Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    assert path.is_file(), f"kit cell SPICE missing: {path}"
    return gate2spice.read_cell_pins(path.read_text())


@pytest.fixture
def netlist():
    return json.loads(CASE.read_text())


def test_kit_order_as_typed(kit_cells):
    for cell, pins in KIT_ORDER.items():
        assert kit_cells[cell] == pins


def test_pin_order_and_supplies(kit_cells, netlist):
    text = gate2spice.convert(netlist, kit_cells, "tiny", PORTS, ["VDDD", "VSSD"])
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1] == ".subckt tiny CLK RST_N A Q VDDD VSSD"
    assert lines[2] == "X1 a_inv A VDDD VSSD sg13g2_inv_1"
    # constant 1 on B goes to the high supply
    assert lines[3] == "X2 n7 a_inv VDDD VDDD VSSD sg13g2_nand2_1"
    assert lines[4] == "X3 Q CLK n7 RST_N VDDD VSSD sg13g2_dfrbpq_1"
    assert lines[5] == ".ends tiny"
    assert len(lines) == 6


def test_supply_names_follow_arguments(kit_cells, netlist):
    text = gate2spice.convert(netlist, kit_cells, "tiny", PORTS, ["VPWR", "VGND"])
    assert "X1 a_inv A VPWR VGND sg13g2_inv_1" in text.splitlines()


def test_reads_continuation_lines():
    cells = gate2spice.read_cell_pins(".subckt cell_a Y A\n+ B VDD VSS w=1\n* note\n.ends\n")
    assert cells == {"cell_a": ["Y", "A", "B", "VDD", "VSS"]}


def test_unknown_cell_fails(kit_cells, netlist):
    bad = copy.deepcopy(netlist)
    bad["modules"]["tiny"]["cells"]["$abc$1$inv"]["type"] = "sg13g2_inv_99"
    with pytest.raises(gate2spice.Gate2SpiceError, match="not a kit cell"):
        gate2spice.convert(bad, kit_cells, "tiny", PORTS, ["VDDD", "VSSD"])


def test_foreign_cell_fails(kit_cells, netlist):
    bad = copy.deepcopy(netlist)
    bad["modules"]["tiny"]["cells"]["$abc$1$inv"]["type"] = "$_NOT_"
    with pytest.raises(gate2spice.Gate2SpiceError, match="not a kit cell"):
        gate2spice.convert(bad, kit_cells, "tiny", PORTS, ["VDDD", "VSSD"])


def test_missing_pin_fails(kit_cells, netlist):
    bad = copy.deepcopy(netlist)
    del bad["modules"]["tiny"]["cells"]["state_reg"]["connections"]["D"]
    with pytest.raises(gate2spice.Gate2SpiceError, match="pin D is not connected"):
        gate2spice.convert(bad, kit_cells, "tiny", PORTS, ["VDDD", "VSSD"])


def test_extra_pin_fails(kit_cells, netlist):
    bad = copy.deepcopy(netlist)
    bad["modules"]["tiny"]["cells"]["state_reg"]["connections"]["Q_N"] = [9]
    with pytest.raises(gate2spice.Gate2SpiceError, match="not in the kit"):
        gate2spice.convert(bad, kit_cells, "tiny", PORTS, ["VDDD", "VSSD"])


def test_undefined_bit_fails(kit_cells, netlist):
    bad = copy.deepcopy(netlist)
    bad["modules"]["tiny"]["cells"]["$abc$1$nand"]["connections"]["B"] = ["x"]
    with pytest.raises(gate2spice.Gate2SpiceError, match="undefined bit"):
        gate2spice.convert(bad, kit_cells, "tiny", PORTS, ["VDDD", "VSSD"])


def test_ports_must_match(kit_cells, netlist):
    with pytest.raises(gate2spice.Gate2SpiceError, match="do not match"):
        gate2spice.convert(netlist, kit_cells, "tiny", ["CLK", "A", "Q"], ["VDDD", "VSSD"])


def test_shared_output_net_fails(kit_cells, netlist):
    bad = copy.deepcopy(netlist)
    bad["modules"]["tiny"]["ports"]["q2"] = {"direction": "output", "bits": [5]}
    with pytest.raises(gate2spice.Gate2SpiceError, match="share one net"):
        gate2spice.convert(bad, kit_cells, "tiny", PORTS + ["Q2"], ["VDDD", "VSSD"])


def test_command_line_fails_on_garbled_json(tmp_path, kit_cells):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"tiny": ')
    cells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    status = gate2spice.main([str(garbled), "--cells", str(cells), "--top", "tiny",
                              "--ports", " ".join(PORTS), "-o", str(tmp_path / "out.sp")])
    assert status == 1
    assert not (tmp_path / "out.sp").exists()


def test_command_line_writes_netlist(tmp_path, kit_cells):
    cells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    out = tmp_path / "tiny.sp"
    status = gate2spice.main([str(CASE), "--cells", str(cells), "--top", "tiny",
                              "--ports", " ".join(PORTS), "-o", str(out)])
    assert status == 0
    assert "X3 Q CLK n7 RST_N VDDD VSSD sg13g2_dfrbpq_1" in out.read_text()


def wire_loads(text):
    """Map net to the capacitance in fF of its cap_cmim wire load."""
    loads = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XW"):
            assert words[2] == "VSSD" and words[3] == "cap_cmim"
            width = float(words[4].removeprefix("w=").removesuffix("u"))
            length = float(words[5].removeprefix("l=").removesuffix("u"))
            loads[words[1]] = 1.5 * width * length + 0.04 * 2 * (width + length)
    return loads


def test_cmim_side_known_answer():
    # 1 um square: 1.5 fF of area and 0.16 fF of edge
    assert gate2spice.cmim_side_um(1.66) == pytest.approx(1.0, abs=1e-6)
    assert gate2spice.cmim_side_um(10.56) == pytest.approx(2.6, abs=1e-3)


def test_wire_load_follows_pin_count(kit_cells, netlist):
    wider = copy.deepcopy(netlist)
    wider["modules"]["tiny"]["cells"]["$abc$1$inv2"] = {
        "hide_name": 1, "type": "sg13g2_inv_1",
        "port_directions": {"A": "input", "Y": "output"},
        "connections": {"A": [6], "Y": [8]}}
    text = gate2spice.convert(wider, kit_cells, "tiny", PORTS, ["VDDD", "VSSD"], wire_ff_per_pin=2.0)
    loads = wire_loads(text)
    # a_inv: one driver, two inputs; n8: a lone output; ports count one pin more
    assert loads["a_inv"] == pytest.approx(6.0, rel=0.01)
    assert loads["n8"] == pytest.approx(2.0, rel=0.01)
    assert loads["CLK"] == pytest.approx(4.0, rel=0.01)
    assert loads["n7"] == pytest.approx(4.0, rel=0.01)
    # supplies and constants get none
    assert set(loads) == {"CLK", "RST_N", "A", "Q", "a_inv", "n7", "n8"}
    assert text.splitlines()[-1] == ".ends tiny"


def test_no_wire_loads_unless_asked(kit_cells, netlist):
    text = gate2spice.convert(netlist, kit_cells, "tiny", PORTS, ["VDDD", "VSSD"])
    assert wire_loads(text) == {}


def test_wire_load_must_be_positive(tmp_path, kit_cells, netlist):
    with pytest.raises(gate2spice.Gate2SpiceError, match="must be positive"):
        gate2spice.convert(netlist, kit_cells, "tiny", PORTS, ["VDDD", "VSSD"], wire_ff_per_pin=0.0)
    cells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    status = gate2spice.main([str(CASE), "--cells", str(cells), "--top", "tiny", "--ports", " ".join(PORTS),
                              "--wire-ff", "-1", "-o", str(tmp_path / "out.sp")])
    assert status == 1
    assert not (tmp_path / "out.sp").exists()


def vector_netlist(netlist):
    # a two-bit input bus in place of a, its bit 1 on the inverter and bit 0 on the nand's B
    wide = copy.deepcopy(netlist)
    module = wide["modules"]["tiny"]
    del module["ports"]["a"]
    module["ports"]["code"] = {"direction": "input", "bits": [8, 4]}
    module["cells"]["$abc$1$nand"]["connections"]["B"] = [8]
    module["netnames"]["code"] = {"hide_name": 0, "bits": [8, 4]}
    del module["netnames"]["a"]
    return wide


def test_vector_port_bits_by_index(kit_cells, netlist):
    text = gate2spice.convert(vector_netlist(netlist), kit_cells, "tiny", ["CLK", "RST_N", "CODE0", "CODE1", "Q"],
                              ["VDDD", "VSSD"])
    lines = text.splitlines()
    assert lines[1] == ".subckt tiny CLK RST_N CODE0 CODE1 Q VDDD VSSD"
    assert "X1 a_inv CODE1 VDDD VSSD sg13g2_inv_1" in lines
    assert "X2 n7 a_inv CODE0 VDDD VSSD sg13g2_nand2_1" in lines


def test_vector_port_must_be_listed_by_bit(kit_cells, netlist):
    with pytest.raises(gate2spice.Gate2SpiceError, match="do not match"):
        gate2spice.convert(vector_netlist(netlist), kit_cells, "tiny", ["CLK", "RST_N", "CODE", "Q"],
                           ["VDDD", "VSSD"])


def test_vector_port_constant_bit_fails(kit_cells, netlist):
    wide = vector_netlist(netlist)
    wide["modules"]["tiny"]["ports"]["code"]["bits"] = [8, "0"]
    with pytest.raises(gate2spice.Gate2SpiceError, match="CODE1 is tied"):
        gate2spice.convert(wide, kit_cells, "tiny", ["CLK", "RST_N", "CODE0", "CODE1", "Q"], ["VDDD", "VSSD"])
