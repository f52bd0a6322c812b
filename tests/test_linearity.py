# ----------------------------------------------------------------------
# test_linearity.py  DNL and INL of the measured capacitor arrays
# ----------------------------------------------------------------------
import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from suggestsar.characterise import extracted, linearity
from suggestsar.core import loop
from suggestsar.sim import capmodel, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "linearity"
SIZES = CASES / "sizes.json"
NETLIST = CASES / "three_bit.spice"
OUTPUT = CASES / "three_bit.out"          # ngspice's output of the bench deck on NETLIST at tt
SPEC = ROOT / "specs" / "hub_8b.toml"
WEIGHTS = (2, 1)
FF = 1e-15

# approx keeps its absolute tolerance of 1e-12 beside rel, which passes any two values in F,
# so every comparison below sets abs to zero.

# device plus wiring of every port of NETLIST at tt, in fF, as ngspice printed them
PRINTED = {"P1_2_VDD": 9.824, "P1_2_VSS": 9.394, "P2_1": 9.414, "CTOPP": 39.596,
           "N1_2_VDD": 9.924, "N1_2_VSS": 9.624, "N2_1": 9.542, "CTOPN": 39.614}


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("linearity_run",
                                                  ROOT / "benches" / "linearity" / "run.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def steps(sizes):
    return linearity.schedule(linearity.design(sizes)[1])


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    models = ngspice.kit_root() / "libs.tech" / "ngspice" / "models"
    path.write_text(f"* tt nominal\n.lib {models / 'cornerCAP.lib'} cap_typ\n.temp 27\n")
    return path


def three_bit(high=1.0, low=1.0, last=1.0, top=4.0):
    """Capacitances of both sides alike, in units."""
    caps = {}
    for side, top_plate in linearity.TOPS.items():
        caps.update({f"{side}1_2_VDD": high, f"{side}1_2_VSS": low, f"{side}2_1": last,
                     top_plate: top})
    return caps


def edited(text, old, new):
    assert old in text, f"{old!r} not in the text"
    return text.replace(old, new, 1)


def record(folder, name, dnl, inl):
    run = folder / name
    run.mkdir(parents=True)
    (run / linearity.RECORD).write_text(json.dumps({"corner": name.split("_sample_")[0],
                                                    "dnl_lsb": dnl, "inl_lsb": inl}))
    return run


# ----------------------------------------------------------------------
# Hand-worked three-bit case
# ----------------------------------------------------------------------

def test_three_bit_with_the_first_weight_half_a_unit_long():
    # Both sides alike: the halves of weight 2 are 1.25 units each, the last weight and the
    # extra unit 1 unit, so every top plate holds 4.5 units.
    #
    # Steps, scale = 2 + 1 + 1 = 4 over a total of 4.5:
    #   weight 2   4 * (1.25 / 4.5 + 1.25 / 4.5) = 20/9 up and down
    #   weight 1   4 * 1 / 4.5                  = 8/9  up and down
    #
    # Comparison levels of the decision tree:
    #   first       0
    #   second      -20/9, +20/9
    #   third       -20/9 - 8/9 = -28/9, -20/9 + 8/9 = -4/3, 4/3, 28/9
    # so codes 1 to 7 begin at -28/9, -20/9, -4/3, 0, 4/3, 20/9, 28/9.
    #
    # Widths of codes 1 to 6 are 8/9, 8/9, 4/3, 4/3, 8/9, 8/9, with a mean of 56/54 = 28/27.
    #   DNL = width / mean - 1 = -1/7, -1/7, 2/7, 2/7, -1/7, -1/7
    #   worst 2/7 at code 3, where code 4 ties and loses to the lower code
    #
    # Lower edges of codes 1 to 7 from -28/9, over the mean: 0, 6/7, 12/7, 3, 30/7, 36/7, 6.
    #   INL = edge - code index = 0, -1/7, -2/7, 0, 2/7, 1/7, 0
    #   worst 2/7 at codes 3 and 5
    #
    # Transitions fall on multiples of 4/9 LSB, so 72 ramp points a LSB put every one of them
    # on a bin edge and the histogram counts are exact.
    caps = three_bit(high=1.25, low=1.25, last=1.0, top=4.5)
    up, down = loop.steps(linearity.array(WEIGHTS, caps))
    assert up == pytest.approx([20 / 9, 8 / 9], rel=1e-12, abs=0)
    assert down == pytest.approx([20 / 9, 8 / 9], rel=1e-12, abs=0)

    found = linearity.figures(WEIGHTS, caps, per_lsb=72)
    assert found.dnl == pytest.approx(2 / 7, abs=1e-12)
    assert found.dnl_code == 3
    assert found.dnl_codes == pytest.approx([-1 / 7, -1 / 7, 2 / 7, 2 / 7, -1 / 7, -1 / 7], abs=1e-7)
    assert found.inl == pytest.approx(2 / 7, abs=1e-12)
    assert found.inl_codes == pytest.approx([0, -1 / 7, -2 / 7, 0, 2 / 7, 1 / 7, 0], abs=1e-7)
    # -2/7 and 2/7 come out a few ulps apart, so either code may be named
    assert found.inl_code in (3, 5)
    assert found.totals == {"P": 4.5, "N": 4.5}
    assert found.fixed == {"P": 1.0, "N": 1.0}


def test_nominal_three_bit_array_is_ideal():
    found = linearity.figures(WEIGHTS, three_bit(), per_lsb=16)
    assert (found.dnl, found.inl) == (0.0, 0.0)
    assert (found.dnl_code, found.inl_code) == (1, 1)
    assert found.fixed == {"P": 1.0, "N": 1.0}


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("measure, value, taken", [
    ("c_p2_1", "0", False),
    ("c_p2_1", "-1e-30", False),
    ("c_p2_1", "1e-30", True),
    ("c_ctopn", "0", False),
    ("c_ctopn", "1e-30", False),
    ("c_ctopn", "-1e-30", True),
])
def test_capacitance_at_zero(steps, measure, value, taken):
    line = next(line for line in OUTPUT.read_text().splitlines() if line.startswith(measure + " "))
    output = edited(OUTPUT.read_text(), line, f"{measure} = {value}")
    if taken:
        port = next(step.port for step in steps if step.measure == measure)
        assert linearity.capacitances(output, steps)[port] == 1e-30
    else:
        with pytest.raises(linearity.LinearityError, match="wrong sign or is zero"):
            linearity.capacitances(output, steps)


def test_fixed_part_at_zero_taken():
    caps = three_bit(high=1.25, low=1.25, last=1.0, top=3.5)
    die = linearity.array(WEIGHTS, caps)
    assert die.dummy == {"p": 0.0, "n": 0.0}
    found = linearity.figures(WEIGHTS, caps, per_lsb=16)
    assert found.fixed == {"P": 0.0, "N": 0.0}
    assert math.isfinite(found.dnl) and math.isfinite(found.inl)


def test_fixed_part_just_below_zero_refused():
    caps = three_bit(high=1.25, low=1.25, last=1.0, top=3.5)
    caps["CTOPN"] = float(np.nextafter(3.5, 0.0))
    with pytest.raises(linearity.LinearityError, match="side N"):
        linearity.array(WEIGHTS, caps)


def test_two_samples_at_a_corner_taken(tmp_path):
    record(tmp_path, "tt_sample_1", [0.0, 0.1], [0.0, 0.0, 0.0])
    record(tmp_path, "tt_sample_2", [0.0, 0.3], [0.0, 0.0, 0.4])
    found = linearity.spreads(tmp_path)
    assert found["dnl_sigma"] == {"tt": pytest.approx(0.2 / math.sqrt(2), rel=1e-12, abs=0)}
    assert found["inl_sigma"] == {"tt": pytest.approx(0.4 / math.sqrt(2), rel=1e-12, abs=0)}


def test_one_sample_at_a_corner_refused(tmp_path):
    record(tmp_path, "tt_sample_1", [0.0, 0.1], [0.0, 0.0, 0.0])
    record(tmp_path, "tt_sample_2", [0.0, 0.3], [0.0, 0.0, 0.4])
    record(tmp_path, "ss_sample_1", [0.0, 0.3], [0.0, 0.0, 0.4])
    with pytest.raises(linearity.LinearityError, match="1 sample at ss"):
        linearity.spreads(tmp_path)


# ----------------------------------------------------------------------
# Worst value
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values, first_code, expected", [
    ([0.1, -0.3, 0.2], 1, (0.3, 2)),
    ([-0.3, 0.1, 0.2], 1, (0.3, 1)),
    ([0.1, 0.2, -0.3], 1, (0.3, 3)),
    ([0.2, -0.2, 0.1], 5, (0.2, 5)),
    ([0.1, -0.2, 0.2], 5, (0.2, 6)),
])
def test_worst_either_order(values, first_code, expected):
    assert linearity.worst(values, first_code) == expected


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [float("inf")]])
def test_worst_of_nothing_finite_refused(values):
    with pytest.raises(linearity.LinearityError, match="no finite values"):
        linearity.worst(values, 1)


