# ----------------------------------------------------------------------
# test_logic_path.py  Liberty logic delay of one SAR cycle
# ----------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from suggestsar.core import liberty
from suggestsar.logic import path
from suggestsar.logic.path import Branch, LibertyError, Stage

CASES = Path(__file__).resolve().parent / "cases"
TINY = CASES / "liberty" / "tiny.lib"

# Liberty against ngspice at ss. The farthest stage is 9.7 % off and the total 4.1 %.
# Exchanging the rise and fall tables puts two clock-gate stages 19 % off, and that fails.
STAGE_TOLERANCE = 0.12
TOTAL_TOLERANCE = 0.06


def swapped(tmp_path) -> Path:
    """tiny.lib with the rise and fall tables exchanged."""
    text = TINY.read_text()
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        text = text.replace(rise, "@").replace(fall, rise).replace("@", fall)
    target = tmp_path / "tiny_swapped.lib"
    target.write_text(text)
    return target


# ----------------------------------------------------------------------
# Kit path against ngspice
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated():
    return tomllib.loads((CASES / "logic_delay" / "ss.toml").read_text())


def recorded(simulated, branch, edges):
    found = [entry for entry in simulated["sequence"]
             if entry["branch"] == branch and tuple(entry["edges_out"]) == edges]
    assert len(found) == 1, f"{branch} {edges}: no single ngspice sequence"
    return found[0]


def test_every_stage_delay_near_ngspice(simulated):
    library = liberty.read(path.slow_liberty())
    compared = 0
    for branch in path.BRANCHES:
        for steps in path.sequences(library, branch):
            entry = recorded(simulated, branch.name, tuple(step.edge_out for step in steps))
            assert entry["cells"] == [step.cell for step in steps]
            for step, delay in zip(steps, entry["delay_ns"]):
                assert step.delay_ns == pytest.approx(delay, rel=STAGE_TOLERANCE), step
                compared += 1
    assert compared == 8


def test_worst_sequences_and_total_near_ngspice(simulated):
    found = path.logic_delay()
    assert found.liberty == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert [stage.cell for stage in found.stages] == [
        "sg13g2_dfrbp_1", "sg13g2_buf_2", "sg13g2_nand2_1", "sg13g2_buf_4"]
    assert found.total_ns == pytest.approx(sum(stage.delay_ns for stage in found.stages), rel=1e-12)
    assert found.total_ns == pytest.approx(simulated["total_ns"], rel=TOTAL_TOLERANCE)

    # ngspice slows the same edge sequence of each branch the most
    for index, branch in enumerate(simulated["branch"]):
        steps = found.stages[2 * index: 2 * index + 2]
        entry = recorded(simulated, branch["name"], tuple(step.edge_out for step in steps))
        assert entry["sum_ns"] == pytest.approx(branch["worst_ns"], rel=0)


def test_stages_are_loaded_and_driven_as_listed():
    found = path.logic_delay()
    register, driver, gate, clock = found.stages
    library = liberty.read(path.slow_liberty())
    assert register.load_ff == pytest.approx(library.pin_capacitance_ff("sg13g2_buf_2", "A"), rel=0)
    assert gate.load_ff == pytest.approx(library.pin_capacitance_ff("sg13g2_buf_4", "A"), rel=0)
    assert (driver.load_ff, clock.load_ff) == (path.DRIVER_INPUT_FF, path.COMPARATOR_CLOCK_FF)
    assert register.transition_in_ns == gate.transition_in_ns == path.INPUT_TRANSITION_NS
    assert driver.transition_in_ns == register.transition_out_ns
    assert clock.transition_in_ns == gate.transition_out_ns
    assert driver.edge_out == register.edge_out
    assert clock.edge_out == gate.edge_out


def test_slow_liberty_units_and_thresholds():
    library = liberty.read(path.slow_liberty())
    assert (library.time_ns, library.capacitance_ff) == (1.0, 1000.0)
    limits = library.thresholds
    assert (limits.input_rise, limits.output_fall) == (50.0, 50.0)
    assert (limits.slew_lower_rise, limits.slew_upper_fall) == (20.0, 80.0)
    assert limits.slew_derate == 1.0


# ----------------------------------------------------------------------
# Tables of the tiny case
# ----------------------------------------------------------------------

def test_bilinear_interpolation():
    # corners at 0.1 and 0.5 ns by 10 and 50 fF: 0.10, 0.30 and 0.20, 0.60 ns
    # weights 0.25 along the transition and 0.75 along the load
    hand = 0.10 * 0.75 * 0.25 + 0.30 * 0.75 * 0.75 + 0.20 * 0.25 * 0.25 + 0.60 * 0.25 * 0.75
    arc = liberty.read(TINY).arc("tiny_buf", "A", "Y")
    assert hand == pytest.approx(0.3125, rel=1e-12)
    assert arc.delay_ns("rise", 0.2, 40.0) == pytest.approx(hand, rel=1e-12)


def test_template_variable_order():
    library = liberty.read(TINY)
    buffer, inverter = library.arc("tiny_buf", "A", "Y"), library.arc("tiny_inv", "A", "Y")
    for edge in liberty.EDGES:
        assert inverter.delay_ns(edge, 0.2, 40.0) == pytest.approx(
            buffer.delay_ns(edge, 0.2, 40.0), rel=1e-12)


