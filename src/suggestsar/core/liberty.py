# ----------------------------------------------------------------------
# liberty.py  NLDM delay tables of a Liberty file
# ----------------------------------------------------------------------
from __future__ import annotations

import functools
import math
import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

EDGES               = ("rise", "fall")
DELAY_TABLES        = {"rise": "cell_rise", "fall": "cell_fall"}
TRANSITION_TABLES   = {"rise": "rise_transition", "fall": "fall_transition"}
TRANSITION_VARIABLE = "input_net_transition"
LOAD_VARIABLE       = "total_output_net_capacitance"
EDGE_TRIGGERED      = {"rising_edge": "rise", "falling_edge": "fall"}
COMBINATIONAL       = "combinational"
TIME_NS             = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_FF      = {"ff": 1.0, "pf": 1e3}
INDEX_TOLERANCE     = 1e-9       # relative, for indices rounded on unit conversion

TOKEN = re.compile(r"""
    (?P<space>(?:\s+|/\*.*?\*/|//[^\n]*|\\(?=\s))+)
  | "(?P<string>[^"]*)"
  | (?P<mark>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
""", re.VERBOSE | re.DOTALL)


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------

@dataclass
class Group:
    kind:    str
    name:    str
    simple:  dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[str]] = field(default_factory=dict)
    groups:  list[Group] = field(default_factory=list)

    def children(self, kind: str) -> list[Group]:
        return [group for group in self.groups if group.kind == kind]


class _Reader:
    def __init__(self, text: str, position: int, where: str):
        self.text, self.position, self.where = text, position, where
        self.pending = None

    def _line(self) -> int:
        return self.text.count("\n", 0, self.position) + 1

    def next(self) -> tuple[str, str]:
        if self.pending is not None:
            token, self.pending = self.pending, None
            return token
        while True:
            if self.position >= len(self.text):
                raise LibertyError(f"{self.where}: file ends inside a group")
            match = TOKEN.match(self.text, self.position)
            if match is None:
                raise LibertyError(f"{self.where}: unreadable text at line {self._line()}")
            self.position = match.end()
            if match.lastgroup != "space":
                return match.lastgroup, match.group(match.lastgroup)

    def expect(self, mark: str) -> None:
        token = self.next()
        if token != ("mark", mark):
            raise LibertyError(f"{self.where}: '{mark}' expected at line {self._line()}, "
                               f"found {token[1]!r}")

    def arguments(self) -> list[str]:
        found = []
        while True:
            kind, value = self.next()
            if (kind, value) == ("mark", ")"):
                return found
            if kind in ("word", "string"):
                found.append(value)
            elif value != ",":
                raise LibertyError(f"{self.where}: {value!r} in an argument list at line {self._line()}")

    def group(self, kind: str) -> Group:
        """A group from its name list through its closing brace."""
        self.expect("(")
        names = self.arguments()
        self.expect("{")
        return self.body(kind, names)

    def body(self, kind: str, names: list[str]) -> Group:
        group = Group(kind, names[0] if names else "")
        while True:
            word_kind, word = self.next()
            if (word_kind, word) == ("mark", "}"):
                return group
            if word_kind != "word":
                raise LibertyError(f"{self.where}: {word!r} opens a statement at line {self._line()}")
            mark = self.next()
            if mark == ("mark", ":"):
                value_kind, value = self.next()
                if value_kind not in ("word", "string"):
                    raise LibertyError(f"{self.where}: {word} has no value at line {self._line()}")
                group.simple[word] = value
                self._semicolon()
            elif mark == ("mark", "("):
                arguments = self.arguments()
                following = self.next()
                if following == ("mark", "{"):
                    group.groups.append(self.body(word, arguments))
                else:
                    group.complex[word] = arguments
                    if following != ("mark", ";"):
                        self.pending = following
            else:
                raise LibertyError(f"{self.where}: {word} is neither attribute nor group "
                                   f"at line {self._line()}")

    def _semicolon(self) -> None:
        # Liberty allows a simple attribute without its semicolon at the end of a line
        following = self.next()
        if following != ("mark", ";"):
            self.pending = following


