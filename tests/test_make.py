# ==============================================================================
# test_make.py : build rules that follow the design file
# ==============================================================================

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OTHER = "tests/cases/common_mode_1v4.toml"
OTHER_KNOBS = "tests/cases/common_mode_1v4.knobs.json"
NETLIST = "build/netlist/ota_attenuator.spice"
PARAMS = "build/netlist/ota_attenuator.param"
GDS = "build/gds/ota_attenuator.gds"
PICTURE = "build/ota_attenuator.png"


@pytest.fixture
def project(tmp_path):
    """A copy of the sources, sharing the project's Python environment and device tables."""
    venv = ROOT / "build" / "venv"
    if not (venv / "ready").is_file():
        pytest.fail(f"{venv} is missing: run make setup first")
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__",
                                                               "*.egg-info", ".pytest_cache"))
    (copy / "build").mkdir()
    (copy / "build" / "venv").symlink_to(venv)
    tables = ROOT / "build" / "tables"
    if not (tables / "index.json").is_file():
        pytest.fail(f"{tables} is missing: run make tables first")
    (copy / "build" / "tables").symlink_to(tables)

    # The default design's sizing comes along, with its times, so that only a
    # change of design runs the solver again
    for name in ("design.toml", "sizes.json", "sizes.txt"):
        if not (ROOT / "build" / name).is_file():
            pytest.fail(f"build/{name} is missing: run make sizes first")
        shutil.copy2(ROOT / "build" / name, copy / "build" / name)
    return copy


def make(project, *goals, env=None, **variables):
    command = ["make", "-C", str(project), "-o", "build/venv/ready", "-o", "build/tables/index.json",
               "-o", "build/tables/gm_law.txt", *goals]
    command += [f"{name}={value}" for name, value in variables.items()]
    return subprocess.run(command, capture_output=True, text=True,
                          env={**os.environ, **(env or {})})


def built(project, name=NETLIST):
    return (project / name).read_text()


def test_design_content_drives_the_build(project):
    # Each change of content runs the solver, so one project walks through
    # the cases in turn. Each design brings its own knob file.
    assert make(project, "netlist").returncode == 0
    default = built(project)
    vcm = json.loads((ROOT / "build" / "sizes.json").read_text())["common_mode_v"]
    assert f".param vcm = {vcm:g}" in built(project, PARAMS)

    # a design file older than the netlist still counts
    design = project / "mine.toml"
    shutil.copy(project / OTHER, design)
    shutil.copy(project / OTHER_KNOBS, project / "mine.knobs.json")
    past = (project / NETLIST).stat().st_mtime - 3600
    os.utime(design, (past, past))
    result = make(project, "netlist", DESIGN="mine.toml")
    assert result.returncode == 0, result.stderr
    assert built(project) != default
    assert ".param vcm = 1.4" in built(project, PARAMS)

    # the same content under another name rebuilds nothing, and lays out
    stamp = (project / NETLIST).stat().st_mtime_ns
    result = make(project, "layout", DESIGN=OTHER)
    assert result.returncode == 0, result.stderr
    assert "aegle_size.solver" not in result.stdout
    assert (project / NETLIST).stat().st_mtime_ns == stamp
    assert (project / GDS).is_file() and (project / PICTURE).is_file()


def test_unchanged_design_rebuilds_nothing(project):
    assert make(project, "netlist").returncode == 0
    stamp = (project / NETLIST).stat().st_mtime_ns
    result = make(project, "netlist")
    assert result.returncode == 0
    assert (project / NETLIST).stat().st_mtime_ns == stamp
    assert "aegle_size.solver" not in result.stdout
    assert "aegle_size.ota" not in result.stdout


def test_missing_design_file_fails(project):
    result = make(project, "netlist", DESIGN="absent.toml")
    assert result.returncode != 0
    assert "no design file absent.toml" in result.stderr
    assert not (project / NETLIST).exists()


def test_design_that_cannot_be_sized_stops_make(project):
    design = project / "low_supply.toml"
    design.write_text((project / OTHER).read_text().replace("supply_v       = 3.3",
                                                            "supply_v       = 1.8"))
    result = make(project, "netlist", DESIGN="low_supply.toml")
    assert result.returncode != 0
    assert "low_supply.toml: supply_v = 1.8" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (project / NETLIST).exists()


def test_design_without_knobs_stops_make(project):
    design = project / "unsearched.toml"
    design.write_text((project / OTHER).read_text().replace("gm_top_us      = 50", "gm_top_us      = 60"))
    result = make(project, "netlist", DESIGN="unsearched.toml")
    assert result.returncode != 0
    assert "unsearched.knobs.json: no knob file, run make search" in result.stderr
    assert not (project / NETLIST).exists()


def test_failed_picture_leaves_layout_unfinished(project):
    render = project / "layout" / "render.py"
    original = render.read_text()
    render.write_text("raise RuntimeError('deliberate failure of the picture step')\n")
    result = make(project, "layout")
    assert result.returncode != 0
    assert "deliberate failure" in result.stdout + result.stderr
    assert not (project / PICTURE).exists()
    assert make(project, "-q", "layout").returncode != 0

    render.write_text(original)
    stamp = (project / GDS).stat().st_mtime_ns
    result = make(project, "layout")
    assert result.returncode == 0, result.stderr
    assert (project / PICTURE).is_file()
    assert (project / GDS).stat().st_mtime_ns == stamp


def test_pytest_with_nothing_collected_fails(project):
    assert make(project, "netlist").returncode == 0
    result = make(project, "-o", GDS, "pytest", env={"PYTEST_ADDOPTS": "-k no_such_test"})
    assert result.returncode != 0
    assert "deselected" in result.stdout
