import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import pex_rbody  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pex_rbody"


def run(tmp_path, netlist=None, ext=None):
    out = tmp_path / "out.spice"
    code = pex_rbody.main([str(netlist or CASES / "small.spice"), "--ext", str(ext or CASES / "small.ext"),
                           "--cell", "small", "-o", str(out)])
    return code, out


def caps(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            key = tuple(sorted(fields[1:3]))
            found[key] = found.get(key, 0.0) + float(fields[3])
    return found


def test_body_couplings_go_half_to_each_end_substrate_left_to_the_model(tmp_path):
    code, out = run(tmp_path)
    assert code == 0
    got = caps(out)
    # C5 (1 fF) stays; C2 (0.4 fF, body 2 to a) gives 0.2 fF to each end of X1, C1 (0.1 fF, body to
    # body) a quarter to each pair of ends; C0, C3, C4 (bodies to VSSA, their body terminal's net)
    # are the kit's model's and go
    assert got[("VSSA", "a")] == pytest.approx(1.225e-15, rel=1e-6, abs=1e-21)
    assert got[("VSSA", "net_1_0_2_0")] == pytest.approx(0.025e-15, rel=1e-6, abs=1e-21)
    assert got[("a", "net_1_0_2_0")] == pytest.approx(0.225e-15, rel=1e-6, abs=1e-21)
    assert len(got) == 3
    text = out.read_text()
    assert "Rfloat" not in text and "net_10_0_5_0" not in text and "net_30_0_5_0" not in text
    assert "X0 a net_1_0_2_0 VSSA rppd" in text
    assert "X1 net_1_0_2_0 VSSA VSSA rppd" in text
    assert "X2 " not in text


def test_summary_counts_what_was_dropped(tmp_path, capsys):
    code, _ = run(tmp_path)
    assert code == 0
    line = capsys.readouterr().out
    assert "3 bodies (1 on dummies)" in line
    assert "8.5 fF in, 1.5 fF out, 7.0 fF from bodies to their own body terminal's net" in line
    assert "shorted devices dropped: 1 rppd" in line


def rc_case(tmp_path, wire="Rw0 VSSA VSSA__label1xt0 2.5"):
    """small.spice as Magic's rc extraction writes it: nets split into NET__SUFFIX nodes."""
    text = (CASES / "small.spice").read_text()
    text = text.replace("X0 a net_1_0_2_0 VSSA rppd", "X0 a__label0xt1 net_1_0_2_0__a_200_400t0 VSSA__label1xt0 rppd")
    text = text.replace("X1 net_1_0_2_0 VSSA VSSA rppd", "X1 net_1_0_2_0 VSSA__label1xt2 VSSA__label1xt0 rppd")
    text = text.replace("X2 VSSA VSSA VSSA rppd", "X2 VSSA__label1xt3 VSSA__label1xt4 VSSA rppd")
    text = text.replace(".ends small", f"{wire}\nRw1 a a__label0xt1 1.5\n"
                        "Rw2 net_1_0_2_0 net_1_0_2_0__a_200_400t0 0.5\n.ends small")
    path = tmp_path / "rc.spice"
    path.write_text(text)
    return path


def test_rc_netlist_keeps_wires_and_uses_the_ends_own_nodes(tmp_path):
    code, out = run(tmp_path, netlist=rc_case(tmp_path))
    assert code == 0
    got = caps(out)
    # body 1 (C1's quarter to X0's ends) lands on X0's own end nodes, body 2 on X1's
    assert got[("VSSA", "a")] == pytest.approx(1e-15, rel=1e-6, abs=1e-21)
    assert got[("VSSA__label1xt2", "a__label0xt1")] == pytest.approx(0.025e-15, rel=1e-6, abs=1e-21)
    assert got[("VSSA__label1xt2", "a")] == pytest.approx(0.2e-15, rel=1e-6, abs=1e-21)
    text = out.read_text()
    for line in ("Rw0 VSSA VSSA__label1xt0 2.5", "Rw1 a a__label0xt1 1.5"):
        assert line in text
    # the dummy's terminals are nodes of one net
    assert "X2 " not in text and "Rfloat" not in text


def test_rc_netlist_with_a_garbled_wire_fails(tmp_path):
    code, out = run(tmp_path, netlist=rc_case(tmp_path, wire="Rw0 VSSA VSSA__label1xt0 2,5"))
    assert code == 1 and not out.exists()


def test_renamed_end_found_from_the_other_end():
    bodies = pex_rbody.read_ext_bodies((CASES / "small.ext").read_text())
    assert bodies[0] == ("net_10_0_5_0", "net_0_05_0_1", "net_1_0_2_0")
    resistors = [("X0", "a", "net_1_0_2_0"), ("X1", "net_1_0_2_0", "VSSA"), ("X2", "VSSA", "VSSA")]
    floats = {"net_10_0_5_0", "net_20_0_5_0", "net_30_0_5_0"}
    owner = pex_rbody.match_bodies(floats, resistors, bodies)
    assert owner["net_10_0_5_0"] == ("a", "net_1_0_2_0")
    assert owner["net_20_0_5_0"] == ("net_1_0_2_0", "VSSA")
    assert owner["net_30_0_5_0"] == ("VSSA", "VSSA")


def test_ends_in_both_orders_give_the_same_split(tmp_path):
    pattern = re.compile(r'^(device .*"#?[^"]*#?" 0 0) ("[^"]+" 400 34400,972) ("[^"]+" 400 34400,972)$')
    lines = []
    for line in (CASES / "small.ext").read_text().splitlines():
        match = pattern.match(line)
        if match:
            line = f"{match.group(1)} {match.group(3)} {match.group(2)}"
        lines.append(line)
    swapped = tmp_path / "swapped.ext"
    swapped.write_text("\n".join(lines) + "\n")
    assert swapped.read_text() != (CASES / "small.ext").read_text()
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    code_a, out_a = run(tmp_path / "a")
    code_b, out_b = run(tmp_path / "b", ext=swapped)
    assert code_a == code_b == 0
    first, second = caps(out_a), caps(out_b)
    assert first.keys() == second.keys()
    for key, value in first.items():
        assert second[key] == pytest.approx(value, rel=1e-9)


def test_missing_ext_fails(tmp_path):
    code, out = run(tmp_path, ext=tmp_path / "none.ext")
    assert code == 1 and not out.exists()


def test_missing_netlist_fails(tmp_path):
    code, out = run(tmp_path, netlist=tmp_path / "none.spice")
    assert code == 1 and not out.exists()


def drop_last_line(text):
    return "\n".join(text.splitlines()[:-1]) + "\n"


def drop_tie_offs(text):
    return "\n".join(l for l in text.splitlines() if not l.startswith("Rfloat")) + "\n"


@pytest.mark.parametrize("which, garble", [
    ("ext", lambda t: t.replace('"VSSA" 400 34400,972\n', "\n", 1)),          # device line cut short
    ("ext", drop_last_line),                                                    # a body missing
    ("ext", lambda t: t.replace('a_4000_1000#" 0 0 "a_200_400#"',
                                'a_4000_1000#" 0 0 "a_999_400#"')),            # end on no resistor
    ("spice", drop_tie_offs),                                                   # no tied-off bodies
    ("spice", lambda t: t.replace("2e-15", "2x-15", 1)),                        # capacitance garbled
])
def test_garbled_input_fails(tmp_path, which, garble):
    source = CASES / ("small.ext" if which == "ext" else "small.spice")
    bad = tmp_path / source.name
    bad.write_text(garble(source.read_text()))
    assert bad.read_text() != source.read_text()
    code, out = run(tmp_path, **({"ext": bad} if which == "ext" else {"netlist": bad}))
    assert code == 1 and not out.exists()


def test_param_set_on_its_model_only(tmp_path):
    netlist = tmp_path / "q.spice"
    netlist.write_text((CASES / "small.spice").read_text().replace(
        ".ends small", "X9 a net_1_0_2_0 VSSA VSSA npn13g2 nx=1 selft=1\n.ends small"))
    out = tmp_path / "out.spice"
    code = pex_rbody.main([str(netlist), "--ext", str(CASES / "small.ext"), "--cell", "small",
                           "-o", str(out), "--param", "npn13g2", "selft=0"])
    assert code == 0
    text = out.read_text()
    assert "X9 a net_1_0_2_0 VSSA VSSA npn13g2 nx=1 selft=0" in text
    assert "selft=1" not in text
    assert "X0 a net_1_0_2_0 VSSA rppd l=8.5u w=2u b=0" in text


def test_param_without_value_fails(tmp_path):
    out = tmp_path / "out.spice"
    code = pex_rbody.main([str(CASES / "small.spice"), "--ext", str(CASES / "small.ext"), "--cell", "small",
                           "-o", str(out), "--param", "npn13g2", "selft"])
    assert code == 1 and not out.exists()


PRUNE = "tap[0-9]+|INP|T[0-9]"


def prune_caps(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            key = tuple(sorted(fields[1:3]))
            found[key] = found.get(key, 0.0) + float(fields[3])
    return found


def test_prune_keeps_the_link_between_rppd_ends_and_joins_dangling_wires():
    text, summary = pex_rbody.prune_nets((CASES / "prune.spice").read_text(), "prune", PRUNE)
    lines = text.splitlines()
    # the link between the two segments stays, the wire to the switch goes, VSSA's own wire stays
    for kept in ("Rw0 tap1__n1 tap1__n0 5", "Rw1 tap1__n0 tap1__n2 5", "Rw8 VSSA VSSA__x 1"):
        assert kept in lines
    assert not any(line.split()[0] in {f"Rw{n}" for n in range(2, 8)} for line in lines if line)
    assert "X2 tap1__n0 T0 INP VSSA sg13_hv_nmos w=1u l=0.5u" in lines
    got = prune_caps(text)
    # C0 + C1 on the junction; C2, C3 and C4 from the junction to INP; C5 untouched
    assert got == pytest.approx({("VSSA", "tap1__n0"): 3e-15, ("INP", "tap1__n0"): 9e-16, ("VBG", "VSSA"): 1e-15},
                                rel=1e-6, abs=1e-21)
    assert summary == {"nets": 3, "nodes": 5, "wires": 6, "capacitors_in": 5, "capacitors_out": 2}


def test_prune_gives_the_same_netlist_for_wires_in_either_order():
    text = (CASES / "prune.spice").read_text()
    lines = text.splitlines()
    wires = [line for line in lines if line.startswith("Rw")]
    others = [line for line in lines if not line.startswith("Rw")]
    swapped = "\n".join(others[:-1] + wires[::-1] + others[-1:]) + "\n"
    first, _ = pex_rbody.prune_nets(text, "prune", PRUNE)
    second, _ = pex_rbody.prune_nets(swapped, "prune", PRUNE)
    assert prune_caps(first) == pytest.approx(prune_caps(second), rel=1e-9)
    assert sorted(l for l in first.splitlines() if l.startswith(("R", "X"))) == \
        sorted(l for l in second.splitlines() if l.startswith(("R", "X")))


def test_prune_of_a_wire_between_two_nets_fails():
    text = (CASES / "prune.spice").read_text().replace("Rw3 tap1__w1 tap1__w2 30", "Rw3 tap1__w1 INP__s2 30")
    with pytest.raises(pex_rbody.RBodyError, match="joins nets"):
        pex_rbody.prune_nets(text, "prune", PRUNE)


def test_prune_with_a_garbled_pattern_or_nothing_to_prune_fails(tmp_path):
    for pattern in ("tap[0-9+", "nonet"):
        out = tmp_path / "out.spice"
        code = pex_rbody.main([str(rc_case(tmp_path)), "--ext", str(CASES / "small.ext"), "--cell", "small",
                               "-o", str(out), "--prune", pattern])
        assert code == 1 and not out.exists()


def test_prune_on_the_rc_netlist_keeps_a_wire_between_port_and_rppd_end(tmp_path):
    netlist = rc_case(tmp_path)
    netlist.write_text(netlist.read_text().replace(".ends small", "Rw9 a a__dangle 3.0\nC9 a__dangle VSSA 1e-15\n"
                                                   ".ends small"))
    out = tmp_path / "out.spice"
    code = pex_rbody.main([str(netlist), "--ext", str(CASES / "small.ext"), "--cell", "small",
                           "-o", str(out), "--prune", "a"])
    assert code == 0
    text = out.read_text()
    # a's wire from the port to X0's end carries X0's current and stays; the dangling one goes and
    # its capacitor joins the 1 fF that C5 puts between a and VSSA
    assert "Rw1 a a__label0xt1 1.5" in text
    assert "Rw9" not in text and "a__dangle" not in text
    assert caps(out)[("VSSA", "a")] == pytest.approx(2e-15, rel=1e-6, abs=1e-21)
