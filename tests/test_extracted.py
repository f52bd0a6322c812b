# ----------------------------------------------------------------------
# test_extracted.py  capacitance of the extracted capacitor arrays
# ----------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import jinja2
import pytest

from suggestsar.characterise import extracted
from suggestsar.sim import capmodel, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extracted"
HAND = CASES / "hand.spice"
SIZES = CASES / "hand.json"
SPEC = ROOT / "specs" / "hub_8b.toml"
FREQUENCY = 1e6
FF = 1e-15

# hand fixture, in fF at tt
UNIT = 1.5 * 2.4 * 2.4 + 2 * 0.040 * (2.4 + 2.4)
TALL = 1.5 * 2.4 * 2.5 + 2 * 0.040 * (2.4 + 2.5)
DEVICES = {"P1_4_VDD": 2 * UNIT, "P1_4_VSS": 2 * UNIT, "P2_1": UNIT,
           "N1_4_VDD": 2 * UNIT, "N1_4_VSS": 2 * UNIT, "N2_1": TALL}
UNITS = {"P1_4_VDD": 2, "P1_4_VSS": 2, "P2_1": 1, "N1_4_VDD": 2, "N1_4_VSS": 2, "N2_1": 1}
WIRING = {"P1_4_VDD": 1.2 + 0.5, "P1_4_VSS": 0.31, "P2_1": 0.4,
          "N1_4_VDD": 1.3, "N1_4_VSS": 0.9, "N2_1": 0.2}
TO_VSS = {"P": 2.5, "N": 1.6}
UNLABELLED = {"P": 0.3, "N": 0.0}
COUPLING = 0.05
OTHER_SIDE = {"P": 0.0, "N": 0.07}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def model():
    return capmodel.load()


@pytest.fixture(scope="module")
def corners():
    return extracted.conditions(SPEC)


def measure(netlist, corner, model, corners, sizes=SIZES):
    return extracted.measure(extracted.parse(netlist), extracted.load_design(sizes), model,
                             corner, *corners[corner])


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text, f"{old!r} not in {source.name}"
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new, 1))
    return path


def run(capsys, *arguments):
    code = extracted.main([str(argument) for argument in arguments])
    found = capsys.readouterr()
    return code, found.out, found.err


def by_port(result):
    return {port.port: port for side in result.sides for port in side.ports}


def by_side(result):
    return {side.side: side for side in result.sides}


# ----------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------

def test_hand_fixture_parsed():
    netlist = extracted.parse(HAND)
    assert netlist.name == "sar8_cdac"
    assert netlist.ports == ("CTOPP", "CTOPN", "VSS", "P1_4_VDD", "P1_4_VSS", "P2_1",
                             "N1_4_VDD", "N1_4_VSS", "N2_1")
    assert len(netlist.devices) == 14
    assert len(netlist.capacitors) == 13
    assert len(netlist.resistors) == 15

    devices = {device.name: device for device in netlist.devices}
    assert (devices["X11"].w_um, devices["X11"].l_um) == pytest.approx((2.4, 2.4), rel=1e-12, abs=0)
    assert (devices["X12"].w_um, devices["X12"].l_um) == pytest.approx((2.4, 2.5), rel=1e-12, abs=0)
    capacitors = {element.name: element.value for element in netlist.capacitors}
    assert capacitors["Cw1"] == pytest.approx(0.5e-15, rel=1e-12, abs=0)
    assert capacitors["Cw9"] == pytest.approx(0.9e-15, rel=1e-12, abs=0)
    assert {element.name: element.value for element in netlist.resistors}["Rw14"] == 100


@pytest.mark.parametrize("text, kind, expected", [
    ("3.26573e-15", "capacitance", 3.26573e-15),
    ("1.2f", "capacitance", 1.2e-15),
    ("0.5fF", "capacitance", 0.5e-15),
    ("2.5E-15", "capacitance", 2.5e-15),
    (".5p", "capacitance", 0.5e-12),
    ("0.0305", "resistance", 0.0305),
    ("1.5kOhm", "resistance", 1.5e3),
    ("2meg", "resistance", 2e6),
    ("2.4u", "length", 2.4e-6),
    ("2.4um", "length", 2.4e-6),
])
def test_spice_values(text, kind, expected):
    assert extracted.value(text, kind, "here") == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, kind", [
    ("1.2.3f", "capacitance"), ("f", "capacitance"), ("1.2x", "capacitance"),
    ("1.2fx", "capacitance"), ("1.2ohm", "capacitance"), ("-1f", "capacitance"),
    ("0", "capacitance"), ("1e999", "capacitance"), ("nan", "capacitance"),
    ("0.5fF", "resistance"), ("2.4uF", "length"),
])
def test_spice_values_refused(text, kind):
    with pytest.raises(extracted.ExtractedError) as caught:
        extracted.value(text, kind, "here")
    assert text in str(caught.value)


