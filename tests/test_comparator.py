# ----------------------------------------------------------------------
# test_comparator.py  StrongARM equations and first-cut sizing
# ----------------------------------------------------------------------
import json
import math
import os
import tomllib
from pathlib import Path

import pytest

from suggestsar import budget, spec
from suggestsar.cli import size_table
from suggestsar.core import comparator as eq
from suggestsar.layout import extract
from suggestsar.netlist import render
from suggestsar.sim import ngspice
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
    assert eq.lsb(1.2, 128, 4) == pytest.approx(9.0909e-3, rel=1e-4, abs=0)
    assert eq.lsb(1.08, 128, 4) == pytest.approx(8.1818e-3, rel=1e-4, abs=0)


def test_decision_by_hand():
    # tail 10 uA at vgs 1 V, so the pair settles at vgs 0.25 V with 5 uA a side
    found = eq.decision(devices(), OP, 0.6, 1e-3, 0.0)
    assert found.tail_v == pytest.approx(0.35, abs=1e-6)
    assert found.half_current_a == pytest.approx(5e-6, rel=1e-6, abs=0)
    assert found.node_drain_f == pytest.approx(5e-15, rel=1e-6, abs=0)
    assert found.node_latch_f == pytest.approx(9e-15, rel=1e-6, abs=0)
    # (5 fF 0.4 V + 14 fF 0.4 V) / 5 uA
    assert found.integration_s == pytest.approx(1.52e-9, rel=1e-6, abs=0)
    # sqrt(2 * 4e-24 / ((2e-4)^2 1.52 ns))
    assert found.sigma_v == pytest.approx(3.627e-4, rel=1e-3, abs=0)


def test_noise_falls_with_a_longer_integration():
    small = eq.decision(devices(pair_w=2.0), OP, 0.6, 1e-3, 0.0)
    large = eq.decision(devices(pair_w=4.0), OP, 0.6, 1e-3, 0.0)
    assert large.integration_s > small.integration_s


# ----------------------------------------------------------------------
# allotments and worst common mode
# ----------------------------------------------------------------------
def fake(sigma_v, delay_s):
    return eq.Decision(0, 1, 1, 0, 0, 1e-10, sigma_v, delay_s, 0)


LOADED = spec.load(ROOT / "specs" / "hub_8b.toml")
HUB = budget.with_allotments(LOADED, budget.budget(LOADED, ROOT / "specs" / "hub_8b.toml"))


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
    # the last pass of size, from the start that the pass before it left
    return sizing.size(HUB, tmp_path_factory.mktemp("size"),
                       tuple(COMMITTED_SIZES["conversion"]["common_modes_rel"]),
                       COMMITTED_SIZES["conversion"]["c_p_units"], len(os.sched_getaffinity(0)),
                       sizing.start_of(COMMITTED_SIZES["sar8_comp"]))


def test_size_hub8(sized):
    predictions = sized["predictions"]
    assert set(predictions) == {"tt", "ss", "ff", "ss_cold", "ff_hot"}
    for entry in predictions.values():
        assert entry["sigma_lsb"] <= HUB.allot.comparator_noise_lsb
        assert entry["delay_ns_sim"] <= HUB.allot.comparator_decision_ns
    # a flipping decision recharges the SR latch's outputs as well
    for entry in predictions.values():
        for label in ("low", "high"):
            assert entry[f"energy_fj_sim_flip_{label}_cm"] > entry[f"energy_fj_sim_hold_{label}_cm"]
    # the high common mode is the noisier end
    assert predictions["ss"]["sigma_lsb_high_cm"] > predictions["ss"]["sigma_lsb_low_cm"]
    netlist = render.comparator(sized["devices"], "specs/hub_8b.toml")
    instances = [line for line in netlist.splitlines() if line.startswith("X")]
    assert len(instances) == 29
    assert not any(" m=" in line for line in instances)
    # the drawn nodes carry more than the 1 fF a node of the first equations
    assert min(sized["wiring_ff"].values()) > 1.0


def test_committed_sizes_match_a_fresh_run(sized):
    committed = json.loads((ROOT / "designs" / "hub8" / "sizes.json").read_text())
    assert committed["sar8_comp"] == json.loads(json.dumps(sized))


