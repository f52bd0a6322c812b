# ----------------------------------------------------------------------
# test_sampling.py  sampling bench of sar8_bootsw, analysis and deck
# ----------------------------------------------------------------------
import copy
import dataclasses
import importlib.util
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from suggestsar.characterise import sampling
from suggestsar.netlist import render

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sampling"
SIZES = json.loads((CASES / "sizes.json").read_text())
CARD = CASES / "card.lib"
DESIGN = ROOT / "designs" / "hub8"


def corner(name):
    return sampling.spec_of(SIZES).corner_named(name)


@pytest.fixture(scope="module")
def switch(tmp_path_factory):
    path = tmp_path_factory.mktemp("switch") / "sar8_bootsw.spice"
    path.write_text(render.bootsw(render.BOOTSW_DEFAULTS, "tests"))
    return path


@pytest.fixture
def sizes():
    return copy.deepcopy(SIZES)


def write_raw(path, vectors):
    """An ngspice binary rawfile of one real plot."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[n], dtype="<f8") for n in names])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def device(name, kind="nmos", drain="d", gate="g", source="s", bulk="b"):
    return sampling.Device(name, kind, drain, gate, source, bulk)


def inside_limits():
    limits = sampling.Limits(corner="tt", vdd=1.0, lsb_v=0.01, ron_max_kohm=20.0, step_error_lsb=0.1,
                             sampling_sndr_db=58.5, droop_lsb=0.1, injection_diff_lsb=0.1,
                             common_mode_v=(0.25, 0.75), stress_v=1.6, gate_bulk_v=1.6)
    figures = sampling.Figures(ron_max_kohm=10.0, step_error_lsb=0.01, sampling_sndr_db=70.0,
                               droop_lsb=0.01, injection_diff_lsb=0.01, injection_cm_v=-0.01,
                               injection_cm_low_v=-0.01, injection_cm_high_v=0.01, stress_v=1.2,
                               gate_bulk_v=1.2, junction_v=2.2, boost_vgs_v=1.0)
    return figures, limits

# ----------------------------------------------------------------------
# SNDR and on-resistance
# ----------------------------------------------------------------------


def test_sndr_of_a_tone_and_a_harmonic():
    k = np.arange(64)
    tone = np.sin(2 * np.pi * 31 * k / 64)
    harmonic = 1e-3 * np.sin(2 * np.pi * 29 * k / 64 + 0.4)
    assert sampling.sndr_db(0.3 + tone + harmonic, 31) == pytest.approx(60.0, abs=1e-6)


def test_sndr_of_an_error_spread_over_the_bins():
    k = np.arange(64)
    bins = [b for b in range(1, 32) if b != 31]
    amplitudes = 1e-3 * (1 + np.arange(len(bins)) % 3)
    error = sum(a * np.cos(2 * np.pi * b * k / 64 + b) for a, b in zip(amplitudes, bins))
    hand = 10 * math.log10(0.5 / np.sum(amplitudes ** 2 / 2))
    assert sampling.sndr_db(np.sin(2 * np.pi * 31 * k / 64) + error, 31) == pytest.approx(hand, abs=1e-6)


def test_sndr_refuses_a_bin_outside_the_record():
    with pytest.raises(sampling.SamplingError, match="no signal bin 32 in 64 values"):
        sampling.sndr_db(np.zeros(64), 32)


def test_on_resistance_from_two_currents():
    # 2 uA apart move the plate by 10 mV, whatever its offset
    assert sampling.on_resistance(0.7951, 0.8051, -1e-6, 1e-6) == pytest.approx(5000.0, rel=1e-9)
    assert sampling.on_resistance(0.8051, 0.7951, 1e-6, -1e-6) == pytest.approx(5000.0, rel=1e-9)
    with pytest.raises(sampling.SamplingError, match="two test currents are equal"):
        sampling.on_resistance(0.1, 0.2, 1e-6, 1e-6)


@pytest.mark.parametrize("first, second, larger", [(0.1, -0.2, -0.2), (-0.2, 0.1, -0.2),
                                                   (0.1, -0.1, 0.1), (-0.1, 0.1, -0.1)])
def test_larger_keeps_the_sign(first, second, larger):
    assert sampling.larger(first, second) == larger

# ----------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------


def volts(**nodes):
    return {name: np.asarray(values, dtype=float) for name, values in nodes.items()}


def test_gate_source_exactly_at_the_rating_passes_and_one_ulp_past_fails():
    figures, limits = inside_limits()
    for peak, met in ((1.6, True), (np.nextafter(1.6, 2.0), False)):
        found = sampling.stress([device("m")], volts(d=[0.0, 0.0], g=[0.0, peak], s=[0.0, 0.0],
                                                     b=[0.0, 0.0]), {"m": [0.4, 0.4]})
        assert found.terminal_v == peak
        value = sampling.constraints(dataclasses.replace(figures, stress_v=found.terminal_v), limits)
        assert (value["stress_v"] <= 0) is met


@pytest.mark.parametrize("drain, gate, source", [(0.0, 1.7, 0.0), (0.0, 1.7, 0.85), (1.7, 0.85, 0.0)])
def test_each_terminal_pair_counts(drain, gate, source):
    found = sampling.stress([device("m")], volts(d=[drain], g=[gate], s=[source], b=[0.0]), {"m": [0.4]})
    assert found.terminal_v == 1.7


def test_inversion_starts_just_above_the_weak_band():
    # 0.65 - 0.15 is exactly 0.5, so Vgs of 0.5 V sits on the band's edge
    assert 0.65 - sampling.WEAK_INVERSION_V == 0.5
    for source, counted in ((2.0, 2.5), (np.nextafter(2.0, 0.0), 0.0)):
        found = sampling.stress([device("m")], volts(d=[source], g=[2.5], s=[source], b=[0.0]), {"m": [0.65]})
        assert found.gate_bulk_v == counted


@pytest.mark.parametrize("kind, gate, channel, counted", [
    ("nmos", 2.3, 1.1, 0.0),        # inverted, the channel takes it
    ("nmos", 2.3, 2.2, 2.3),        # gate 0.1 V over a high channel, under the weak band
    ("pmos", -2.3, -1.1, 0.0),      # inverted p channel
    ("pmos", 2.3, 1.1, 2.3),        # gate above the source: accumulation
])
def test_gate_bulk_counts_outside_inversion_only(kind, gate, channel, counted):
    found = sampling.stress([device("m", kind)], volts(d=[channel] * 3, g=[gate] * 3, s=[channel] * 3,
                                                       b=[0.0] * 3), {"m": [-0.5] * 3})
    assert found.gate_bulk_v == counted
    figures, limits = inside_limits()
    value = sampling.constraints(dataclasses.replace(figures, gate_bulk_v=found.gate_bulk_v), limits)
    assert (value["gate_bulk_v"] <= 0) is (counted == 0.0)


def test_gate_bulk_read_where_inversion_ends():
    # margin over the weak band +0.1 V then -0.1 V, so the crossing is half way, at 2.0 V
    threshold = 0.5
    gate = [2.2, 1.8]
    source = [2.2 - (threshold - sampling.WEAK_INVERSION_V) - 0.1, 1.8 - (threshold - sampling.WEAK_INVERSION_V) + 0.1]
    found = sampling.stress([device("m")], volts(d=source, g=gate, s=source, b=[0.0, 0.0]),
                            {"m": [threshold, threshold]})
    assert found.gate_bulk_v == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_device_in_either_order(order):
    peaks = {"a": 1.2, "b": 1.4}
    devices = [device(name, gate=f"g{name}") for name in order]
    nodes = volts(d=[0.0], s=[0.0], b=[0.0], ga=[peaks["a"]], gb=[peaks["b"]])
    found = sampling.stress(devices, nodes, {"a": [0.4], "b": [0.4]})
    assert (found.terminal_v, found.worst) == (1.4, "b")


def test_junction_and_ground_terminals():
    found = sampling.stress([device("m", drain="top", gate="0", source="0", bulk="0")],
                            volts(top=[0.0, 2.1]), {"m": [0.4, 0.4]})
    assert (found.junction_v, found.terminal_v) == (2.1, 2.1)


def test_stress_names_a_missing_vector_and_threshold():
    with pytest.raises(sampling.SamplingError, match=r"no vector v\(g\)"):
        sampling.stress([device("m")], volts(d=[0.0], s=[0.0], b=[0.0]), {"m": [0.4]})
    with pytest.raises(sampling.SamplingError, match="no threshold of m"):
        sampling.stress([device("m")], volts(d=[0.0], g=[0.0], s=[0.0], b=[0.0]), {})

# ----------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------


def ulp(value, direction):
    return np.nextafter(value, direction * math.inf)


# The held common mode is VDD/2 plus the jump. One ulp of a jump of 0.25 V is lost in that
# sum at the window's upper edge, so the step past it is one ulp of the sum.
@pytest.mark.parametrize("key, figure, at, past", [
    ("ron_max_kohm",       "ron_max_kohm",        20.0,  ulp(20.0, 1)),
    ("step_error_lsb",     "step_error_lsb",      0.1,   ulp(0.1, 1)),
    ("step_error_lsb",     "step_error_lsb",      -0.1,  ulp(-0.1, -1)),
    ("sampling_sndr_db",   "sampling_sndr_db",    58.5,  ulp(58.5, -1)),
    ("droop_lsb",          "droop_lsb",           0.1,   ulp(0.1, 1)),
    ("injection_diff_lsb", "injection_diff_lsb",  0.1,   ulp(0.1, 1)),
    ("injection_diff_lsb", "injection_diff_lsb",  -0.1,  ulp(-0.1, -1)),
    ("held_cm_low_v",      "injection_cm_low_v",  -0.25, ulp(-0.25, -1)),
    ("held_cm_high_v",     "injection_cm_high_v", 0.25,  ulp(0.75, 1) - 0.5),
    ("stress_v",           "stress_v",            1.6,   ulp(1.6, 1)),
    ("gate_bulk_v",        "gate_bulk_v",         1.6,   ulp(1.6, 1)),
])
def test_constraint_met_at_its_bound_and_missed_just_past(key, figure, at, past):
    figures, limits = inside_limits()
    assert all(value < 0 for value in sampling.constraints(figures, limits).values())
    met = sampling.constraints(dataclasses.replace(figures, **{figure: at}), limits)
    missed = sampling.constraints(dataclasses.replace(figures, **{figure: past}), limits)
    assert met[key] <= 0 < missed[key]
    assert [k for k, v in missed.items() if v > 0] == [key]

# ----------------------------------------------------------------------
# Limits and inputs
# ----------------------------------------------------------------------


def test_limits_by_hand():
    found = sampling.limits(SIZES, "ss", card=CARD)
    assert found.vdd == 1.08
    assert found.lsb_v == pytest.approx(1.08 / 138.0, rel=1e-12)
    assert found.ron_max_kohm == 16.0
    assert found.step_error_lsb == 0.1
    assert found.sampling_sndr_db == pytest.approx(20 * math.log10(128 / math.sqrt(2) / 0.1), rel=1e-12)
    assert found.sampling_sndr_db == pytest.approx(59.1339, abs=1e-4)
    assert found.common_mode_v == pytest.approx((0.5292, 0.5508), rel=1e-12)
    assert (found.droop_lsb, found.injection_diff_lsb) == (0.1, 0.1)
    # the smallest of VGS_MAX, VGD_MAX and VDS_MAX over both cards, and of VGB_MAX
    assert (found.stress_v, found.gate_bulk_v) == (1.55, 1.7)


@pytest.mark.parametrize("model", ["sg13g2_lv_nmos_psp", "sg13g2_lv_pmos_psp"])
@pytest.mark.parametrize("rating, limit", [("VGS_MAX", "stress_v"), ("VGD_MAX", "stress_v"),
                                           ("VDS_MAX", "stress_v"), ("VGB_MAX", "gate_bulk_v")])
def test_limits_take_the_smallest_rating(tmp_path, model, rating, limit):
    text = CARD.read_text()
    start = text.index(f".model {model} ")
    end = text.find(".model", start + 1)
    end = len(text) if end < 0 else end
    card = tmp_path / "card.lib"
    card.write_text(text[:start] + re.sub(rf"{rating} = [0-9.]+", f"{rating} = 1.25", text[start:end]) + text[end:])
    found = sampling.limits(SIZES, "tt", card=card)
    assert (found.stress_v, found.gate_bulk_v) == {"stress_v": (1.25, 1.7), "gate_bulk_v": (1.55, 1.25)}[limit]


def test_ratings_of_the_kit_card():
    found = sampling.ratings()
    assert set(found) == {"nmos", "pmos"}
    assert all(value == 1.6 for r in found.values() for value in dataclasses.astuple(r))


@pytest.mark.parametrize("path, message", [
    (CASES / "card_no_vgs.lib", "model sg13g2_lv_pmos_psp has no VGS_MAX"),
    (CASES / "no_such_card.lib", "No such file"),
])
def test_ratings_refuse_a_garbled_card(path, message):
    with pytest.raises(sampling.SamplingError, match=message):
        sampling.ratings(path)


@pytest.mark.parametrize("change, corner_name, message", [
    (lambda s: s["sampling"]["corners"]["ss"].pop("switch_kohm"), "ss",
     r"no sampling\.corners\.ss\.switch_kohm"),
    (lambda s: s["sampling"].pop("error_lsb"), "ss", r"no sampling\.error_lsb"),
    (lambda s: s["conversion"].update(common_modes_rel=[0.51, 0.49]), "ss", r"not \[low, high\]"),
    (lambda s: s["conversion"].update(levels="128"), "ss", "conversion.levels is '128', not a number"),
    (lambda s: None, "ss_cold", r"no sampling\.corners\.ss_cold"),
    (lambda s: None, "nowhere", "no corner nowhere"),
    (lambda s: s.pop("spec"), "ss", "no spec"),
])
def test_limits_refuse_garbled_sizes(sizes, change, corner_name, message):
    change(sizes)
    with pytest.raises(sampling.SamplingError, match=message):
        sampling.limits(sizes, corner_name, card=CARD)

# ----------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------


def differential(plan, time_ns):
    def at(series):
        times, values = zip(*series)
        return np.interp(time_ns, times, values)
    omega = 2 * math.pi * plan.frequency_hz
    return at(plan.level) + at(plan.amplitude) * np.sin(omega * np.asarray(time_ns) * 1e-9 + at(plan.phase))


def test_every_source_moves_forward_in_time():
    plan = sampling.schedule(SIZES, corner("tt"))
    for series in (plan.clock, plan.level, plan.amplitude, plan.phase, plan.current):
        times = [t for t, _ in series]
        assert all(b > a for a, b in zip(times, times[1:]))


def test_each_track_sees_the_sine_at_its_true_phase():
    plan = sampling.schedule(SIZES, corner("tt"))
    relax = sampling.RELAX_TAUS * SIZES["sampling"]["corners"]["tt"]["drivers_tau_ns"]
    reads = {r.name: r.time_ns for r in plan.reads}
    full = 128 * plan.lsb_v
    falls = np.array([reads[f"sample{k}_p"] - relax for k in range(32)])
    k = np.arange(32)
    assert differential(plan, falls) == pytest.approx(full * np.sin(2 * np.pi * 31 * k / 64), abs=1e-9)
    # the input's slope over each track is the true one as well
    earlier = falls - 60.0
    assert differential(plan, earlier) == pytest.approx(
        full * np.sin(2 * np.pi * (31 * k / 64 - plan.frequency_hz * 60e-9)), abs=1e-9)
    # the warm-up track samples the record's last value
    warm_up = reads["sample0_p"] - relax - 90.0 - sampling.MOVE_NS - relax
    assert differential(plan, warm_up) == pytest.approx(full * np.sin(2 * np.pi * 31 * 63 / 64), abs=1e-9)


def test_droop_hold_is_centred_on_a_zero_crossing():
    plan = sampling.schedule(SIZES, corner("tt"))
    relax = sampling.RELAX_TAUS * SIZES["sampling"]["corners"]["tt"]["drivers_tau_ns"]
    fall = plan.droop_ns[0] - relax
    assert plan.droop_ns[1] - fall == 390.0
    assert plan.stop_ns == plan.droop_ns[1]
    assert differential(plan, fall + 195.0) == pytest.approx(0.0, abs=1e-9)
    assert abs(differential(plan, fall + 195.0 - 1.0)) > 1e-3


def test_steps_and_on_resistance_levels():
    plan = sampling.schedule(SIZES, corner("tt"))
    full = 128 * plan.lsb_v
    reads = {r.name: r.time_ns for r in plan.reads}
    assert plan.start_v == pytest.approx({"ctopp": 0.6 - full / 2, "ctopn": 0.6 + full / 2})
    assert [target for _, target, _ in plan.steps] == [-full, full]
    for label, target in (("settled0", full), ("step0", -full), ("settled1", -full), ("step1", full)):
        assert differential(plan, reads[f"{label}_held_p"] - 1.0) == pytest.approx(target, abs=1e-12)
    times, currents = zip(*plan.current)
    for index, (low, high) in enumerate(plan.ron_reads):
        level = -full + 2 * full * index / 8
        assert differential(plan, [reads[low], reads[high]]) == pytest.approx([level, level], abs=1e-12)
        assert np.interp([reads[low], reads[high]], times, currents) == pytest.approx(
            [-plan.test_a, plan.test_a], rel=1e-12)
    # boost at mid input
    assert (reads["boost_gate"], reads["boost_source"]) == (reads["ron4_low"], reads["ron4_low"])
    assert {r.node for r in plan.reads if r.name.startswith("boost")} == {"xswp.gate", "inp"}
    assert differential(plan, reads["boost_gate"]) == pytest.approx(0.0, abs=1e-12)
    # half an LSB at the budget's 20 kohm
    assert plan.test_a == pytest.approx(0.5 * plan.lsb_v / 20e3, rel=1e-12)

# ----------------------------------------------------------------------
# Netlists and deck
# ----------------------------------------------------------------------


def test_switch_netlist_repeats_its_boot_units_and_carries_no_m(switch):
    text = switch.read_text()
    assert text.startswith("* sar8_bootsw.spice: ")
    assert not re.search(r"\bm\s*=", text)
    units = re.findall(r"^Xboot\d+ TOP BOT cap_cmim w=1\.145u l=1\.145u$", text, re.MULTILINE)
    assert len(units) == render.BOOTSW_DEFAULTS["boot"]["units"]
    ports, devices = sampling.devices_of(text)
    assert ports == ["VDD", "VSS", "CLKS", "VIN", "VOUT"]
    assert sorted(d.name for d in devices) == sorted(f"x{role}" for role in (
        "clkn", "clkp", "main", "charge", "bottom", "top", "input", "start", "lift", "guard", "off"))


@pytest.mark.parametrize("change, message", [
    (lambda p: p.pop("guard"), r"roles missing \['guard'\]"),
    (lambda p: p.update(extra={"w_um": 1, "l_um": 1}), r"not known \['extra'\]"),
    (lambda p: p["main"].pop("l_um"), "sar8_bootsw main"),
    (lambda p: p["boot"].update(units=0), "sar8_bootsw boot"),
])
def test_switch_netlist_refuses_garbled_sizes(change, message):
    params = copy.deepcopy(render.BOOTSW_DEFAULTS)
    change(params)
    with pytest.raises(ValueError, match=message):
        render.bootsw(params, "tests")


def test_devices_placed_on_the_deck_nets(switch):
    connections, devices = sampling.both_switches(switch.read_text())
    assert connections == {"xswp": ["vdd", "0", "clks", "inp", "ctopp"],
                           "xswn": ["vdd", "0", "clks", "inn", "ctopn"]}
    main = next(d for d in devices if d.name == "xswp.xmain")
    assert (main.drain, main.gate, main.source, main.bulk) == ("ctopp", "xswp.gate", "inp", "0")
    assert sampling.threshold_vector(main) == "@n.xswp.xmain.nsg13_lv_nmos[vth]"


def test_switch_netlist_with_other_ports_refused():
    with pytest.raises(sampling.SamplingError, match="has ports VDD VSS VIN VOUT"):
        sampling.devices_of(".subckt sar8_bootsw VDD VSS VIN VOUT\nX1 a b c d sg13_lv_nmos w=1u\n.ends\n")
    with pytest.raises(sampling.SamplingError, match="no subcircuit sar8_bootsw"):
        sampling.devices_of(".subckt other A\n.ends\n")


@pytest.fixture
def arrays(tmp_path):
    path = tmp_path / "sar8_cdac.spice"
    path.write_text(render.cdac(SIZES["sar8_cdac"], "tests"))
    return path


def test_deck_holds_the_drivers_and_both_switches(switch, arrays):
    text = sampling.deck(switch, arrays, SIZES, corner("tt"))
    # 5 ns over one unit of 2 fF
    for port, level in (("P1_2_VDD", "vdd"), ("P1_2_VSS", "0"), ("P2_1", "vdd"), ("N2_1", "vdd")):
        assert re.search(rf"^R{port} {port} {level} 2\.5e\+06$", text, re.MULTILINE)
    assert "XARRAY ctopp ctopn 0 P1_2_VDD P1_2_VSS P2_1 N1_2_VDD N1_2_VSS N2_1 sar8_cdac" in text
    assert "xswp vdd 0 clks inp ctopp sar8_bootsw" in text
    assert ".lib cornerMOSlv.lib mos_tt" in text and ".temp 27" in text
    assert re.search(r"^tran 10p [0-9.]+n 0 5(\.0)?n$", text, re.MULTILINE) and "method=gear" in text
    header = sampling.deck(switch, arrays, SIZES, corner("ss"), header=Path("/h/header.spice"))
    assert ".include /h/header.spice" in header and ".lib" not in header
    assert re.search(r"^RP1_2_VDD P1_2_VDD vdd 2\.4e\+06$", header, re.MULTILINE)


def test_crossing_takes_the_budget_of_the_corner_named(switch, arrays):
    with pytest.raises(sampling.SamplingError, match=r"no sampling\.corners\.ss_cold$"):
        sampling.schedule(SIZES, corner("ss_cold"))
    plan = sampling.schedule(SIZES, corner("ss_cold"), budget="ff")
    assert plan.lsb_v == pytest.approx(1.08 / 138.0, rel=1e-12)
    assert plan.test_a == pytest.approx(0.5 * plan.lsb_v / 24e3, rel=1e-12)
    text = sampling.deck(switch, arrays, SIZES, corner("ss_cold"), budget="ff")
    # 4 ns over one unit of 1.6 fF, and the crossing's own models
    assert re.search(r"^RP2_1 P2_1 vdd 2\.5e\+06$", text, re.MULTILINE)
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerCAP.lib cap_bcs" in text and ".temp -40" in text


def test_deck_adds_the_predicted_top_plate_parasitic(switch, arrays):
    # the arrays' share and the comparator's input at the corner, or at the budget's corner for a crossing
    c_p = SIZES["conversion"]["c_p"]
    for name, budget in (("tt", None), ("ss", None), ("ss_cold", "ff")):
        text = sampling.deck(switch, arrays, SIZES, corner(name), budget=budget)
        total = c_p["arrays_ff"] + c_p["comparator_ff"][budget or name]
        for top in ("ctopp", "ctopn"):
            found = re.search(rf"^CPAR\w {top} 0 (\S+)f$", text, re.MULTILINE)
            assert found and float(found.group(1)) == pytest.approx(total, rel=1e-5)
    bare = {**SIZES, "conversion": {k: v for k, v in SIZES["conversion"].items() if k != "c_p"}}
    with pytest.raises(sampling.SamplingError, match=r"no conversion\.c_p$"):
        sampling.deck(switch, arrays, bare, corner("tt"))


def test_deck_refuses_arrays_in_another_port_order(switch, tmp_path):
    path = tmp_path / "sar8_cdac.spice"
    path.write_text(".subckt sar8_cdac CTOPP CTOPN VSS P1_2_VSS P1_2_VDD P2_1 N1_2_VDD N1_2_VSS N2_1\n.ends\n")
    with pytest.raises(sampling.SamplingError, match="not those of sizes.json in order"):
        sampling.deck(switch, path, SIZES, corner("tt"))

# ----------------------------------------------------------------------
# Figures from a run
# ----------------------------------------------------------------------


@pytest.fixture
def printed():
    """Reads of the tt schedule as ngspice prints them, with chosen figures."""
    plan = sampling.schedule(SIZES, corner("tt"))
    lsb, mid = plan.lsb_v, 0.6
    half = 64 * lsb
    value = {}

    def pair(label, diff, common):
        value[f"{label}_p"], value[f"{label}_n"] = common + diff / 2, common - diff / 2

    # on-resistance 5 kohm but 6 kohm at level 3
    for index, (low, high) in enumerate(plan.ron_reads):
        ohm = 6e3 if index == 3 else 5e3
        value[low], value[high] = 0.3 - plan.test_a * ohm, 0.3 + plan.test_a * ohm
    # hold edges: +0.02 LSB and -1 mV at +full scale, -0.03 LSB and -2 mV at -full scale
    pair("settled0_end", 2 * half, mid)
    pair("settled0_held", 2 * half + 0.02 * lsb, mid - 1e-3)
    pair("settled1_end", -2 * half, mid)
    pair("settled1_held", -2 * half - 0.03 * lsb, mid - 2e-3)
    # step errors 0.05 and -0.07 LSB once the edge is taken out
    pair("step0_held", -2 * half + (0.05 - 0.03) * lsb, mid - 2e-3)
    pair("step1_held", 2 * half + (-0.07 + 0.02) * lsb, mid - 1e-3)
    k = np.arange(32)
    samples = np.sin(2 * np.pi * 31 * k / 64) + 1e-3 * np.sin(2 * np.pi * 93 * k / 64)
    for index, sample in enumerate(samples):
        pair(f"sample{index}", sample, mid)
    pair("droop_start", 0.5, mid)
    value["droop_high"], value["droop_low"] = 0.5 + 0.2 * lsb, 0.5 - 0.3 * lsb
    value["boost_gate"], value["boost_source"] = 1.7, 0.6
    return plan, value


def output_of(value, leave_out=None):
    return "\n".join(f"{name:20s}=  {number:.12e}" for name, number in value.items() if name != leave_out)


def raw_of(path, switch):
    """Every node at 0 V but the P side's boosted gate, which peaks at 1.5 V."""
    _, devices = sampling.both_switches(switch.read_text())
    nodes = {n for d in devices for n in (d.drain, d.gate, d.source, d.bulk) if n != "0"}
    vectors = {"time": [0.0, 1e-9, 2e-9]}
    vectors.update({node: [0.0, 1.5, 0.0] if node == "xswp.gate" else [0.0] * 3 for node in sorted(nodes)})
    vectors.update({sampling.threshold_vector(d): [0.5] * 3 for d in devices})
    write_raw(path, vectors)
    return devices