# ----------------------------------------------------------------------
# Hand-worked figures
# ----------------------------------------------------------------------

def test_ports_at_tt(model, corners):
    result = measure(HAND, "tt", model, corners)
    assert result.unit_f == pytest.approx(UNIT * FF, rel=1e-12, abs=0)
    ports = by_port(result)
    assert list(ports) == list(UNITS)
    for name, port in ports.items():
        total = DEVICES[name] + WIRING[name]
        assert port.units == UNITS[name], name
        assert port.device_f == pytest.approx(DEVICES[name] * FF, rel=1e-12, abs=0), name
        assert port.wiring_f == pytest.approx(WIRING[name] * FF, rel=1e-12, abs=0), name
        assert port.total_f == pytest.approx(total * FF, rel=1e-12, abs=0), name
        assert port.total_units == pytest.approx(total / UNIT, rel=1e-12, abs=0), name
        assert port.excess_pct == pytest.approx(100 * WIRING[name] / DEVICES[name], rel=1e-12, abs=0), name


def test_sides_at_tt(model, corners):
    result = measure(HAND, "tt", model, corners)
    assert result.dummies == 2
    for name, side in by_side(result).items():
        parasitic = TO_VSS[name] + UNLABELLED[name]
        assert side.extra_units == 1
        assert side.extra_f == pytest.approx(UNIT * FF, rel=1e-12, abs=0)
        assert side.ground_f == pytest.approx(TO_VSS[name] * FF, rel=1e-12, abs=0)
        assert side.unlabelled_f == pytest.approx(UNLABELLED[name] * FF, abs=1e-30)
        assert side.parasitic_f == pytest.approx(parasitic * FF, rel=1e-12, abs=0)
        assert side.coupling_f == pytest.approx(COUPLING * FF, rel=1e-12, abs=0)
        assert side.other_side_f == pytest.approx(OTHER_SIDE[name] * FF, abs=1e-30)
        ports = [port for port in UNITS if port.startswith(name)]
        top = (sum(DEVICES[port] + WIRING[port] for port in ports) + UNIT + parasitic + COUPLING
               + OTHER_SIDE[name])
        assert side.top_plate_f == pytest.approx(top * FF, rel=1e-12, abs=0)
    assert by_side(result)["P"].worst.port == "P1_4_VDD"
    assert by_side(result)["N"].worst.port == "N1_4_VDD"


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_devices_at_own_size_and_corner(model, corners, corner):
    cap, temp = corners[corner]
    result = measure(HAND, corner, model, corners)
    unit = model.unit_f(2.4, 2.4, cap, temp)
    assert result.unit_f == unit
    ports = by_port(result)
    assert ports["P1_4_VDD"].device_f == pytest.approx(2 * unit, rel=1e-12, abs=0)
    assert ports["N2_1"].device_f == pytest.approx(model.unit_f(2.4, 2.5, cap, temp), rel=1e-12, abs=0)
    assert ports["N2_1"].wiring_f == pytest.approx(WIRING["N2_1"] * FF, rel=1e-12, abs=0)
    assert ports["N2_1"].total_units == pytest.approx(ports["N2_1"].total_f / unit, rel=1e-12, abs=0)


def test_corners_from_the_spec(corners):
    assert corners == {"tt": ("typ", 27), "ss": ("wcs", 125), "ff": ("bcs", -40)}


@pytest.mark.parametrize("old, new, side, worst", [
    (None, None, "P", "P1_4_VDD"),
    ("Cw3 CTOPP P2_1 0.4f", "Cw3 CTOPP P2_1 2.4f", "P", "P2_1"),
    (None, None, "N", "N1_4_VDD"),
    ("Cw10 CTOPN N2_1__label7xt0 2e-16", "Cw10 CTOPN N2_1__label7xt0 2e-15", "N", "N2_1"),
])
def test_worst_excess_either_order(tmp_path, model, corners, old, new, side, worst):
    netlist = edited(tmp_path, HAND, old, new) if old else HAND
    found = by_side(measure(netlist, "tt", model, corners))[side]
    excesses = {port.port: port.excess_pct for port in found.ports}
    assert found.worst.port == worst
    assert found.worst.excess_pct == max(excesses.values())
    assert sorted(excesses.values())[-2] < found.worst.excess_pct