def _find_group(text: str, kind: str, name: str) -> int | None:
    """Offset of the opening parenthesis of the first group of this kind and name."""
    pattern = rf"\b{re.escape(kind)}\s*(\(\s*\"?{re.escape(name)}\"?\s*\))\s*\{{"
    match = re.search(pattern, text)
    return None if match is None else match.start(1)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def _numbers(arguments: list[str], where: str, what: str) -> list[float]:
    try:
        found = [float(item) for argument in arguments for item in argument.split(",")
                 if item.strip()]
    except ValueError:
        raise LibertyError(f"{where}: {what} holds a value that is not a number") from None
    if not found or not all(math.isfinite(value) for value in found):
        raise LibertyError(f"{where}: {what} is empty or not finite")
    return found


def _locate(index: tuple[float, ...], value: float, where: str, what: str,
            unit: str) -> tuple[int, float]:
    """Lower neighbour and the weight of the upper one. A value outside the index is refused."""
    low, high = index[0], index[-1]
    slack = INDEX_TOLERANCE * max(abs(low), abs(high))
    if not low - slack <= value <= high + slack:
        raise LibertyError(f"{where}: {what} {value:g} {unit} outside the table's "
                           f"{low:g} to {high:g} {unit}")
    if len(index) == 1:
        return 0, 0.0
    value = min(max(value, low), high)
    lower = min(bisect_right(index, value) - 1, len(index) - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


@dataclass(frozen=True)
class Table:
    where:          str
    transitions_ns: tuple[float, ...]
    loads_ff:       tuple[float, ...]
    values_ns:      tuple[tuple[float, ...], ...]     # [transition][load]

    def lookup(self, transition_ns: float, load_ff: float) -> float:
        """Bilinear interpolation between the four neighbouring entries."""
        row, across = _locate(self.transitions_ns, transition_ns, self.where,
                              "input transition", "ns")
        column, along = _locate(self.loads_ff, load_ff, self.where, "load", "fF")
        upper_row = min(row + 1, len(self.transitions_ns) - 1)
        right = min(column + 1, len(self.loads_ff) - 1)
        near = self.values_ns[row][column] * (1 - along) + self.values_ns[row][right] * along
        far = self.values_ns[upper_row][column] * (1 - along) + self.values_ns[upper_row][right] * along
        return near * (1 - across) + far * across


# ----------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    cell:     str
    from_pin: str
    to_pin:   str
    sense:    str
    kind:     str
    tables:   dict[str, Table]
    where:    str

    def outputs(self, edge_in: str) -> tuple[str, ...]:
        """Output edges that an input edge can cause."""
        if self.kind in EDGE_TRIGGERED:
            if edge_in != EDGE_TRIGGERED[self.kind]:
                return ()
            return tuple(edge for edge in EDGES if DELAY_TABLES[edge] in self.tables)
        if self.sense == "positive_unate":
            return (edge_in,)
        if self.sense == "negative_unate":
            return ("fall",) if edge_in == "rise" else ("rise",)
        return EDGES

    def _table(self, name: str) -> Table:
        if name not in self.tables:
            raise LibertyError(f"{self.where}: no {name} table")
        return self.tables[name]

    def delay_ns(self, edge_out: str, transition_ns: float, load_ff: float) -> float:
        return self._table(DELAY_TABLES[edge_out]).lookup(transition_ns, load_ff)

    def transition_ns(self, edge_out: str, transition_ns: float, load_ff: float) -> float:
        return self._table(TRANSITION_TABLES[edge_out]).lookup(transition_ns, load_ff)


# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    """Percent of the supply. A table transition times the derate spans the slew thresholds."""
    input_rise:       float
    input_fall:       float
    output_rise:      float
    output_fall:      float
    slew_lower_rise:  float
    slew_upper_rise:  float
    slew_lower_fall:  float
    slew_upper_fall:  float
    slew_derate:      float


# Liberty's own defaults when the library leaves an attribute out
THRESHOLD_ATTRIBUTES = {
    "input_rise":      ("input_threshold_pct_rise", 50.0),
    "input_fall":      ("input_threshold_pct_fall", 50.0),
    "output_rise":     ("output_threshold_pct_rise", 50.0),
    "output_fall":     ("output_threshold_pct_fall", 50.0),
    "slew_lower_rise": ("slew_lower_threshold_pct_rise", 20.0),
    "slew_upper_rise": ("slew_upper_threshold_pct_rise", 80.0),
    "slew_lower_fall": ("slew_lower_threshold_pct_fall", 20.0),
    "slew_upper_fall": ("slew_upper_threshold_pct_fall", 80.0),
    "slew_derate":     ("slew_derate_from_library", 1.0),
}


class Library:
    """One Liberty file, its cells read when first asked for."""

    def __init__(self, path: Path, text: str):
        self.path, self.text = path, text
        self.name = path.name
        self._cells: dict[str, Group] = {}
        self._templates: dict[str, Group] = {}
        self._arcs: dict[tuple[str, str, str], Arc] = {}

        # header up to the first cell
        start = re.search(r"\blibrary\s*\(", text)
        if start is None:
            raise LibertyError(f"{path}: no library group")
        first_cell = re.search(r"\bcell\s*\(", text)
        end = first_cell.start() if first_cell else len(text)
        reader = _Reader(text[:end] + "}", start.end() - 1, str(path))
        self.header = reader.group("library")
        self._templates.update({group.name: group
                                for group in self.header.children("lu_table_template")})

        self.time_ns = self._time_unit()
        self.capacitance_ff = self._capacitance_unit()
        self.thresholds = Thresholds(**{key: self._number(attribute, default)
                                        for key, (attribute, default) in THRESHOLD_ATTRIBUTES.items()})

    # units and thresholds
    def _time_unit(self) -> float:
        value = self.header.simple.get("time_unit")
        match = re.fullmatch(r"\s*([0-9.]+)\s*(ps|ns|us)\s*", value or "", re.IGNORECASE)
        if match is None:
            raise LibertyError(f"{self.path}: time_unit missing or unknown ({value!r})")
        return float(match.group(1)) * TIME_NS[match.group(2).lower()]

    def _capacitance_unit(self) -> float:
        value = self.header.complex.get("capacitive_load_unit")
        if not value or len(value) != 2 or value[1].lower() not in CAPACITANCE_FF:
            raise LibertyError(f"{self.path}: capacitive_load_unit missing or unknown ({value!r})")
        try:
            return float(value[0]) * CAPACITANCE_FF[value[1].lower()]
        except ValueError:
            raise LibertyError(f"{self.path}: capacitive_load_unit {value!r} unreadable") from None

    def _number(self, attribute: str, default: float) -> float:
        value = self.header.simple.get(attribute)
        if value is None:
            return default
        try:
            return float(value)
        except ValueError:
            raise LibertyError(f"{self.path}: {attribute} {value!r} is not a number") from None

    # groups
    def cell_group(self, name: str) -> Group:
        if name not in self._cells:
            position = _find_group(self.text, "cell", name)
            if position is None:
                raise LibertyError(f"{self.path}: no cell {name}")
            self._cells[name] = _Reader(self.text, position, f"{self.path}: cell {name}").group("cell")
        return self._cells[name]

    def template(self, name: str) -> Group:
        if name not in self._templates:
            position = _find_group(self.text, "lu_table_template", name)
            if position is None:
                raise LibertyError(f"{self.path}: no lu_table_template {name}")
            reader = _Reader(self.text, position, f"{self.path}: lu_table_template {name}")
            self._templates[name] = reader.group("lu_table_template")
        return self._templates[name]

    def pin_group(self, cell: str, pin: str) -> Group:
        for group in self.cell_group(cell).children("pin"):
            if group.name == pin:
                return group
        raise LibertyError(f"{self.path}: no pin {pin} in cell {cell}")

    # values
    def pin_capacitance_ff(self, cell: str, pin: str) -> float:
        value = self.pin_group(cell, pin).simple.get("capacitance")
        if value is None:
            raise LibertyError(f"{self.path}: no capacitance on pin {pin} of cell {cell}")
        try:
            return float(value) * self.capacitance_ff
        except ValueError:
            raise LibertyError(f"{self.path}: capacitance {value!r} of {cell} {pin} "
                               f"is not a number") from None

    def arc(self, cell: str, from_pin: str, to_pin: str) -> Arc:
        key = (cell, from_pin, to_pin)
        if key not in self._arcs:
            self._arcs[key] = self._read_arc(*key)
        return self._arcs[key]

    def _read_arc(self, cell: str, from_pin: str, to_pin: str) -> Arc:
        where = f"{self.path}: {cell} {from_pin}->{to_pin}"
        found = [group for group in self.pin_group(cell, to_pin).children("timing")
                 if from_pin in group.simple.get("related_pin", "").split()
                 and any(group.children(name) for name in DELAY_TABLES.values())]
        if not found:
            raise LibertyError(f"{where}: no timing arc with delay tables")
        if len(found) > 1:
            raise LibertyError(f"{where}: {len(found)} timing arcs, expected one")
        group = found[0]

        kind = group.simple.get("timing_type", COMBINATIONAL)
        sense = group.simple.get("timing_sense", "non_unate")
        if kind != COMBINATIONAL and kind not in EDGE_TRIGGERED:
            raise LibertyError(f"{where}: timing_type {kind} is not a delay arc")
        if sense not in ("positive_unate", "negative_unate", "non_unate"):
            raise LibertyError(f"{where}: timing_sense {sense} unknown")

        tables = {}
        for name in (*DELAY_TABLES.values(), *TRANSITION_TABLES.values()):
            groups = group.children(name)
            if len(groups) > 1:
                raise LibertyError(f"{where}: {len(groups)} {name} tables")
            if groups:
                tables[name] = self._table(groups[0], f"{where} {name}")
        return Arc(cell, from_pin, to_pin, sense, kind, tables, where)

    def _table(self, group: Group, where: str) -> Table:
        template = self.template(group.name)
        variables = (template.simple.get("variable_1"), template.simple.get("variable_2"))
        if sorted(map(str, variables)) != sorted([TRANSITION_VARIABLE, LOAD_VARIABLE]):
            raise LibertyError(f"{where}: template {group.name} has variables {variables}, "
                               f"not input transition and load")
        indices = []
        for key in ("index_1", "index_2"):
            source = group.complex.get(key) or template.complex.get(key)
            if source is None:
                raise LibertyError(f"{where}: no {key}")
            index = _numbers(source, where, key)
            if any(upper <= lower for lower, upper in zip(index, index[1:])):
                raise LibertyError(f"{where}: {key} is not increasing")
            indices.append(index)
        if "values" not in group.complex:
            raise LibertyError(f"{where}: no values")
        rows = [_numbers([row], where, "values") for row in group.complex["values"]]
        if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
            raise LibertyError(f"{where}: values are not {len(indices[0])} x {len(indices[1])}")

        # rows follow index_1, so a table whose first variable is the load is transposed
        if variables[0] == LOAD_VARIABLE:
            indices.reverse()
            rows = [list(column) for column in zip(*rows)]
        return Table(where=where,
                     transitions_ns=tuple(value * self.time_ns for value in indices[0]),
                     loads_ff=tuple(value * self.capacitance_ff for value in indices[1]),
                     values_ns=tuple(tuple(value * self.time_ns for value in row) for row in rows))


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

@functools.lru_cache(maxsize=8)
def _read(path: str, modified_ns: int, size: int) -> Library:
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    return Library(Path(path), text)


def read(path: Path | str) -> Library:
    """The library of one file, read once a process while the file is unchanged."""
    path = Path(path)
    try:
        status = path.stat()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    if not path.is_file():
        raise LibertyError(f"{path}: not a file")
    return _read(str(path.resolve()), status.st_mtime_ns, status.st_size)
