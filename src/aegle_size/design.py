# ==============================================================================
# design.py : design inputs of the OTA
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

DEFAULT = Path(__file__).resolve().parents[2] / "design" / "ota.toml"
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "ota.limits.toml"


OPTIONAL = ("common_mode_v", "output_stage", "dva_load", "input_mirror")
# Inputs that name a choice of architecture, with their allowed values; the
# first is the baseline's
CHOICES = {"output_stage": ("wilson", "wide_swing"), "dva_load": ("diode", "resistive"),
           "input_mirror": ("wilson", "wide_swing")}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    gm_top_us: float
    tuning_span: float
    linear_range_v: float
    load_pf: float
    supply_v: float
    common_mode_v: float | None = None      # chosen by the solver when absent
    output_stage: str = CHOICES["output_stage"][0]   # the NMOS output mirror
    dva_load: str = CHOICES["dva_load"][0]           # the DVA's load
    input_mirror: str = CHOICES["input_mirror"][0]   # the PMOS mirrors at the pair's drains


def load(path=DEFAULT):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None

    names = [field.name for field in fields(Design)]
    unknown = sorted(set(raw) - set(names))
    missing = [name for name in names if name not in raw and name not in OPTIONAL]
    if unknown:
        raise DesignError(f"{path}: unknown input {', '.join(unknown)}")
    if missing:
        raise DesignError(f"{path}: missing input {', '.join(missing)}")

    values = {}
    for name in names:
        if name not in raw:
            continue
        value = raw[name]
        if name in CHOICES:
            if value not in CHOICES[name]:
                raise DesignError(f"{path}: {name} = {value!r} is none of {', '.join(CHOICES[name])}")
            values[name] = value
            continue
        # TOML booleans are ints to Python, so they are refused by type first
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{path}: {name} = {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise DesignError(f"{path}: {name} = {value} must be a positive number")
        values[name] = float(value)

    design = Design(**values)
    if design.tuning_span <= 1:
        raise DesignError(f"{path}: tuning_span = {design.tuning_span} must exceed 1")
    if design.common_mode_v is not None and design.common_mode_v >= design.supply_v:
        raise DesignError(f"{path}: common_mode_v must lie below supply_v")
    return design


def spec_corners(path=LIMITS):
    """(name, process, temperature) of each corner of the specification."""
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
        return [(corner["name"], corner["process"], int(corner["temp"])) for corner in corners]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: no corner table ({error})") from None


def spec_limit(name, bound, path=LIMITS):
    """The min or max of one row of the specification."""
    try:
        rows = [row for row in tomllib.loads(Path(path).read_text())["spec"] if row["name"] == name]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: no specification table ({error})") from None
    if len(rows) != 1 or bound not in rows[0]:
        raise DesignError(f"{path}: no single row {name} with a {bound}")
    value = rows[0][bound]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{path}: {name} {bound} = {value!r} is not a number")
    return float(value)