# ----------------------------------------------------------------------
# Counts against sizes.json
# ----------------------------------------------------------------------

EXTRA_LINE = "X14 {} cap_cmim l=2.4u w=2.4u\n.ends"


@pytest.mark.parametrize("old, new, words", [
    (".ends", EXTRA_LINE.format("CTOPP__label0xt0 P1_4_VDD__label2xt0"),
     ["CTOPP to P1_4_VDD", "3 units extracted", "sizes.json has 2"]),
    ("X5 CTOPP P2_1 cap_cmim l=2.4u w=2.4u\n", "",
     ["CTOPP to P2_1", "0 units extracted", "sizes.json has 1"]),
    (".ends", EXTRA_LINE.format("CTOPN__label1xt0 VSS"),
     ["CTOPN to VSS (extra unit)", "2 units extracted", "sizes.json has 1"]),
    ("X7 VSS VSS__label9xt3 cap_cmim l=2.4u w=2.4u\n", "",
     ["dummies", "1 unit extracted", "sizes.json has 2"]),
    ("X5 CTOPP P2_1", "X5 CTOPP N2_1", ["CTOPP to N2_1", "1 unit extracted", "sizes.json has 0"]),
    ("X5 CTOPP P2_1", "X5 P2_1 CTOPP", ["X5", "top plate on P2_1", "in no group"]),
    ("+ N1_4_VDD N1_4_VSS N2_1", "+ N1_4_VDD N1_4_VSS", ["port N2_1", "not on .subckt"]),
])
def test_netlist_count_off(tmp_path, capsys, old, new, words):
    code, out, err = run(capsys, edited(tmp_path, HAND, old, new), "--sizes", SIZES)
    assert code == 1
    assert out == ""
    for word in words:
        assert word in err, err


def shifted_unit(entry):
    # a unit moves between the halves of P1 to keep the side totals equal
    groups = {group["port"]: group for group in entry["groups"] if not group.get("extra")}
    groups["P1_4_VDD"]["units"] -= 1
    groups["P1_4_VSS"]["units"] += 1


def wider_ring(entry):
    entry["grid"]["ring"] += 1


@pytest.mark.parametrize("change, words", [
    (shifted_unit, ["CTOPP to P1_4_VDD", "2 units extracted", "sizes.json has 1",
                    "CTOPP to P1_4_VSS", "sizes.json has 3"]),
    (wider_ring, ["dummies", "2 units extracted", "sizes.json has 4"]),
])
def test_sizes_count_off(tmp_path, capsys, change, words):
    sizes = json.loads(SIZES.read_text())
    change(sizes["sar8_cdac"])
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    code, out, err = run(capsys, HAND, "--sizes", path)
    assert code == 1
    assert out == ""
    for word in words:
        assert word in err, err


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

NO_SUBCKT = ".subckt sar8_cdac CTOPP CTOPN VSS P1_4_VDD P1_4_VSS P2_1\n+ N1_4_VDD N1_4_VSS N2_1\n"


