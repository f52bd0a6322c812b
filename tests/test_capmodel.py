# ----------------------------------------------------------------------
# test_capmodel.py  cap_cmim model read from the kit
# ----------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import jinja2
import numpy as np
import pytest

from suggestsar.sim import capmodel, ngspice

CASES = Path(__file__).resolve().parent / "cases" / "cmim"
KIT_FILES = (capmodel.CORNER_FILE, capmodel.CORE_FILE, capmodel.MISMATCH_FILE)
FREQUENCY = 1e6
SEED = 20261224
PLATES = 400


@pytest.fixture(scope="module")
def model():
    return capmodel.load()


@pytest.fixture
def kit_copy(tmp_path):
    source = ngspice.kit_root() / "libs.tech" / "ngspice" / "models"
    folder = tmp_path / "models"
    folder.mkdir()
    for name in KIT_FILES:
        shutil.copy(source / name, folder / name)
    return folder


def render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    return environment.get_template(template).render(freq=FREQUENCY, **values)


def damage(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new, 1))


def fails(call, *words):
    with pytest.raises(ngspice.SimError) as caught:
        call()
    message = str(caught.value)
    assert "\n" not in message
    for word in words:
        assert word in message, message


# ----------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------

def test_values_from_the_kit(model):
    assert model.area_f_per_um2["typ"] == pytest.approx(1.5e-15, rel=1e-12, abs=0)
    assert model.area_f_per_um2["wcs"] == pytest.approx(1.1 * 1.5e-15, rel=1e-12, abs=0)
    assert model.area_f_per_um2["bcs"] == pytest.approx(0.9 * 1.5e-15, rel=1e-12, abs=0)
    assert set(model.area_f_per_um2) == {"typ", "wcs", "bcs"}
    assert model.perimeter_f_per_um == pytest.approx(40e-18, rel=1e-12, abs=0)
    assert model.tc1 == pytest.approx(3.6e-6, rel=1e-12, abs=0)
    assert model.tc2 == pytest.approx(2e-9, rel=1e-12, abs=0)
    assert model.tnom == 27.0
    assert model.mismatch_um == pytest.approx(0.01, rel=1e-12, abs=0)


def test_unit_by_hand(model):
    assert model.unit_f(2.4, 2.4) == pytest.approx(1.5e-15 * 5.76 + 2 * 40e-18 * 4.8, rel=1e-12, abs=0)
    assert model.unit_f(2.4, 2.4) == pytest.approx(9.024e-15, rel=1e-12, abs=0)
    assert model.unit_f(2.4, 2.4, "wcs") == pytest.approx(9.888e-15, rel=1e-12, abs=0)
    assert model.unit_f(2.4, 2.4, "bcs") == pytest.approx(8.16e-15, rel=1e-12, abs=0)
    rise = 125 - 27
    assert (model.unit_f(2.4, 2.4, temp=125) / model.unit_f(2.4, 2.4)
            == pytest.approx(1 + 3.6e-6 * rise + 2e-9 * rise ** 2, rel=1e-12, abs=0))


def test_sigma_by_hand(model):
    assert model.sigma_rel(2.4, 6.0) == pytest.approx(0.01 / math.sqrt(14.4), rel=1e-12, abs=0)
    assert model.sigma_rel(6.0, 2.4) == model.sigma_rel(2.4, 6.0)


def test_unit_against_ngspice(model, tmp_path):
    deck = render("unit.sp.j2", cap="wcs", temp=125, w=2.4, l=3.6)
    output = ngspice.run(deck, tmp_path, "unit")
    measured = ngspice.measures(output, ["capacitance"])["capacitance"]
    expected = model.unit_f(2.4, 3.6, "wcs", 125)
    assert measured == pytest.approx(expected, rel=5e-3, abs=0)
    # tighter than 0.5 %, so that a wrong sign of TC1 or TC2 shows too
    assert measured == pytest.approx(expected, rel=1e-4, abs=0)


# ----------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------

def monte_carlo(workdir, seed):
    deck = render("mc.sp.j2", count=PLATES, seed=seed, w=2.4, l=6.0)
    ngspice.run(deck, workdir, "mc", init_extra=f"set rndseed={seed}\n")
    rows = np.loadtxt(workdir / "draws.txt").reshape(-1, 3)
    assert rows.shape == (PLATES, 3)
    assert np.all(rows[:, 0] == FREQUENCY)
    return np.hypot(rows[:, 1], rows[:, 2]) / (2 * np.pi * FREQUENCY)


def test_mismatch_against_monte_carlo(model, tmp_path):
    draws = monte_carlo(tmp_path / "first", SEED)
    assert np.ptp(draws) > 0
    assert draws.mean() == pytest.approx(model.unit_f(2.4, 6.0), rel=2e-3, abs=0)
    spread = draws.std(ddof=1) / draws.mean()
    assert spread == pytest.approx(model.sigma_rel(2.4, 6.0), rel=0.15, abs=0)

    # fixed seed
    assert np.array_equal(monte_carlo(tmp_path / "again", SEED), draws)
    assert not np.array_equal(monte_carlo(tmp_path / "other", SEED + 1), draws)


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_copy_loads_like_the_kit(kit_copy, model):
    assert capmodel.load(kit_copy) == model


def test_missing_models_folder(tmp_path):
    fails(lambda: capmodel.load(tmp_path / "missing"), "missing")


