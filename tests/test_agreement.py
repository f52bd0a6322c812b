# ----------------------------------------------------------------------
# test_agreement.py  predictions against extracted sign-off figures
# ----------------------------------------------------------------------
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from suggestsar.characterise import agreement
from suggestsar.characterise.agreement import AgreementError, Prediction

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "agreement"
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_sar8"
HEADER = "row,where,value,unit,netlist\n"


def predict(values, row="delay", name="delay"):
    return Prediction(name=name, row=row, unit="ps", source="test", values=values)


def signoff_copy(tmp_path):
    target = tmp_path / "signoff"
    shutil.copytree(CASES / "signoff", target)
    return target


def run(capsys, *argv):
    code = agreement.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# ----------------------------------------------------------------------
# Real sign-off output
# ----------------------------------------------------------------------

def test_fixture_reads_extracted_rows():
    measured = agreement.load_measured(FIXTURE)
    assert measured["comp_noise"] == {"tt": 0.0749, "ss": 0.0798, "ff": 0.0686}
    assert measured["noise_sizing"] == {"tt": 1.0029, "ss": 1.0168, "ff": 0.9989}


def test_fixture_comp_noise_misses_at_tt_and_ss():
    factor, predictions = agreement.load_predictions(CASES / "hub8.toml")
    outcome = agreement.compare(factor, predictions, agreement.load_measured(FIXTURE))[0]

    # 0.1159 / 0.0749, 0.1424 / 0.0798, 0.1029 / 0.0686
    assert {c: round(r, 3) for c, r in outcome.ratios.items()} == {"tt": 1.547, "ss": 1.784, "ff": 1.500}
    assert outcome.outside == ("tt", "ss")
    assert outcome.status == agreement.MISSES
    assert outcome.extremes_agree is True
    assert outcome.greatest == ({"ss"}, {"ss"})
    assert outcome.least == ({"ff"}, {"ff"})


# ----------------------------------------------------------------------
# Factor limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("predicted, measured, inside", [
    (1.5, 1.0, True),
    (1.0, 1.5, True),
    (1.5001, 1.0, False),
    (1.0, 1.5001, False),
    (2.0, 1.0, False),
    (1.0, 2.0, False),
])
def test_ratio_either_side_of_the_factor(predicted, measured, inside):
    assert agreement.ratio_ok(predicted, measured, 1.5) is inside

    outcome = agreement.compare(1.5, [predict({"tt": predicted})], {"delay": {"tt": measured}})[0]
    assert outcome.status == (agreement.AGREES if inside else agreement.MISSES)


@pytest.mark.parametrize("predicted, measured", [
    (0.0, 1.0), (-1.0, 1.0), (float("nan"), 1.0), (float("inf"), 1.0),
    (1.0, 0.0), (1.0, -1.0), (1.0, float("nan")), (1.0, float("inf")),
])
def test_ratio_needs_positive_finite_values(predicted, measured):
    with pytest.raises(AgreementError):
        agreement.ratio_ok(predicted, measured, 1.5)


@pytest.mark.parametrize("factor", [1.0, 0.5, float("inf")])
def test_ratio_needs_factor_above_one(factor):
    with pytest.raises(AgreementError, match="factor"):
        agreement.ratio_ok(1.0, 1.0, factor)


def test_negative_extracted_value_is_refused():
    with pytest.raises(AgreementError, match="measured"):
        agreement.compare(1.5, [predict({"tt": 1.0, "ss": 2.0})], {"delay": {"tt": 1.0, "ss": -2.0}})


# ----------------------------------------------------------------------
# Extremes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values, greatest, least", [
    ({"tt": 1.0, "ss": 2.0}, {"ss"}, {"tt"}),
    ({"tt": 2.0, "ss": 1.0}, {"tt"}, {"ss"}),
    ({"tt": 1.0, "ss": 2.0, "ff": 2.0}, {"ss", "ff"}, {"tt"}),
    ({"tt": 3.0, "ss": 1.0, "ff": 1.0}, {"tt"}, {"ss", "ff"}),
    ({"tt": 1.0, "ss": 1.0}, {"tt", "ss"}, {"tt", "ss"}),
])
def test_extremes(values, greatest, least):
    assert agreement.extremes(values) == (greatest, least)


