# ----------------------------------------------------------------------
# capmodel.py  cap_cmim values read from the kit's model files
# ----------------------------------------------------------------------
from __future__ import annotations

import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import ngspice

CORNER_FILE = "cornerCAP.lib"
CORE_FILE = "capacitors_mod.lib"
MISMATCH_FILE = "capacitors_mod_mismatch.lib"
CORNERS = ("typ", "wcs", "bcs")
SUBCKT = "cap_cmim"
MODEL = "cmim_core"
MODEL_KEYS = {"tc1", "tc2", "tnom", "cj", "cjsw"}
SCALE_LAW = "(1+(cap_carea_mm-1)/sqrt(l*w*1e12))"
SIGMA_FORMS = {"(mm_ok!=1?0:1)", "mm_ok!=1?0:1"}
SUFFIXES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


@dataclass(frozen=True)
class CapModel:
    """MIM capacitor per unit area and perimeter, with its mismatch law."""
    area_f_per_um2: dict[str, float]
    perimeter_f_per_um: float
    tc1: float
    tc2: float
    tnom: float
    mismatch_um: float

    def unit_f(self, w_um: float, l_um: float, cap: str = "typ", temp: float = 27.0) -> float:
        """Capacitance of one w x l plate as ngspice computes it."""
        _check_size(w_um, l_um)
        if cap not in self.area_f_per_um2:
            known = ", ".join(sorted(self.area_f_per_um2))
            raise ngspice.SimError(f"{CORNER_FILE}: cap_{cap}: no such cap corner ({known})")
        if not math.isfinite(temp):
            raise ngspice.SimError(f"{SUBCKT}: temp {temp} is not a number")
        capacitance = (self.area_f_per_um2[cap] * w_um * l_um
                       + 2 * self.perimeter_f_per_um * (w_um + l_um))
        rise = temp - self.tnom
        return capacitance * (1 + self.tc1 * rise + self.tc2 * rise ** 2)

    def sigma_rel(self, w_um: float, l_um: float) -> float:
        """Standard deviation of dC/C for one plate."""
        _check_size(w_um, l_um)
        return self.mismatch_um / math.sqrt(w_um * l_um)


def _check_size(w_um: float, l_um: float) -> None:
    for name, value in (("w", w_um), ("l", l_um)):
        if not (math.isfinite(value) and value > 0):
            raise ngspice.SimError(f"{SUBCKT}: {name} {value} um must be positive")


# ----------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------

def _lines(path: Path) -> list[str]:
    """Logical lines without comments, continuations joined."""
    if not path.is_file():
        raise ngspice.SimError(f"{path}: file missing")
    lines: list[str] = []
    for raw in path.read_text(errors="replace").splitlines():
        text = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def _block(lines: list[str], start: str, end: str, name: str) -> list[str] | None:
    """Lines between '<start> name' and the next '<end>', or None."""
    inside = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if inside is None:
            if keyword == start and len(words) >= 2 and words[1].lower() == name:
                inside = []
        elif keyword == end:
            return inside
        else:
            inside.append(line)
    return None


def _params(lines: list[str], path: Path) -> dict[str, str]:
    """Every .param assignment of one scope, name -> expression text."""
    found: dict[str, str] = {}
    pattern = re.compile(r"\s*(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|[^=]+?)(?=\s+\w+\s*=|\s*$)")
    for line in lines:
        match = re.match(r"\.param\s+", line, re.IGNORECASE)
        if match is None:
            continue
        position = match.end()
        while position < len(line):
            assignment = pattern.match(line, position)
            if assignment is None:
                raise ngspice.SimError(f"{path}: unparsed .param line: {line}")
            name = assignment.group(1).lower()
            if name in found:
                raise ngspice.SimError(f"{path}: {name}: set twice in one scope")
            found[name] = _unwrap(assignment.group(2))
            position = assignment.end()
    return found


def _unwrap(text: str) -> str:
    text = text.strip()
    if len(text) >= 2 and (text[0], text[-1]) in (("'", "'"), ('"', '"'), ("{", "}")):
        text = text[1:-1].strip()
    return text


def _squeeze(text: str) -> str:
    return re.sub(r"\s+", "", _unwrap(text)).lower()


def _instance_params(line: str) -> dict[str, str]:
    pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", line)
    return {name.lower(): value for name, value in pairs}


# ----------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------