# ----------------------------------------------------------------------
# decision deck on a stand-in with known supply current
# ----------------------------------------------------------------------
STANDIN = (ROOT / "tests" / "cases" / "comparator" / "standin.spice").read_text()


def standin_measure(tmp_path, netlist=STANDIN, corner="tt"):
    found = HUB.corner_named(corner)
    return sizing.measure(netlist, found, 0.6, 1e-3, 5e-15, tmp_path)


@pytest.mark.parametrize("corner, vdd", [("tt", 1.2), ("ss", 1.08)])
def test_energy_by_hand(tmp_path, corner, vdd):
    found = standin_measure(tmp_path, corner=corner)
    # 1 uA over the 10 ns flip window, 0.5 uA over the hold window
    assert found.flip_j == pytest.approx(vdd * 1e-6 * 10e-9, rel=1e-3, abs=0)
    assert found.hold_j == pytest.approx(vdd * 0.5e-6 * 10e-9, rel=1e-3, abs=0)


def test_delay_by_hand(tmp_path):
    # RDY crosses half VDD ln 2 time constants of 100 kohm and 5 fF after CLK
    found = standin_measure(tmp_path)
    assert found.delay_s == pytest.approx(100e3 * 5e-15 * math.log(2), rel=1e-3, abs=0)


@pytest.mark.parametrize("line, where", [
    ("BOUTP   OUTP VSS V = V(VDD)", "OUTP high at flip"),
    ("BOUTP   OUTP VSS V = 0", "OUTP low at first"),
    ("BOUTP   OUTP VSS V = time > 20n ? V(VDD) : V(INP) > V(INN) ? V(VDD) : 0", "OUTP high at hold"),
])
def test_wrong_decision_fails(tmp_path, line, where):
    netlist = "\n".join(line if text.startswith("BOUTP") else text
                        for text in STANDIN.splitlines())
    with pytest.raises(ngspice.SimError, match=where):
        standin_measure(tmp_path, netlist)


def test_decision_past_the_window_is_slow_not_wrong(tmp_path):
    # RDY through 1.2 Mohm into 5 fF crosses half VDD 4.16 ns after CLK, OUTP never moves
    netlist = STANDIN.replace("RDELAY  clock RDY 100k", "RDELAY  clock RDY 1.2meg")
    netlist = netlist.replace("BOUTP   OUTP VSS V = V(INP) > V(INN) ? V(VDD) : 0",
                              "BOUTP   OUTP VSS V = 0")
    found = standin_measure(tmp_path, netlist)
    assert found.delay_s == pytest.approx(1.2e6 * 5e-15 * math.log(2), rel=1e-3, abs=0)


def test_decision_just_inside_the_window_is_still_judged(tmp_path):
    # 1.15 Mohm gives 3.99 ns, so the wrong OUTP is caught
    netlist = STANDIN.replace("RDELAY  clock RDY 100k", "RDELAY  clock RDY 1.15meg")
    netlist = netlist.replace("BOUTP   OUTP VSS V = V(INP) > V(INN) ? V(VDD) : 0",
                              "BOUTP   OUTP VSS V = 0")
    with pytest.raises(ngspice.SimError, match="OUTP low at first"):
        standin_measure(tmp_path, netlist)


def test_missing_comparator_fails(tmp_path):
    netlist = STANDIN.replace(".subckt sar8_comp", ".subckt other")
    netlist = netlist.replace(".ends sar8_comp", ".ends other")
    with pytest.raises(ngspice.SimError):
        standin_measure(tmp_path, netlist)


# ----------------------------------------------------------------------
# transient figures beside the equations'
# ----------------------------------------------------------------------
def simulated(delay_ns, flip_fj, hold_fj):
    return sizing.Simulated(delay_ns * 1e-9, flip_fj * 1e-15, hold_fj * 1e-15)


@pytest.mark.parametrize("low, high", [((1.0, 50.0, 40.0), (0.9, 60.0, 45.0)),
                                       ((0.9, 60.0, 45.0), (1.0, 50.0, 40.0))])
def test_worst_transient_is_kept(low, high):
    predictions = {"ss": {}}
    sizing.record(predictions, {("ss", "low"): simulated(*low), ("ss", "high"): simulated(*high)})
    entry = predictions["ss"]
    assert entry["delay_ns_sim"] == pytest.approx(1.0)
    assert entry["energy_fj_sim"] == pytest.approx(60.0)


