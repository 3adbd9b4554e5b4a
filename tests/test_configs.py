"""The configurations that judge parts of the macro beside signoff/magpie.toml simulate what it does."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"


def read(name):
    return tomllib.loads((SIGNOFF / name).read_text())


def magpie():
    """signoff/magpie.toml with its included locked limits."""
    own = read("magpie.toml")
    locked = read(Path(own["include"]).name)
    return own, locked


def test_excitation_corners_are_magpies():
    own, locked = magpie()
    excitation = read("magpie_excitation.toml")
    assert excitation["corner"] == locked["corner"] + own["corner"]


def test_excitation_simulates_the_same_macro():
    own, locked = magpie()
    excitation = read("magpie_excitation.toml")
    assert excitation["kind"] == locked["kind"] and excitation["kit"] == locked["kit"]
    assert excitation["library"]["cells"] == own["library"]["cells"]
    assert excitation["library"]["schematic"] == own["library"]["schematic"]
    assert excitation["cell"] == own["cell"]


def test_each_row_and_fault_is_judged_once():
    configurations = [read(path.name) for path in SIGNOFF.glob("*.toml") if not path.name.endswith(".limits.toml")]
    configurations.append(magpie()[1])
    rows = [row["name"] for table in configurations for row in table.get("spec", [])]
    faults = [fault["name"] for table in configurations for fault in table.get("fault", [])]
    benches = [bench["name"] for table in configurations for bench in table.get("bench", [])]
    assert len(rows) == len(set(rows))
    assert len(faults) == len(set(faults))
    assert len(benches) == len(set(benches))
