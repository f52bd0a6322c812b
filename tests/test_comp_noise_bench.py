# ----------------------------------------------------------------------
# test_comp_noise_bench.py  conversion entry read by the noise bench
# ----------------------------------------------------------------------
import importlib.util
import json
import sys
from pathlib import Path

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


def design(tmp_path, common_modes):
    (tmp_path / "sizes.json").write_text(json.dumps(
        {"conversion": {"levels": 128, "c_p_units": 4.0, "common_modes_rel": common_modes}}))
    return tmp_path


def test_the_design_range_gets_two_tags(bench):
    units, common_modes = bench.conversion(ROOT / "designs" / "hub8")
    assert units == 132
    assert len({bench.tag(value) for value in common_modes}) == 2


def test_tags_in_tenths_of_a_percent(bench):
    assert bench.tag(0.495679) == "cm496" and bench.tag(0.500531) == "cm501"


@pytest.mark.parametrize("common_modes", [[0.4996, 0.5004], [0.5, 0.5]])
def test_common_modes_sharing_a_tag_fail(bench, tmp_path, common_modes):
    with pytest.raises(bench.BenchError, match="share a tag"):
        bench.conversion(design(tmp_path, common_modes))


def test_common_modes_just_apart_pass(bench, tmp_path):
    assert bench.conversion(design(tmp_path, [0.4994, 0.5006]))[1] == [0.4994, 0.5006]


@pytest.mark.parametrize("common_modes", [[], [0.5, 1.2], "x"])
def test_garbled_conversion_entry_fails(bench, tmp_path, common_modes):
    with pytest.raises(bench.BenchError):
        bench.conversion(design(tmp_path, common_modes))