@pytest.mark.parametrize("flip, hold", [(50.0, 70.0), (70.0, 50.0)])
def test_hold_can_be_the_worst(flip, hold):
    predictions = {"ss": {}}
    same = simulated(1.0, flip, hold)
    sizing.record(predictions, {("ss", "low"): same, ("ss", "high"): same})
    assert predictions["ss"]["energy_fj_sim"] == pytest.approx(70.0)


def entry(delay=(1.0, 1.0), energy=(10.0, 10.0)):
    return {"delay_ns": delay[0], "delay_ns_sim": delay[1],
            "energy_fj": energy[0], "energy_fj_sim": energy[1]}


@pytest.mark.parametrize("delay, energy, expected", [
    ((1.0, 1.5),  (10.0, 10.0),  []),
    ((1.0, 1.51), (10.0, 10.0),  [("delay", "tt")]),
    ((1.51, 1.0), (10.0, 10.0),  [("delay", "tt")]),
    ((1.5, 1.0),  (10.0, 15.0),  []),
    ((1.0, 1.0),  (10.0, 15.1),  [("energy", "tt")]),
    ((1.0, 1.0),  (15.1, 10.0),  [("energy", "tt")]),
])
def test_misses_just_past_the_factor(delay, energy, expected):
    found = sizing.misses({"tt": entry(delay, energy), "ss": entry()})
    assert [(miss.figure, miss.corner) for miss in found] == expected


def test_miss_carries_both_numbers():
    (miss,) = sizing.misses({"ss": entry(), "tt": entry((0.24, 0.528))})
    assert (miss.corner, miss.predicted, miss.simulated, miss.unit) == ("tt", 0.24, 0.528, "ns")


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), "0.5", None])
def test_misses_refuse_a_garbled_figure(value):
    figures = entry()
    figures["energy_fj_sim"] = value
    with pytest.raises(ValueError, match="energy at tt"):
        sizing.misses({"tt": figures})


def test_misses_refuse_a_missing_figure():
    figures = entry()
    del figures["delay_ns_sim"]
    with pytest.raises(ValueError, match="delay_ns_sim missing"):
        sizing.misses({"tt": figures})


# ----------------------------------------------------------------------
# committed design: printed table and pending rows
# ----------------------------------------------------------------------
COMMITTED_SIZES = json.loads((ROOT / "designs" / "hub8" / "sizes.json").read_text())
COMMITTED = COMMITTED_SIZES["sar8_comp"]


def test_size_table_prints_both_delays():
    lines = size_table(COMMITTED["predictions"])
    header = lines[1].split()
    assert header[:9] == ["corner", "sigma", "LSB", "delay", "ns", "eq", "delay", "ns", "sim"]
    tt = next(line.split() for line in lines if line.startswith("tt "))
    entry = COMMITTED["predictions"]["tt"]
    assert float(tt[2]) == pytest.approx(entry["delay_ns"], abs=5e-4)
    assert float(tt[3]) == pytest.approx(entry["delay_ns_sim"], abs=5e-4)
    assert float(tt[4]) == pytest.approx(entry["energy_fj"], abs=0.05)
    assert float(tt[5]) == pytest.approx(entry["energy_fj_sim"], abs=0.05)
    assert float(tt[3]) > float(tt[2])


def pending_keys():
    text = (ROOT / "signoff" / "pending").read_text()
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def test_each_missed_figure_stands_on_pending():
    missed = {miss.figure for miss in sizing.misses(COMMITTED["predictions"])}
    listed = {key.removeprefix("suggestsar:model:comp_") for key in pending_keys()
              if key.startswith("suggestsar:model:comp_")}
    assert listed == missed