def test_extremes_of_nothing_is_refused():
    with pytest.raises(AgreementError):
        agreement.extremes({})


def test_extremes_in_order_agree():
    factor, predictions = agreement.load_predictions(CASES / "agrees.toml")
    outcome = agreement.compare(factor, predictions, agreement.load_measured(CASES / "signoff"))[0]
    assert outcome.outside == ()
    assert outcome.extremes_agree is True
    assert outcome.status == agreement.AGREES


def test_traded_best_and_worst_corners_miss():
    factor, predictions = agreement.load_predictions(CASES / "traded.toml")
    outcome = agreement.compare(factor, predictions, agreement.load_measured(CASES / "signoff"))[0]
    assert outcome.outside == ()
    assert outcome.extremes_agree is False
    assert outcome.greatest == ({"ff"}, {"ss"})
    assert outcome.least == ({"ss"}, {"ff"})
    assert outcome.status == agreement.MISSES


@pytest.mark.parametrize("predicted, measured, agree", [
    ({"tt": 1.0, "ss": 2.0}, {"tt": 1.1, "ss": 2.1}, True),
    ({"tt": 2.0, "ss": 1.0}, {"tt": 1.1, "ss": 2.1}, False),
    ({"tt": 1.0, "ss": 2.0}, {"tt": 2.1, "ss": 1.1}, False),
    ({"tt": 1.0, "ss": 2.0, "ff": 2.0}, {"tt": 1.0, "ss": 2.0, "ff": 1.9}, True),
    ({"tt": 1.0, "ss": 2.0, "ff": 2.0}, {"tt": 1.9, "ss": 1.0, "ff": 1.0}, False),
])
def test_extremes_agreement_both_orders_and_ties(predicted, measured, agree):
    outcome = agreement.compare(1.5, [predict(predicted)], {"delay": measured})[0]
    assert outcome.extremes_agree is agree


def test_single_shared_corner_leaves_ranking_unchecked():
    outcome = agreement.compare(1.5, [predict({"tt": 1.2})], {"delay": {"tt": 1.0, "ss": 5.0}})[0]
    assert not outcome.ranking_checked
    assert outcome.extremes_agree is None
    assert outcome.status == agreement.AGREES


# ----------------------------------------------------------------------
# Not measured
# ----------------------------------------------------------------------

def test_not_measured_rows_and_corners():
    factor, predictions = agreement.load_predictions(CASES / "unmeasured.toml")
    outcomes = agreement.compare(factor, predictions, agreement.load_measured(CASES / "signoff"))
    status = {o.prediction.name: o.status for o in outcomes}
    assert status == {"delay": agreement.AGREES, "unit_cap": agreement.NOT_MEASURED,
                      "gain": agreement.NOT_MEASURED}

    unit_cap, gain = outcomes[1], outcomes[2]
    assert unit_cap.measured is None
    assert gain.measured == {"tt": 20.0, "ss": 18.0}


def test_row_without_extracted_value_is_not_measured():
    outcome = agreement.compare(1.5, [predict({"tt": 1.0}, row="settling")], {"delay": {"tt": 1.0}})[0]
    assert outcome.measured is None
    assert outcome.status == agreement.NOT_MEASURED


def test_schematic_lines_are_left_out():
    measured = agreement.load_measured(CASES / "signoff")
    assert measured["delay"] == {"tt": 100.0, "ss": 140.0, "ff": 80.0}
    assert measured["gain"] == {"tt": 20.0, "ss": 18.0}