def _number(text: str, path: Path, name: str) -> float:
    """Value of numbers, + - * / and parentheses, SPICE suffixes allowed."""
    text = _unwrap(text)
    tokens = re.findall(r"\s+|(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[a-zA-Z]*|[-+*/()]|.", text)
    rebuilt = []
    for token in tokens:
        if token.isspace() or token in "+-*/()":
            rebuilt.append(token)
            continue
        number = re.fullmatch(r"((?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)", token)
        if number is None or number.group(2).lower() not in SUFFIXES:
            raise ngspice.SimError(f"{path}: {name}: '{text}' is not plain arithmetic")
        rebuilt.append(repr(float(number.group(1)) * SUFFIXES[number.group(2).lower()]))
    try:
        tree = ast.parse("".join(rebuilt).strip(), mode="eval")
        value = _evaluate(tree.body)
    except (SyntaxError, ValueError, ZeroDivisionError):
        raise ngspice.SimError(f"{path}: {name}: '{text}' is not plain arithmetic") from None
    if not math.isfinite(value):
        raise ngspice.SimError(f"{path}: {name}: '{text}' is not finite")
    return value


def _evaluate(node: ast.AST) -> float:
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return float(node.value)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
        value = _evaluate(node.operand)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp):
        left, right = _evaluate(node.left), _evaluate(node.right)
        if isinstance(node.op, ast.Add):
            return left + right
        if isinstance(node.op, ast.Sub):
            return left - right
        if isinstance(node.op, ast.Mult):
            return left * right
        if isinstance(node.op, ast.Div):
            return left / right
    raise ValueError("not arithmetic")


def _positive(value: float, path: Path, name: str) -> float:
    if value <= 0:
        raise ngspice.SimError(f"{path}: {name}: {value:g} must be positive")
    return value


def _split_arguments(text: str) -> list[str]:
    parts, depth, current = [], 0, ""
    for character in text:
        if character == "," and depth == 0:
            parts.append(current)
            current = ""
            continue
        depth += {"(": 1, ")": -1}.get(character, 0)
        current += character
    parts.append(current)
    return [part.strip() for part in parts]


# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

def _corner_areas(path: Path) -> dict[str, float]:
    lines = _lines(path)
    areas = {}
    for corner in CORNERS:
        values = []
        for section, include in ((f"cap_{corner}", CORE_FILE),
                                 (f"cap_{corner}_mismatch", MISMATCH_FILE)):
            body = _block(lines, ".lib", ".endl", section)
            if body is None:
                raise ngspice.SimError(f"{path}: {section}: section missing")
            if not any(re.fullmatch(rf"\.include\s+['\"]?{re.escape(include)}['\"]?", line, re.IGNORECASE)
                       for line in body):
                raise ngspice.SimError(f"{path}: {section}: does not include {include}")
            params = _params(body, path)
            if "cap_carea" not in params:
                raise ngspice.SimError(f"{path}: {section}: cap_carea missing")
            label = f"{section} cap_carea"
            values.append(_positive(_number(params["cap_carea"], path, label), path, label))
        if not math.isclose(values[0], values[1], rel_tol=1e-12):
            raise ngspice.SimError(f"{path}: cap_{corner}_mismatch cap_carea: {values[1]:g} differs "
                                   f"from cap_{corner} {values[0]:g}")
        areas[corner] = values[0]
    return areas


def _model_card(path: Path, lines: list[str]) -> dict[str, float]:
    cards = [line for line in lines
             if re.match(rf"\.model\s+{MODEL}\s", line, re.IGNORECASE)]
    if len(cards) != 1:
        raise ngspice.SimError(f"{path}: {MODEL}: {len(cards)} .model cards, expected one")
    match = re.fullmatch(rf"\.model\s+{MODEL}\s+c\b\s*\(?(.*?)\)?\s*", cards[0], re.IGNORECASE)
    if match is None:
        raise ngspice.SimError(f"{path}: {MODEL}: not a C model card: {cards[0]}")
    params = _instance_params(match.group(1))
    stray = set(params) - MODEL_KEYS
    missing = MODEL_KEYS - set(params)
    if stray or missing:
        name = sorted(stray or missing)[0].upper()
        problem = "not in the C model that is read here" if stray else "missing"
        raise ngspice.SimError(f"{path}: {MODEL} {name}: {problem}")
    if _squeeze(params["cj"]) != "cap_carea":
        raise ngspice.SimError(f"{path}: {MODEL} CJ: '{params['cj']}' is not cap_carea")
    values = {key: _number(params[key], path, f"{MODEL} {key.upper()}")
              for key in ("tc1", "tc2", "tnom", "cjsw")}
    _positive(values["cjsw"], path, f"{MODEL} CJSW")
    return values


