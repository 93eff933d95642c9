import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import seq_sim  # noqa: E402

CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "seq_params_case.txt"
SLOW = CASES / "seq_params_slow.txt"

BENCH_LOG = """params tests/cases/seq_params_case.txt: tau_wake 1.3 us
FAIL 9.375 us normal: READY high with VREF at 96.544 % of final
FAIL 155.625 us refall: READY high with VREF at 97.607 % of final
FAIL 165.125 us refall: READY high with VREF at 98.797 % of final
case random: 78 READY rises, 0 failures
SEQ_BENCH checks=604104 failures=3
"""


def figures(output):
    return [line for line in output.splitlines() if " = " in line]


def test_known_bench_log(tmp_path):
    log = tmp_path / "seq_bench.log"
    log.write_text(BENCH_LOG)
    assert seq_sim.read_count(log, seq_sim.BENCH_LINE) == 3


def test_known_reset_log():
    text = "UNKNOWN 0.001 us, clock running: KICK is x\nSEQ_RESET samples=24000 unknown_outputs=12\n"
    assert seq_sim.final_count(text, seq_sim.RESET_LINE) == 12


def test_missing_log(tmp_path):
    with pytest.raises(seq_sim.SimError):
        seq_sim.read_count(tmp_path / "absent.log", seq_sim.BENCH_LINE)


@pytest.mark.parametrize("text", [
    "",
    "case normal: 1 READY rises, 0 failures\n",
    "SEQ_BENCH checks=604104 failu\n",
    "SEQ_BENCH checks=604104 failures=x\n",
    "SEQ_BENCH checks=604104 failures=-1\n",
    "SEQ_BENCH checks=0 failures=0\n",
    "SEQ_BENCH checks=604104 failures=0\nFATAL: seq_bench.sv:170: garbled line\n",
    "SEQ_RESET samples=24000 unknown_outputs=0\n",
])
def test_garbled_bench_log(text):
    with pytest.raises(seq_sim.SimError):
        seq_sim.final_count(text, seq_sim.BENCH_LINE)


