# ----------------------------------------------------------------------
# test_comp_noise_bench.py  inputs and trains of the noise bench
# ----------------------------------------------------------------------
import importlib.util
import json
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("comp_noise_run",
                                                  ROOT / "benches" / "comp_noise" / "run.py")
    module = importlib.util.module_from_spec(spec)
    # dataclasses look their module up by name
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def design(tmp_path, common_modes, worse="high", corner="ss"):
    (tmp_path / "sizes.json").write_text(json.dumps(
        {"conversion": {"levels": 128, "c_p_units": 4.0, "common_modes_rel": common_modes},
         "sar8_comp": {"predictions": {corner: {"noise_common_mode": worse}}}}))
    return tmp_path


@pytest.mark.parametrize("worse, expected", [("low", 0.495679), ("high", 0.500531)])
def test_the_worse_end_is_taken(bench, tmp_path, worse, expected):
    assert bench.conversion(design(tmp_path, [0.495679, 0.500531], worse), "ss") == (132, expected)


def test_hub8_takes_its_worse_end(bench):
    sizes = json.loads((ROOT / "designs" / "hub8" / "sizes.json").read_text())
    low, high = sizes["conversion"]["common_modes_rel"]
    for corner, entry in sizes["sar8_comp"]["predictions"].items():
        worse = high if entry["sigma_lsb_high_cm"] > entry["sigma_lsb_low_cm"] else low
        units = 128 + sizes["conversion"]["c_p_units"]
        assert bench.conversion(ROOT / "designs" / "hub8", corner) == (units, worse)


def test_tags_in_tenths_of_a_percent(bench):
    assert bench.tag(0.495679) == "cm496" and bench.tag(0.500531) == "cm501"


@pytest.mark.parametrize("common_modes, worse", [
    ([], "high"), ([0.5, 1.2], "high"), ("x", "high"), ([0.501, 0.499], "high"), ([0.499, 0.501], "middle")])
def test_garbled_conversion_entry_fails(bench, tmp_path, common_modes, worse):
    with pytest.raises(bench.BenchError):
        bench.conversion(design(tmp_path, common_modes, worse), "ss")


def test_corner_without_prediction_fails(bench, tmp_path):
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.conversion(design(tmp_path, [0.499, 0.501], corner="tt"), "ss")


# ----------------------------------------------------------------------
# Trains
# ----------------------------------------------------------------------

def windows(bench, edges, amplitude=1e-3, interval=40e-12, t_int=236e-12, seed=1):
    text = bench.noise_windows(np.random.default_rng(seed), amplitude, interval, np.array(edges), t_int)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    return values[:, 0], values[:, 1]


def test_noise_windows_on_the_grid(bench):
    interval, t_int = 40e-12, 236e-12
    times, values = windows(bench, [1.0e-9, 5.0e-9], interval=interval, t_int=t_int)
    assert np.all(np.diff(times) > 0)
    steps = times / interval
    assert np.allclose(steps, np.round(steps), atol=1e-6)

    # each window opens two samples before its edge and closes 3 T_int after it, at zero
    starts = np.nonzero(values == 0)[0]
    assert len(starts) == 4
    assert times[starts[0]] == pytest.approx((25 - 2) * interval, rel=1e-9, abs=0)
    assert times[starts[1]] == pytest.approx(np.ceil((1e-9 + 3 * t_int) / interval) * interval, rel=1e-9, abs=0)
    assert times[starts[2]] == pytest.approx((125 - 2) * interval, rel=1e-9, abs=0)


def test_noise_windows_amplitude(bench):
    edges = 10e-9 * np.arange(1, 1001)
    _, values = windows(bench, edges, amplitude=2e-3)
    inside = values[values != 0]
    assert inside.size >= 19000
    # 1000 windows of about 20 samples: the rms within 2 % of the amplitude
    assert np.sqrt(np.mean(inside ** 2)) == pytest.approx(2e-3, rel=0.02, abs=0)
    assert abs(np.mean(inside)) < 3 * 2e-3 / np.sqrt(inside.size)


def test_noise_windows_repeat_by_seed(bench):
    assert np.array_equal(windows(bench, [1e-9], seed=4)[1], windows(bench, [1e-9], seed=4)[1])
    assert not np.array_equal(windows(bench, [1e-9], seed=4)[1], windows(bench, [1e-9], seed=5)[1])


def test_noise_windows_that_overlap_fail(bench):
    with pytest.raises(bench.BenchError, match="overlap"):
        windows(bench, [1.0e-9, 1.5e-9])


def test_ring_leaves_the_middle_out(bench):
    values = bench.ring(80)
    assert values.size == 80
    assert np.allclose(np.sort(values), -np.sort(values)[::-1])
    assert np.abs(values).min() == pytest.approx(bench.RING_SPAN[0], rel=1e-12, abs=0)
    assert np.abs(values).max() == pytest.approx(bench.RING_SPAN[1], rel=1e-12, abs=0)


def test_ring_needs_fewer_decisions_than_an_even_sweep(bench):
    from scipy import stats

    def sigma_information(z):
        p = stats.norm.cdf(z)
        w = stats.norm.pdf(z) ** 2 / (p * (1 - p))
        info = np.array([[np.mean(w), np.mean(w * z)], [np.mean(w * z), np.mean(w * z * z)]])
        return 1 / np.linalg.inv(info)[1, 1]

    ratio = sigma_information(np.linspace(-2, 2, 81)) / sigma_information(bench.ring(80))
    assert ratio == pytest.approx(0.73, abs=0.01)


def test_order_is_fixed_by_its_seed(bench):
    values = np.arange(10.0)
    assert np.array_equal(bench.ordered(values, 3), bench.ordered(values, 3))
    assert not np.array_equal(bench.ordered(values, 3), bench.ordered(values, 4))
    assert sorted(bench.ordered(values, 3)) == list(values)


@pytest.mark.parametrize("argv", [["run.py"], ["run.py", "a", "--noise-seed"], ["run.py", "a", "--noise-seed", "x"]])
def test_bad_arguments(bench, argv):
    assert bench.main(argv) == 2


@pytest.mark.parametrize("argv, seed", [(["run.py", "d"], 20261225), (["run.py", "d", "--noise-seed", "7"], 7)])
def test_noise_seed_reaches_the_trains_as_an_argument(bench, monkeypatch, tmp_path, argv, seed):
    taken = []

    def stop(corner, relative, lsb, devices, noise_seed):
        taken.append(noise_seed)
        raise bench.BenchError("stopped after the seed")

    netlist = tmp_path / "comp.spice"
    netlist.write_text("* empty\n")
    monkeypatch.setattr(bench, "corner_from_environment", lambda: SimpleNamespace(name="ss", vdd=1.08, netlist=netlist))
    monkeypatch.setattr(bench, "conversion", lambda folder, name: (132, 0.5))
    monkeypatch.setattr(bench, "input_devices", lambda text: ["m1", "m2"])
    monkeypatch.setattr(bench, "common_mode", stop)
    assert bench.main(argv) == 1
    assert taken == [seed] and bench.NOISE_SEED == 20261225
