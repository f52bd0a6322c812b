# ----------------------------------------------------------------------
# test_comp_offset.py  offset transition finder
# ----------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("comp_offset", ROOT / "benches" / "comp_offset" / "run.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

VDD = 1.08


def write(path, decisions, inputs):
    """One sample point per decision, as wrdata writes it."""
    times = np.arange(len(decisions)) * 1e-9
    outp = np.where(np.array(decisions) > 0, VDD, 0.0)
    np.savetxt(path, np.column_stack([times, outp, times, inputs]))
    return times


def test_offset_at_the_first_high_decision(tmp_path):
    inputs = np.linspace(-4e-3, 4e-3, 9)
    times = write(tmp_path / "d.txt", [0, 0, 0, 0, 0, 0, 1, 1, 1], inputs)
    # between 1 mV and 2 mV
    assert offset.transition(tmp_path / "d.txt", VDD, times) == pytest.approx(1.5e-3)


@pytest.mark.parametrize("decisions", [[0] * 9, [1] * 9, [0, 0, 1, 0, 1, 1, 1, 1, 1]])
def test_no_single_transition_fails(tmp_path, decisions):
    times = write(tmp_path / "d.txt", decisions, np.linspace(-4e-3, 4e-3, 9))
    with pytest.raises(offset.ngspice.SimError):
        offset.transition(tmp_path / "d.txt", VDD, times)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "d.txt").write_text("time outp\nnot numbers\n")
    with pytest.raises(ValueError):
        offset.transition(tmp_path / "d.txt", VDD, np.arange(3) * 1e-9)


def test_deck_fixes_the_mismatch_draws_by_its_seed():
    # set rndseed in .spiceinit leaves the kit's agauss draws free in ngspice 45, the deck option
    # fixes them
    corner = type("Corner", (), {"vdd": VDD, "temp": 125, "process": "ss"})()
    text = offset.deck(Path("sar8_comp.spice"), corner, 0.54, 7)
    assert ".option seed=7" in text.splitlines()
    assert "_mismatch" in text
