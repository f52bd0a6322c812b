# ----------------------------------------------------------------------
# bridge.py  bridge-capacitor DAC weights, exact and numeric
# ----------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, replace
from fractions import Fraction

import numpy
import sympy

MAX_BITS = 12
NODES = ("X", "Y")

UNIT = sympy.Symbol("C", positive=True)
BRIDGE = sympy.Symbol("C_B", positive=True)
TERMINATION = sympy.Symbol("C_T", nonnegative=True)
PARASITIC_X = sympy.Symbol("C_PX", nonnegative=True)
PARASITIC_Y = sympy.Symbol("C_PY", nonnegative=True)
WEIGHT = sympy.Symbol("w", positive=True)


class BridgeError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    side: str
    node: str
    units: int


@dataclass(frozen=True)
class Network:
    """Coarse array on the output node Y, fine array on X, bridge between them, in units of C."""
    coarse: int
    fine: int
    bridge: Fraction = Fraction(1)
    termination: Fraction = Fraction(0)
    parasitic_x: Fraction = Fraction(0)
    parasitic_y: Fraction = Fraction(0)

    def __post_init__(self):
        for label, bits in (("coarse", self.coarse), ("fine", self.fine)):
            if isinstance(bits, bool) or not isinstance(bits, int):
                raise BridgeError(f"{label}: bits must be a whole number, not {bits!r}")
            if not 1 <= bits <= MAX_BITS:
                raise BridgeError(f"{label}: {bits} bits, must be 1 to {MAX_BITS}")
        if self.bridge <= 0:
            raise BridgeError(f"bridge: {self.bridge} units, must be positive")
        for label, value in (("termination", self.termination),
                             ("parasitic at X", self.parasitic_x),
                             ("parasitic at Y", self.parasitic_y)):
            if value < 0:
                raise BridgeError(f"{label}: {value} units, must not be negative")

    @property
    def bits(self) -> int:
        return self.coarse + self.fine

    def capacitors(self) -> list[Capacitor]:
        found = []
        for side, node, bits in (("coarse", "Y", self.coarse), ("fine", "X", self.fine)):
            for bit in reversed(range(bits)):
                found.append(Capacitor(f"{side[0].upper()}{bit}", side, node, 2 ** bit))
        return found

    def drawn_units(self) -> Fraction:
        switched = sum(c.units for c in self.capacitors())
        return switched + Fraction(self.bridge) + Fraction(self.termination)


# ----------------------------------------------------------------------
# Nodal equations
# ----------------------------------------------------------------------

def voltage(node: str) -> sympy.Symbol:
    return sympy.Symbol(f"V_{node}")


def plate(capacitor: Capacitor) -> sympy.Symbol:
    return sympy.Symbol(f"V_{capacitor.name}")


def equations(network: Network) -> list[sympy.Eq]:
    """Charge at X and at Y for a step of every bottom plate from a common start."""
    vx, vy = voltage("X"), voltage("Y")
    found = []
    for node, own, other, ground in (("X", vx, vy, TERMINATION + PARASITIC_X),
                                     ("Y", vy, vx, PARASITIC_Y)):
        members = [c for c in network.capacitors() if c.node == node]
        total = sum(c.units for c in members) * UNIT + BRIDGE + ground
        driven = UNIT * sum(c.units * plate(c) for c in members)
        found.append(sympy.Eq(total * own - BRIDGE * other, driven))
    return found


def values(network: Network) -> dict:
    return {UNIT: 1,
            BRIDGE: sympy.Rational(network.bridge),
            TERMINATION: sympy.Rational(network.termination),
            PARASITIC_X: sympy.Rational(network.parasitic_x),
            PARASITIC_Y: sympy.Rational(network.parasitic_y)}


def output(network: Network) -> sympy.Expr:
    """V_Y as a linear function of the bottom-plate steps, symbols left in."""
    solved = sympy.solve(equations(network), [voltage("X"), voltage("Y")], dict=True)
    if len(solved) != 1:
        raise BridgeError("nodal equations have no single solution")
    return sympy.simplify(solved[0][voltage("Y")])


def totals(network: Network) -> dict[str, sympy.Expr]:
    """Capacitance on X and on Y, the diagonal of the nodal matrix."""
    found = {}
    for equation, node in zip(equations(network), NODES):
        found[node] = sympy.expand(equation.lhs).coeff(voltage(node))
    return found


def general_steps(network: Network) -> dict[str, sympy.Expr]:
    """Step at Y for a capacitor of w units, written over the determinant D.

    The solved V_Y is held against these forms, so a slip in either shows.
    """
    expression = output(network)
    total = totals(network)
    determinant = total["X"] * total["Y"] - BRIDGE ** 2
    forms = {"coarse": WEIGHT * UNIT * total["X"], "fine": WEIGHT * UNIT * BRIDGE}
    for side, numerator in forms.items():
        member = next(c for c in network.capacitors() if c.side == side)
        solved = sympy.diff(expression, plate(member)) / member.units
        if sympy.simplify(solved - numerator.subs(WEIGHT, 1) / determinant) != 0:
            raise BridgeError(f"{side}: solved step {solved} differs from its written form")
    return forms