@pytest.mark.parametrize("first, second", [
    # widest spread at the first code, then at the last
    ([0.4, 0.0, 0.1], [0.0, 0.0, 0.0]),
    ([0.1, 0.0, 0.4], [0.0, 0.0, 0.0]),
])
def test_spread_the_largest_over_codes(tmp_path, first, second):
    record(tmp_path, "ff_sample_1", first, [0.0] + first)
    record(tmp_path, "ff_sample_2", second, [0.0] + second)
    record(tmp_path, "tt_sample_1", [0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0])
    record(tmp_path, "tt_sample_2", [0.0, 0.0, 0.1], [0.0, 0.0, 0.0, 0.0])
    found = linearity.spreads(tmp_path)
    assert found["dnl_sigma"]["ff"] == pytest.approx(0.4 / math.sqrt(2), rel=1e-12, abs=0)
    assert found["inl_sigma"]["ff"] == pytest.approx(0.4 / math.sqrt(2), rel=1e-12, abs=0)
    assert found["dnl_sigma"]["tt"] == pytest.approx(0.1 / math.sqrt(2), rel=1e-12, abs=0)
    assert found["inl_sigma"]["tt"] == 0.0


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_the_stored_output_is_read(steps):
    found = linearity.capacitances(OUTPUT.read_text(), steps)
    assert list(found) == list(PRINTED)
    for port, value in PRINTED.items():
        assert found[port] == pytest.approx(value * FF, rel=1e-12, abs=0), port


