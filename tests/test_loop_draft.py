# ----------------------------------------------------------------------
# test_loop_draft.py  draft loop deck and its arrays
# ----------------------------------------------------------------------
import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_draft", ROOT / "benches" / "loop_draft" / "run.py")
draft = importlib.util.module_from_spec(spec)
# the bench's dataclasses look their module up by name
sys.modules[spec.name] = draft
spec.loader.exec_module(draft)


@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    assert shutil.which("yosys") is not None, "yosys is not on PATH"
    folder = tmp_path_factory.mktemp("logic")
    return folder, draft.logic_netlist(folder)


def job(tmp_path, logic_dir, compressed=True, setting="step50p"):
    return draft.Job(str(ROOT / "designs" / "hub8"), str(ROOT / "specs" / "hub_8b.toml"), "ss",
                     setting, 3, compressed, 0.14, 1, str(tmp_path / "run"), str(logic_dir), 1.145)


def test_each_array_holds_128_units_half_at_each_rail():
    drivers = draft.drivers(draft.WEIGHTS)
    for top in ("CTOPP", "CTOPN"):
        side = [d for d in drivers if d.top == top]
        high = sum(d.units for d in side if d.reset == "VDD")
        low = sum(d.units for d in side if d.reset == "VSS")
        # the dummy unit of each side sits on VSS
        assert (high, low + 1) == (64, 64)
        assert high + low == sum(draft.WEIGHTS)


def test_the_higher_side_drops_and_the_lower_side_rises():
    drivers = {d.plate: d for d in draft.drivers(draft.WEIGHTS)}
    assert drivers["BP1H"].input == drivers["BN1L"].input == "DRVP1"
    assert drivers["BP1L"].input == drivers["BN1H"].input == "DRVN1"
    # an inverting driver holds a plate high at reset, when its input is low
    assert drivers["BP1H"].inverting and not drivers["BN1L"].inverting
    assert drivers["BP8"].reset == drivers["BN8"].reset == "VDD"


def test_an_odd_split_weight_is_refused():
    # the core loop's own rule
    with pytest.raises(ValueError, match="not a positive even number"):
        draft.drivers([55, 32, 16, 10, 6, 4, 2, 1])


def test_deck_repeats_units_and_names_real_nodes(tmp_path, logic):
    text = draft.deck(job(tmp_path, logic[0]), logic[1], Path("waves.txt"))
    units = [line for line in text.splitlines() if line.startswith("XC") and "cap_cmim" in line]
    assert len(units) == 2 * (sum(draft.WEIGHTS) + 1)
    assert not re.search(r"\bm\s*=", text)
    body = (logic[0] / "sar8_logic_draft.spice").read_text()
    for node in re.findall(r"\.ic v\(XLOGIC\.(\w+)\)", text):
        assert re.search(rf"\b{node}\b", body), node
    assert ".options num_threads=1 \n.option seed=1\n" in text
    assert "cap_cmim w=1.145u l=1.145u" in units[0]


def test_gear_setting_reaches_the_options_line(tmp_path, logic):
    text = draft.deck(job(tmp_path, logic[0], setting="step200p_gear"), logic[1],
                      Path("waves.txt"))
    assert ".options num_threads=1 method=gear\n" in text


def test_uncompressed_deck_keeps_the_period(tmp_path, logic):
    text = draft.deck(job(tmp_path, logic[0], compressed=False), logic[1], Path("waves.txt"))
    assert "let rise = 2e-09 + 1 * 5e-07" in text and "let rise = 2e-09 + 2 * 5e-07" in text
    # the input runs on as one sine, so neither its start nor its phase is moved
    assert "alter VRISE" not in text and "alter VPHASE" not in text
    compressed = draft.deck(job(tmp_path, logic[0]), logic[1], Path("waves.txt"))
    assert "let rise = tdone + 1e-08" in compressed


def test_phase_step_is_that_of_the_coherent_record(tmp_path, logic):
    # bin 31 of 64 at 2 MS/s advances the input phase by 2 pi 31/64 each conversion
    text = draft.deck(job(tmp_path, logic[0]), logic[1], Path("waves.txt"))
    before = [float(value) for value in re.findall(r"alter VPHASE0 dc = (\S+)", text)]
    after = [float(value) for value in re.findall(r"alter VPHASE1 dc = (\S+)", text)]
    step = 2 * 3.141592653589793 * 31 / 64
    assert before == pytest.approx([0.0, step], abs=1e-12)
    assert after == pytest.approx([step, 2 * step], rel=1e-12)


def test_noise_is_seeded_and_set_for_every_comparison(tmp_path, logic):
    text = draft.deck(job(tmp_path, logic[0]), logic[1], Path("waves.txt"))
    again = draft.deck(job(tmp_path, logic[0]), logic[1], Path("waves.txt"))
    assert text == again
    values = [float(v) for v in re.findall(r"alter VNZ\d dc = (\S+)", text)]
    first = [float(v) for v in re.findall(r"^VNZ\d nz\d 0 dc (\S+)", text, re.MULTILINE)]
    # three conversions: the first nine values in the netlist, the rest altered
    assert len(first) == 9 and len(values) == 18
    assert len(set(first + values)) == 27
    assert len(re.findall(r"v\(nz\d\)", text)) == 9 and "v(XLOGIC.force)" in text


@pytest.mark.parametrize("text, cause", [
    ("Note: run\ndoAnalyses: TRAN:  Timestep too small; time = 1e-07\n", "Timestep too small"),
    ("Error: singular matrix: check node x\n", "singular matrix"),
    ("Note: run\n", ""),
])
def test_cause_of_a_stopped_run(tmp_path, text, cause):
    (tmp_path / "loop.out").write_text(text)
    assert cause in draft._cause(tmp_path / "loop.out")
    assert bool(draft._cause(tmp_path / "loop.out")) == bool(cause)


def test_transistors_by_block(tmp_path, logic):
    text = draft.deck(job(tmp_path, logic[0]), logic[1], Path("waves.txt"))
    found = draft.transistor_count(ROOT / "designs" / "hub8" / "sar8_comp.spice", text, logic[1])
    # 7 split weights with 2 one-stage and 2 two-stage drivers each, 2 one-stage for the last
    assert found == {"comparator": 29, "logic": 384, "switches": 22, "drivers": 7 * 12 + 4}