def steps(network: Network) -> dict[str, Fraction]:
    """Exact step at Y of every capacitor, per unit of bottom-plate swing."""
    expression = output(network).subs(values(network))
    found = {}
    for capacitor in network.capacitors():
        step = sympy.cancel(sympy.diff(expression, plate(capacitor)))
        if not step.is_Rational:
            raise BridgeError(f"{capacitor.name}: step {step} is not a fraction")
        found[capacitor.name] = Fraction(int(step.p), int(step.q))
    return found


def terminated_bridge(coarse: int, fine: int, termination: Fraction = Fraction(1)) -> Fraction:
    """The bridge that makes the fine unit step exactly 1/2^N with a termination at X."""
    probe = Network(coarse, fine, termination=termination)
    unit = next(c for c in probe.capacitors() if c.side == "fine" and c.units == 1)
    known = {k: v for k, v in values(probe).items() if k is not BRIDGE}
    step = sympy.diff(output(probe), plate(unit)).subs(known)
    roots = [r for r in sympy.solve(sympy.Eq(step, sympy.Rational(1, 2 ** probe.bits)), BRIDGE)
             if r.is_Rational and r > 0]
    if len(roots) != 1:
        raise BridgeError(f"{coarse}+{fine}: no single positive bridge gives steps of 1/2^{probe.bits}")
    return Fraction(int(roots[0].p), int(roots[0].q))


# ----------------------------------------------------------------------
# Numeric solve
# ----------------------------------------------------------------------

def elements(network: Network) -> list[tuple[str, str, float]]:
    """Branches of the network; bottom plates are nodes named after their capacitor, 0 is ground."""
    found = [(c.name, c.node, float(c.units)) for c in network.capacitors()]
    found.append(("X", "Y", float(network.bridge)))
    for node, value in (("X", network.termination + network.parasitic_x),
                        ("Y", network.parasitic_y)):
        if value:
            found.append(("0", node, float(value)))
    return found


def numeric_steps(network: Network) -> dict[str, float]:
    """Step at Y of every capacitor from a numpy solve of the capacitance matrix."""
    branches = elements(network)
    names = sorted({n for a, b, _ in branches for n in (a, b)})
    index = {name: i for i, name in enumerate(names)}
    matrix = numpy.zeros((len(names), len(names)))
    for a, b, value in branches:
        i, j = index[a], index[b]
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value
    free = [index[n] for n in NODES]
    driven = [i for i in range(len(names)) if i not in free]
    found = {}
    for capacitor in network.capacitors():
        plates = numpy.zeros(len(driven))
        plates[driven.index(index[capacitor.name])] = 1.0
        right = -matrix[numpy.ix_(free, driven)] @ plates
        solved = numpy.linalg.solve(matrix[numpy.ix_(free, free)], right)
        found[capacitor.name] = float(solved[NODES.index("Y")])
    return found


# ----------------------------------------------------------------------
# Reading the weights
# ----------------------------------------------------------------------

def lsb(network: Network, found: dict[str, Fraction]) -> Fraction:
    unit = next(c for c in network.capacitors() if c.side == "fine" and c.units == 1)
    return found[unit.name]


def coarse_to_fine(network: Network, found: dict[str, Fraction]) -> Fraction:
    """Step of a coarse unit over that of a fine unit; binary needs 2^fine."""
    coarse = next(c for c in network.capacitors() if c.side == "coarse" and c.units == 1)
    return found[coarse.name] / lsb(network, found)


def gain(network: Network, found: dict[str, Fraction]) -> Fraction:
    """LSB step against the ideal 1/2^N."""
    return lsb(network, found) * 2 ** network.bits


def binary(network: Network, found: dict[str, Fraction]) -> bool:
    step = lsb(network, found)
    expected = {c.name: step * c.units * (2 ** network.fine if c.side == "coarse" else 1)
                for c in network.capacitors()}
    return found == expected


def form(capacitor: Capacitor, step: Fraction, least: Fraction) -> str:
    """The step written over the LSB step as the article does, for example 16·8/255."""
    ratio = step / (least * capacitor.units)
    if least.numerator != 1 or ratio.denominator != 1:
        return str(step)
    factor = f"{ratio.numerator}·" if ratio != 1 else ""
    return f"{factor}{capacitor.units}/{least.denominator}"


def swing(step: Fraction) -> str:
    if step.numerator == 1:
        return f"ΔV/{step.denominator}"
    return f"ΔV·{step}"


def parasitic(network: Network, node: str, value: Fraction) -> Network:
    if node == "X":
        return replace(network, parasitic_x=network.parasitic_x + value)
    if node == "Y":
        return replace(network, parasitic_y=network.parasitic_y + value)
    raise BridgeError(f"--at: {node!r}, must be X or Y")