@pytest.mark.parametrize("port", list(three_bit()))
def test_missing_port_in_caps(port):
    caps = three_bit()
    del caps[port]
    with pytest.raises(linearity.LinearityError, match=f"no capacitance measured for {port}"):
        linearity.figures(WEIGHTS, caps)


@pytest.mark.parametrize("old, new, words", [
    ("c_p1_2_vss = 9.394000e-15", "c_p1_2_vss = abc", "'abc' is not a number"),
    ("c_p1_2_vss = 9.394000e-15", "c_p1_2_vss = nan", "not finite"),
    ("c_p1_2_vss = 9.394000e-15", "c_p1_2_vss = inf", "not finite"),
    ("c_ctopp = -3.95960e-14", "c_ctopp = -inf", "not finite"),
    ("c_n2_1 = 9.542000e-15", "c_n2_1 = 9.542000e-15\nc_n2_1 = 9.542000e-15", "printed 2 times"),
    ("c_n2_1 = 9.542000e-15\n", "", "printed 0 times"),
    ("c_ctopn = -3.96140e-14", "c_ctopn = -3.96140e-", "is not a number"),
    ("c_ctopn = -3.96140e-14", "c_ctopn =", "printed 0 times"),
])
def test_damaged_output(steps, old, new, words):
    with pytest.raises(linearity.LinearityError, match=words):
        linearity.capacitances(edited(OUTPUT.read_text(), old, new), steps)


def test_output_cut_halfway(steps):
    text = OUTPUT.read_text()
    with pytest.raises(linearity.LinearityError, match="printed 0 times"):
        linearity.capacitances(text[:len(text) // 2], steps)


def test_ports_that_do_not_follow_the_weights(sizes):
    changed = json.loads(json.dumps(sizes))
    changed["weights"]["switched"] = [4, 1]
    with pytest.raises(linearity.LinearityError, match="missing"):
        linearity.design(changed)


def test_sample_without_its_record(tmp_path):
    record(tmp_path, "tt_sample_1", [0.0, 0.1], [0.0, 0.0, 0.0])
    record(tmp_path, "tt_sample_2", [0.0, 0.3], [0.0, 0.0, 0.4])
    (tmp_path / "tt_sample_3").mkdir()
    with pytest.raises(linearity.LinearityError, match="tt_sample_3.*unreadable"):
        linearity.spreads(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "{",
    '{"dnl_lsb": [0.0, 0.1]}',
    '{"dnl_lsb": "abc", "inl_lsb": [0.0, 0.0, 0.0]}',
    '{"dnl_lsb": [0.0, "abc"], "inl_lsb": [0.0, 0.0, 0.0]}',
    '{"dnl_lsb": [0.0, NaN], "inl_lsb": [0.0, 0.0, 0.0]}',
])
def test_garbled_record(tmp_path, text):
    record(tmp_path, "tt_sample_1", [0.0, 0.1], [0.0, 0.0, 0.0])
    (record(tmp_path, "tt_sample_2", [], []) / linearity.RECORD).write_text(text)
    with pytest.raises(linearity.LinearityError, match="tt_sample_2"):
        linearity.spreads(tmp_path)


@pytest.mark.parametrize("dnl, inl", [
    ([0.0, 0.1], [0.0, 0.0]),
    ([0.0, 0.1], [0.0, 0.0, 0.0, 0.0]),
    ([], [0.0]),
    ([[0.0, 0.1]], [[0.0, 0.0, 0.0]]),
])
def test_record_lengths_that_do_not_belong_together(tmp_path, dnl, inl):
    record(tmp_path, "tt_sample_1", [0.0, 0.1], [0.0, 0.0, 0.0])
    record(tmp_path, "tt_sample_2", dnl, inl)
    with pytest.raises(linearity.LinearityError, match="do not belong together"):
        linearity.spreads(tmp_path)


def test_samples_of_different_lengths(tmp_path):
    record(tmp_path, "tt_sample_1", [0.0, 0.1], [0.0, 0.0, 0.0])
    record(tmp_path, "tt_sample_2", [0.0, 0.1, 0.0], [0.0, 0.0, 0.0, 0.0])
    with pytest.raises(linearity.LinearityError, match="different code counts"):
        linearity.spreads(tmp_path)


def test_folder_without_samples(tmp_path):
    (tmp_path / "tt_nominal").mkdir()
    with pytest.raises(linearity.LinearityError, match="no sample folders"):
        linearity.spreads(tmp_path)


def signoff(monkeypatch, tmp_path, header, netlist):
    design = tmp_path / "design"
    design.mkdir()
    (design / "sizes.json").write_text(SIZES.read_text())
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path / "run")):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, str(value))
    return design


