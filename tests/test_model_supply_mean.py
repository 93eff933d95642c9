import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import fit  # noqa: E402
import model_supply_mean as msm  # noqa: E402

SUPPLY = {"k0": 3.6e-5, "fz": 1.4e3, "fp3": 2e6, "fz2": 9e5, "qz": 5.0, "fp2": 1.9e5, "qp": 0.75}


def write_run(folder, scale, freq=None):
    freq = np.logspace(0, 7, 141) if freq is None else freq
    h = scale * fit.supply_response(freq, *SUPPLY.values())
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "block_ac.dat"), "w") as handle:
        handle.write(" frequency v(VREF) v(VREF)\n")
        for f, value in zip(freq, h):
            handle.write(f" {f:.10e} {value.real:.10e} {value.imag:.10e}\n")
    return str(folder)


def params_file(path):
    params = {name: 1.0 for name in fit.PARAM_NAMES}
    params.update({"vdd0": 3.3, "t0": 27.0, "v0": 1.2205, "tau_wake": 8e-7})
    params.update({name: 2 * value for name, value in SUPPLY.items()})
    fit.write_params(path, params, "a test file")
    return str(path)


def test_supply_path_fitted_to_the_mean_and_the_rest_kept(tmp_path):
    # two builds 2 dB apart at every frequency: the mean lies 1 dB from each
    low = write_run(tmp_path / "a", 1.0)
    high = write_run(tmp_path / "b", 10 ** (2 / 20))
    out = tmp_path / "tt.txt"
    assert msm.main([params_file(tmp_path / "in.txt"), low, high, "-o", str(out)]) == 0
    got = fit.read_params(str(out))
    freq = np.logspace(0, 7, 141)
    model = fit.supply_response(freq, *(got[name] for name in fit.SUPPLY_NAMES))
    mean = 0.5 * (1 + 10 ** (2 / 20)) * fit.supply_response(freq, *SUPPLY.values())
    assert fit.psrr_db(freq, model, 1e3) == pytest.approx(fit.psrr_db(freq, mean, 1e3), abs=0.05)
    # about 1 dB from either build (1.06 and 0.94), not 0 or 2
    for scale, side in ((1.0, 1), (10 ** (2 / 20), -1)):
        build = scale * fit.supply_response(freq, *SUPPLY.values())
        gap = fit.psrr_db(freq, model, 1e3) - fit.psrr_db(freq, build, 1e3)
        assert side * gap == pytest.approx(-1.0, abs=0.1)
    # the parameters outside the supply path are the input file's
    assert got["v0"] == 1.2205 and got["tau_wake"] == 8e-7 and got["idda"] == 1.0
    text = out.read_text()
    assert "model_supply_mean.py" in text and "2 model-bench runs" in text


def test_fails_on_one_run_garbled_or_mismatched(tmp_path, capsys):
    params = params_file(tmp_path / "in.txt")
    one = write_run(tmp_path / "a", 1.0)
    assert msm.main([params, one, "-o", str(tmp_path / "o.txt")]) == 1
    other = write_run(tmp_path / "b", 1.0, freq=np.logspace(0, 6, 141))
    assert msm.main([params, one, other, "-o", str(tmp_path / "o.txt")]) == 1
    garbled = tmp_path / "c"
    write_run(garbled, 1.0)
    (garbled / "block_ac.dat").write_text(" frequency v(VREF)\n 1 2\n")
    assert msm.main([params, one, str(garbled), "-o", str(tmp_path / "o.txt")]) == 1
    missing = tmp_path / "none"
    assert msm.main([params, one, str(missing), "-o", str(tmp_path / "o.txt")]) == 1
    assert not (tmp_path / "o.txt").exists()
    assert "model_supply_mean:" in capsys.readouterr().err
