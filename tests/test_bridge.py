# ----------------------------------------------------------------------
# test_bridge.py  bridge-capacitor DAC weights
# ----------------------------------------------------------------------
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest
from click.testing import CliRunner

from suggestsar.cli import main
from suggestsar.core import bridge

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "bridge" / "unit_4_4.cir"


def run(*arguments):
    return CliRunner().invoke(main, ["bridge", *arguments])


def row(output: str, label: str) -> list[str]:
    for line in output.splitlines():
        if line.startswith(f"  {label} "):
            return line.split()
    raise AssertionError(f"no row {label!r}")


# ----------------------------------------------------------------------
# Worked case
# ----------------------------------------------------------------------

def test_worked_case_steps():
    network = bridge.Network(4, 4)
    steps = bridge.steps(network)
    assert network.drawn_units() == 31
    assert steps["F3"] == Fraction(8, 255)
    assert steps["C3"] == 16 * Fraction(8, 255)
    assert bridge.gain(network, steps) == Fraction(256, 255)


def test_worked_case_printed():
    result = run("--coarse", "4", "--fine", "4")
    assert result.exit_code == 0, result.output
    unit_section = result.output.split("terminated bridge")[0]
    assert "31 units in all" in unit_section
    assert row(unit_section, "fine 8C")[2:4] == ["8/255", "8/255"]
    assert row(unit_section, "coarse 8C")[2:4] == ["128/255", "16·8/255"]
    assert "gain 256/255 against ΔV/256" in unit_section


def test_equations_printed():
    result = run("--coarse", "4", "--fine", "4")
    assert "X:  -C_B*V_Y + V_X*(15*C + C_B + C_PX + C_T) = C*(V_F0 + 2*V_F1 + 4*V_F2 + 8*V_F3)" \
        in result.output
    assert "D = (15*C + C_B + C_PX + C_T)*(15*C + C_B + C_PY) - C_B**2" in result.output


# ----------------------------------------------------------------------
# Any split against the closed form
# ----------------------------------------------------------------------

@pytest.mark.parametrize("coarse, fine", [(1, 1), (2, 5), (5, 2), (4, 4), (5, 5), (3, 7)])
def test_unit_bridge_closed_form(coarse, fine):
    # both nodes hold 2^bits with the bridge, so D = 2^N - 1
    network = bridge.Network(coarse, fine)
    steps = bridge.steps(network)
    full = 2 ** (coarse + fine) - 1
    for capacitor in network.capacitors():
        scale = 2 ** fine if capacitor.side == "coarse" else 1
        assert steps[capacitor.name] == Fraction(capacitor.units * scale, full)
    assert network.drawn_units() == 2 ** coarse + 2 ** fine - 1
    assert bridge.binary(network, steps)


@pytest.mark.parametrize("coarse, fine", [(4, 4), (5, 5), (3, 6), (6, 3), (1, 1), (12, 12)])
def test_terminated_bridge_derived(coarse, fine):
    # the bridge in series with 2^fine units at X must look like one unit
    derived = bridge.terminated_bridge(coarse, fine)
    assert derived == Fraction(2 ** fine, 2 ** fine - 1)
    network = bridge.Network(coarse, fine, bridge=derived, termination=Fraction(1))
    steps = bridge.steps(network)
    assert bridge.lsb(network, steps) == Fraction(1, 2 ** (coarse + fine))
    assert bridge.gain(network, steps) == 1
    assert bridge.binary(network, steps)


def test_terminated_printed():
    result = run("--coarse", "4", "--fine", "4")
    section = result.output.split("terminated bridge")[1]
    assert "C_B = 16/15 C, C_T = 1 C" in section
    assert row(section, "coarse 8C")[2:4] == ["1/2", "16·8/256"]
    assert row(section, "fine 1C")[2:4] == ["1/256", "1/256"]


# ----------------------------------------------------------------------
# Parasitics at X and Y
# ----------------------------------------------------------------------

@pytest.mark.parametrize("value", [Fraction(1, 2), Fraction(3), Fraction(1, 1000)])
def test_parasitic_at_y_gain_only(value):
    for network in (bridge.Network(4, 4),
                    bridge.Network(4, 4, bridge=Fraction(16, 15), termination=Fraction(1))):
        clean = bridge.steps(network)
        loaded = bridge.steps(bridge.parasitic(network, "Y", value))
        ratios = {loaded[name] / clean[name] for name in clean}
        assert len(ratios) == 1
        assert ratios.pop() < 1
        assert bridge.coarse_to_fine(network, loaded) == 16


def test_parasitic_at_y_closed_form():
    # D = 16 (16 + Cp) - 1 for the unit bridge
    loaded = bridge.steps(bridge.parasitic(bridge.Network(4, 4), "Y", Fraction(1, 2)))
    assert loaded["F0"] == Fraction(1, 263)
    assert loaded["C3"] == Fraction(128, 263)


@pytest.mark.parametrize("value", [Fraction(1, 2), Fraction(3), Fraction(1, 1000)])
def test_parasitic_at_x_breaks_ratio(value):
    # a coarse unit sees A_X = 16 + Cp over the fine unit's C_B = 1
    network = bridge.Network(4, 4)
    loaded = bridge.steps(bridge.parasitic(network, "X", value))
    assert bridge.coarse_to_fine(network, loaded) == 16 + value
    assert not bridge.binary(network, loaded)


