import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import pex_reduce  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pex_reduce" / "small.spice"
ALL = ["--lump-couplings"]


def run(tmp_path, *options, text=None):
    source = CASE
    if text is not None:
        source = tmp_path / "in.spice"
        source.write_text(text)
    out = tmp_path / "out.spice"
    code = pex_reduce.main([str(source), "--cell", "small", "-o", str(out), *options])
    return code, out


def caps(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] == "C":
            key = tuple(sorted(fields[1:3]))
            assert key not in found, f"two capacitors between {key}"
            found[key] = float(fields[3])
    return found


def wires(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Rw"):
            key = tuple(sorted(fields[1:3]))
            assert key not in found, f"two wires between {key}"
            found[key] = float(fields[3])
    return found


def resistance(found, first, second):
    """The resistance between two nodes over the wires of the output."""
    nodes = sorted({n for pair in found for n in pair})
    index = {n: i for i, n in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for (a, b), ohms in found.items():
        i, j = index[a], index[b]
        matrix[[i, j], [i, j]] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    inverse = np.linalg.pinv(matrix)
    i, j = index[first], index[second]
    return inverse[i, i] + inverse[j, j] - 2 * inverse[i, j]


def test_couplings_lumped_a_net_pair_on_ports(tmp_path):
    code, out = run(tmp_path, *ALL)
    assert code == 0
    got = caps(out)
    # C0 + C1 between A and T0 on their ports; C2 within A dropped; every other coupling keeps its
    # two nets; m, which has no port, has its hub on m__2, which holds 2 fF
    want = {("A", "T0"): 1.0e-15, ("B", "VSSA"): 2e-15, ("T0", "T1"): 0.5e-15, ("A", "T1"): 0.5e-15,
            ("T1", "T2"): 2e-15, ("VSSA", "m__2"): 1e-15, ("A", "m__2"): 2e-15}
    assert set(got) == set(want)
    for key, value in want.items():
        assert got[key] == pytest.approx(value, rel=1e-6), key
    assert "0.10 fF within one net dropped" in out.read_text()


def test_devices_and_feeds_copied_and_their_nodes_kept(tmp_path):
    code, out = run(tmp_path, *ALL, "--eliminate", "10")
    assert code == 0
    text = out.read_text()
    assert "X0 A__n3 B__n1 VSSA rppd w=2u l=1.65u b=0" in text
    assert "Rfeed_b B__n1 B_feed 10" in text
    assert "X1 B_feed T0__g VSSA VSSA sg13_hv_nmos w=1u l=0.5u" in text
    assert ".subckt small A B T0 T1 T2 VSSA" in text and ".ends small" in text


def test_elimination_keeps_the_resistance_between_held_nodes(tmp_path):
    code, out = run(tmp_path, *ALL, "--eliminate", "10")
    assert code == 0
    found = wires(out)
    # the chain A - A__n3 becomes one 6 Ohm wire; B__n2 and B__c go, B - B__n1 is 2 + 4 Ohm
    assert found[("A", "A__n3")] == pytest.approx(6.0, rel=1e-9)
    assert found[("B", "B__n1")] == pytest.approx(6.0, rel=1e-9)
    assert found[("T0", "T0__g")] == pytest.approx(1.0, rel=1e-9)
    assert not any(n in ("A__n1", "A__n2", "B__c", "B__n2", "T1__x", "T2__y", "m__1")
                   for pair in found for n in pair)
    assert len(found) == 3


def test_star_becomes_a_triangle_where_its_ends_hold_charge(tmp_path):
    # without lumping B__n2 keeps its capacitor: the star B__c of 2, 4, 8 Ohm becomes a triangle
    # of 56/8, 56/4 and 56/2 Ohm; A__n1 and A__n2 hold capacitors and stay
    code, out = run(tmp_path, "--eliminate", "3")
    assert code == 0
    found = wires(out)
    assert found[("B", "B__n1")] == pytest.approx(7.0, rel=1e-9)
    assert found[("B", "B__n2")] == pytest.approx(14.0, rel=1e-9)
    assert found[("B__n1", "B__n2")] == pytest.approx(28.0, rel=1e-9)
    assert found[("A", "A__n1")] == pytest.approx(1.0, rel=1e-9)
    assert resistance(found, "B", "B__n1") == pytest.approx(6.0, rel=1e-9)
    assert len(caps(out)) == 9


def test_a_net_whose_wire_times_its_moved_capacitance_exceeds_max_rc_stays(tmp_path):
    # A: 6 Ohm to its port times 1.5 fF moved (C0, C1, C5) is 9 fs; B: 10 Ohm times 2 fF is 20 fs
    code, out = run(tmp_path, "--lump-couplings", "--max-rc", "8e-15")
    assert code == 0
    got = caps(out)
    assert ("A__n1", "T0") in got and ("A__n2", "T0") in got and ("A__n3", "T1") in got
    assert got[("A__n1", "A__n3")] == pytest.approx(0.1e-15)
    assert ("B__n2", "VSSA") in got
    code, out = run(tmp_path, "--lump-couplings", "--max-rc", "1e-14")
    got = caps(out)
    assert ("A", "T0") in got and ("A__n1", "A__n3") not in got
    assert ("B__n2", "VSSA") in got
    code, out = run(tmp_path, "--lump-couplings", "--max-rc", "2.1e-14")
    assert ("B", "VSSA") in caps(out)


@pytest.mark.parametrize("first,second,hub", [("1f", "2f", "m__2"), ("2f", "1f", "m__1")])
def test_hub_is_the_node_with_most_capacitance_in_either_order(tmp_path, first, second, hub):
    text = CASE.read_text().replace("C7 m__1 VSSA 1f", f"C7 m__1 VSSA {first}").replace(
        "C8 m__2 A 2f", f"C8 m__2 A {second}")
    code, out = run(tmp_path, "--lump-couplings", text=text)
    assert code == 0
    got = caps(out)
    assert ("VSSA", hub) in got and ("A", hub) in got


@pytest.mark.parametrize("old,new,message", [
    ("Rw1 A__n1 A__n2 2", "Rw1 A__n1 A__n2 two", "not a number"),
    ("Rw1 A__n1 A__n2 2", "Rw1 A__n1 A__n2 -2", "not positive"),
    ("Rw1 A__n1 A__n2 2", "Rw1 A__n1 B__n2 2", "joins nets"),
    ("Rw1 A__n1 A__n2 2", "Rw1 A__n1 A__n2", "not read"),
    ("C2 A__n1 A__n3 0.1f", "C2 A__n1 A__n3 0.1q", "not a number"),
    ("C2 A__n1 A__n3 0.1f", "C2 A__n1 A__n3 -0.1f", "negative"),
    ("C2 A__n1 A__n3 0.1f", "C2 A__n1 A__n3 0.1f\n+ 2f", "continuation"),
    ("Rw9 m__1 m__2 1", "", "not joined"),
    ("Rfeed_b B__n1 B_feed 10", "Rfeed_b B__n1 B_feed x", "not a number"),
    ("Rfeed_b B__n1 B_feed 10", "L0 B__n1 B_feed 1n", "not read"),
    (".ends small", "", "no .ends"),
])
def test_garbled_input_fails(tmp_path, capsys, old, new, message):
    text = CASE.read_text()
    assert old in text
    code, out = run(tmp_path, *ALL, "--eliminate", "10", text=text.replace(old, new))
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("options,message", [
    (["--max-rc", "0"], "positive"),
    (["--eliminate", "-1"], "count"),
])
def test_bad_options_fail(tmp_path, capsys, options, message):
    code, out = run(tmp_path, *options)
    assert code == 1
    assert message in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    code = pex_reduce.main([str(tmp_path / "none.spice"), "--cell", "small", "-o", str(tmp_path / "o.spice")])
    assert code == 1
    assert "pex_reduce:" in capsys.readouterr().err


def test_wrong_cell_fails(tmp_path, capsys):
    code = pex_reduce.main([str(CASE), "--cell", "nokit", "-o", str(tmp_path / "o.spice")])
    assert code == 1
    assert "0 .subckt lines" in capsys.readouterr().err
