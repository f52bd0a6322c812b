# ----------------------------------------------------------------------
# correct.py  Verilog weighted sum of raw SAR decisions
# ----------------------------------------------------------------------
from __future__ import annotations

import numbers

import jinja2

TEMPLATE = "sar8_correct.v.j2"


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.PackageLoader("suggestsar.logic", "templates"),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def check(weights) -> tuple[int, ...]:
    """Switched weights as positive integers, first step first."""
    found = []
    for position, weight in enumerate(weights, start=1):
        if isinstance(weight, bool) or not isinstance(weight, numbers.Integral) or weight <= 0:
            raise ValueError(f"weights: W{position} ({weight!r}) is not a positive integer")
        found.append(int(weight))
    if len(found) < 2:
        raise ValueError(f"weights: {len(found)} given, at least two are needed")
    return tuple(found)


def render(weights, source: str) -> str:
    weights = check(weights)
    if "\n" in source or "\r" in source:
        raise ValueError("source: must fit on the generated line")

    # codes run from 0 to twice the weight sum plus one
    width = (2 * sum(weights) + 1).bit_length()
    return environment().get_template(TEMPLATE).render(
        weights=weights, decisions=len(weights) + 1, width=width, source=source)
