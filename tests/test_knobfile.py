# ==============================================================================
# test_knobfile.py : searched knobs, digests and recorded figures
# ==============================================================================

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from aegle_size import constraints, design, knobfile, predict, sizing, solver

ROOT = Path(__file__).resolve().parents[1]
KNOBS = ROOT / "design" / "ota.knobs.json"
DEFAULT = design.load()


def item(name, sense, worst, bound):
    return constraints.Constraint(name, "", "x", worst, 0.0, "", {}, [], bound, sense)


# ------------------------------------------------------------------------------
# Recorded figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sense, recorded, rebuilt, worse", [
    ("max", 4.0, 4.0, False), ("max", 4.0, 3.9, False), ("max", 4.0, 4.0001, True),
    ("min", 0.2, 0.2, False), ("min", 0.2, 0.21, False), ("min", 0.2, 0.19999, True),
    ("near", 52.0, 48.0, False), ("near", 48.0, 52.0, False), ("near", 52.0, 52.01, True),
    ("near", 48.0, 47.99, True),
], ids=["max same", "max better", "max worse", "min same", "min better", "min worse", "near other side",
        "near other side back", "near worse above", "near worse below"])
def test_rebuilt_figure_no_worse_than_its_record(sense, recorded, rebuilt, worse):
    record = {"figures": {"row": {"worst": recorded, "sense": sense, "bound": 50.0 if sense == "near" else 1.0}}}
    found = [item("row", sense, rebuilt, 50.0 if sense == "near" else 1.0)]
    if worse:
        with pytest.raises(predict.SolverError, match="row rebuilds to .* worse than the recorded"):
            knobfile.check_figures("knobs.json", record, found)
    else:
        knobfile.check_figures("knobs.json", record, found)


def test_recorded_constraints_must_be_the_rebuilt_ones():
    record = {"figures": {"row": {"worst": 1.0}, "other": {"worst": 1.0}}}
    with pytest.raises(predict.SolverError, match="recorded constraints differ"):
        knobfile.check_figures("knobs.json", record, [item("row", "max", 1.0, 1.0)])


def test_digests_follow_each_input():
    base = knobfile.digests(DEFAULT)
    other = knobfile.digests(design.Design(**{**DEFAULT.__dict__, "gm_top_us": 100.0}))
    assert other["design_inputs"] != base["design_inputs"]
    assert other["constraints"] == base["constraints"] and other["tables"] == base["tables"]


def test_knob_file_sits_beside_its_design():
    assert knobfile.path_for("design/ota.toml") == Path("design/ota.knobs.json")
    assert knobfile.path_for("mine/other.toml") == Path("mine/other.knobs.json")


# ------------------------------------------------------------------------------
# The committed knobs
# ------------------------------------------------------------------------------

def test_committed_knobs_name_their_run_and_match_the_inputs():
    record = json.loads(KNOBS.read_text())
    assert record["generator"] == knobfile.GENERATOR
    assert record["run"].startswith("python -m aegle_size.search build design/ota.toml --seed")
    assert isinstance(record["seed"], int)
    knobs, _ = knobfile.read(KNOBS, DEFAULT)
    assert knobs == sizing.quantized(knobs)


def run(tmp_path, design_text=None, knob_text=None):
    """make sizes' own command on a copy of the default design and knobs."""
    out = tmp_path / "build"
    out.mkdir()
    (out / "tables").symlink_to(ROOT / "build" / "tables")
    (out / solver.OUTPUT).write_text("stale\n")
    source = tmp_path / "ota.toml"
    source.write_text(design_text if design_text is not None else (ROOT / "design" / "ota.toml").read_text())
    knobs = tmp_path / "ota.knobs.json"
    if knob_text is not None:
        knobs.write_text(knob_text)
    result = subprocess.run([str(ROOT / "build" / "venv" / "bin" / "python"), "-m", "aegle_size.solver",
                             str(out), str(source), str(knobs)], capture_output=True, text=True)
    return result, out


def moved(name, factor):
    record = json.loads(KNOBS.read_text())
    low, high, step = sizing.BOUNDS[name]
    value = record["knobs"][name] * factor
    if value > high:
        value = record["knobs"][name] / factor
    record["knobs"][name] = sizing.quantized({**record["knobs"], name: value})[name]
    return json.dumps(record)


@pytest.mark.parametrize("design_text, knob_text, reason", [
    pytest.param(None, None, "no knob file, run make search", id="missing"),
    pytest.param(None, '{"knobs": ', "not valid JSON", id="garbled"),
    pytest.param(None, '{"knobs": {}}', "no digests, knobs and figures", id="short"),
    pytest.param((ROOT / "design" / "ota.toml").read_text().replace("gm_top_us      = 50", "gm_top_us      = 100"),
                 KNOBS.read_text(), "the design inputs differ from those the knobs were searched for",
                 id="100 uS"),
    pytest.param(None, KNOBS.read_text().replace('"offset_mv": ', '"offset_mv": 0.01 + '),
                 "not valid JSON", id="expression"),
])
def test_knob_file_that_does_not_serve_stops_make_sizes(tmp_path, design_text, knob_text, reason):
    result, out = run(tmp_path, design_text, knob_text)
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert reason in result.stderr
    assert not (out / solver.OUTPUT).exists()


def test_knob_off_its_step_stops_make_sizes(tmp_path):
    record = json.loads(KNOBS.read_text())
    record["knobs"]["it_ua"] += 1.0
    result, out = run(tmp_path, knob_text=json.dumps(record))
    assert result.returncode == 1
    assert "knob it_ua" in result.stderr and "off its range or step" in result.stderr
    assert not (out / solver.OUTPUT).exists()


def test_knob_moved_by_a_fifth_stops_make_sizes(tmp_path):
    result, out = run(tmp_path, knob_text=moved("pair_vov_v", 1.2))
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert "worse than the recorded" in result.stderr
    assert not (out / solver.OUTPUT).exists()


def test_committed_knobs_rebuild(tmp_path):
    result, out = run(tmp_path, knob_text=KNOBS.read_text())
    assert result.returncode == 0, result.stderr
    assert (out / solver.OUTPUT).is_file()