def test_schematic_lines_read_on_their_own():
    schematic = agreement.load_measured(CASES / "signoff", agreement.SCHEMATIC)
    assert schematic == {"delay": {"tt": 90.0, "ss": 120.0}, "gain": {"ff": 22.0}}


def test_a_row_without_extracted_figures_is_held_on_its_schematic(tmp_path, capsys):
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    with open(tmp_path / "signoff" / "spec" / "values.csv", "a") as values:
        values.write("swing,tt,1.0,V,schematic\nswing,ss,0.9,V,schematic\nswing,ff,1.1,V,schematic\n")
    predictions = tmp_path / "predictions.toml"
    predictions.write_text((CASES / "agrees.toml").read_text() + '\n[[prediction]]\nname   = "swing"\n'
                           'row    = "swing"\nunit   = "V"\nsource = "case"\n'
                           'values = {tt = 1.1, ss = 0.95, ff = 1.2}\n')
    code, out, _ = run(capsys, predictions, tmp_path / "signoff")
    assert code == 0
    # delay keeps its extracted figures though the schematic has some; swing has only the schematic's
    assert re.search(r"^delay +tt +110 +100 ", out, re.MULTILINE)
    assert re.search(r"^swing +ss +0\.95 +0\.9 ", out, re.MULTILINE)
    assert out.rstrip().endswith("held on the schematic, no extracted figure yet: swing")


# ----------------------------------------------------------------------
# Bad sign-off output
# ----------------------------------------------------------------------

def _report(directory, edit):
    path = directory / "report.json"
    report = json.loads(path.read_text())
    edit(report)
    path.write_text(json.dumps(report))


def _values(directory, text):
    (directory / "spec" / "values.csv").write_text(text)


BAD_SIGNOFF = {
    "no report": (lambda d: (d / "report.json").unlink(), "report.json: no such file"),
    "report not JSON": (lambda d: (d / "report.json").write_text("{checks"), "not JSON"),
    "no checks": (lambda d: _report(d, lambda r: r.pop("checks")), "checks missing"),
    "no spec check": (lambda d: _report(d, lambda r: r["checks"].pop("spec")), "checks.spec missing"),
    "spec not run": (lambda d: _report(d, lambda r: r.update(not_run=["spec"])), "spec is listed in not_run"),
    "no values": (lambda d: (d / "spec" / "values.csv").unlink(), "values.csv: no such file"),
    "empty values": (lambda d: _values(d, ""), "header is ''"),
    "wrong header": (lambda d: _values(d, "row,corner,value,unit,netlist\n"), "header is"),
    "value abc": (lambda d: _values(d, HEADER + "delay,tt,abc,ps,layout\n"), "values.csv:2: value 'abc'"),
    "abc on schematic": (lambda d: _values(d, HEADER + "delay,tt,abc,ps,schematic\n"), "value 'abc'"),
    "truncated line": (lambda d: _values(d, HEADER + "delay,tt,100,ps,layout\ndelay,ss,1"), "values.csv:3: 3 fields"),
    "blank line": (lambda d: _values(d, HEADER + "\ndelay,tt,100,ps,layout\n"), "values.csv:2: 0 fields"),
    "duplicate": (lambda d: _values(d, HEADER + "delay,tt,100,ps,layout\ndelay,tt,101,ps,layout\n"),
                  "delay at tt given twice"),
}


@pytest.mark.parametrize("case", BAD_SIGNOFF)
def test_bad_signoff_output_is_refused(tmp_path, case, capsys):
    spoil, text = BAD_SIGNOFF[case]
    directory = signoff_copy(tmp_path)
    spoil(directory)

    with pytest.raises(AgreementError) as error:
        agreement.load_measured(directory)
    message = str(error.value)
    assert message.startswith(str(directory))
    assert text in message
    assert "\n" not in message

    code, out, err = run(capsys, CASES / "agrees.toml", directory)
    assert code == 2
    assert out == ""
    assert err.count("\n") == 1 and text in err


