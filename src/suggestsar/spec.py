# ----------------------------------------------------------------------
# spec.py  specification file, read and checked
# ----------------------------------------------------------------------
from __future__ import annotations

import tomllib
from pathlib import Path
from typing import Literal

from pydantic import BaseModel, ConfigDict, Field, ValidationError, model_validator

REQUIRED_ROWS = ("dnl", "inl", "dnl_carry", "inl_carry", "sndr", "t_conv",
                 "comp_noise", "noise_sizing", "power")
STRETCH_ROWS = ("area", "yield_1v0")
REQUIRED_CORNERS = ("tt", "ss", "ff")


class SpecError(Exception):
    """One line naming the file and the key."""


class Strict(BaseModel):
    model_config = ConfigDict(extra="forbid", frozen=True)


class Converter(Strict):
    name: str
    kit: Literal["ihp-sg13g2"]
    resolution_bits: int = Field(ge=4, le=14)
    comparisons: int | None = Field(default=None, ge=4, le=16)
    sample_rate_msps: float = Field(gt=0)
    input: Literal["differential"] = "differential"
    full_scale_lsb: int | None = Field(default=None, gt=0)
    sample_high_ns: float = Field(gt=0)
    sample_high_tol_ns: float = Field(default=0.0, ge=0)
    sndr_points: int = Field(default=64, ge=8)
    sndr_backoff_db: float = Field(default=0.5, ge=0)

    @model_validator(mode="after")
    def _redundancy(self):
        # one redundant cycle and a full scale of 2**bits unless stated
        if self.comparisons is None:
            object.__setattr__(self, "comparisons", self.resolution_bits + 1)
        if self.full_scale_lsb is None:
            object.__setattr__(self, "full_scale_lsb", 2 ** self.resolution_bits)
        if self.comparisons < self.resolution_bits:
            raise ValueError("comparisons: fewer than resolution_bits")
        if self.full_scale_lsb != 2 ** self.resolution_bits:
            raise ValueError("full_scale_lsb: must be 2**resolution_bits")
        if self.sample_high_tol_ns >= self.sample_high_ns:
            raise ValueError("sample_high_tol_ns: not below sample_high_ns")
        return self


class Supply(Strict):
    nominal_v: float = Field(gt=0, le=1.5)
    sag_v: float = Field(gt=0, le=1.5)


class Corner(Strict):
    name: str
    process: Literal["tt", "ss", "ff", "sf", "fs"]
    vdd: float = Field(gt=0, le=1.5)
    temp: float = Field(ge=-55, le=175)
    res: Literal["typ", "wcs", "bcs"] = "typ"
    cap: Literal["typ", "wcs", "bcs"] = "typ"


class Row(Strict):
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    samples: int | None = Field(default=None, gt=0)
    corners: list[str] | None = None
    at_vdd: float | None = None
    stretch: bool = False

    @model_validator(mode="after")
    def _bounded(self):
        if self.min is None and self.max is None:
            raise ValueError("min: a row needs min or max")
        if self.min is not None and self.max is not None and self.min > self.max:
            raise ValueError("min: above max")
        return self


class Allot(Strict):
    """Overrides of the budget's derived allotments; every key is optional."""
    sndr_margin_db:         float | None = Field(default=None, ge=0)
    noise_total_lsb:        float | None = Field(default=None, gt=0)
    comparator_noise_lsb:   float | None = Field(default=None, gt=0)
    sampling_error_lsb:     float | None = Field(default=None, gt=0)
    dac_error_lsb:          float | None = Field(default=None, gt=0, le=0.5)
    switch_tau_share:       float | None = Field(default=None, gt=0, lt=1)
    comparator_decision_ns: float | None = Field(default=None, gt=0)
    logic_delay_ns:         float | None = Field(default=None, gt=0)
    decision_input_lsb:     float | None = Field(default=None, gt=0, le=1)
    output_load_ff:         float | None = Field(default=None, ge=0)
    linearity_fail_share:   float | None = Field(default=None, gt=0, lt=1)

    @model_validator(mode="before")
    @classmethod
    def _windows(cls, data):
        # the monotonic plan's window keys: the trellis step now gives every comparison's common mode
        for key in ("common_mode_low", "common_mode_high"):
            if isinstance(data, dict) and key in data:
                raise ValueError(f"{key}: not taken, because size computes the common mode of "
                                 f"every comparison from the weights and no window can replace it")
        if isinstance(data, dict) and "top_plate_units" in data:
            raise ValueError("top_plate_units: not taken, because size predicts c_p from the drawn "
                             "array, the comparator's input and the sampling switch")
        return data

    def stated(self) -> dict[str, float]:
        return {k: v for k, v in self.model_dump().items() if v is not None}


class Search(Strict):
    batch:  int = Field(default=8, ge=1)
    trials: int = Field(default=48, ge=1)
    seed:   int = Field(default=1, ge=0)


class Spec(Strict):
    converter: Converter
    supply: Supply
    corner: list[Corner]
    crossing: list[Corner] = []
    row: list[Row]
    allot: Allot = Allot()
    search: Search = Search()

    @model_validator(mode="after")
    def _complete(self):
        names = [c.name for c in self.corner]
        every = names + [c.name for c in self.crossing]
        if len(set(every)) != len(every):
            raise ValueError("crossing: name repeated")
        for name in REQUIRED_CORNERS:
            if name not in names:
                raise ValueError(f"corner: {name} missing")
        if len(set(names)) != len(names):
            raise ValueError("corner: name repeated")
        rows = [r.name for r in self.row]
        if len(set(rows)) != len(rows):
            raise ValueError("row: name repeated")
        for name in REQUIRED_ROWS + STRETCH_ROWS:
            if name not in rows:
                raise ValueError(f"row: {name} missing")
        for r in self.row:
            for c in r.corners or []:
                if c not in names:
                    raise ValueError(f"row.corners: {c} is no corner")
        return self

    def corner_named(self, name: str) -> Corner:
        return next(c for c in self.corner + self.crossing if c.name == name)

    def sizing_corners(self) -> list[Corner]:
        return self.corner + self.crossing

    def row_named(self, name: str) -> Row:
        return next(r for r in self.row if r.name == name)


def _key(error: dict) -> str:
    parts = [str(p) for p in error["loc"]]
    message = error["msg"]
    if message.startswith("Value error, "):
        message = message[len("Value error, "):]
        if ":" in message:
            head, message = message.split(":", 1)
            parts.append(head.strip())
            message = message.strip()
    if parts and parts[0] == "allot":
        return ".".join(["[allot]"] + parts[1:]), message
    return ".".join(parts) or "(top)", message


def load(path: str | Path) -> Spec:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})") from None
    try:
        return Spec.model_validate(data)
    except ValidationError as error:
        first = error.errors()[0]
        key, message = _key(first)
        raise SpecError(f"{path}: {key}: {message}") from None
