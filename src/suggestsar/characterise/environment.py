# ----------------------------------------------------------------------
# environment.py  the corner that signoff hands a bench
# ----------------------------------------------------------------------
from __future__ import annotations

import os

KEYS = ("corner", "process", "vdd", "temp", "res", "cap", "header", "netlist", "dir")


def told(error: type[Exception]) -> dict[str, str]:
    """SIGNOFF_CORNER and the rest, by lower-case key."""
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in KEYS}
    except KeyError as missing:
        raise error(f"signoff environment: {missing} not set") from None


def corner(spec, found: dict[str, str], error: type[Exception]):
    """The specification's corner named by signoff, which must be the one signoff simulates."""
    try:
        named = spec.corner_named(found["corner"])
    except StopIteration:
        raise error(f"corner {found['corner']}: not in the specification") from None
    try:
        simulated = (found["process"], float(found["vdd"]), float(found["temp"]), found["res"], found["cap"])
    except ValueError as problem:
        raise error(f"signoff environment: {problem}") from None
    if simulated != (named.process, named.vdd, named.temp, named.res, named.cap):
        raise error(f"corner {named.name}: signoff's {simulated} is not the specification's")
    return named
