# ==============================================================================
# solver.py : the sizing of the knob file, predicted and checked
# ==============================================================================

import json
import sys
from pathlib import Path

from . import circuit, knobfile, tables
from . import design as design_inputs
from .constraints import constraints
from .predict import SolverError, op_cases, predict, setup_of
from .report import record_for, table_text
from .sizing import KNOBS, attenuator_at, size_at

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
OUTPUT = "sizes.json"
REPORT = "sizes.txt"


def solve(inputs, device_tables, source="design", knob_path=None):
    """The sizing of the knob file, predicted at every corner and held to the figures it records."""
    knob_path = Path(knob_path) if knob_path else knobfile.path_for(source)
    if inputs.common_mode_v is not None:
        attenuator_at(inputs.common_mode_v, inputs, device_tables, str(source))
    knobs, recorded = knobfile.read(knob_path, inputs)
    search = {key: recorded.get(key) for key in ("generator", "run", "source", "seed", "search")}
    return solve_knobs(inputs, device_tables, knobs, source, search,
                       check=lambda checked: knobfile.check_figures(knob_path, recorded, checked))


def solve_knobs(inputs, device_tables, knobs, source, search, check=None):
    """The sizes record of a set of knobs, predicted at every corner; check sees the constraints first."""
    corners = design_inputs.spec_corners()
    setup = setup_of(inputs)
    try:
        sizing = size_at(knobs, inputs, device_tables, str(source))
        found = predict(sizing, device_tables, setup, corners, full=True)
        models = circuit.Models(device_tables, "tt", 27)
        op_figures = {span: op_cases(sizing, models, inputs.supply_v, fraction)
                      for span, fraction in setup.spans.items()}
    except (circuit.CircuitError, tables.TableError) as error:
        raise SolverError(f"{source}: {error}") from None
    checked = constraints(found, setup)
    if check:
        check(checked)
    record = record_for(sizing, knobs, found, op_figures, checked, search, source, setup)
    return record, [c[0] for c in corners]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2, 3):
        print("usage: python -m aegle_size.solver OUT_DIR [DESIGN.toml [KNOBS.json]]", file=sys.stderr)
        return 2
    out_dir = Path(argv[0])
    source = Path(argv[1]) if len(argv) > 1 else design_inputs.DEFAULT
    knob_path = Path(argv[2]) if len(argv) > 2 else None
    for name in (OUTPUT, REPORT):
        (out_dir / name).unlink(missing_ok=True)
    try:
        inputs = design_inputs.load(source)
        device_tables = tables.shared(out_dir / "tables")
        record, corner_names = solve(inputs, device_tables, source, knob_path)
    except (design_inputs.DesignError, SolverError, tables.TableError) as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1
    text = table_text(record, corner_names)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / OUTPUT).write_text(json.dumps(record, indent=1) + "\n")
    (out_dir / REPORT).write_text(text + "\n")
    changed = {key: value for key, value in record["knobs"].items() if KNOBS.get(key) != value}
    print(f"common mode {record['common_mode_v']:g} V, IT {record['currents']['it_ua']:g} uA, "
          f"knobs from {record['search']['run']}, moved from their defaults: {changed or 'none'}")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
