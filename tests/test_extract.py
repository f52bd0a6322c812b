# ----------------------------------------------------------------------
# test_extract.py  Magic capacitance extraction and its reader
# ----------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from suggestsar.layout import comp, extract

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extract"
SIZES = ROOT / "designs" / "hub8" / "sizes.json"

PORTS = ("IN", "OUT", "VDD", "VSS")
INNER_NETS = ("rp", "rn", "dp", "dn", "an", "ap", "sr", "rb", "tail")


def read(name: str, ports=PORTS) -> extract.Extraction:
    path = CASES / name
    return extract.parse(path.read_text(), "amp", ports, str(path))

# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------


def test_values_summed_on_both_nets():
    found = read("values.spice")
    assert found.capacitance_ff == {
        "IN":  pytest.approx(1.30298),
        "OUT": pytest.approx(5.70298),
        "VDD": pytest.approx(7.0),
        "VSS": pytest.approx(4.0),
        "mid": pytest.approx(3.002),
    }


def test_coupling_counted_both_ways_round():
    found = read("values.spice")
    assert found.coupling_ff == {
        ("IN", "OUT"):  pytest.approx(1.20298),
        ("IN", "VSS"):  pytest.approx(0.0),
        ("VSS", "mid"): pytest.approx(2.0),
        ("OUT", "mid"): pytest.approx(1.0),
        ("OUT", "VDD"): pytest.approx(3.0),
        ("VDD", "VSS"): pytest.approx(2.0),
    }


def test_ports_reordered():
    found = read("values.spice", ("VDD", "VSS", "OUT", "IN"))
    lines = found.netlist.splitlines()
    assert lines[0] == ".subckt amp VDD VSS OUT IN"
    assert lines[-1] == ".ends"
    assert len(found.devices) == 2
    assert not any("$" in line or line.startswith("+") for line in lines)


def test_sums_do_not_depend_on_the_order_of_the_elements():
    # 0.1 + 0.2 + 0.3 is 0.6000000000000001 in this order and 0.6 in the other
    text = (CASES / "order.spice").read_text()
    lines = text.splitlines()
    elements = [line for line in lines if line.startswith("C")]
    rest = [line for line in lines if not line.startswith("C")]
    reversed_text = "\n".join(rest[:-1] + elements[::-1] + rest[-1:])
    forward = extract.parse(text, "amp", PORTS, "forward")
    backward = extract.parse(reversed_text, "amp", PORTS, "backward")
    assert forward.capacitance_ff == backward.capacitance_ff
    assert forward.coupling_ff == backward.coupling_ff
    assert forward.capacitance_ff["OUT"] == 0.6


def test_subcells_kept_before_the_cell():
    found = read("hierarchy.spice")
    lines = found.netlist.splitlines()
    assert lines[0] == ".subckt nmos a_68_n36# sub a_94_0# a_0_0#"
    assert lines.index(".subckt amp IN OUT VDD VSS") == 5
    assert found.devices == ("Xnmos_0 IN VSS OUT VSS nmos",
                             "X1 OUT IN VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u")
    # the subcell's own capacitors stay inside it
    assert found.capacitance_ff == {"IN": pytest.approx(0.5), "OUT": pytest.approx(2.5),
                                    "VDD": 0.0, "VSS": pytest.approx(2.0)}


def test_missing_port_rejected():
    with pytest.raises(extract.ExtractError, match="missing CLK"):
        read("values.spice", PORTS + ("CLK",))


def test_extra_port_rejected():
    with pytest.raises(extract.ExtractError, match="extra VSS"):
        read("values.spice", PORTS[:-1])


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", r"garbled\.spice:4: capacitance '1\.2fF'"),
    ("novalue.spice", r"novalue\.spice:4: capacitor C0 has no value"),
    ("nosubckt.spice", r"nosubckt\.spice: no \.subckt amp"),
    ("nodevices.spice", r"nodevices\.spice: \.subckt amp holds no devices"),
])
def test_bad_netlist_rejected(name, message):
    with pytest.raises(extract.ExtractError, match=message):
        read(name)

# ----------------------------------------------------------------------
# Magic on the drawn comparator
# ----------------------------------------------------------------------


@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    shutil.copy(SIZES, folder / "sizes.json")
    gds = comp.draw_comp(folder)
    return extract.extract(gds, comp.CELL, comp.PORTS, folder / "magic")


def test_comparator_ports_in_order(comparator):
    assert ".subckt sar8_comp VDD VSS CLK INP INN OUTP OUTN RDY" in comparator.netlist.splitlines()


def test_comparator_devices(comparator):
    assert 29 <= len(comparator.devices) <= 31


@pytest.mark.parametrize("net", INNER_NETS)
def test_comparator_inner_net_named(comparator, net):
    assert 1 < comparator.capacitance_ff[net] < 20


def test_comparator_output_load(comparator):
    assert 6 < comparator.capacitance_ff["OUTP"] < 11


def test_magic_not_found(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extract.ExtractError, match="magic: not found"):
        extract.extract(tmp_path / "none.gds", comp.CELL, comp.PORTS, tmp_path / "magic")


def test_comparator_diffusion_stays_with_its_device(comparator):
    # a flat netlist gave one device the diffusion of its whole net (as=9.98p on a 0.5 um PMOS)
    for line in comparator.netlist.splitlines():
        if " sg13_lv_" not in line:
            continue
        values = dict(field.split("=") for field in line.split() if "=" in field)
        width = extract.farads(values["w"], line) * 1e6
        for key in ("ad", "as"):
            assert extract.farads(values[key], line) * 1e12 <= 0.5 * width, line
