# ----------------------------------------------------------------------
# test_parasitic.py  c_p of one top plate by its parts
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass

import pytest

from suggestsar.layout.topplate import Share
from suggestsar.sizing import parasitic
from suggestsar.sizing.parasitic import ParasiticError


@dataclass(frozen=True)
class Corner:
    name: str
    vdd:  float


class Table:
    """Stand-in device table: one value per quantity, every lookup recorded."""

    def __init__(self, values, vds=(0.0, 0.05, 0.10, 0.15)):
        self.values = values
        self.vds = list(vds)
        self.calls = []

    def at(self, quantity, vgs, vds):
        self.calls.append((quantity, vgs, vds))
        return self.values[quantity]


TT = Corner("tt", 1.2)
SS = Corner("ss", 1.08)

# ----------------------------------------------------------------------
# Stand-in switch
# ----------------------------------------------------------------------

# 100 uA/um at 50 mV is 2 mS/um, so 1000 ohm needs exactly the 0.5 um floor
IDS = 1e-4
CJD = 0.8e-15


def switch(r_ohm):
    table = Table({"ids": IDS, "cjd": CJD})
    return parasitic.switch_stand_in(r_ohm, TT, table), table


@pytest.mark.parametrize("r_ohm, width", [
    (250.0,  1 / (250.0 * 2e-3)),       # 2 um, the floor is far off
    (999.0,  1 / (999.0 * 2e-3)),       # just wider than the floor
    (1000.0, 0.5),
    (1001.0, 0.5),                      # 0.4995 um drawn at the floor
    (5000.0, 0.5),
])
def test_switch_width(r_ohm, width):
    (found, cap), table = switch(r_ohm)
    assert found == pytest.approx(width, rel=1e-6)
    assert cap == pytest.approx(CJD * width * 1e15, rel=1e-6)
    assert table.calls == [("ids", 1.2, pytest.approx(0.05, rel=1e-9)), ("cjd", 0.0, 0.6)]


# 250 ohm at 2 mS/um is 2 um, and 0.8 fF/um of junction on it is 1.6 fF
def test_switch_width_hand():
    g_on = IDS / 0.05
    (width, cap), _ = switch(250.0)
    assert width == pytest.approx(max(0.5, 1 / (250.0 * g_on)), rel=1e-6)
    assert (width, cap) == (pytest.approx(2.0, rel=1e-6), pytest.approx(1.6, rel=1e-6))


def test_switch_step_from_table():
    table = Table({"ids": IDS, "cjd": CJD}, vds=(0.0, 0.02, 0.04))
    width, _ = parasitic.switch_stand_in(250.0, TT, table)
    # 100 uA/um at 20 mV is 5 mS/um
    assert width == pytest.approx(1 / (250.0 * 5e-3), rel=1e-6)
    assert table.calls[0] == ("ids", 1.2, pytest.approx(0.02, rel=1e-9))


@pytest.mark.parametrize("r_ohm", [0.0, -100.0, math.nan], ids=["zero", "negative", "nan"])
def test_switch_resistance_refused(r_ohm):
    with pytest.raises(ParasiticError, match=r"switch resistance .* ohm at tt is not positive"):
        parasitic.switch_stand_in(r_ohm, TT, Table({"ids": IDS, "cjd": CJD}))

# ----------------------------------------------------------------------
# Comparator input
# ----------------------------------------------------------------------


def test_comparator_input():
    table = Table({"cgg": 1.5e-15})
    found = parasitic.comparator_input_ff({"w_um": 2.0, "l_um": 0.5}, TT, 0.6, table)
    assert found == pytest.approx(3.0, rel=1e-6)
    assert table.calls == [("cgg", pytest.approx(0.72, rel=1e-9), 0.6)]

# ----------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------

ARRAYS = Share(sidewall_ff=1.0, substrate_ff=2.0, over_vss_ff=4.0, exit_ff=8.0, edge_um=10.0, gap_um=2.0)
OHMS = {"tt": 250.0, "ss": 400.0}
TABLES = {"tt": {"ids": IDS, "cjd": CJD, "cgg": 1.5e-15},
          "ss": {"ids": 0.5 * IDS, "cjd": 0.9e-15, "cgg": 1.2e-15}}


@pytest.fixture
def requests(monkeypatch):
    asked = []

    def table(kind, length_um, corner):
        asked.append((kind, length_um, corner.name))
        return Table(TABLES[corner.name])

    monkeypatch.setattr(parasitic, "_table", table)
    return asked


# ss: 50 uA/um at 50 mV is 1 mS/um, so 400 ohm needs 2.5 um
EXPECTED = {
    "tt": {"comparator": 1.5 * 2.0, "width": 2.0, "switch": 0.8 * 2.0},
    "ss": {"comparator": 1.2 * 2.0, "width": 2.5, "switch": 0.9 * 2.5},
}


@pytest.mark.parametrize("corners", [[TT, SS], [SS, TT]], ids=["tt_first", "ss_first"])
def test_predict_per_corner(requests, corners):
    found = parasitic.predict(ARRAYS, corners, OHMS, {"w_um": 2.0, "l_um": 0.5}, 0.6)
    assert found.arrays_ff == pytest.approx(15.0, rel=1e-6)
    assert found.arrays_parts == {"sidewall_ff": 1.0, "substrate_ff": 2.0, "over_vss_ff": 4.0, "exit_ff": 8.0}
    for name, expected in EXPECTED.items():
        assert found.comparator_ff[name] == pytest.approx(expected["comparator"], rel=1e-6)
        assert found.switch_um[name] == pytest.approx(expected["width"], rel=1e-6)
        assert found.switch_ff[name] == pytest.approx(expected["switch"], rel=1e-6)
        total = 15.0 + expected["comparator"] + expected["switch"]
        assert found.total_ff(name) == pytest.approx(total, rel=1e-6)
    assert sorted(requests) == sorted([("nmos", 0.5, "tt"), ("nmos", 0.13, "tt"),
                                       ("nmos", 0.5, "ss"), ("nmos", 0.13, "ss")])
    assert "sized comparator" in found.sources["comparator"]


def test_predict_unsized_comparator(requests):
    found = parasitic.predict(ARRAYS, [TT], OHMS, None, 0.6)
    # smallest input of the search is 1 um wide at 0.13 um
    assert found.comparator_ff["tt"] == pytest.approx(1.5, rel=1e-6)
    assert requests == [("nmos", 0.13, "tt"), ("nmos", 0.13, "tt")]
    assert "smallest input device" in found.sources["comparator"]
    assert "until the comparator is sized" in found.sources["comparator"]
    assert set(found.sources) == {"arrays", "comparator", "switch"}


def test_predict_missing_corner_resistance(requests):
    with pytest.raises(KeyError, match="ss"):
        parasitic.predict(ARRAYS, [TT, SS], {"tt": 250.0}, None, 0.6)


def test_predict_parts_by_stub(monkeypatch):
    monkeypatch.setattr(parasitic, "comparator_input_ff", lambda device, corner, rel: 10.0 * corner.vdd)
    monkeypatch.setattr(parasitic, "switch_stand_in", lambda ohm, corner: (ohm / 100, ohm / 1000))
    found = parasitic.predict(ARRAYS, [SS, TT], OHMS, None, 0.6)
    assert found.comparator_ff == pytest.approx({"tt": 12.0, "ss": 10.8}, rel=1e-6)
    assert found.switch_ff == pytest.approx({"tt": 0.25, "ss": 0.4}, rel=1e-6)
    assert found.total_ff("ss") == pytest.approx(15.0 + 10.8 + 0.4, rel=1e-6)