def test_duplicate_schematic_lines_are_accepted(tmp_path):
    directory = signoff_copy(tmp_path)
    _values(directory, HEADER + "delay,tt,100,ps,layout\ndelay,tt,90,ps,schematic\ndelay,tt,91,ps,schematic\n")
    assert agreement.load_measured(directory) == {"delay": {"tt": 100.0}}


# ----------------------------------------------------------------------
# Bad predictions
# ----------------------------------------------------------------------

PREDICTION = '[[prediction]]\nname = "delay"\nrow = "delay"\nunit = "ps"\nsource = "test"\n'

BAD_PREDICTIONS = {
    "not TOML": ("factor = 1.5\n[[prediction\n", "not TOML"),
    "no factor": (PREDICTION + "values = {tt = 1.0}\n", "factor missing"),
    "factor one": ("factor = 1.0\n" + PREDICTION + "values = {tt = 1.0}\n", "factor = 1.0"),
    "factor below one": ("factor = 0.5\n" + PREDICTION + "values = {tt = 1.0}\n", "factor = 0.5"),
    "factor text": ('factor = "1.5"\n' + PREDICTION + "values = {tt = 1.0}\n", "factor = '1.5'"),
    "no prediction": ("factor = 1.5\n", "no [[prediction]]"),
    "no values": ("factor = 1.5\n" + PREDICTION, "prediction delay: values missing"),
    "empty values": ("factor = 1.5\n" + PREDICTION + "values = {}\n", "values must be"),
    "zero": ("factor = 1.5\n" + PREDICTION + "values = {tt = 0.0}\n", "values.tt = 0.0"),
    "negative": ("factor = 1.5\n" + PREDICTION + "values = {tt = 1.0, ss = -2.0}\n", "values.ss = -2.0"),
    "nan": ("factor = 1.5\n" + PREDICTION + "values = {tt = nan}\n", "values.tt = nan"),
    "text value": ("factor = 1.5\n" + PREDICTION + 'values = {tt = "1"}\n', "values.tt = '1'"),
    "unknown key": ("factor = 1.5\n" + PREDICTION + "vaules = {tt = 1.0}\n", "unknown key vaules"),
    "name repeated": ("factor = 1.5\n" + 2 * (PREDICTION + "values = {tt = 1.0}\n"), "name repeated: delay"),
    "name number": ("factor = 1.5\n" + PREDICTION.replace('"delay"\nrow', '7\nrow') + "values = {tt = 1.0}\n",
                    "prediction 1: name is not a string"),
    "row number": ("factor = 1.5\n" + PREDICTION.replace('row = "delay"', "row = 7") + "values = {tt = 1.0}\n",
                   "prediction delay: row is not a string"),
    "unit list": ("factor = 1.5\n" + PREDICTION.replace('"ps"', '["ps"]') + "values = {tt = 1.0}\n",
                  "prediction delay: unit is not a string"),
    "source flag": ("factor = 1.5\n" + PREDICTION.replace('"test"', "true") + "values = {tt = 1.0}\n",
                    "prediction delay: source is not a string"),
}


@pytest.mark.parametrize("case", BAD_PREDICTIONS)
def test_bad_predictions_are_refused(tmp_path, case, capsys):
    body, text = BAD_PREDICTIONS[case]
    path = tmp_path / "predictions.toml"
    path.write_text(body)

    with pytest.raises(AgreementError) as error:
        agreement.load_predictions(path)
    message = str(error.value)
    assert message.startswith(str(path))
    assert text in message
    assert "\n" not in message

    code, out, err = run(capsys, path, CASES / "signoff")
    assert code == 2
    assert err.count("\n") == 1 and text in err


def test_missing_predictions_file(tmp_path, capsys):
    path = tmp_path / "absent.toml"
    with pytest.raises(AgreementError, match="no such file"):
        agreement.load_predictions(path)
    code, _, err = run(capsys, path, CASES / "signoff")
    assert code == 2
    assert "absent.toml: no such file" in err