@pytest.mark.parametrize("old, new, word", [
    ("Cw6 CTOPP CTOPN__label1xt0 0.05f", "Cw6 this is not spice", "Cw6"),
    ("Cw6 CTOPP CTOPN__label1xt0 0.05f", "Q6 CTOPP CTOPN__label1xt0 VSS qnpn", "cannot classify"),
    ("Cw6 CTOPP CTOPN__label1xt0 0.05f", ".param cw=0.05f", "cannot classify"),
    ("Cw1 CTOPP__label0xt1 P1_4_VDD__label2xt1 0.5fF",
     "Cw1 CTOPP__label0xt1 P1_4_VDD__label2xt1 0.5.fF", "0.5.fF"),
    ("Rw3 P1_4_VDD__label2xt0 P1_4_VDD__label2xt1 0.25",
     "Rw3 P1_4_VDD__label2xt0 P1_4_VDD__label2xt1 O.25", "O.25"),
    ("X1 CTOPP__label0xt0 P1_4_VDD__label2xt0 cap_cmim l=2.4u w=2.4u",
     "X1 CTOPP__label0xt0 P1_4_VDD__label2xt0 cap_cmim l=2.4q w=2.4u", "2.4q"),
    ("X1 CTOPP__label0xt0 P1_4_VDD__label2xt0 cap_cmim l=2.4u w=2.4u",
     "X1 CTOPP__label0xt0 P1_4_VDD__label2xt0 cap_cmim l=2.4u", "w missing"),
    ("X1 CTOPP__label0xt0 P1_4_VDD__label2xt0 cap_cmim l=2.4u w=2.4u",
     "X1 CTOPP__label0xt0 P1_4_VDD__label2xt0 cap_cmim l=2.4u w=2.4u m=2", "parameter m"),
    ("X1 CTOPP__label0xt0 P1_4_VDD__label2xt0 cap_cmim", "X1 CTOPP__label0xt0 P1_4_VDD__label2xt0 rppd",
     "rppd"),
    ("Cw0 CTOPP__label0xt0 P1_4_VDD__label2xt0 1.2f", "Cw0 CTOPP__label0xt0 P1_4_VDD__label2xt0 1.2f 2",
     "5 fields"),
    ("Cw11", "Cw1", "Cw1 given twice"),
    (NO_SUBCKT, "", "before any .subckt"),
    (".ends", "", "no .ends"),
    (".ends", ".ends sar8_comp", "sar8_comp"),
    (".ends", ".ends\nX99 a b cap_cmim l=2.4u w=2.4u", "after .ends"),
    (NO_SUBCKT, NO_SUBCKT + "+\n" + NO_SUBCKT, "second .subckt"),
    # instance lines below three fields, X5 on line 11
    ("X5 CTOPP P2_1 cap_cmim", "X5 cap_cmim", "hand.spice:11: X5: no nodes and subcircuit"),
    ("X5 CTOPP P2_1 cap_cmim", "X5", "hand.spice:11: X5: no nodes and subcircuit"),
    ("X5 CTOPP P2_1 cap_cmim", "X5 CTOPP cap_cmim", "hand.spice:11: X5: 1 nodes, cap_cmim has two"),
])
def test_damaged_netlist(tmp_path, capsys, old, new, word):
    code, out, err = run(capsys, edited(tmp_path, HAND, old, new), "--sizes", SIZES)
    assert code == 2
    assert out == ""
    assert word in err, err


def test_netlist_without_cap_cmim(tmp_path, capsys):
    lines = [line for line in HAND.read_text().splitlines() if not line.startswith(("X", "+ l="))]
    path = tmp_path / "bare.spice"
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run(capsys, path, "--sizes", SIZES)
    assert code == 2
    assert "no cap_cmim" in err


def test_netlist_without_subckt(tmp_path, capsys):
    path = tmp_path / "comments.spice"
    path.write_text("* sar8_cdac, extracted by Magic\n\n* nothing else\n")
    code, _, err = run(capsys, path, "--sizes", SIZES)
    assert code == 2
    assert "no .subckt" in err


def test_continuation_first(tmp_path, capsys):
    path = tmp_path / "continued.spice"
    path.write_text("* sar8_cdac, extracted by Magic\n+ CTOPP CTOPN\n")
    code, _, err = run(capsys, path, "--sizes", SIZES)
    assert code == 2
    assert "continuation" in err


def test_missing_files(tmp_path, capsys):
    code, _, err = run(capsys, tmp_path / "none.spice", "--sizes", SIZES)
    assert code == 2 and "none.spice: no such file" in err
    code, _, err = run(capsys, HAND, "--sizes", tmp_path / "none.json")
    assert code == 2 and "none.json: no such file" in err
    code, _, err = run(capsys, HAND, "--sizes", SIZES, "--spec", tmp_path / "none.toml")
    assert code == 2 and "none.toml" in err


@pytest.mark.parametrize("old, new, word", [
    ('"unit_ff": 9.024', '"unit_ff": 9.1', "unit_ff"),
    ('"side_um": 2.4', '"side_um": 0', "side_um"),
    ('"top_plate_pf"', '"top_plate"', "top_plate_pf"),
    ('"ring": 1', '"ring": -1', "ring"),
    ('"spec": "specs/hub_8b.toml",', "", "spec missing"),
    ("{", "[", "not JSON"),
])
def test_damaged_sizes(tmp_path, capsys, old, new, word):
    code, out, err = run(capsys, HAND, "--sizes", edited(tmp_path, SIZES, old, new))
    assert code == 2
    assert word in err, err