def test_main_prints_and_records(bench, monkeypatch, capsys, tmp_path, header):
    design = signoff(monkeypatch, tmp_path, header, NETLIST)
    assert bench.main([str(design)]) == 0
    out = capsys.readouterr().out
    saved = json.loads((tmp_path / "run" / linearity.RECORD).read_text())
    assert len(saved["dnl_lsb"]) == 6 and len(saved["inl_lsb"]) == 7
    assert f"dnl_lsb = {max(abs(value) for value in saved['dnl_lsb']):.5f}" in out.splitlines()
    assert f"inl_lsb = {max(abs(value) for value in saved['inl_lsb']):.5f}" in out.splitlines()


def test_main_without_header(bench, monkeypatch, capsys, tmp_path):
    design = signoff(monkeypatch, tmp_path, None, NETLIST)
    assert bench.main([str(design)]) == 1
    found = capsys.readouterr()
    assert "dnl_lsb" not in found.out and "inl_lsb" not in found.out
    assert "SIGNOFF_HEADER" in found.err
    assert not (tmp_path / "run" / linearity.RECORD).exists()


def test_main_with_no_netlist(bench, monkeypatch, capsys, tmp_path, header):
    design = signoff(monkeypatch, tmp_path, header, tmp_path / "none.spice")
    assert bench.main([str(design)]) == 1
    found = capsys.readouterr()
    assert "dnl_lsb" not in found.out
    assert "none.spice" in found.err
    assert not (tmp_path / "run" / "weights.out").exists()


def test_main_with_another_subcircuit(bench, monkeypatch, capsys, tmp_path, header):
    netlist = tmp_path / "other.spice"
    netlist.write_text(NETLIST.read_text().replace("sar8_cdac", "sar8_comp"))
    design = signoff(monkeypatch, tmp_path, header, netlist)
    assert bench.main([str(design)]) == 1
    found = capsys.readouterr()
    assert "dnl_lsb" not in found.out
    assert "no subcircuit sar8_cdac" in found.err


# ----------------------------------------------------------------------
# Against the extracted sums
# ----------------------------------------------------------------------

def sums(netlist=NETLIST):
    cap, temp = extracted.conditions(SPEC)["tt"]
    result = extracted.measure(extracted.parse(netlist), extracted.load_design(SIZES),
                               capmodel.load(), "tt", cap, temp)
    found = {}
    for side in result.sides:
        found.update({port.port: port.total_f for port in side.ports})
        found[side.top] = side.top_plate_f
    return found


def test_ports_agree_with_the_extracted_sums(bench, sizes, header, tmp_path):
    caps, figures = bench.measure(sizes, header, NETLIST, tmp_path)
    expected = sums()
    assert list(caps) == list(PRINTED)
    for port, value in expected.items():
        assert value == pytest.approx(PRINTED[port] * FF, rel=1e-9, abs=0), port
        assert caps[port] == pytest.approx(value, rel=1e-4, abs=0), port
    assert math.isfinite(figures.dnl) and figures.dnl > 0


