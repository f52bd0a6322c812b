# ----------------------------------------------------------------------
# test_inputs.py  one-line refusal of unreadable input files
# ----------------------------------------------------------------------
import pytest

from suggestsar.characterise import inputs
from suggestsar.characterise.agreement import AgreementError, load_pending
from suggestsar.characterise.extracted import ExtractedError, load_design


class Refused(Exception):
    pass


def test_text_returned(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("a\nb\n")
    assert inputs.read_text(path, Refused) == "a\nb\n"


@pytest.mark.parametrize("make, message", [
    (lambda folder: folder / "absent.txt", "no such file"),
    (lambda folder: folder, "cannot be read"),
    (lambda folder: (folder / "latin.txt").write_bytes(b"\xff\xfe\xfa") and folder / "latin.txt",
     "cannot be read"),
])
def test_unreadable_refused_in_one_line(tmp_path, make, message):
    path = make(tmp_path)
    with pytest.raises(Refused) as error:
        inputs.read_text(path, Refused)
    text = str(error.value)
    assert text.startswith(f"{path}: {message}") and "\n" not in text


def test_json_returned(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"a": [1, 2]}')
    assert inputs.read_json(path, Refused) == {"a": [1, 2]}


@pytest.mark.parametrize("text, message", [(None, "no such file"), ("{not json", "not JSON")])
def test_json_missing_or_garbled_refused_in_one_line(tmp_path, text, message):
    path = tmp_path / "sizes.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(Refused) as error:
        inputs.read_json(path, Refused)
    assert str(error.value).startswith(f"{path}: {message}") and "\n" not in str(error.value)


def test_one_line_folds_whitespace():
    assert inputs.one_line("f.toml", "bad\n   value\tthere") == "f.toml: bad value there"


@pytest.mark.parametrize("load, error", [(load_pending, AgreementError), (load_design, ExtractedError)])
def test_both_modules_raise_their_own_error(tmp_path, load, error):
    with pytest.raises(error, match="absent: no such file"):
        load(tmp_path / "absent")