def _subckt(path: Path, lines: list[str]) -> tuple[dict[str, str], list[dict[str, str]]]:
    """Parameters and cmim_core instances of cap_cmim."""
    body = _block(lines, ".subckt", ".ends", SUBCKT)
    if body is None:
        raise ngspice.SimError(f"{path}: {SUBCKT}: subcircuit missing")
    params = _params(body, path)
    instances = []
    for line in body:
        words = line.split()
        if words[0][0].lower() == "c" and len(words) >= 4 and words[3].lower() == MODEL:
            instances.append(_instance_params(line))
    if not instances:
        raise ngspice.SimError(f"{path}: {SUBCKT}: no {MODEL} instance")
    if "sf" not in params or not math.isclose(_number(params["sf"], path, f"{SUBCKT} sf"), 1e-6):
        raise ngspice.SimError(f"{path}: {SUBCKT} sf: must be 1E-6")
    for instance in instances:
        for side in ("l", "w"):
            if _squeeze(instance.get(side, "")) != f"{side}/sf":
                raise ngspice.SimError(f"{path}: {SUBCKT} {MODEL} {side}: "
                                       f"'{instance.get(side)}' is not {side}/sf")
    return params, instances


def _core(path: Path) -> dict[str, float]:
    lines = _lines(path)
    card = _model_card(path, lines)
    _, instances = _subckt(path, lines)
    for instance in instances:
        if _squeeze(instance.get("scale", "1")) != "1":
            raise ngspice.SimError(f"{path}: {SUBCKT} scale: '{instance['scale']}' is not 1")
    return card


def _mismatch(path: Path) -> tuple[dict[str, float], float]:
    lines = _lines(path)
    card = _model_card(path, lines)
    params, instances = _subckt(path, lines)

    # scale law
    for instance in instances:
        if _squeeze(instance.get("scale", "")) != SCALE_LAW:
            raise ngspice.SimError(f"{path}: {SUBCKT} scale: '{_unwrap(instance.get('scale', ''))}' "
                                   f"is not {SCALE_LAW}")

    # mismatch switch default
    if "mm_ok" not in params or _number(params["mm_ok"], path, f"{SUBCKT} mm_ok") != 1:
        raise ngspice.SimError(f"{path}: {SUBCKT} mm_ok: default must be 1")

    # agauss(nominal, absolute, sigma)
    name = f"{SUBCKT} cap_carea_mm"
    if "cap_carea_mm" not in params:
        raise ngspice.SimError(f"{path}: {name}: missing")
    call = re.fullmatch(r"agauss\s*\((.*)\)", params["cap_carea_mm"], re.IGNORECASE)
    arguments = _split_arguments(call.group(1)) if call else []
    if len(arguments) != 3:
        raise ngspice.SimError(f"{path}: {name}: '{params['cap_carea_mm']}' is not "
                               "agauss(nominal, absolute, sigma)")
    nominal = _number(arguments[0], path, f"{name} nominal")
    if nominal != 1:
        raise ngspice.SimError(f"{path}: {name}: agauss nominal {nominal:g} is not 1")
    absolute = _positive(_number(arguments[1], path, f"{name} absolute"), path, f"{name} absolute")
    if _squeeze(arguments[2]) not in SIGMA_FORMS:
        raise ngspice.SimError(f"{path}: {name}: agauss sigma '{arguments[2]}' is not "
                               "(mm_ok != 1 ? 0 : 1)")
    return card, absolute


def load(models: Path | None = None) -> CapModel:
    """Read cap_cmim from cornerCAP.lib and the two capacitor model files."""
    if models is None:
        models = ngspice.kit_root() / "libs.tech" / "ngspice" / "models"
    models = Path(models)
    if not models.is_dir():
        raise ngspice.SimError(f"{models}: models folder missing")

    areas = _corner_areas(models / CORNER_FILE)
    core = _core(models / CORE_FILE)
    mismatch_card, absolute = _mismatch(models / MISMATCH_FILE)
    for key, value in core.items():
        if not math.isclose(value, mismatch_card[key], rel_tol=1e-12):
            raise ngspice.SimError(f"{models / MISMATCH_FILE}: {MODEL} {key.upper()}: "
                                   f"{mismatch_card[key]:g} differs from {CORE_FILE} {value:g}")

    # the sigma argument is 1 for mm_ok = 1, so agauss draws with sigma = absolute
    return CapModel(area_f_per_um2=areas, perimeter_f_per_um=core["cjsw"], tc1=core["tc1"],
                    tc2=core["tc2"], tnom=core["tnom"], mismatch_um=absolute)
