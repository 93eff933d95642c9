"""The noise configuration simulates the same corners, cells and netlists as signoff/needref.toml.

signoff/needref_noise.toml types in the locked corners because the locked limits file also
carries rows on benches that the noise configuration does not hold.
"""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def test_noise_corners_are_the_locked_ones():
    assert load("needref_noise.toml")["corner"] == load("needref.limits.toml")["corner"]


def test_noise_cells_and_netlists_are_needref_s():
    noise = load("needref_noise.toml")
    main = load("needref.toml")
    analog = [cell for cell in main["library"]["cells"] if cell != "nr_seq"]
    assert noise["library"]["cells"] == analog
    assert noise["library"]["schematic"] == main["library"]["schematic"]
    core = [cell for cell in main["cell"] if cell["name"] == "nr_core"]
    assert noise["cell"] == core
    assert noise["spice"]["options"] == main["spice"]["options"]


def test_ci_configurations_are_in_signoff_only():
    # the crossings' configuration runs outside ci, so it is kept out of signoff/
    assert not list((ROOT / "signoff").glob("*/*.toml"))
    assert (ROOT / "benches" / "crossings" / "needref_crossings.toml").is_file()