def test_conditions_by_hand():
    # tt: LSB 1.2 V / (128 + 4) = 9.0909 mV, input half of it, ends at 0.495 and 0.501 VDD
    low, high = sizing.conditions(HUB, HUB.corner_named("tt"), (0.495, 0.501), 4.0)
    assert (low.label, high.label) == ("low", "high")
    assert low.step == high.step == pytest.approx(9.0909e-3, rel=1e-4, abs=0)
    assert (low.common_mode, high.common_mode) == pytest.approx((0.594, 0.6012))
    assert low.input_v == pytest.approx(4.5454e-3, rel=1e-4, abs=0)
    assert low.load_f == pytest.approx(5e-15, rel=1e-6, abs=0)
    # c_p of 10 units: 1.2 V / 138 = 8.6957 mV
    low, _ = sizing.conditions(HUB, HUB.corner_named("tt"), (0.495, 0.501), 10.0)
    assert low.step == pytest.approx(8.6957e-3, rel=1e-4, abs=0)


@pytest.mark.parametrize("ends", [(0.51, 0.5), (0.0, 0.5), (0.5, 1.0)])
def test_conditions_refuse_a_garbled_range(ends):
    with pytest.raises(ValueError, match="common modes"):
        sizing.conditions(HUB, HUB.corner_named("tt"), ends, 4.0)


# ----------------------------------------------------------------------
# wiring of the drawn cell
# ----------------------------------------------------------------------
def drawn(capacitance=None, coupling=None):
    nets = {"dp": 3.0, "dn": 4.0, "rp": 6.0, "rn": 7.0, "an": 5.0, "ap": 6.0, "rb": 8.0, "RDY": 2.0}
    nets.update(capacitance or {})
    return extract.Extraction("", nets, coupling or {}, ())


def test_wiring_by_hand():
    found = sizing.wiring_of(drawn(coupling={("dn", "dp"): 0.5, ("rn", "rp"): 2.0, ("an", "ap"): 1.0}))
    # a differential pair adds its mutual coupling once more to the mean of its two totals
    assert found.drain == pytest.approx(4.0e-15)
    assert found.latch == pytest.approx(8.5e-15)
    assert found.buffer == pytest.approx(5.5e-15)
    assert (found.ready, found.output) == pytest.approx((8e-15, 2e-15))


@pytest.mark.parametrize("pair", [("dn", "dp"), ("dp", "dn")])
def test_wiring_reads_a_coupling_named_either_way(pair):
    # Extraction keys are sorted, so only ("dn", "dp") is ever written
    found = sizing.wiring_of(drawn(coupling={tuple(sorted(pair)): 1.0}))
    assert found.drain == pytest.approx(4.5e-15)


def test_wiring_refuses_a_missing_net():
    nets = drawn().capacitance_ff
    del nets["rb"]
    with pytest.raises(ValueError, match="no net rb"):
        sizing.wiring_of(extract.Extraction("", nets, {}, ()))


def test_wiring_slows_the_equations():
    bare = eq.decision(devices(), OP, 0.6, 1e-3, 5e-15)
    wired = eq.decision(devices(), OP, 0.6, 1e-3, 5e-15,
                        wiring=eq.Wiring(drain=2e-15, latch=8e-15, buffer=6e-15, ready=8e-15, output=2e-15))
    assert wired.node_drain_f - bare.node_drain_f == pytest.approx(1e-15)
    assert wired.node_latch_f - bare.node_latch_f == pytest.approx(6e-15)
    assert wired.delay_s > bare.delay_s and wired.energy_j > bare.energy_j


# ----------------------------------------------------------------------
# refinement on the drawn candidate
# ----------------------------------------------------------------------
CM = tuple(COMMITTED_SIZES["conversion"]["common_modes_rel"])
C_P = COMMITTED_SIZES["conversion"]["c_p_units"]


@pytest.fixture(scope="module")
def ops(tmp_path_factory):
    return sizing.operating_points(HUB, tmp_path_factory.mktemp("tables"))


def refine(monkeypatch, tmp_path, ops, delays_ns):
    """choose with drawing replaced: each attempt's drawn delay at ss is the next of delays_ns."""
    attempts = iter(delays_ns)
    searched = []
    original = sizing.search

    def search(*args, **kwargs):
        found = original(*args, **kwargs)
        searched.append(args[2])
        return found

    def transients(netlist, spec, workdir, common_modes, c_p, energy, workers=1):
        delay = next(attempts) * 1e-9
        return {(c.name, label): sizing.Simulated(delay if c.name == "ss" else 0.1e-9)
                for c in spec.sizing_corners() for label in ("low", "high")}

    monkeypatch.setattr(sizing, "search", search)
    monkeypatch.setattr(sizing, "draw", lambda devices, workdir: drawn())
    monkeypatch.setattr(sizing, "transients", transients)
    return sizing.choose(HUB, tmp_path, CM, C_P, ops), searched