def test_frequency_does_not_matter(bench, sizes, header, tmp_path, monkeypatch):
    high, _ = bench.measure(sizes, header, NETLIST, tmp_path / "1MHz")
    monkeypatch.setattr(bench, "FREQUENCY", 1e4)
    low, _ = bench.measure(sizes, header, NETLIST, tmp_path / "10kHz")
    assert "ac lin 1 10000 10000" in (tmp_path / "10kHz" / "weights.sp").read_text()
    assert list(low) == list(high)
    for port, value in high.items():
        assert low[port] == pytest.approx(value, rel=1e-6, abs=0), port


def test_ports_in_another_order(bench, sizes, header, tmp_path):
    netlist = tmp_path / "reordered.spice"
    netlist.write_text(edited(NETLIST.read_text(), "VSS P1_2_VDD P1_2_VSS P2_1",
                              "VSS P2_1 P1_2_VSS P1_2_VDD"))
    expected = sums(netlist)
    try:
        caps, _ = bench.measure(sizes, header, netlist, tmp_path / "run")
    except bench.BenchError:
        return
    for port, value in expected.items():
        assert caps[port] == pytest.approx(value, rel=1e-4, abs=0), port


def test_netlist_ports_other_than_the_design_refused(bench, sizes, header, tmp_path):
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(edited(NETLIST.read_text(), "VSS P1_2_VDD P1_2_VSS P2_1", "VSS P1_2_VDD P1_2_VSS P2_2"))
    with pytest.raises(bench.BenchError, match="not those of sizes.json"):
        bench.measure(sizes, header, netlist, tmp_path / "run")


# ----------------------------------------------------------------------
# Capacitances of the samples
# ----------------------------------------------------------------------

GOOD = {"P1_2_VDD": 10 * FF, "P1_2_VSS": 11 * FF, "P2_1": 9 * FF, "CTOPP": 45 * FF}


def capacitance_record(folder, name, caps):
    run = folder / name
    run.mkdir(parents=True)
    (run / linearity.RECORD).write_text(json.dumps({"capacitances_f": caps}))


@pytest.mark.parametrize("weights, caps, unit, array, parasitic", [
    # one-unit groups P1_2_VDD, P1_2_VSS, P2_1: unit 10, array 30 + 10, top 45 less 40
    ((2, 1), {"P1_2_VDD": 10, "P1_2_VSS": 11, "P2_1": 9, "CTOPP": 45}, 10.0, 0.040, 5.0),
    # halves of 2 units, one-unit group P2_1 only: unit 9, array 51 + 9, top 70 less 60
    ((4, 1), {"P1_4_VDD": 20, "P1_4_VSS": 22, "P2_1": 9, "CTOPP": 70}, 9.0, 0.060, 10.0),
])
def test_capacitance_figures_by_hand(tmp_path, weights, caps, unit, array, parasitic):
    capacitance_record(tmp_path, "tt_sample_1", {port: value * FF for port, value in caps.items()})
    found = linearity.capacitance_figures(tmp_path, weights)
    assert found == {"unit_cap": {"tt": pytest.approx(unit, rel=1e-9, abs=0)},
                     "array_cap": {"tt": pytest.approx(array, rel=1e-9, abs=0)},
                     "top_plate_parasitic": {"tt": pytest.approx(parasitic, rel=1e-9, abs=0)}}


def test_smallest_positive_capacitance_taken(tmp_path):
    # P2_1 of one denormal: unit 7, array 21 + 7, top 45 less 28
    capacitance_record(tmp_path, "tt_sample_1", {**GOOD, "P2_1": 5e-324})
    found = linearity.capacitance_figures(tmp_path, WEIGHTS)
    assert found["unit_cap"]["tt"] == pytest.approx(7.0, rel=1e-9, abs=0)
    assert found["top_plate_parasitic"]["tt"] == pytest.approx(17.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("caps", [{}, {**GOOD, "P2_1": 0.0}, {**GOOD, "P2_1": float("nan")},
                                  {**GOOD, "CTOPP": float("inf")}])
def test_capacitances_missing_zero_or_not_finite_refused(tmp_path, caps):
    capacitance_record(tmp_path, "tt_sample_1", GOOD)
    capacitance_record(tmp_path, "tt_sample_2", caps)
    with pytest.raises(linearity.LinearityError,
                       match="tt_sample_2/linearity.json: capacitances missing or not positive"):
        linearity.capacitance_figures(tmp_path, WEIGHTS)


def test_design_without_a_one_unit_weight_refused(tmp_path):
    # the weights check demands a one-unit last weight, so no design reaches an empty unit mean
    capacitance_record(tmp_path, "tt_sample_1", GOOD)
    with pytest.raises(ValueError, match="last weight must be one unit"):
        linearity.capacitance_figures(tmp_path, (4, 2))
