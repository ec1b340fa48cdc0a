# ==============================================================================
# test_design.py : design input reader
# ==============================================================================

import pytest

from aegle_size import design

GOOD = """\
gm_top_us      = 50
tuning_span    = 10
linear_range_v = 0.6
load_pf        = 0.5
supply_v       = 3.3
common_mode_v  = 1.65
"""


def write(tmp_path, text):
    path = tmp_path / "ota.toml"
    path.write_text(text)
    return path


def test_embedded_default_loads():
    inputs = design.load()
    assert inputs.gm_top_us == 50
    assert inputs.supply_v == 3.3
    assert inputs.common_mode_v is None


def test_common_mode_left_out_is_the_solver_choice(tmp_path):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("common_mode_v"))
    assert design.load(write(tmp_path, text)).common_mode_v is None


def test_good_file_loads(tmp_path):
    assert design.load(write(tmp_path, GOOD)).load_pf == 0.5


def test_output_stage_is_the_baseline_unless_named(tmp_path):
    assert design.load(write(tmp_path, GOOD)).output_stage == "wilson"
    chosen = design.load(write(tmp_path, GOOD + 'output_stage = "wide_swing"\n'))
    assert chosen.output_stage == "wide_swing"


@pytest.mark.parametrize("text, message", [
    pytest.param(GOOD.replace("load_pf        = 0.5\n", ""), "missing input load_pf",
                 id="missing key"),
    pytest.param(GOOD.replace("= 10", '= "ten"'), "tuning_span .* is not a number",
                 id="non-number"),
    pytest.param(GOOD.replace("= 10", "= true"), "not a number", id="boolean"),
    pytest.param(GOOD.replace("= 0.5", "= -0.5"), "load_pf = -0.5 must be a positive number",
                 id="negative capacitance"),
    pytest.param(GOOD + "gm_bottom_us = 5\n", "unknown input gm_bottom_us", id="unknown key"),
    pytest.param(GOOD + "supply_v 3.3\n", "not valid TOML", id="garbled file"),
    pytest.param(GOOD.replace("= 10", "= 1"), "tuning_span = 1.0 must exceed 1", id="span of one"),
    pytest.param(GOOD.replace("= 1.65", "= 3.4"), "common_mode_v must lie below supply_v",
                 id="common mode above supply"),
    pytest.param(GOOD.replace("= 1.65", "= 3.3"), "common_mode_v must lie below supply_v",
                 id="common mode at the supply"),
    pytest.param(GOOD.replace("= 0.5", "= 0"), "load_pf = 0 must be a positive number",
                 id="zero capacitance"),
    pytest.param(GOOD.replace("= 10", "= 0.9999"), "tuning_span = 0.9999 must exceed 1",
                 id="span below one"),
    pytest.param(GOOD + 'output_stage = "cascode"\n', "output_stage = 'cascode' is none of wilson, wide_swing",
                 id="unknown output stage"),
    pytest.param(GOOD + "output_stage = 1\n", "output_stage = 1 is none of", id="output stage a number"),
    pytest.param(GOOD + 'dva_load = "resistor"\n', "dva_load = 'resistor' is none of diode, resistive",
                 id="unknown load"),
    pytest.param(GOOD + 'input_mirror = "cascode"\n', "input_mirror = 'cascode' is none of wilson, wide_swing",
                 id="unknown input mirror"),
])
def test_bad_file_fails(tmp_path, text, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(write(tmp_path, text))


def test_limits_just_inside_load(tmp_path):
    text = GOOD.replace("= 10", "= 1.0001").replace("= 1.65", "= 3.2999").replace("= 0.5", "= 1e-9")
    inputs = design.load(write(tmp_path, text))
    assert (inputs.tuning_span, inputs.common_mode_v, inputs.load_pf) == (1.0001, 3.2999, 1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        design.load(tmp_path / "absent.toml")


# ------------------------------------------------------------------------------
# Corners of the specification
# ------------------------------------------------------------------------------
def test_spec_corners_are_the_eleven():
    corners = design.spec_corners()
    assert len(corners) == 11
    assert corners[0] == ("tt", "tt", 27)
    assert ("fs_hot", "fs", 125) in corners


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no corner table"):
        design.spec_corners(tmp_path / "none.toml")


def test_limits_file_without_corners_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "analog"\n')
    with pytest.raises(design.DesignError, match="no corner table"):
        design.spec_corners(tmp_path / "limits.toml")