def test_figures_by_hand(printed, switch, tmp_path):
    plan, value = printed
    devices = raw_of(tmp_path / "run.raw", switch)
    found = sampling.figures(output_of(value), tmp_path / "run.raw", plan, devices)
    assert found.ron_max_kohm == pytest.approx(6.0, rel=1e-9)
    assert found.step_error_lsb == pytest.approx(-0.07, abs=1e-9)
    assert found.injection_diff_lsb == pytest.approx(-0.03, abs=1e-9)
    assert found.injection_cm_v == pytest.approx(-2e-3, abs=1e-12)
    assert (found.injection_cm_low_v, found.injection_cm_high_v) == pytest.approx((-2e-3, -1e-3), abs=1e-12)
    assert found.sampling_sndr_db == pytest.approx(60.0, abs=1e-6)
    assert found.droop_lsb == pytest.approx(0.3, rel=1e-9)
    assert found.boost_vgs_v == pytest.approx(1.1, rel=1e-12)
    # the gate's 1.5 V: Xmain's Vgs inside inversion, Xcharge's gate above its source and well
    assert (found.stress_v, found.gate_bulk_v, found.junction_v) == (1.5, 1.5, 1.5)
    assert all(line.count(" = ") == 1 for line in found.lines())
    assert len(found.lines()) == 12


