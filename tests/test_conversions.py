# ----------------------------------------------------------------------
# test_conversions.py  codes, residues and accounting of loop runs
# ----------------------------------------------------------------------
import numpy as np
import pytest

from suggestsar.characterise import conversions as conv
from suggestsar.core import loop

VDD = 1.2
WEIGHTS = [56, 32, 16, 10, 6, 4, 2, 1]
REGISTERS = [f"d{bit}" for bit in range(8, -1, -1)]
NAMES = ["clks", "done", "cmpclk", "ctopp", "ctopn", "nzh", *REGISTERS]


# ----------------------------------------------------------------------
# waveform file
# ----------------------------------------------------------------------
def write(path, columns, header=None):
    header = header or ["time", *[f"v({name.upper()})" for name in columns if name != "time"]]
    data = np.column_stack([columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, data)


def test_columns_by_plain_or_voltage_name(tmp_path):
    write(tmp_path / "w.txt", {"time": np.arange(3.0), "ctopp": [1.0, 2.0, 3.0]})
    waves = conv.read_waves(tmp_path / "w.txt", ["ctopp"])
    assert waves["ctopp"].tolist() == [1.0, 2.0, 3.0]
    assert waves["time"].tolist() == [0.0, 1.0, 2.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(conv.ConversionError, match="No such file"):
        conv.read_waves(tmp_path / "none.txt", ["ctopp"])


@pytest.mark.parametrize("body, message", [
    ("time v(CTOPP)\n0 1\n1 x\n", "unreadable"),
    ("time v(CTOPP)\n0 1 2\n1 1 2\n", "columns under"),
    ("time v(CTOPP)\n0 nan\n1 1\n", "not finite"),
    ("time v(CTOPP)\n1 0\n0 1\n", "backwards"),
    ("time v(CTOPP)\n", "no data"),
    ("time v(CTOPN)\n0 1\n1 1\n", "no column ctopp"),
    ("", "no data"),
])
def test_garbled_file_fails(tmp_path, body, message):
    (tmp_path / "w.txt").write_text(body)
    with pytest.raises(conv.ConversionError, match=message):
        conv.read_waves(tmp_path / "w.txt", ["ctopp"])


def test_crossings_interpolate_each_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert conv.crossings(time, value, 0.25, rising=True).tolist() == [0.25, 2.25]
    assert conv.crossings(time, value, 0.25, rising=False).tolist() == [1.75]


# ----------------------------------------------------------------------
# one synthetic conversion
# ----------------------------------------------------------------------
def synthetic(decisions, residues, clocks=9, done_at=30e-9, end=40e-9, register_level=None):
    """CLKS falls at 1 ns, clocks at 2, 4, ... ns, DONE at done_at; residues held between clocks."""
    time = np.arange(0, end, 0.01e-9)
    clks = np.where(time < 1e-9, VDD, 0.0)
    done = np.where(time >= done_at, VDD, 0.0)
    edges = [2e-9 * (k + 1) for k in range(clocks)]
    cmpclk = np.zeros_like(time)
    for edge in edges:
        cmpclk[(time >= edge) & (time < edge + 0.5e-9)] = VDD
    difference = np.full_like(time, residues[0])
    for k, edge in enumerate(edges[1:], start=1):
        difference[time >= edge - 1e-9] = residues[min(k, len(residues) - 1)]
    waves = {"time": time, "clks": clks, "done": done, "cmpclk": cmpclk,
             "ctopp": VDD / 2 + difference / 2, "ctopn": VDD / 2 - difference / 2,
             "nzh": np.zeros_like(time)}
    for name, d in zip(REGISTERS, decisions):
        level = register_level if register_level is not None else (VDD if d else 0.0)
        waves[name] = np.where(time >= done_at - 1e-9, level, 0.0)
    return waves


def test_split_reads_decisions_and_residues():
    decisions = (1, 0, 1, 1, 0, 0, 1, 0, 1)
    residues = [0.1 * k for k in range(9)]
    found = conv.split(synthetic(decisions, residues), VDD, 9, 1, REGISTERS)
    assert found[0].decisions == decisions
    assert found[0].residues_v == pytest.approx(residues, abs=1e-12)
    assert found[0].start_s == pytest.approx(1.005e-9, abs=1e-11)
    assert found[0].done_s == pytest.approx(30e-9, abs=1e-11)


@pytest.mark.parametrize("change, message", [
    ({"clocks": 8}, "8 comparator clocks, 9 expected"),
    ({"clocks": 10, "done_at": 30e-9}, "10 comparator clocks"),
    ({"done_at": 50e-9}, "0 DONE rises"),
    ({"end": 30.5e-9}, "run ends before the registers are read"),
    ({"register_level": 0.5 * VDD}, "undecided"),
    ({"register_level": 0.69 * VDD}, "undecided"),
])
def test_broken_conversion_fails(change, message):
    waves = synthetic((1,) * 9, [0.0] * 9, **change)
    with pytest.raises(conv.ConversionError, match=message):
        conv.split(waves, VDD, 9, 1, REGISTERS)


@pytest.mark.parametrize("name", ["nzh", "d3", "cmpclk"])
def test_a_missing_waveform_fails(name):
    waves = synthetic((1,) * 9, [0.0] * 9)
    del waves[name]
    with pytest.raises(conv.ConversionError, match=f"no waveform {name}"):
        conv.split(waves, VDD, 9, 1, REGISTERS)


def test_register_just_decided_passes():
    waves = synthetic((1,) * 9, [0.0] * 9, register_level=0.71 * VDD)
    assert conv.split(waves, VDD, 9, 1, REGISTERS)[0].decisions == (1,) * 9


def test_wrong_conversion_count_fails():
    with pytest.raises(conv.ConversionError, match="1 sampling phases ended, 2 expected"):
        conv.split(synthetic((1,) * 9, [0.0] * 9), VDD, 9, 2, REGISTERS)


# ----------------------------------------------------------------------
# codes
# ----------------------------------------------------------------------
def test_code_ends_and_a_hand_case():
    assert conv.code((1,) * 9, WEIGHTS) == 255
    assert conv.code((0,) * 9, WEIGHTS) == 0
    # 2 * (56 + 32 + 6 + 2 + 1) + 0
    assert conv.code((1, 1, 0, 0, 1, 0, 1, 1, 0), WEIGHTS) == 194


@pytest.mark.parametrize("decisions", [(1,) * 8, (1,) * 10, (1, 2, 0, 0, 0, 0, 0, 0, 0)])
def test_bad_decisions_fail(decisions):
    with pytest.raises(conv.ConversionError):
        conv.code(decisions, WEIGHTS)


def test_code_agrees_with_the_behavioural_loop():
    """Second method: the core loop converts the same inputs with the same weights."""
    inputs = np.linspace(-127.7, 127.7, 997)
    steps = np.array(WEIGHTS, dtype=float)
    codes, decisions = loop.convert(inputs, WEIGHTS, steps, steps)
    ours = [conv.code(tuple(int(d) for d in row), WEIGHTS) for row in decisions]
    assert ours == codes.tolist()
    ideal = [conv.ideal_code(v, 1.0, 256) for v in inputs]
    assert max(abs(a - b) for a, b in zip(ours, ideal)) <= 1


@pytest.mark.parametrize("sampled, want", [(66.17, 194), (-56.33, 71), (0.0, 128), (-1e-9, 127),
                                           (300.0, 255), (-300.0, 0)])
def test_ideal_quantiser(sampled, want):
    assert conv.ideal_code(sampled * 9e-3, 9e-3, 256) == want


@pytest.mark.parametrize("lsb", [0.0, -1e-3])
def test_ideal_quantiser_refuses_a_bad_lsb(lsb):
    with pytest.raises(conv.ConversionError):
        conv.ideal_code(0.1, lsb, 256)


def conversion(sampled_lsb, lsb, decisions=None, residue_offset=0.0, noise=0.0):
    """A conversion with ideal DAC steps from the sampled value."""
    if decisions is None:
        _, rows = loop.convert([sampled_lsb], WEIGHTS, np.array(WEIGHTS, float),
                               np.array(WEIGHTS, float))
        decisions = tuple(int(d) for d in rows[0])
    residues = [sampled_lsb]
    for weight, d in zip(WEIGHTS, decisions):
        residues.append(residues[-1] - (2 * d - 1) * weight)
    return conv.Conversion(tuple(decisions), tuple((r + residue_offset) * lsb for r in residues),
                           (noise,) * 9, 0.0, 1.0)


def test_code_one_lsb_off_passes_and_two_fail():
    lsb = 9e-3
    right = conversion(10.4, lsb)
    assert conv.check_codes([right], WEIGHTS, lsb) == []
    # code 138 is ideal; 137 and 139 are one off, 136 two off
    one_low = conversion(10.4, lsb, decisions=(1, 0, 0, 1, 0, 0, 1, 0, 1))
    assert conv.code(one_low.decisions, WEIGHTS) == 137
    assert conv.check_codes([one_low], WEIGHTS, lsb) == []
    one_high = conversion(10.4, lsb, decisions=(1, 0, 0, 1, 0, 0, 1, 1, 1))
    assert conv.code(one_high.decisions, WEIGHTS) == 139
    assert conv.check_codes([one_high], WEIGHTS, lsb) == []
    two_low = conversion(10.4, lsb, decisions=(1, 0, 0, 1, 0, 0, 1, 0, 0))
    assert conv.code(two_low.decisions, WEIGHTS) == 136
    assert len(conv.check_codes([two_low], WEIGHTS, lsb)) == 1


def test_lsb_from_ideal_steps():
    lsb = 8.7e-3
    found = [conversion(v, lsb) for v in (-100.2, -3.3, 0.4, 77.7)]
    assert conv.lsb_from_steps(found, WEIGHTS) == pytest.approx(lsb, rel=1e-12)


def test_lsb_without_steps_fails():
    flat = conv.Conversion((1,) * 9, (0.0,) * 9, (0.0,) * 9, 0.0, 1.0)
    with pytest.raises(conv.ConversionError):
        conv.lsb_from_steps([flat], WEIGHTS)


# ----------------------------------------------------------------------
# agreement with the reference
# ----------------------------------------------------------------------
def test_residue_at_the_limit_holds_and_just_past_fails():
    # binary fractions, so the difference at the limit is exact
    lsb = 2.0 ** -7
    reference = [conversion(12.5, lsb), conversion(-40.25, lsb)]
    at_limit = [conversion(12.5, lsb, residue_offset=0.125), conversion(-40.25, lsb)]
    past = [conversion(12.5, lsb), conversion(-40.25, lsb, residue_offset=0.1251)]
    assert conv.compare(reference, at_limit, WEIGHTS, lsb).holds(0.125)
    assert not conv.compare(reference, past, WEIGHTS, lsb).holds(0.125)


@pytest.mark.parametrize("first, second", [(0.03, 0.07), (0.07, 0.03)])
def test_worst_residue_in_either_order(first, second):
    lsb = 9e-3
    reference = [conversion(12.3, lsb), conversion(-40.1, lsb)]
    other = [conversion(12.3, lsb, residue_offset=first), conversion(-40.1, lsb, residue_offset=second)]
    assert conv.compare(reference, other, WEIGHTS, lsb).residue_lsb == pytest.approx(0.07)


def test_a_different_code_is_named():
    lsb = 9e-3
    reference = [conversion(10.4, lsb), conversion(20.2, lsb)]
    other = [conversion(10.4, lsb), conversion(20.2, lsb, decisions=(1, 0, 1, 1, 0, 1, 1, 0, 1))]
    found = conv.compare(reference, other, WEIGHTS, lsb)
    assert found.differing == (1,) and not found.holds(1.0)


@pytest.mark.parametrize("first, second", [(1e-4, 4e-4), (4e-4, 1e-4)])
def test_noise_difference_is_reported_not_gated(first, second):
    lsb = 1e-3
    found = conv.compare([conversion(5.0, lsb, noise=1e-4), conversion(-9.5, lsb, noise=1e-4)],
                         [conversion(5.0, lsb, noise=first), conversion(-9.5, lsb, noise=second)],
                         WEIGHTS, lsb)
    assert found.noise_lsb == pytest.approx(0.3)
    assert found.holds(0.1)


def test_conversion_counts_must_match():
    lsb = 9e-3
    with pytest.raises(conv.ConversionError):
        conv.compare([conversion(5.0, lsb)], [], WEIGHTS, lsb)


# ----------------------------------------------------------------------
# ngspice accounting
# ----------------------------------------------------------------------
ACCOUNTING = """Total analysis time (seconds) = 83.0551
Transient analysis time = 71.3411
Transient load time = 63.4632
Transient factor time = 3.92614
Transient solve time = 1.20826
Transient timepoints = 6971
Accepted timepoints = 6712
Rejected timepoints = 259
Transient iterations = 17428
"""


def test_accounting_reads_every_line():
    found = conv.accounting(ACCOUNTING)
    assert found["transient_s"] == 71.3411 and found["iterations"] == 17428
    assert found["load_s"] / found["iterations"] == pytest.approx(3.641e-3, rel=1e-3)


def test_accounting_takes_the_last_report():
    found = conv.accounting(ACCOUNTING.replace("71.3411", "1.0") + ACCOUNTING)
    assert found["transient_s"] == 71.3411


@pytest.mark.parametrize("line", ["Transient load time", "Rejected timepoints"])
def test_accounting_without_a_line_fails(line):
    text = "\n".join(row for row in ACCOUNTING.splitlines() if not row.startswith(line))
    with pytest.raises(conv.ConversionError, match=line):
        conv.accounting(text)
