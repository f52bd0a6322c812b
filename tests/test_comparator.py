# ----------------------------------------------------------------------
# test_comparator.py  StrongARM equations and first-cut sizing
# ----------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from suggestsar import spec
from suggestsar.core import comparator as eq
from suggestsar.netlist import render
from suggestsar.sizing import comparator as sizing

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------
# linear device model with closed-form results
# ----------------------------------------------------------------------
def linear(name, vgs, vds):
    return {"ids": 1e-5 * vgs, "gm": 1e-4, "sid": 4e-24, "cgg": 1e-15, "cjd": 1e-15,
            "vth": 0.4}[name]


def devices(pair_w=2.0, pair_l=0.13):
    one = lambda kind: eq.Device(kind, 1.0, 0.13, 1)
    return {"tail": one("nmos"), "input": eq.Device("nmos", pair_w, pair_l, 1),
            "latch_n": one("nmos"), "latch_p": one("pmos"), "reset_out": one("pmos"),
            "reset_int": one("pmos"), "buffer_n": one("nmos"), "buffer_p": one("pmos"),
            "logic_n": one("nmos"), "logic_p": one("pmos")}


OP = eq.Operating(1.0, 27, linear, linear, linear)


def test_lsb_by_hand():
    assert eq.lsb(1.2, 128, 4) == pytest.approx(9.0909e-3, rel=1e-4)
    assert eq.lsb(1.08, 128, 4) == pytest.approx(8.1818e-3, rel=1e-4)


def test_decision_by_hand():
    # tail 10 uA at vgs 1 V, so the pair settles at vgs 0.25 V with 5 uA a side
    found = eq.decision(devices(), OP, 0.6, 1e-3, 0.0)
    assert found.tail_v == pytest.approx(0.35, abs=1e-6)
    assert found.half_current_a == pytest.approx(5e-6, rel=1e-6)
    assert found.node_drain_f == pytest.approx(5e-15)
    assert found.node_latch_f == pytest.approx(9e-15)
    # (5 fF 0.4 V + 14 fF 0.4 V) / 5 uA
    assert found.integration_s == pytest.approx(1.52e-9, rel=1e-6)
    # sqrt(2 * 4e-24 / ((2e-4)^2 1.52 ns))
    assert found.sigma_v == pytest.approx(3.627e-4, rel=1e-3)


def test_noise_falls_with_a_longer_integration():
    small = eq.decision(devices(pair_w=2.0), OP, 0.6, 1e-3, 0.0)
    large = eq.decision(devices(pair_w=4.0), OP, 0.6, 1e-3, 0.0)
    assert large.integration_s > small.integration_s


# ----------------------------------------------------------------------
# allotments and worst common mode
# ----------------------------------------------------------------------
def fake(sigma_v, delay_s):
    return eq.Decision(0, 1, 1, 0, 0, 1e-10, sigma_v, delay_s, 0)


HUB = spec.load(ROOT / "specs" / "hub_8b.toml")


@pytest.mark.parametrize("sigma_lsb, delay_ns, expected", [
    (0.199, 1.99, True),
    (0.201, 1.99, False),
    (0.199, 2.01, False),
])
def test_allotments_just_past_each_limit(sigma_lsb, delay_ns, expected):
    found = {("ss", "low"): (fake(sigma_lsb * 1e-3, delay_ns * 1e-9), 1e-3),
             ("ss", "high"): (fake(0.0, 0.0), 1e-3)}
    assert sizing.meets(found, HUB.allot) is expected


@pytest.mark.parametrize("low, high", [(0.1, 0.2), (0.2, 0.1)])
def test_worse_common_mode_is_kept(low, high):
    found = {("ss", "low"): (fake(low * 1e-3, low * 1e-9), 1e-3),
             ("ss", "high"): (fake(high * 1e-3, high * 1e-9), 1e-3)}
    entry = sizing.summarise(found)["ss"]
    assert entry["sigma_lsb"] == pytest.approx(0.2)
    assert entry["delay_ns"] == pytest.approx(0.2)


@pytest.mark.parametrize("delay_ns, expected", [(0.99, True), (1.01, False)])
def test_delay_factor_scales_the_allotment(delay_ns, expected):
    found = {("ss", "low"): (fake(0.1e-3, delay_ns * 1e-9), 1e-3)}
    assert sizing.meets(found, HUB.allot, delay_factor=2.0) is expected


# ----------------------------------------------------------------------
# whole sizing on the kit
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    return sizing.size(HUB, tmp_path_factory.mktemp("size"))


def test_size_hub8(sized):
    predictions = sized["predictions"]
    assert set(predictions) == {"tt", "ss", "ff", "ss_cold", "ff_hot"}
    for entry in predictions.values():
        assert entry["sigma_lsb"] <= HUB.allot.comparator_noise_lsb
        assert entry["delay_ns_sim"] <= HUB.allot.comparator_decision_ns
    # the high common mode is the noisier end
    assert predictions["ss"]["sigma_lsb_high_cm"] > predictions["ss"]["sigma_lsb_low_cm"]
    netlist = render.comparator(sized["devices"], "specs/hub_8b.toml")
    instances = [line for line in netlist.splitlines() if line.startswith("X")]
    assert len(instances) == 29
    assert not any(" m=" in line for line in instances)


def test_committed_sizes_match_a_fresh_run(sized):
    committed = json.loads((ROOT / "designs" / "hub8" / "sizes.json").read_text())
    assert committed["sar8_comp"] == json.loads(json.dumps(sized))