def test_spec_named_by_sizes_is_read_from_the_working_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, _, err = run(capsys, HAND, "--sizes", SIZES)
    assert code == 2 and "hub_8b.toml" in err
    code, out, _ = run(capsys, HAND, "--sizes", SIZES, "--spec", SPEC, "--corner", "tt")
    assert code == 0 and "corner tt" in out


def test_pdk_root_unset(capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    code, _, err = run(capsys, HAND, "--sizes", SIZES)
    assert code == 2 and "PDK_ROOT" in err


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_module_prints_a_table_and_writes_json(tmp_path, model, corners):
    out = tmp_path / "hand.json"
    result = subprocess.run([sys.executable, "-m", "suggestsar.characterise.extracted", str(HAND),
                             "--sizes", str(SIZES), "--corner", "ss", "--json", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("corner ") == 1
    assert "corner ss  cap wcs  125 C" in result.stdout
    assert "P1_4_VDD" in result.stdout

    figures = json.loads(out.read_text())
    assert list(figures["corners"]) == ["ss"]
    side = figures["corners"]["ss"]["sides"]["P"]
    expected = by_side(measure(HAND, "ss", model, corners))["P"]
    assert side["ports"][0]["port"] == "P1_4_VDD"
    assert side["ports"][0]["total_ff"] == pytest.approx(expected.ports[0].total_f / FF, rel=1e-12, abs=0)
    assert side["parasitic_ff"] == pytest.approx(expected.parasitic_f / FF, rel=1e-12, abs=0)
    assert side["worst_port"] == "P1_4_VDD"


# one 2.4 um unit at tt: 1.5 * 2.4 * 2.4 + 2 * 0.040 * 4.8 = 9.024 fF, as unit_ff in hand.json
def test_extra_unit_reported_in_femtofarads(tmp_path, capsys):
    out = tmp_path / "figures.json"
    code, text, _ = run(capsys, HAND, "--sizes", SIZES, "--corner", "tt", "--json", out)
    assert code == 0
    rows = {line.split()[0]: line.split() for line in text.splitlines() if "CTOP" in line}
    assert [float(rows[side][2]) for side in ("P", "N")] == [9.024, 9.024]

    sides = json.loads(out.read_text())["corners"]["tt"]["sides"]
    for side in ("P", "N"):
        assert sides[side]["extra_units"] == 1
        assert sides[side]["extra_ff"] == pytest.approx(UNIT, rel=1e-9, abs=0)
        assert sides[side]["extra_ff"] == pytest.approx(9.024, rel=1e-9, abs=0)


# a folder in place of the JSON file, after the table is printed
def test_json_not_written(tmp_path, capsys):
    code, out, err = run(capsys, HAND, "--sizes", SIZES, "--corner", "tt", "--json", tmp_path)
    assert code == 2
    assert "corner tt" in out
    assert f"extracted: {tmp_path}: cannot be written" in err


def test_every_corner_by_default(capsys):
    code, out, _ = run(capsys, HAND, "--sizes", SIZES)
    assert code == 0
    assert [line.split()[1] for line in out.splitlines() if line.startswith("corner ")] == \
        ["tt", "ss", "ff"]


# ----------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------

def ac_farads(netlist, probes, cap, temp, workdir):
    """Capacitance of every (driven port, top plate) pair from one AC run of the netlist."""
    parsed = extracted.parse(netlist)
    instances = []
    for index, (driven, top) in enumerate(probes):
        assert driven in parsed.ports and top in parsed.ports
        instances.append([f"d{index}" if port == driven else f"t{index}" if port == top else "0"
                          for port in parsed.ports])
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    deck = environment.get_template("ac.sp.j2").render(
        cap=cap, temp=temp, netlist=Path(netlist).resolve(), subckt=parsed.name,
        instances=instances, freq=FREQUENCY)
    output = ngspice.run(deck, workdir, "ac")
    names = [f"c{index}" for index in range(len(probes))]
    found = ngspice.measures(output, names)
    return [found[name] for name in names]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_against_ngspice(tmp_path, model, corners, corner):
    result = measure(HAND, corner, model, corners)
    probes, expected = [], []
    for side in result.sides:
        for port in side.ports:
            probes.append((port.port, side.top))
            expected.append(port.total_f)
        probes.append(("VSS", side.top))
        expected.append(side.extra_f + side.ground_f)

    measured = ac_farads(HAND, probes, *corners[corner], tmp_path)
    for probe, value, figure in zip(probes, measured, expected):
        assert value == pytest.approx(figure, rel=5e-3, abs=0), probe