# a folder, and bytes that are not text, for the predictions and the pending file
@pytest.mark.parametrize("make", [lambda path: path.mkdir(), lambda path: path.write_bytes(b"\xff\xfe\xfa")],
                         ids=["folder", "not_text"])
@pytest.mark.parametrize("which", ["predictions", "pending"])
def test_unreadable_input_refused(tmp_path, capsys, make, which):
    path = tmp_path / which
    make(path)
    load = agreement.load_predictions if which == "predictions" else agreement.load_pending
    with pytest.raises(AgreementError, match=f"^{re.escape(str(path))}: cannot be read"):
        load(path)

    predictions = path if which == "predictions" else CASES / "agrees.toml"
    code, out, err = run(capsys, predictions, CASES / "signoff", "--pending", path)
    assert code == 2 and out == ""
    assert err.startswith(f"agreement: {path}: cannot be read") and err.count("\n") == 1


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def table(out):
    lines = out.split("\n\n")[0].splitlines()[1:]
    return {tuple(line.split()[:2]): line.split()[2:] for line in lines}


def verdicts(out):
    found = {}
    for line in out.split("\n\n")[1].splitlines():
        name, text = line.split(None, 1)
        found.setdefault(name, []).append(text)
    return found


def test_main_agrees(capsys):
    code, out, _ = run(capsys, CASES / "agrees.toml", CASES / "signoff")
    assert code == 0
    assert table(out)[("delay", "ss")] == ["150", "140", "1.071"]
    assert verdicts(out) == {"delay": [
        "AGREES        within a factor of 1.5, extremes agree (greatest ss, least ff in both)"]}


def test_main_misses_on_traded_corners(capsys):
    code, out, _ = run(capsys, CASES / "traded.toml", CASES / "signoff")
    assert code == 1
    assert verdicts(out)["delay"][0].startswith("MISSES        within a factor of 1.5, extremes differ")


def test_main_fixture_misses_without_pending(capsys):
    code, out, _ = run(capsys, CASES / "hub8.toml", FIXTURE)
    assert code == 1
    rows = table(out)
    assert rows[("comp_noise", "tt")] == ["0.1159", "0.0749", "1.547", "outside"]
    assert rows[("comp_noise", "ss")] == ["0.1424", "0.0798", "1.784", "outside"]
    assert rows[("comp_noise", "ff")] == ["0.1029", "0.0686", "1.500"]
    assert rows[("unit_cap", "tt")] == ["9.024", "-", "-"]
    found = verdicts(out)
    assert found["comp_noise"][0].startswith("MISSES        outside a factor of 1.5 at tt, ss, extremes agree")
    assert found["unit_cap"] == ["NOT MEASURED  no row measures it"]


def test_main_pending_rows_are_open(capsys):
    code, out, _ = run(capsys, CASES / "hub8.toml", FIXTURE, "--pending", CASES / "pending")
    assert code == 0
    found = verdicts(out)
    assert found["comp_noise"][0].startswith("OPEN          misses, outside a factor of 1.5 at tt, ss")
    assert found["comp_noise"][0].endswith("(pending: case row, prediction outside the factor)")
    assert found["unit_cap"] == [
        "OPEN          not measured, no row measures it (pending: case row, no bench measures it)"]