def test_figures_refuse_an_output_without_a_read(printed, switch, tmp_path):
    plan, value = printed
    devices = raw_of(tmp_path / "run.raw", switch)
    with pytest.raises(sampling.SamplingError, match="measure step0_held_p: not in the ngspice output"):
        sampling.figures(output_of(value, "step0_held_p"), tmp_path / "run.raw", plan, devices)


def test_figures_refuse_a_rawfile_without_a_node(printed, switch, tmp_path):
    plan, value = printed
    devices = raw_of(tmp_path / "run.raw", switch)
    extra = device("xswp.extra", drain="ctopp", gate="xswp.nowhere", source="inp", bulk="0")
    with pytest.raises(sampling.SamplingError, match=r"no vector v\(xswp\.nowhere\)"):
        sampling.figures(output_of(value), tmp_path / "run.raw", plan, devices + [extra])


def test_rawfile_garbled_or_cut_short(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(sampling.SamplingError, match="not a binary rawfile"):
        sampling.read_raw(path)
    write_raw(path, {"time": [0.0, 1.0], "v(a)": [0.5, 0.6]})
    assert sampling.read_raw(path)["a"] == pytest.approx([0.5, 0.6])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(sampling.SamplingError, match="2 names and 3 values for 2 variables of 2 points"):
        sampling.read_raw(path)

# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------


def test_bench_refuses_a_missing_signoff_variable(monkeypatch, capsys):
    spec = importlib.util.spec_from_file_location("sampling_run", ROOT / "benches" / "sampling" / "run.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    for key in ("CORNER", "PROCESS", "VDD", "TEMP", "RES", "CAP", "HEADER", "NETLIST", "DIR"):
        monkeypatch.setenv(f"SIGNOFF_{key}", {"CORNER": "tt", "PROCESS": "tt", "VDD": "1.2", "TEMP": "27",
                                              "RES": "typ", "CAP": "typ"}.get(key, "/nowhere"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert module.main([str(DESIGN)]) == 1
    assert "is not the specification's" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert module.main([str(DESIGN)]) == 1
    assert "'SIGNOFF_HEADER' not set" in capsys.readouterr().err

# ----------------------------------------------------------------------
# Slow: one real run
# ----------------------------------------------------------------------


def test_slow_real_deck_at_tt_gives_finite_figures(switch, tmp_path):
    sizes = json.loads((DESIGN / "sizes.json").read_text())
    tt = sampling.spec_of(sizes).corner_named("tt")
    found = sampling.measure(switch, DESIGN / "sar8_cdac.spice", sizes, tt, tmp_path)
    assert all(math.isfinite(getattr(found, f.name)) for f in dataclasses.fields(found) if f.type == "float")
    assert (tmp_path / sampling.RAW).is_file()
