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
    assert inputs.common_mode_v == 1.65


def test_good_file_loads(tmp_path):
    assert design.load(write(tmp_path, GOOD)).load_pf == 0.5


def test_missing_key_fails(tmp_path):
    text = GOOD.replace("load_pf        = 0.5\n", "")
    with pytest.raises(design.DesignError, match="missing input load_pf"):
        design.load(write(tmp_path, text))


def test_non_number_fails(tmp_path):
    text = GOOD.replace("= 10", '= "ten"')
    with pytest.raises(design.DesignError, match="tuning_span .* is not a number"):
        design.load(write(tmp_path, text))


def test_boolean_fails(tmp_path):
    text = GOOD.replace("= 10", "= true")
    with pytest.raises(design.DesignError, match="not a number"):
        design.load(write(tmp_path, text))


def test_negative_capacitance_fails(tmp_path):
    text = GOOD.replace("= 0.5", "= -0.5")
    with pytest.raises(design.DesignError, match="load_pf = -0.5 must be a positive number"):
        design.load(write(tmp_path, text))


def test_unknown_key_fails(tmp_path):
    with pytest.raises(design.DesignError, match="unknown input gm_bottom_us"):
        design.load(write(tmp_path, GOOD + "gm_bottom_us = 5\n"))


def test_garbled_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(write(tmp_path, GOOD + "supply_v 3.3\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        design.load(tmp_path / "absent.toml")


def test_span_of_one_fails(tmp_path):
    with pytest.raises(design.DesignError, match="tuning_span = 1.0 must exceed 1"):
        design.load(write(tmp_path, GOOD.replace("= 10", "= 1")))


def test_common_mode_above_supply_fails(tmp_path):
    with pytest.raises(design.DesignError, match="common_mode_v must lie below supply_v"):
        design.load(write(tmp_path, GOOD.replace("= 1.65", "= 3.4")))