def test_main_not_measured_without_pending_row_fails(capsys, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("suggestsar:predict:unit_cap  no bench yet\n")
    code, out, _ = run(capsys, CASES / "unmeasured.toml", CASES / "signoff", "--pending", pending)
    assert code == 1
    found = verdicts(out)
    assert found["unit_cap"][0].startswith("OPEN          not measured")
    assert found["gain"] == ["NOT MEASURED  row gain has no extracted value at ff"]
    assert table(out)[("gain", "ff")] == ["23", "-", "-"]


def test_main_pending_row_of_agreeing_prediction_is_a_note(capsys, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\n\nsuggestsar:predict:delay  was outside before\n"
                       "suggestsar:predict:settling  no such prediction\n")
    code, out, _ = run(capsys, CASES / "agrees.toml", CASES / "signoff", "--pending", pending)
    assert code == 0
    found = verdicts(out)
    assert found["delay"][1] == "note          agrees now, its pending row can go"
    assert found["settling"][0].startswith("note          pending row suggestsar:predict:settling")


@pytest.mark.parametrize("text, message", [
    (None, "pending: no such file"),
    ("suggestsar:predict:delay\n", "pending:1: suggestsar:predict:delay has no reason"),
    ("suggestsar:predict:delay  one\nsuggestsar:predict:delay  two\n", "pending:2: suggestsar:predict:delay given twice"),
])
def test_main_bad_pending_file(capsys, tmp_path, text, message):
    pending = tmp_path / "pending"
    if text is not None:
        pending.write_text(text)
    code, _, err = run(capsys, CASES / "agrees.toml", CASES / "signoff", "--pending", pending)
    assert code == 2
    assert message in err


def test_module_runs():
    result = subprocess.run(
        [sys.executable, "-m", "suggestsar.characterise.agreement",
         str(CASES / "hub8.toml"), str(FIXTURE), "--pending", str(CASES / "pending")],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "OPEN" in result.stdout


# ----------------------------------------------------------------------
# Samples of the linearity bench
# ----------------------------------------------------------------------

WEIGHTS = [2, 1]


def linearity_record(folder, corner, sample, unit, dnl, inl):
    """A bench record of the (2, 1) design: halves of one unit each, the last weight of one."""
    run = folder / "spec" / "linearity" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    caps = {"P1_2_VDD": unit, "P1_2_VSS": unit * 1.1, "P2_1": unit * 0.9, "CTOPP": 4.2 * unit,
            "N1_2_VDD": unit, "N1_2_VSS": unit, "N2_1": unit, "CTOPN": 4.2 * unit}
    (run / "linearity.json").write_text(json.dumps({"capacitances_f": caps, "dnl_lsb": dnl, "inl_lsb": inl}))


def test_spreads_and_capacitances_by_hand(tmp_path):
    linearity_record(tmp_path, "tt", 1, 9e-15, [0.1, -0.2, 0.0, 0.3, 0.0, 0.0], [0, 0.1, -0.1, 0.1, 0.2, 0.0, 0])
    linearity_record(tmp_path, "tt", 2, 11e-15, [0.3, -0.2, 0.4, 0.3, 0.0, 0.0], [0, 0.1, 0.3, 0.1, 0.2, 0.0, 0])
    found = agreement.load_spreads(tmp_path, WEIGHTS)

    # two samples: the deviation is |a - b| / sqrt(2); code 3 and the third INL edge move by 0.4
    assert found["dnl_sigma"]["tt"] == pytest.approx(0.4 / 2 ** 0.5, rel=1e-12)
    assert found["inl_sigma"]["tt"] == pytest.approx(0.4 / 2 ** 0.5, rel=1e-12)

    # one-unit groups of side P: 1, 1.1 and 0.9 units, mean 1; array = 3 units switched and one extra
    assert found["unit_cap"]["tt"] == pytest.approx(10.0, rel=1e-12)
    assert found["array_cap"]["tt"] == pytest.approx((3 * 10 + 10) * 1e-3, rel=1e-12)
    # top plate 4.2 units less the array's 4: 0.2 of 9 and of 11 fF
    assert found["top_plate_parasitic"]["tt"] == pytest.approx(0.2 * 10, rel=1e-12)


@pytest.mark.parametrize("top, message", [(3.9, "no larger than its groups"), (None, "a sample at tt has no CTOPP")])
def test_top_plate_below_its_groups_or_missing_fails(tmp_path, top, message):
    linearity_record(tmp_path, "tt", 1, 9e-15, [0.1] * 6, [0.0] * 7)
    linearity_record(tmp_path, "tt", 2, 9e-15, [0.1] * 6, [0.0] * 7)
    record = tmp_path / "spec" / "linearity" / "tt_sample_2" / "linearity.json"
    data = json.loads(record.read_text())
    if top is None:
        del data["capacitances_f"]["CTOPP"]
    else:
        data["capacitances_f"]["CTOPP"] = top * 9e-15
    record.write_text(json.dumps(data))
    with pytest.raises(AgreementError, match=message):
        agreement.load_spreads(tmp_path, WEIGHTS)


def test_spreads_need_two_samples(tmp_path):
    linearity_record(tmp_path, "ss", 1, 9e-15, [0.1] * 6, [0.0] * 7)
    with pytest.raises(AgreementError, match="at least two"):
        agreement.load_spreads(tmp_path, WEIGHTS)


def test_spreads_of_a_sample_without_record(tmp_path):
    linearity_record(tmp_path, "tt", 1, 9e-15, [0.1] * 6, [0.0] * 7)
    (tmp_path / "spec" / "linearity" / "tt_sample_2").mkdir()
    with pytest.raises(AgreementError, match="tt_sample_2"):
        agreement.load_spreads(tmp_path, WEIGHTS)


def test_no_linearity_bench_reads_nothing(tmp_path):
    assert agreement.load_spreads(tmp_path, WEIGHTS) == {}


@pytest.mark.parametrize("text", [None, "{", '{"weights": {}}'])
def test_weights_unreadable(tmp_path, text):
    path = tmp_path / "sizes.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(AgreementError):
        agreement.load_weights(path)


# ----------------------------------------------------------------------
# One extreme traded
# ----------------------------------------------------------------------

@pytest.mark.parametrize("predicted, measured, greatest, least", [
    ({"tt": 1.2, "ss": 2.0, "ff": 1.0}, {"tt": 1.0, "ss": 2.0, "ff": 1.2},
     ({"ss"}, {"ss"}), ({"ff"}, {"tt"})),
    ({"tt": 1.5, "ss": 2.0, "ff": 1.0}, {"tt": 2.0, "ss": 1.5, "ff": 1.0},
     ({"ss"}, {"tt"}), ({"ff"}, {"ff"})),
], ids=["least", "greatest"])
def test_one_extreme_traded_alone_misses(predicted, measured, greatest, least):
    outcome = agreement.compare(1.5, [predict(predicted)], {"delay": measured})[0]
    assert outcome.outside == ()
    assert outcome.greatest == greatest
    assert outcome.least == least
    assert outcome.extremes_agree is False
    assert outcome.status == agreement.MISSES


# ----------------------------------------------------------------------
# Bounds of the factor
# ----------------------------------------------------------------------

LOW_BOUND = (1 - agreement.ROUNDING) / 1.5
HIGH_BOUND = 1.5 * (1 + agreement.ROUNDING)


# The first two are the fixture's ff figures, a ratio of 1.5 to four digits. Against a
# measured 1.0 the ratio is the predicted value itself, so the last four sit exactly on
# the widened bounds and one ulp past them.
@pytest.mark.parametrize("predicted, measured, inside", [
    (0.1029,                                0.0686, True),
    (0.0686,                                0.1029, True),
    (HIGH_BOUND,                            1.0,    True),
    (LOW_BOUND,                             1.0,    True),
    (math.nextafter(HIGH_BOUND, math.inf),  1.0,    False),
    (math.nextafter(LOW_BOUND, 0.0),        1.0,    False),
])
def test_ratio_on_the_bounds(predicted, measured, inside):
    assert agreement.ratio_ok(predicted, measured, 1.5) is inside

    outcome = agreement.compare(1.5, [predict({"tt": predicted})], {"delay": {"tt": measured}})[0]
    assert outcome.status == (agreement.AGREES if inside else agreement.MISSES)


# ----------------------------------------------------------------------
# Empty fields of values.csv
# ----------------------------------------------------------------------

@pytest.mark.parametrize("line", [",tt,100,ps,layout", "delay,,100,ps,layout", "delay,tt,100,ps,"],
                         ids=["row", "where", "netlist"])
def test_empty_field_is_refused(tmp_path, line, capsys):
    directory = signoff_copy(tmp_path)
    _values(directory, HEADER + line + "\n")
    text = "values.csv:2: row, where and netlist must not be empty"

    with pytest.raises(AgreementError) as error:
        agreement.load_measured(directory)
    message = str(error.value)
    assert message.startswith(str(directory))
    assert message.endswith(text)

    code, out, err = run(capsys, CASES / "agrees.toml", directory)
    assert code == 2
    assert out == ""
    assert err.count("\n") == 1 and text in err


# ----------------------------------------------------------------------
# Corners within their standard errors
# ----------------------------------------------------------------------

def test_corners_within_the_standard_error_tie():
    values = {"tt": 0.050, "ss": 0.056, "ff": 0.040}
    assert agreement.extremes(values) == ({"ss"}, {"ff"})
    # 3 * hypot(0.002, 0.002) = 0.00849, more than the 0.006 between ss and tt
    assert agreement.extremes(values, {c: 0.002 for c in values}) == ({"ss", "tt"}, {"ff"})
    assert agreement.extremes(values, {c: 0.001 for c in values}) == ({"ss"}, {"ff"})


@pytest.mark.parametrize("gap, tied", [(0.0060, True), (0.0061, False)])
def test_tie_just_met_and_just_missed(gap, tied):
    error = 0.006 / (3 * 2 ** 0.5)
    values = {"tt": 0.050, "ss": 0.050 + gap, "ff": 0.040}
    greatest, _ = agreement.extremes(values, {c: error * (1 + 1e-12) for c in values})
    assert ("tt" in greatest) is tied


def stderr_logs(folder, errors):
    for corner, text in errors.items():
        run = folder / "spec" / "comp_noise" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"sigma_lsb = 0.05\n{text}\ncpu_s = 1.0\n")


@pytest.mark.parametrize("measured_ss, agrees", [(0.053, True), (0.062, False)])
def test_ranking_with_standard_errors(tmp_path, measured_ss, agrees):
    # predicted greatest tt; measured ss above tt, inside or outside 3 sqrt(2) standard errors
    stderr_logs(tmp_path, {c: "sigma_stderr_lsb = 0.002" for c in ("tt", "ss", "ff")})
    errors = agreement.load_stderrs(tmp_path)
    assert errors == {"comp_noise": {"tt": 0.002, "ss": 0.002, "ff": 0.002}}
    prediction = predict({"tt": 0.06, "ss": 0.055, "ff": 0.045}, row="comp_noise", name="comp_noise")
    measured = {"comp_noise": {"tt": 0.050, "ss": measured_ss, "ff": 0.040}}
    outcome = agreement.compare(1.5, [prediction], measured, errors)[0]
    assert outcome.extremes_agree is agrees
    # without the standard errors the same ranking never agrees
    assert agreement.compare(1.5, [prediction], measured)[0].extremes_agree is False


@pytest.mark.parametrize("text, message", [
    ("cpu_s = 2", "printed 0 times"),
    ("sigma_stderr_lsb = 0.1\nsigma_stderr_lsb = 0.2", "printed 2 times"),
    ("sigma_stderr_lsb = abc", "not a number"),
    ("sigma_stderr_lsb = -0.1", "not a finite number"),
    ("sigma_stderr_lsb = nan", "not a finite number"),
])
def test_stderr_log_damaged(tmp_path, text, message):
    stderr_logs(tmp_path, {"tt": text})
    with pytest.raises(AgreementError, match=message):
        agreement.load_stderrs(tmp_path)


def test_negative_stderr_refused_by_extremes():
    with pytest.raises(AgreementError, match="standard error"):
        agreement.extremes({"tt": 1.0, "ss": 2.0}, {"tt": -0.1})
