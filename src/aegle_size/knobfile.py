# ==============================================================================
# knobfile.py : searched knobs, their digests and recorded figures
# ==============================================================================

import hashlib
import json
import math
import subprocess
from dataclasses import asdict
from pathlib import Path

from . import constraints, tables
from . import design as design_inputs
from .predict import SolverError
from .sizing import BOUNDS, quantized

GENERATOR = "src/aegle_size/search.py (make search)"
TOLERANCE = 1e-6            # relative, of a rebuilt figure against its record


def path_for(design_path):
    """design/ota.toml keeps its knobs in design/ota.knobs.json."""
    design_path = Path(design_path)
    return design_path.with_name(design_path.stem + ".knobs.json")


def digest(value):
    return hashlib.sha256(json.dumps(value, sort_keys=True).encode()).hexdigest()


def digests(inputs):
    """Content digests of the design inputs, the constraint set and the table builder."""
    return {"design_inputs": digest(asdict(inputs)),
            "constraints": digest({"solver": constraints.configuration(),
                                   "limits": design_inputs.LIMITS.read_text()}),
            "tables": digest(tables.configuration())}


def source_commit():
    """The commit the search ran on, marked when the tree held changes."""
    root = Path(__file__).resolve().parents[2]
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git"
    return head + (" with uncommitted changes" if dirty else "")


def write(path, inputs, knobs, search, found):
    record = {"generator": GENERATOR,
              "run": search["run"],
              "source": source_commit(),
              "seed": search["seed"],
              "search": {key: value for key, value in search.items() if key not in ("run", "seed")},
              "digests": digests(inputs),
              "knobs": knobs,
              "figures": {item.name: {"worst": item.worst, "sense": item.sense, "bound": item.bound}
                          for item in found}}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read(path, inputs):
    """The knobs of a knob file, after its digests are held to the inputs; any fault raises."""
    path = Path(path)
    if not path.is_file():
        raise SolverError(f"{path}: no knob file, run make search for this design")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SolverError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(record, dict) or not all(key in record for key in ("digests", "knobs", "figures")):
        raise SolverError(f"{path}: no digests, knobs and figures")

    now = digests(inputs)
    for name, value in now.items():
        if record["digests"].get(name) != value:
            raise SolverError(f"{path}: the {name.replace('_', ' ')} differ from those the knobs were "
                              f"searched for, run make search")

    knobs = record["knobs"]
    if not isinstance(knobs, dict) or set(knobs) != set(BOUNDS):
        raise SolverError(f"{path}: knobs {sorted(knobs) if isinstance(knobs, dict) else knobs!r} "
                          f"are not {sorted(BOUNDS)}")
    for name, value in knobs.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SolverError(f"{path}: knob {name} = {value!r} is not a number")
    if quantized(knobs) != knobs:
        moved = [name for name in knobs if quantized(knobs)[name] != knobs[name]]
        raise SolverError(f"{path}: knob {moved[0]} = {knobs[moved[0]]} is off its range or step")
    return knobs, record


def check_figures(path, record, found):
    """Every rebuilt figure must be no worse than the one the knob file records."""
    recorded = record["figures"]
    if set(recorded) != {item.name for item in found}:
        raise SolverError(f"{path}: the recorded constraints differ from the rebuilt ones, run make search")
    for item in found:
        before = recorded[item.name]["worst"]
        if not isinstance(before, (int, float)) or isinstance(before, bool):
            raise SolverError(f"{path}: recorded {item.name} = {before!r} is not a number")
        slack = TOLERANCE * max(abs(before), abs(item.bound), 1e-12)
        if item.sense == "max":
            worse = item.worst > before + slack
        elif item.sense == "min":
            worse = item.worst < before - slack
        else:
            worse = abs(item.worst - item.bound) > abs(before - item.bound) + slack
        if worse:
            raise SolverError(f"{path}: {item.name} rebuilds to {item.worst:.6g} {item.unit}, worse than "
                              f"the recorded {before:.6g} {item.unit}")