def bench_run(tmp_path, capsys, *params):
    assert seq_sim.main(["bench", "--params", *map(str, params), "--work", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    [line] = figures(output)
    name, count = line.split(" = ")
    assert name == "failures"
    return int(count), output


# READY 12.374 us after EN: VREF at 1 - exp(-12.374 / 1.3) and 1 - exp(-12.374 / 2.6) of final
def test_typical_case_passes(tmp_path, capsys):
    count, output = bench_run(tmp_path, capsys, TYPICAL)
    assert count == 0
    assert "case normal: READY 12.374 us after EN rose, VREF at 99.993 % of final" in output


def test_slow_case_fails(tmp_path, capsys):
    count, output = bench_run(tmp_path, capsys, SLOW)
    assert count > 0
    assert "normal: READY high with VREF at 99.143 % of final" in output


def test_counts_add_over_files(tmp_path, capsys):
    slow, _ = bench_run(tmp_path, capsys, SLOW)
    assert bench_run(tmp_path, capsys, TYPICAL, SLOW)[0] == slow
    assert bench_run(tmp_path, capsys, SLOW, TYPICAL, SLOW)[0] == 2 * slow


POWER_DOWN = "pd_depth 0\ntau_recover 1e-6\n"


@pytest.mark.parametrize("content", [
    "# no time constant\nvref_final_v 1.22\nn_wake 1\n" + POWER_DOWN,
    "tau_wake 1.3e-6\ntau_wake 2.6e-6\nn_wake 1\n" + POWER_DOWN,
    "tau_wake 1.3e-6x\nn_wake 1\n" + POWER_DOWN,
    "tau_wake abc\nn_wake 1\n" + POWER_DOWN,
    "tau_wake -1.3e-6\nn_wake 1\n" + POWER_DOWN,
    "tau_wake\nn_wake 1\n" + POWER_DOWN,
    "tau_wake 1.3e-6\n" + POWER_DOWN,
    "tau_wake 1.3e-6\nn_wake 0.5\n" + POWER_DOWN,
    "tau_wake 1.3e-6\nn_wake 1\ntau_recover 1e-6\n",
    "tau_wake 1.3e-6\nn_wake 1\npd_depth 0\n",
    "tau_wake 1.3e-6\nn_wake 1\npd_depth -1\ntau_recover 1e-6\n",
    "tau_wake 1.3e-6\nn_wake 1\npd_depth 0\ntau_recover 0\n",
])
def test_bad_params_fail(tmp_path, capsys, content):
    params = tmp_path / "tt.txt"
    params.write_text(content)
    assert seq_sim.main(["bench", "--params", str(params), "--work", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == []


def test_missing_params_fail(tmp_path, capsys):
    assert seq_sim.main(["bench", "--params", str(tmp_path / "absent.txt"), "--work", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == []
    with pytest.raises(seq_sim.SimError):
        seq_sim.bench([], tmp_path)


def test_broken_rtl_fails(tmp_path, capsys, monkeypatch):
    rtl = tmp_path / "nr_seq.sv"
    rtl.write_text(seq_sim.RTL.read_text().replace("endmodule", ""))
    monkeypatch.setattr(seq_sim, "RTL", rtl)
    assert seq_sim.main(["bench", "--params", str(TYPICAL), "--work", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == []


def test_reset_rtl_and_gates(tmp_path, capsys):
    assert seq_sim.main(["reset", "--work", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "rtl: 0 unknown outputs" in output
    assert "gates: 0 unknown outputs" in output
    assert figures(output) == ["unknown_outputs = 0"]


def test_reset_missing_netlist(tmp_path, capsys):
    assert seq_sim.main(["reset", "--netlist", str(tmp_path / "absent.v"), "--work", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == []


CELL = """module sg13g2_x (X, A, B);
  specify
    if (B == 1'b0)
      (posedge A => (X : A)) = (0.0,0.0);
    ifnone
      (posedge A => (X : A)) = ({delay});
  endspecify
endmodule
"""


@pytest.mark.parametrize("delay, dropped", [("0.0,0.0", True), ("0.0,0.1", False), ("0.1,0.0", False)])
def test_icarus_cells(tmp_path, monkeypatch, delay, dropped):
    folder = tmp_path / seq_sim.CELLS
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell.v").write_text(CELL.replace("{delay}", delay))
    (folder / "sg13g2_udp.v").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    work = tmp_path / "work"
    work.mkdir()
    if dropped:
        copy, _ = seq_sim.icarus_cells(work)
        text = copy.read_text()
        assert "ifnone" not in text
        assert text.count("=>") == 1
    else:
        with pytest.raises(seq_sim.SimError):
            seq_sim.icarus_cells(work)


def test_shaped_wake_is_read(tmp_path, capsys):
    # a start-up that holds VREF near zero, then a fast rise, as fitted at tt: x^200 with
    # 0.65 us settles to 0.5 % 6.9 us after EN, well before READY
    params = tmp_path / "shaped.txt"
    params.write_text("# test input, not a fitted value\ntau_wake 0.65e-6\nn_wake 200\n" + POWER_DOWN)
    assert seq_sim.main(["bench", "--params", str(params), "--work", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out) == ["failures = 0"]


def deep_restart(tmp_path, recover):
    params = tmp_path / "deep.txt"
    params.write_text("# test input, not a fitted value\ntau_wake 1.3e-6\nn_wake 1\npd_depth 100\n"
                      f"tau_recover {recover}\n")
    return params


def test_power_down_slows_the_restart(tmp_path, capsys):
    # the refall case restarts after 0.5 us low from x = -100 m, m = 0.921 after its 9 us high
    # (and the cases before it): READY 12.264 us later sees 1 - 93.1 exp(-12.264 / 1.3) = 99.26 %
    count, output = bench_run(tmp_path, capsys, deep_restart(tmp_path, 1e-3))
    assert count > 0
    assert "case normal: 1 READY rises, 0 failures" in output
    assert "refall: READY high with VREF at 99.26" in output


def test_power_down_recovers(tmp_path, capsys):
    # the same depth, gone within 50 ns: every 0.5 us low leaves exp(-10) of it
    count, output = bench_run(tmp_path, capsys, deep_restart(tmp_path, 50e-9))
    assert count == 0


@pytest.mark.parametrize("slip", ["boost_count_short", "ready_one_early", "ready_count_long", "ready_count_slip",
                                  "trim_follows"])
def test_count_slips_fail(tmp_path, capsys, monkeypatch, slip):
    # each planted count slip, applied to a copy of the RTL, fails the bench with the tt parameters
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "nr_seq.sv").write_text(seq_sim.RTL.read_text())
    patch = ROOT / "tests" / "faults" / f"{slip}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    monkeypatch.setattr(seq_sim, "RTL", copy / "rtl" / "nr_seq.sv")
    count, _ = bench_run(tmp_path, capsys, ROOT / "model" / "params" / "tt.txt")
    assert count > 0


def test_trim_is_held(tmp_path, capsys):
    # TRIM moved during a wake, then unknown and open, leaves the code taken at the latch; EN low
    # brings back the untrimmed code 32 whatever TRIM is
    count, output = bench_run(tmp_path, capsys, TYPICAL)
    assert count == 0
    assert "case trim_hold: TQ 5 after TRIM moved to 58, x, z and 17 with EN high" in output
    assert "case trim_hold: TQ 32 with EN low" in output
    assert "case trim_hold: TQ 17 after the next enable" in output
    assert "case trim_unknown: TQ 32 after 20 us of TRIM unknown, then open, with EN low" in output


def test_trim_idle_code_is_judged(tmp_path, capsys, monkeypatch):
    # an idle code of 0 instead of 32 fails the bench
    rtl = tmp_path / "nr_seq.sv"
    text = seq_sim.RTL.read_text()
    assert "TRIM_IDLE = 6'd32" in text
    rtl.write_text(text.replace("TRIM_IDLE = 6'd32", "TRIM_IDLE = 6'd0"))
    monkeypatch.setattr(seq_sim, "RTL", rtl)
    count, output = bench_run(tmp_path, capsys, TYPICAL)
    assert count > 0
    assert "TQ 0 after 0 clock edges, expected 32" in output