def test_parasitic_printed():
    at_y = run("--coarse", "4", "--fine", "4", "--parasitic", "0.5", "--at", "Y").output
    assert "C_P at Y: every step scaled by 255/263, a gain error only" in at_y
    at_x = run("--coarse", "4", "--fine", "4", "--parasitic", "1/2", "--at", "x").output
    assert "coarse unit / fine unit 33/2 (16.500000)" in at_x
    assert "binary ratio is broken" in at_x
    errors = row(at_x.split("terminated bridge")[0], "fine 1C")
    assert float(errors[-2]) == pytest.approx((1 / 263 - 1 / 255) * 256, abs=1e-6)
    assert float(errors[-1]) == pytest.approx(255 / 263 - 1, rel=1e-3)
    coarse = row(at_x.split("terminated bridge")[0], "coarse 1C")
    assert float(coarse[-1]) == pytest.approx(16.5 / 263 / (16 / 255) - 1, rel=1e-3)


def test_zero_parasitic_changes_nothing():
    network = bridge.Network(4, 4)
    assert bridge.steps(bridge.parasitic(network, "X", Fraction(0))) == bridge.steps(network)


# ----------------------------------------------------------------------
# Second methods: numpy and ngspice
# ----------------------------------------------------------------------

NETWORKS = [
    bridge.Network(4, 4),
    bridge.Network(5, 5),
    bridge.Network(2, 7),
    bridge.Network(4, 4, bridge=Fraction(16, 15), termination=Fraction(1)),
    bridge.Network(4, 4, parasitic_x=Fraction(1, 2)),
    bridge.Network(4, 4, parasitic_y=Fraction(7, 3)),
    bridge.Network(5, 5, bridge=Fraction(32, 31), termination=Fraction(1), parasitic_x=Fraction(1, 10)),
    bridge.Network(12, 12),
]


@pytest.mark.parametrize("network", NETWORKS)
def test_numeric_solve_agrees(network):
    exact = bridge.steps(network)
    numeric = bridge.numeric_steps(network)
    assert exact.keys() == numeric.keys()
    for name, step in exact.items():
        assert abs(numeric[name] - float(step)) <= 1e-12 * float(step)


def test_numeric_solve_tells_x_from_y():
    # the comparison above has teeth only if a parasitic on the wrong node shows
    exact = bridge.steps(bridge.Network(4, 4, parasitic_x=Fraction(1, 2)))
    numeric = bridge.numeric_steps(bridge.Network(4, 4, parasitic_y=Fraction(1, 2)))
    assert max(abs(numeric[n] - float(exact[n])) / float(exact[n]) for n in exact) > 1e-3


def test_ngspice_operating_point():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice: not on PATH")
    result = subprocess.run(["ngspice", "-b", str(DECK)], capture_output=True, text=True,
                            timeout=120, cwd=DECK.parent)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    found = dict(re.findall(r"^step s(\w+)\s*\nv\(y\) = (\S+)", output, re.MULTILINE))
    exact = bridge.steps(bridge.Network(4, 4))
    assert len(found) == len(exact) == 8
    assert output.count("Transient op finished successfully") == 8
    for plate, value in found.items():
        step = exact[plate.upper()]
        assert abs(float(value) - float(step)) <= 1e-9 * float(step), plate


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["--coarse", "0", "--fine", "4"],
    ["--coarse", "4", "--fine", "0"],
    ["--coarse", "-2", "--fine", "4"],
    ["--coarse", "13", "--fine", "4"],
    ["--coarse", "4", "--fine", "13"],
    ["--coarse", "4", "--fine", "four"],
    ["--coarse", "4.5", "--fine", "4"],
    ["--coarse", "4"],
    ["--fine", "4"],
    ["--coarse", "4", "--fine", "4", "--parasitic", "abc", "--at", "X"],
    ["--coarse", "4", "--fine", "4", "--parasitic", "0.5fF", "--at", "X"],
    ["--coarse", "4", "--fine", "4", "--parasitic", "nan", "--at", "X"],
    ["--coarse", "4", "--fine", "4", "--parasitic", "1/0", "--at", "X"],
    ["--coarse", "4", "--fine", "4", "--parasitic", "", "--at", "X"],
    ["--coarse", "4", "--fine", "4", "--parasitic", "-1/1000", "--at", "X"],
    ["--coarse", "4", "--fine", "4", "--parasitic", "1"],
    ["--coarse", "4", "--fine", "4", "--parasitic", "1", "--at", "Z"],
    ["--coarse", "4", "--fine", "4", "--at", "X"],
])
def test_bad_input_exits_2(arguments):
    result = CliRunner().invoke(main, ["bridge", *arguments])
    assert result.exit_code == 2
    lines = result.output.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("suggestsar: ")


@pytest.mark.parametrize("arguments", [
    ["--coarse", "1", "--fine", "1"],
    ["--coarse", "12", "--fine", "12"],
    ["--coarse", "4", "--fine", "4", "--parasitic", "0", "--at", "Y"],
])
def test_limits_met(arguments):
    assert run(*arguments).exit_code == 0


@pytest.mark.parametrize("fields", [
    dict(coarse=0, fine=4), dict(coarse=4, fine=13), dict(coarse=True, fine=4),
    dict(coarse=4, fine=4, bridge=Fraction(0)), dict(coarse=4, fine=4, parasitic_y=Fraction(-1)),
])
def test_network_refuses(fields):
    with pytest.raises(bridge.BridgeError):
        bridge.Network(**fields)


def test_form_falls_back_to_fraction():
    capacitor = bridge.Capacitor("F1", "fine", "X", 2)
    assert bridge.form(capacitor, Fraction(2, 255), Fraction(1, 255)) == "2/255"
    assert bridge.form(capacitor, Fraction(4, 263), Fraction(2, 263)) == "4/263"
    assert bridge.form(capacitor, Fraction(5, 263), Fraction(2, 263)) == "5/263"
