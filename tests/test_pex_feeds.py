import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import pex_feeds  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pex_feeds"

# tests/cases/pex_feeds/small.routes by hand, typical: 0.088 Ohm a square of Metal2 and Metal3, 9 Ohm
# a Via1 or Via2 cut; A's units draw 3/4 and 1/4 of the current through 8.8 and 17.6 Ohm
A_TYP = 10 * 0.088 + 9.0 + (3 * 3 * 8.8 + 1 * 1 * 17.6) / 16
# high-end: 0.103 Ohm a square, 20 Ohm a cut
A_MAX = 10 * 0.103 + 20.0 + (3 * 3 * 10.3 + 1 * 1 * 20.6) / 16
B_TYP = 9.0 / 4 + 100 * 0.088


def routes(corner="typ", text=None):
    return pex_feeds.read_routes(text if text is not None else (CASES / "small.routes").read_text(), corner)


def run(tmp_path, *extra, netlist=None, routes_path=None, nets=("A",)):
    out = tmp_path / "out.spice"
    code = pex_feeds.main([str(netlist or CASES / "small.spice"),
                           "--routes", str(routes_path or CASES / "small.routes"),
                           "--cell", "small", "--nets", *nets, "-o", str(out), *extra])
    return code, out


def test_feed_of_a_known_route():
    found = routes()
    assert pex_feeds.feed_resistance(*found["A"], "A") == pytest.approx(A_TYP, rel=1e-9)
    # no npn13G2 on B: from its MOS source to the rppd end
    assert pex_feeds.feed_resistance(*found["B"], "B") == pytest.approx(B_TYP, rel=1e-9)


def test_feed_at_the_high_end_corner():
    assert pex_feeds.feed_resistance(*routes("max")["A"], "A") == pytest.approx(A_MAX, rel=1e-9)
    assert pex_feeds.WIRE_SCALE["max"] == pytest.approx(20000 / 9000)


def test_unit_weights_in_both_orders():
    text = (CASES / "small.routes").read_text()
    swapped = text.replace("npn A m3:60:0 3", "npn A m3:60:0 1").replace("npn A m3:10:100 1", "npn A m3:10:100 3")
    assert swapped != text
    value = pex_feeds.feed_resistance(*routes(text=swapped)["A"], "A")
    assert value == pytest.approx(10 * 0.088 + 9.0 + (1 * 8.8 + 9 * 17.6) / 16, rel=1e-9)
    assert value > pex_feeds.feed_resistance(*routes()["A"], "A")


def test_netlist_gets_the_feed(tmp_path):
    code, out = run(tmp_path)
    assert code == 0
    text = out.read_text()
    assert "X0 a_feed a_feed VSSA VSSA npn13g2 nx=1 selft=0" in text
    assert "X1 a_feed a_feed VSSA VSSA npn13g2 nx=1 selft=0" in text
    assert "X2 n1 g a VSSA sg13_hv_nmos w=15u l=20u" in text
    line = next(line for line in text.splitlines() if line.startswith("Rfeed_a "))
    assert line.split()[1:3] == ["a", "a_feed"]
    assert float(line.split()[3]) == pytest.approx(A_TYP, rel=1e-5)
    # Magic's wires stay at typical
    assert "Rw0 b b__x1 2.5" in text


# max scales Magic's wires by the cuts' ratio of high-end to typical, max_metal by the metals'
@pytest.mark.parametrize("corner, wire_ohm", [("max", 2.5 * 20000 / 9000), ("max_metal", 2.5 * 135 / 110)])
def test_high_end_corners_scale_magic_wires(tmp_path, corner, wire_ohm):
    code, out = run(tmp_path, "--corner", corner)
    assert code == 0
    text = out.read_text()
    wire = next(line for line in text.splitlines() if line.startswith("Rw0 "))
    assert float(wire.split()[3]) == pytest.approx(wire_ohm, rel=1e-5)
    feed = next(line for line in text.splitlines() if line.startswith("Rfeed_a "))
    assert float(feed.split()[3]) == pytest.approx(A_MAX, rel=1e-5)


def test_missing_routes_fails(tmp_path):
    code, out = run(tmp_path, routes_path=tmp_path / "none.routes")
    assert code == 1 and not out.exists()


def test_missing_netlist_fails(tmp_path):
    code, out = run(tmp_path, netlist=tmp_path / "none.spice")
    assert code == 1 and not out.exists()


def test_net_without_routes_fails(tmp_path):
    code, out = run(tmp_path, nets=("A", "C"))
    assert code == 1 and not out.exists()


def test_net_with_magic_wires_fails(tmp_path):
    # B has Magic's wire resistors: the feed step must not add a second resistance
    netlist = tmp_path / "b.spice"
    netlist.write_text((CASES / "small.spice").read_text().replace("X1 a a VSSA VSSA npn13g2",
                                                                  "X1 b b VSSA VSSA npn13g2"))
    code, out = run(tmp_path, netlist=netlist, nets=("B",))
    assert code == 1 and not out.exists()


@pytest.mark.parametrize("which, garble", [
    ("routes", lambda t: t.replace("m2 1 10.0\n", "m2 1\n", 1)),                        # a wire line cut short
    ("routes", lambda t: t.replace("m3 0.5 50", "m3 0.5 5O")),                           # length garbled
    ("routes", lambda t: t.replace("m3 0.5 50", "m3 0 50")),                             # zero width
    ("routes", lambda t: t.replace("v2 1", "v2 0")),                                     # no cuts
    ("routes", lambda t: t.replace("wire A m2:0:0 m2:10:0", "wire A m2:0:0 m2:10:9")),  # route in pieces
    ("routes", lambda t: t.replace("m3 0.5 50", "m9 0.5 50")),                           # layer unknown
    ("routes", lambda t: t.replace("npn A m3:60:0 3", "npn A m3:60:0 x")),              # weight garbled
    ("routes", lambda t: t.replace("npn A m3:60:0 3", "npn A m3:60:0 0").replace(
        "npn A m3:10:100 1", "npn A m3:10:100 0")),                                      # no unit draws current
    ("routes", lambda t: "\n".join(l for l in t.splitlines() if not l.startswith(("wire", "via", "npn", "mos",
                                                                                   "rppd")))),  # empty
    ("spice", lambda t: t.replace("X0 a a VSSA", "X0 a__n1 a VSSA")),                   # units on two nodes
    ("spice", lambda t: t.replace("X2 n1 g a VSSA", "X2 n1 g n2 VSSA")),                # no other device on a
    ("spice", lambda t: t.replace("Rw1 b b__x2 1.25", "Rw1 b b__x2 1,25")),             # wire garbled
    ("spice", lambda t: t.replace(".subckt small", ".subckt other")),                    # no such cell
])
def test_garbled_input_fails(tmp_path, which, garble):
    source = CASES / ("small.routes" if which == "routes" else "small.spice")
    bad = tmp_path / source.name
    bad.write_text(garble(source.read_text()))
    assert bad.read_text() != source.read_text()
    code, out = run(tmp_path, **({"routes_path": bad} if which == "routes" else {"netlist": bad}))
    assert code == 1 and not out.exists()
