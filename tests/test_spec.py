# ----------------------------------------------------------------------
# test_spec.py  specification reading and bad input
# ----------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from suggestsar import spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "specs"
HUB = ROOT / "specs" / "hub_8b.toml"


def test_hub_spec_reads():
    loaded = spec.load(HUB)
    assert loaded.converter.resolution_bits == 8
    assert [c.name for c in loaded.corner] == ["tt", "ss", "ff"]
    assert loaded.corner_named("ss").vdd == 1.08
    assert loaded.row_named("comp_noise").max == 0.3
    assert loaded.row_named("area").stretch


@pytest.mark.parametrize("case, key", [
    ("garbled.toml", "not TOML"),
    ("unknown_key.toml", "search.colour"),
    ("missing_row.toml", "row: sndr missing"),
    ("nokit.toml", "converter.kit"),
    ("absent.toml", "no such file"),
])
def test_bad_spec_names_file_and_key(case, key):
    with pytest.raises(spec.SpecError) as error:
        spec.load(CASES / case)
    message = str(error.value)
    assert message.startswith(str(CASES / case))
    assert key in message
    assert "\n" not in message


@pytest.mark.parametrize("case", ["garbled.toml", "unknown_key.toml", "missing_row.toml",
                                  "nokit.toml", "impossible.toml", "absent.toml"])
def test_size_refuses_bad_spec(tmp_path, case):
    out = tmp_path / "design"
    result = subprocess.run([sys.executable, "-m", "suggestsar.cli", "size", str(CASES / case),
                             "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and str(CASES / case) in lines[0]
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


def test_size_without_pdk_exits_2(tmp_path):
    out = tmp_path / "design"
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, "-m", "suggestsar.cli", "size", str(HUB),
                             "--out", str(out)], capture_output=True, text=True, cwd=ROOT,
                            env=environment)
    assert result.returncode == 2
    assert "PDK_ROOT" in result.stderr
    assert not out.exists()
