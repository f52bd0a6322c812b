# ----------------------------------------------------------------------
# test_comp_delay_bench.py  decision delay bench on behavioural stand-ins
# ----------------------------------------------------------------------
import importlib.util
import json
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDIN = (ROOT / "tests" / "cases" / "comparator" / "standin.spice").read_text()
SIZES = json.loads((ROOT / "designs" / "hub8" / "sizes.json").read_text())
CORNERS = {"tt": ("tt", "1.2", "27", "typ"), "ss": ("ss", "1.08", "125", "wcs")}

# RDY follows the clock through 100 kohm into 5 fF, or 200 kohm at the higher common-mode end
SPLIT = "BRDY    clock RDY I = (V(clock) - V(RDY)) / (V(INP) + V(INN) {sense} {middle} ? 200k : 100k)"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("comp_delay_run", ROOT / "benches" / "comp_delay" / "run.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def run(bench, tmp_path, monkeypatch, capsys, netlist=STANDIN, sizes=SIZES, corner="tt", drop=None, told=None):
    design = tmp_path / "design"
    design.mkdir(exist_ok=True)
    if sizes is not None:
        (design / "sizes.json").write_text(sizes if isinstance(sizes, str) else json.dumps(sizes))
    (tmp_path / "cells.spice").write_text(netlist)
    process, vdd, temp, parasitics = CORNERS[corner]
    (tmp_path / "header.spice").write_text(f"* {corner}\n.temp {temp}\n")
    values = {"corner": corner, "process": process, "vdd": vdd, "temp": temp, "res": parasitics, "cap": parasitics,
              "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "dir": tmp_path / "run"}
    values.update(told or {})
    for key, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{key.upper()}", str(value))
    if drop:
        monkeypatch.delenv(f"SIGNOFF_{drop.upper()}")
    status = bench.main([str(design)])
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    return status, figures, err


def split(sense: str) -> str:
    # the common-mode ends at tt are 0.4957 and 0.5005 VDD, so the inputs sum to 1.190 and 1.201 V
    line = SPLIT.format(sense=sense, middle=1.195)
    return STANDIN.replace("RDELAY  clock RDY 100k", line)


def test_delay_by_hand(bench, tmp_path, monkeypatch, capsys):
    status, figures, _ = run(bench, tmp_path, monkeypatch, capsys)
    assert status == 0
    expected = 100e3 * 5e-15 * math.log(2) * 1e9
    for name in ("delay_low_cm_ns", "delay_high_cm_ns", "delay_ns"):
        assert figures[name] == pytest.approx(expected, rel=1e-3)
    assert figures["cpu_s"] >= 0


@pytest.mark.parametrize("sense, low, high", [(">", 1, 2), ("<", 2, 1)])
def test_the_worse_end_is_printed(bench, tmp_path, monkeypatch, capsys, sense, low, high):
    status, figures, _ = run(bench, tmp_path, monkeypatch, capsys, split(sense))
    assert status == 0
    unit = 100e3 * 5e-15 * math.log(2) * 1e9
    assert figures["delay_low_cm_ns"] == pytest.approx(low * unit, rel=1e-3)
    assert figures["delay_high_cm_ns"] == pytest.approx(high * unit, rel=1e-3)
    assert figures["delay_ns"] == pytest.approx(2 * unit, rel=1e-3)


@pytest.mark.parametrize("ohms, nanoseconds", [("570k", 1.9755), ("580k", 2.0101)])
def test_delay_either_side_of_the_allotment_is_printed(bench, tmp_path, monkeypatch, capsys, ohms, nanoseconds):
    # the row, not the bench, holds 2.0 ns; the bench prints what it measured
    status, figures, _ = run(bench, tmp_path, monkeypatch, capsys,
                             STANDIN.replace("RDELAY  clock RDY 100k", f"RDELAY  clock RDY {ohms}"))
    assert status == 0
    assert figures["delay_ns"] == pytest.approx(nanoseconds, rel=1e-3)


def test_wrong_decision_fails(bench, tmp_path, monkeypatch, capsys):
    netlist = STANDIN.replace("BOUTP   OUTP VSS V = V(INP) > V(INN) ? V(VDD) : 0", "BOUTP   OUTP VSS V = 0")
    status, figures, err = run(bench, tmp_path, monkeypatch, capsys, netlist)
    assert status == 1 and "delay_ns" not in figures
    assert "OUTP low at first" in err


def test_missing_comparator_fails(bench, tmp_path, monkeypatch, capsys):
    netlist = STANDIN.replace("sar8_comp", "other")
    status, figures, _ = run(bench, tmp_path, monkeypatch, capsys, netlist)
    assert status == 1 and not figures


@pytest.mark.parametrize("sizes, says", [
    (None, "sizes.json"),
    ("{not json", "sizes.json"),
    ({key: value for key, value in SIZES.items() if key != "conversion"}, "conversion"),
    ({key: value for key, value in SIZES.items() if key != "allotments"}, "allotments"),
])
def test_missing_or_garbled_sizes_fail(bench, tmp_path, monkeypatch, capsys, sizes, says):
    status, figures, err = run(bench, tmp_path, monkeypatch, capsys, sizes=sizes)
    assert status == 1 and not figures
    assert says in err


@pytest.mark.parametrize("told, says", [
    ({"vdd": "1.08"}, "not the specification's"),
    ({"temp": "125"}, "not the specification's"),
    ({"corner": "nokit"}, "not in the specification"),
    ({"vdd": "high"}, "signoff environment"),
    ({"cap": "wcs"}, "not the specification's"),
])
def test_a_corner_other_than_the_specification_fails(bench, tmp_path, monkeypatch, capsys, told, says):
    status, figures, err = run(bench, tmp_path, monkeypatch, capsys, told=told)
    assert status == 1 and not figures
    assert says in err


def test_missing_environment_fails(bench, tmp_path, monkeypatch, capsys):
    status, figures, err = run(bench, tmp_path, monkeypatch, capsys, drop="header")
    assert status == 1 and not figures
    assert "SIGNOFF_HEADER" in err


def test_missing_header_file_fails(bench, tmp_path, monkeypatch, capsys):
    status, figures, _ = run(bench, tmp_path, monkeypatch, capsys, told={"header": tmp_path / "none.spice"})
    assert status == 1 and not figures