@pytest.mark.parametrize("delay_ns, attempts", [(2.0, 1), (2.001, 2)])
def test_drawn_delay_just_past_the_allotment_is_refined(monkeypatch, tmp_path, ops, delay_ns, attempts):
    chosen, searched = refine(monkeypatch, tmp_path, ops, [delay_ns, 0.5])
    assert chosen.attempts == attempts
    assert searched[0] == 1.0
    assert chosen.wiring == sizing.wiring_of(drawn())


def test_factor_is_the_worst_ratio_to_the_drawn_equations(monkeypatch, tmp_path, ops):
    chosen, searched = refine(monkeypatch, tmp_path, ops, [2.5, 0.5])
    _, devices, _ = sizing.search(HUB, ops, 1.0, CM, C_P)
    first = sizing.evaluate(devices, HUB, ops, CM, C_P, wiring=chosen.wiring)
    assert searched[1] == pytest.approx(max(2.5e-9 / first[("ss", label)][0].delay_s for label in ("low", "high")))
    assert chosen.factor == searched[1]


def test_refinement_ends_with_an_error(monkeypatch, tmp_path, ops):
    with pytest.raises(ValueError, match="allot: "):
        refine(monkeypatch, tmp_path, ops, [4.5] * sizing.REFINEMENTS)


def test_undecided_counts_as_the_clock_high_phase(tmp_path, monkeypatch):
    # RDY through 2 Mohm into 5 fF would cross half VDD 6.9 ns after CLK, after the clock fell
    netlist = STANDIN.replace("RDELAY  clock RDY 100k", "RDELAY  clock RDY 2meg")
    with pytest.raises(sizing.Undecided):
        standin_measure(tmp_path, netlist)
    found = sizing.transients(netlist, HUB, tmp_path, CM, C_P, energy=False)
    assert {value.delay_s for value in found.values()} == {sizing.HIGH_PHASE_NS * 1e-9}
    with pytest.raises(sizing.Undecided):
        sizing.transients(netlist, HUB, tmp_path / "energy", CM, C_P, energy=True)


# ----------------------------------------------------------------------
# goals.toml row
# ----------------------------------------------------------------------
def test_delay_row_at_the_allotment():
    row, = tomllib.loads(sizing.goals(COMMITTED_SIZES))["spec"]
    assert row["figure"] == "comp_delay.delay_ns" and row["cell"] == "sar8_comp"
    assert row["max"] == COMMITTED_SIZES["allotments"]["comparator_decision_ns"]["value"]
    assert "stretch" not in row


def test_delay_row_refuses_sizes_without_allotments():
    with pytest.raises(KeyError):
        sizing.goals({"conversion": {}})


def test_start_reads_back():
    start = sizing.Start(2.5, eq.Wiring(drain=3e-15, latch=9e-15, buffer=6e-15, ready=7e-15, output=2e-15))
    entry = json.loads(json.dumps({"start": sizing.start_entry(start)}))
    assert sizing.start_of(entry) == start


def test_next_start_is_rounded():
    chosen = sizing.Chosen(1.0, {}, {}, "", 2.1389203, eq.Wiring(buffer=6.034545000000001e-15), 1)
    other = sizing.Chosen(1.0, {}, {}, "", 2.1389203, eq.Wiring(buffer=6.0345449999999995e-15), 1)
    assert chosen.next_start == other.next_start
    assert chosen.next_start.factor == 2.13892
    assert chosen.next_start.wiring.buffer == round(6.034545, 6) * 1e-15


@pytest.mark.parametrize("entry", [{}, {"start": {"delay_model_factor": 2.0}},
                                   {"start": {"delay_model_factor": "x", "wiring_f": {}}},
                                   {"start": {"delay_model_factor": 2.0, "wiring_f": {"gate": 1e-15}}},
                                   {"start": {"delay_model_factor": 2.0, "wiring_f": {"latch": "wide"}}}])
def test_start_refuses_a_missing_or_garbled_entry(entry):
    with pytest.raises(ValueError, match="no readable start"):
        sizing.start_of(entry)
