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


# ----------------------------------------------------------------------
# Limits of single fields
# ----------------------------------------------------------------------

def variant(tmp_path, edits):
    text = HUB.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "variant.toml"
    path.write_text(text)
    return path


def bits(resolution, comparisons):
    return [("resolution_bits   = 8", f"resolution_bits   = {resolution}"),
            ("comparisons       = 9", f"comparisons       = {comparisons}"),
            ("full_scale_lsb    = 256", f"full_scale_lsb    = {2 ** resolution}")]


NOISE_SIZING = "min    = 0.9\nmax    = 1.1"
SS_COLD = 'name    = "ss_cold"\nprocess = "ss"\nvdd     = 1.08'
SNDR_POINTS = "sndr_points       = 64"
TT_TEMP = "temp    = 27\n"
SEARCH = "# Search settings"
SECOND_DNL = '[[row]]\nname   = "dnl"\nfigure = "linearity.dnl_lsb"\nmax    = 0.4\n\n'


@pytest.mark.parametrize("edits", [
    bits(4, 4),
    bits(14, 16),
    bits(8, 8),
    [("nominal_v = 1.2", "nominal_v = 1.5")],
    [("sag_v     = 1.08", "sag_v     = 1.5")],
    [("vdd     = 1.2\n", "vdd     = 1.5\n")],
    [(SS_COLD, SS_COLD.replace("1.08", "1.5"))],
    [(NOISE_SIZING, "min    = 1.0\nmax    = 1.0")],
    [("seed   = 1", "seed   = 0")],
    [(SNDR_POINTS, "sndr_points       = 8")],
    [(TT_TEMP, "temp    = -55\n")],
    [(TT_TEMP, "temp    = 175\n")],
    [(SEARCH, "[allot]\nsndr_margin_db = 0.0\n\n" + SEARCH)],
])
def test_spec_at_its_limits_reads(tmp_path, edits):
    assert isinstance(spec.load(variant(tmp_path, edits)), spec.Spec)


@pytest.mark.parametrize("edits, line", [
    (bits(3, 4), "converter.resolution_bits: Input should be greater than or equal to 4"),
    (bits(15, 16), "converter.resolution_bits: Input should be less than or equal to 14"),
    (bits(4, 3), "converter.comparisons: Input should be greater than or equal to 4"),
    (bits(8, 17), "converter.comparisons: Input should be less than or equal to 16"),
    (bits(8, 7), "converter.comparisons: fewer than resolution_bits"),
    ([("nominal_v = 1.2", "nominal_v = 1.51")],
     "supply.nominal_v: Input should be less than or equal to 1.5"),
    ([("sag_v     = 1.08", "sag_v     = 1.51")],
     "supply.sag_v: Input should be less than or equal to 1.5"),
    ([("vdd     = 1.2\n", "vdd     = 1.51\n")],
     "corner.0.vdd: Input should be less than or equal to 1.5"),
    ([(SS_COLD, SS_COLD.replace("1.08", "1.51"))],
     "crossing.0.vdd: Input should be less than or equal to 1.5"),
    ([(NOISE_SIZING, "min    = 1.1\nmax    = 1.0")], "row.7.min: above max"),
    ([(NOISE_SIZING, "min    = 1.1000001\nmax    = 1.1")], "row.7.min: above max"),
    ([("seed   = 1", "seed   = -1")], "search.seed: Input should be greater than or equal to 0"),
    ([('name    = "ff_hot"', 'name    = "ss_cold"')], "crossing: name repeated"),
    ([('name    = "ff_hot"', 'name    = "tt"')], "crossing: name repeated"),
    ([("full_scale_lsb    = 256", "full_scale_lsb    = 128")],
     "converter.full_scale_lsb: must be 2**resolution_bits"),
    ([(SEARCH, SECOND_DNL + SEARCH)], "row: name repeated"),
    ([(SNDR_POINTS, "sndr_points       = 7")],
     "converter.sndr_points: Input should be greater than or equal to 8"),
    ([(TT_TEMP, "temp    = -55.1\n")],
     "corner.0.temp: Input should be greater than or equal to -55"),
    ([(TT_TEMP, "temp    = 175.1\n")],
     "corner.0.temp: Input should be less than or equal to 175"),
    ([(SEARCH, "[allot]\nsndr_margin_db = -0.1\n\n" + SEARCH)],
     "[allot].sndr_margin_db: Input should be greater than or equal to 0"),
    ([(SEARCH, "[allot]\nswitch_tau_share = 1.0\n\n" + SEARCH)],
     "[allot].switch_tau_share: Input should be less than 1"),
    ([(SEARCH, "[allot]\nsettle_error_lsb = 0.25\n\n" + SEARCH)],
     "[allot].settle_error_lsb: Extra inputs are not permitted"),
])
def test_spec_past_its_limits_fails_with_one_line(tmp_path, edits, line):
    path = variant(tmp_path, edits)
    with pytest.raises(spec.SpecError) as error:
        spec.load(path)
    assert str(error.value) == f"{path}: {line}"


@pytest.mark.parametrize("key", ["common_mode_low", "common_mode_high"])
def test_monotonic_common_mode_keys_refused(tmp_path, key):
    # the common mode of every comparison now comes from the trellis step, not from [allot]
    path = variant(tmp_path, [(SEARCH, f"[allot]\n{key} = 0.5\n\n" + SEARCH)])
    with pytest.raises(spec.SpecError, match=rf"\[allot\]\.{key}: not taken"):
        spec.load(path)


@pytest.mark.parametrize("value", ["4.0", "0"])
def test_top_plate_allotment_refused(tmp_path, value):
    # c_p is predicted from the drawn array, so no [allot] value may stand in for it
    path = variant(tmp_path, [(SEARCH, f"[allot]\ntop_plate_units = {value}\n\n" + SEARCH)])
    with pytest.raises(spec.SpecError, match=r"\[allot\]\.top_plate_units: not taken, because size predicts c_p"):
        spec.load(path)


def test_converter_table_alone_takes_the_defaults():
    loaded = spec.load(CASES / "converter_only.toml")
    hub = spec.load(HUB)
    assert loaded.converter == hub.converter
    assert loaded.converter.comparisons == 9 and loaded.converter.full_scale_lsb == 256
    assert loaded.search == hub.search and loaded.allot.stated() == {}


def test_stated_defaults_that_disagree_still_refused(tmp_path):
    path = variant(tmp_path, [("full_scale_lsb    = 256", "full_scale_lsb    = 512")])
    with pytest.raises(spec.SpecError, match="converter.full_scale_lsb: must be 2"):
        spec.load(path)