def test_table_corners_exact():
    arc = liberty.read(TINY).arc("tiny_buf", "A", "Y")
    assert arc.delay_ns("fall", 0.1, 10.0) == pytest.approx(0.08, abs=0)
    assert arc.delay_ns("fall", 0.5, 50.0) == pytest.approx(0.48, abs=0)


def test_load_past_the_table_refused():
    arc = liberty.read(TINY).arc("tiny_buf", "A", "Y")
    assert arc.delay_ns("rise", 0.2, 49.999) == pytest.approx(0.375, rel=1e-4)
    with pytest.raises(LibertyError, match=r"tiny_buf A->Y cell_rise: load 50\.001 fF outside"):
        arc.delay_ns("rise", 0.2, 50.001)


def test_transition_below_the_table_refused():
    arc = liberty.read(TINY).arc("tiny_buf", "A", "Y")
    with pytest.raises(LibertyError, match=r"tiny_buf A->Y cell_fall: input transition 0\.05 ns"):
        arc.delay_ns("fall", 0.05, 20.0)


def test_kit_load_past_the_table_refused():
    stages = (Stage("sg13g2_buf_4", "A", "X", 1200.5),)
    with pytest.raises(LibertyError, match=r"sg13g2_buf_4 A->X .*load 1200\.5 fF"):
        path.logic_delay(branches=(Branch("clock", 0.2, stages),))


# ----------------------------------------------------------------------
# Edge senses
# ----------------------------------------------------------------------

@pytest.mark.parametrize("variant, slower", [("tiny", "rise"), ("swapped", "fall")])
def test_worse_edge_picked(tmp_path, variant, slower):
    source = TINY if variant == "tiny" else swapped(tmp_path)
    single = (Branch("buffer", 0.2, (Stage("tiny_buf", "A", "Y", 40.0),)),)
    found = path.logic_delay(source, single)
    assert [stage.edge_out for stage in found.stages] == [slower]
    assert found.total_ns == pytest.approx(0.3125, rel=1e-12)

    chain = (Branch("chain", 0.2, (Stage("tiny_inv", "A", "Y"), Stage("tiny_buf", "A", "Y", 40.0))),)
    found = path.logic_delay(source, chain)
    assert [stage.edge_out for stage in found.stages] == [slower, slower]
    assert found.stages[0].load_ff == pytest.approx(20.0, rel=1e-12)
    every = path.sequences(liberty.read(source), chain[0])
    assert found.total_ns == max(sum(step.delay_ns for step in steps) for steps in every)


def test_sequences_follow_the_senses():
    library = liberty.read(path.slow_liberty())
    register, gate = path.BRANCHES
    assert sorted(tuple(s.edge_out for s in steps) for steps in path.sequences(library, register)) \
        == [("fall", "fall"), ("rise", "rise")]
    assert sorted(tuple(s.edge_out for s in steps) for steps in path.sequences(library, gate)) \
        == [("fall", "fall"), ("rise", "rise")]
    arc = library.arc("sg13g2_dfrbp_1", "CLK", "Q")
    assert (arc.outputs("rise"), arc.outputs("fall")) == (("rise", "fall"), ())
    assert library.arc("sg13g2_nand2_1", "A", "Y").outputs("rise") == ("fall",)


# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------

def one_line(error) -> str:
    text = str(error.value)
    assert "\n" not in text
    return text


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError) as error:
        path.logic_delay(tmp_path / "absent.lib")
    assert "absent.lib" in one_line(error)


def test_missing_cell():
    with pytest.raises(LibertyError, match="no cell sg13g2_buf_2") as error:
        path.logic_delay(TINY)
    assert "tiny.lib" in one_line(error)


def test_missing_pin_and_arc():
    library = liberty.read(TINY)
    with pytest.raises(LibertyError, match="no pin Z in cell tiny_buf"):
        library.arc("tiny_buf", "A", "Z")
    with pytest.raises(LibertyError, match="tiny_buf B->Y: no timing arc"):
        library.arc("tiny_buf", "B", "Y")


def test_garbled_table():
    with pytest.raises(LibertyError, match=r"tiny_buf A->Y cell_fall: values are not 2 x 2") as error:
        liberty.read(CASES / "liberty" / "garbled.lib").arc("tiny_buf", "A", "Y")
    assert "garbled.lib" in one_line(error)


def test_unreadable_number(tmp_path):
    target = tmp_path / "letter.lib"
    target.write_text(TINY.read_text().replace('"0.20, 0.60"', '"0.20, 0.6O"', 1))
    with pytest.raises(LibertyError, match="tiny_buf A->Y cell_rise: values holds a value"):
        liberty.read(target).arc("tiny_buf", "A", "Y")


def test_unclosed_cell(tmp_path):
    target = tmp_path / "cut.lib"
    text = TINY.read_text()
    target.write_text(text[:text.index("rise_transition (delay_2x2)")])
    with pytest.raises(LibertyError, match="cell tiny_buf: file ends inside a group"):
        liberty.read(target).cell_group("tiny_buf")


def test_kit_absent(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LibertyError, match="PDK_ROOT: not set"):
        path.logic_delay()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(LibertyError, match="PDK_ROOT"):
        path.slow_liberty()


def test_parse_cached_per_file():
    assert liberty.read(path.slow_liberty()) is liberty.read(path.slow_liberty())