def test_pdk_root_without_kit(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    fails(capmodel.load, "nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    fails(capmodel.load, "PDK_ROOT")


@pytest.mark.parametrize("name", KIT_FILES)
def test_missing_file(kit_copy, name):
    (kit_copy / name).unlink()
    fails(lambda: capmodel.load(kit_copy), name)


CORNER = capmodel.CORNER_FILE
CORE = capmodel.CORE_FILE
MISMATCH = capmodel.MISMATCH_FILE
WCS = ".param cap_carea = 1.1*1.5E-15"
BCS = ".param cap_carea = 0.9*1.5E-15"


@pytest.mark.parametrize("name, old, new, word", [
    (CORNER, WCS, WCS + "*", "cap_carea"),
    (CORNER, WCS, ".param cap_carea = sqrt(2.7225)*1E-15", "cap_carea"),
    (CORNER, WCS, ".param cap_carea = __import__('os').getpid()", "cap_carea"),
    (CORNER, WCS, ".param cap_carea = 1.1**1.5E-15", "cap_carea"),
    (CORNER, WCS, ".param cap_carea = 1.1*1.5X", "cap_carea"),
    (CORNER, ".LIB cap_wcs\n", ".LIB cap_worst\n", "cap_wcs"),
    (CORNER, ".LIB cap_typ_mismatch\n", ".LIB cap_typ_mm\n", "cap_typ_mismatch"),
    (CORNER, ".param cap_carea = 1.5E-15", ".param cap_carrea = 1.5E-15", "cap_carea"),
    (CORNER, ".LIB cap_typ_mismatch\n.param cap_carea = 1.5E-15",
     ".LIB cap_typ_mismatch\n.param cap_carea = 1.6E-15", "cap_typ_mismatch"),
    (CORNER, BCS, ".param cap_carea = 0*1.5E-15", "cap_carea"),
    (CORNER, BCS, ".param cap_carea = -0.9*1.5E-15", "cap_carea"),
    (CORNER, ".include capacitors_mod.lib\n.ENDL cap_wcs", ".ENDL cap_wcs", "cap_wcs"),
    (CORE, "CJSW=40E-18", "CJSW=0", "CJSW"),
    (CORE, "CJ=cap_carea", "CJ=1.5E-15", "CJ"),
    (CORE, "CJSW=40E-18)", "CJSW=40E-18 NARROW=0.1)", "NARROW"),
    (CORE, "TC1=3.6E-6", "TC1=3.7E-6", "TC1"),
    (CORE, "l=l/sf w=w/sf scale=1", "l=l w=w/sf scale=1", "cmim_core l"),
    (CORE, "l=l/sf w=w/sf scale=1", "l=l/sf w=w/sf scale=2", "scale"),
    (MISMATCH, "/sqrt(l*w*1e12))'", "/(l*w*1e12))'", "scale"),
    (MISMATCH, "/sqrt(l*w*1e12))'", "/sqrt(l*1e6))'", "scale"),
    (MISMATCH, "agauss(1, 0.01,", "agauss(2, 0.01,", "cap_carea_mm"),
    (MISMATCH, "agauss(1, 0.01,", "agauss(1, 0,", "cap_carea_mm"),
    (MISMATCH, "agauss(1, 0.01,", "gauss(1, 0.01,", "cap_carea_mm"),
    (MISMATCH, "agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))", "agauss(1, 0.01, (mm_ok != 1 ? 0 : 3))",
     "cap_carea_mm"),
    (MISMATCH, "agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))", "agauss(1, 0.01)", "cap_carea_mm"),
    (MISMATCH, ".param mm_ok=1", ".param mm_ok=0", "mm_ok"),
])
def test_damaged_file(kit_copy, name, old, new, word):
    damage(kit_copy / name, old, new)
    fails(lambda: capmodel.load(kit_copy), name, word)


def test_unknown_corner(model):
    fails(lambda: model.unit_f(2.4, 2.4, cap="nokit"), capmodel.CORNER_FILE, "cap_nokit")


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("w, l", [(0.0, 6.0), (6.0, 0.0), (-1e-9, 6.0), (6.0, -1e-9),
                                  (math.nan, 6.0), (math.inf, 6.0)])
def test_size_must_be_positive(model, w, l):
    fails(lambda: model.sigma_rel(w, l), "cap_cmim")
    fails(lambda: model.unit_f(w, l), "cap_cmim")


def test_smallest_size_is_taken(model):
    assert model.sigma_rel(1e-9, 1e-9) == pytest.approx(0.01 / 1e-9, rel=1e-12, abs=0)
    assert model.unit_f(1e-9, 1e-9) > 0


def test_temperature_must_be_a_number(model):
    fails(lambda: model.unit_f(2.4, 2.4, temp=math.nan), "temp")


def test_smallest_area_capacitance_is_taken(kit_copy):
    damage(kit_copy / CORNER, BCS, ".param cap_carea = 1E-30")
    damage(kit_copy / CORNER, BCS, ".param cap_carea = 1E-30")
    assert capmodel.load(kit_copy).area_f_per_um2["bcs"] == 1e-30


def test_agauss_nominal_just_past_one(kit_copy):
    damage(kit_copy / MISMATCH, "agauss(1, 0.01,", "agauss(1.001, 0.01,")
    fails(lambda: capmodel.load(kit_copy), MISMATCH, "nominal")


def test_agauss_nominal_written_as_float(kit_copy):
    damage(kit_copy / MISMATCH, "agauss(1, 0.01,", "agauss(1.0, 0.01,")
    assert capmodel.load(kit_copy).mismatch_um == pytest.approx(0.01, rel=1e-12, abs=0)


def test_spice_suffix_and_case(kit_copy):
    damage(kit_copy / CORNER, ".param cap_carea = 1.5E-15", ".PARAM  cap_carea=1.5f")
    damage(kit_copy / CORE, "CJSW=40E-18", "cjsw = 40a")
    model = capmodel.load(kit_copy)
    assert model.area_f_per_um2["typ"] == pytest.approx(1.5e-15, rel=1e-12, abs=0)
    assert model.perimeter_f_per_um == pytest.approx(40e-18, rel=1e-12, abs=0)
