# ==============================================================================
# test_fullscale.py : null, slope and full-scale extraction
# ==============================================================================

import numpy as np
import pytest

from aegle_size.fullscale import FIT_POINTS, TransferError, analyse, interpolated, read_columns

STEP            = 1e-3
GRID            = np.round(np.arange(-1200, 1201) * STEP, 9)
CENTRE          = len(GRID) // 2
SHORT           = GRID[CENTRE - FIT_POINTS:CENTRE + FIT_POINTS + 1]
TANH_FULL_SCALE = 0.39946       # tanh(x) / x = 0.95


def scaled(vin, knee_pos, knee_neg, ratio):
    """Unit slope, then ratio times the line beyond each knee."""
    out = vin.copy()
    out[vin > knee_pos] *= ratio
    out[vin < -knee_neg] *= ratio
    return out


# ------------------------------------------------------------------------------
# Design-review finding 6: offset must not move the figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.0, 1e-3, -1e-3, 10e-3])
def test_tanh_offset_agrees_with_analytic(offset):
    transfer = analyse(GRID, np.tanh(GRID - offset))
    assert transfer.null_v == pytest.approx(offset, abs=1e-9)
    assert transfer.slope == pytest.approx(1.0, rel=1e-6)
    assert abs(transfer.full_scale_v - TANH_FULL_SCALE) <= STEP
    assert not transfer.bounded


def test_tanh_offsets_agree_within_one_step():
    figures = [analyse(GRID, np.tanh(GRID - offset)).full_scale_v
               for offset in (0.0, 1e-3, -1e-3, 10e-3)]
    assert max(figures) - min(figures) <= STEP


def test_null_between_grid_points():
    transfer = analyse(GRID, np.tanh(GRID - 0.4e-3))
    assert transfer.null_v == pytest.approx(0.4e-3, abs=1e-8)
    assert abs(transfer.full_scale_v - TANH_FULL_SCALE) <= STEP


def test_scaled_and_falling_transfer():
    transfer = analyse(GRID, -0.3 * np.tanh(GRID))
    assert transfer.slope == pytest.approx(-0.3, rel=1e-6)
    assert abs(transfer.full_scale_v - TANH_FULL_SCALE) <= STEP


# ------------------------------------------------------------------------------
# The 5% limit
# ------------------------------------------------------------------------------

def test_just_past_five_percent_trips():
    transfer = analyse(GRID, scaled(GRID, 0.5, 0.5, 0.949))
    assert transfer.full_scale_v == pytest.approx(0.501, abs=1e-9)
    assert not transfer.bounded


def test_just_inside_five_percent_holds():
    transfer = analyse(GRID, scaled(GRID, 0.5, 0.5, 0.951))
    assert transfer.full_scale_v == pytest.approx(1.2)
    assert transfer.bounded


# ------------------------------------------------------------------------------
# The smaller side sets the figure, in both orders
# ------------------------------------------------------------------------------

def test_positive_side_compresses_first():
    transfer = analyse(GRID, scaled(GRID, 0.3, 0.6, 0.9))
    assert transfer.full_scale_v == pytest.approx(0.301, abs=1e-9)


def test_negative_side_compresses_first():
    transfer = analyse(GRID, scaled(GRID, 0.6, 0.3, 0.9))
    assert transfer.full_scale_v == pytest.approx(0.301, abs=1e-9)


def test_one_side_bounded_other_tripped():
    out = np.where(GRID > 0.7, 0.9 * GRID, GRID)
    transfer = analyse(GRID, out)
    assert transfer.full_scale_v == pytest.approx(0.701, abs=1e-9)
    assert not transfer.bounded


# ------------------------------------------------------------------------------
# Garbled and missing inputs
# ------------------------------------------------------------------------------

def test_no_crossing_fails():
    with pytest.raises(TransferError, match="never crosses zero"):
        analyse(GRID, GRID + 2)


def test_two_crossings_fail():
    with pytest.raises(TransferError, match="more than once"):
        analyse(GRID, np.sin(8 * GRID))


def test_null_at_sweep_end_fails():
    with pytest.raises(TransferError, match="too close to the sweep's end"):
        analyse(GRID, GRID - 1.199)


# nulls on the grid need FIT_POINTS samples each side, nulls between points one fewer
@pytest.mark.parametrize("null", [1.192, -1.192, 1.1925, -1.1925])
def test_null_just_inside_sweep_end(null):
    transfer = analyse(GRID, GRID - null)
    assert transfer.null_v == pytest.approx(null, abs=1e-9)
    assert transfer.slope == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("null", [1.193, -1.193, 1.1935, -1.1935])
def test_null_just_past_sweep_end_fails(null):
    with pytest.raises(TransferError, match="too close to the sweep's end"):
        analyse(GRID, GRID - null)


def test_unsorted_input_fails():
    with pytest.raises(TransferError, match="not strictly rising"):
        analyse(GRID[::-1], GRID[::-1])


def test_not_finite_fails():
    out = GRID.copy()
    out[100] = np.nan
    with pytest.raises(TransferError, match="not finite"):
        analyse(GRID, out)


def test_short_sweep_fails():
    with pytest.raises(TransferError, match="needs 17"):
        analyse(GRID[:10], GRID[:10])


def test_shortest_sweep_holds():
    assert len(SHORT) == 2 * FIT_POINTS + 1
    transfer = analyse(SHORT, np.tanh(SHORT))
    assert transfer.null_v == 0.0
    assert transfer.slope == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("vin", [SHORT[1:], SHORT[:-1]])
def test_sweep_one_point_short_fails(vin):
    with pytest.raises(TransferError, match="sweep has 16 points, needs 17"):
        analyse(vin, np.tanh(vin - 0.5e-3))


def test_shape_mismatch_fails():
    with pytest.raises(TransferError, match="differ in shape"):
        analyse(GRID, GRID[:-1])


def test_zero_output_fails():
    with pytest.raises(TransferError, match="never crosses zero"):
        analyse(GRID, 0 * GRID)


# ------------------------------------------------------------------------------
# Touching or sitting at zero
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("out", [GRID ** 2, np.abs(GRID), -np.abs(GRID),
                                 np.where(np.abs(GRID) < 0.1, 0, GRID ** 2)],
                         ids=["square", "abs", "minus_abs", "square_dead_zone"])
def test_touching_zero_without_sign_change_fails(out):
    with pytest.raises(TransferError, match="never crosses zero"):
        analyse(GRID, out)


def test_dead_zone_fails():
    with pytest.raises(TransferError, match="sits at zero from -0.099 to 0.099 V"):
        analyse(GRID, np.where(np.abs(GRID) < 0.1, 0, GRID))


def test_one_zero_at_null_holds():
    out = np.tanh(GRID)
    assert np.count_nonzero(out == 0) == 1
    transfer = analyse(GRID, out)
    assert transfer.null_v == 0.0
    assert abs(transfer.full_scale_v - TANH_FULL_SCALE) <= STEP


def test_two_zeros_at_null_fail():
    out = np.tanh(GRID)
    out[CENTRE + 1] = 0.0
    with pytest.raises(TransferError, match="sits at zero from 0 to 0.001 V"):
        analyse(GRID, out)


def test_zero_span_away_from_null_fails():
    out = np.tanh(GRID)
    out[-5:] = 0.0
    with pytest.raises(TransferError, match="sits at zero from 1.196 to 1.2 V"):
        analyse(GRID, out)


def test_zero_touch_away_from_null_fails():
    out = np.tanh(GRID)
    out[0] = 0.0
    with pytest.raises(TransferError, match="touches zero at -1.2 V without crossing"):
        analyse(GRID, out)


# ------------------------------------------------------------------------------
# Slope at the null against the crossing and the chord
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign, direction", [(1, "rises"), (-1, "falls")])
def test_slope_against_crossing_fails(sign, direction):
    # a cubic fit to x**5 has a negative linear term
    with pytest.raises(TransferError, match=f"wrong sign, the output {direction}"):
        analyse(GRID, sign * GRID ** 5)


@pytest.mark.parametrize("sign", [1, -1])
def test_cubic_has_no_slope_fails(sign):
    with pytest.raises(TransferError, match="slope at the null"):
        analyse(GRID, sign * GRID ** 3)


def bent(slope, chord_ratio):
    """Exact cubic on SHORT, chord over the window chord_ratio times the slope."""
    half = SHORT[-1]
    return slope * (SHORT + (chord_ratio - 1) * SHORT ** 3 / half ** 2)


@pytest.mark.parametrize("slope", [1.0, -0.3])
@pytest.mark.parametrize("chord_ratio", [1.99, 0.51])
def test_slope_just_inside_chord_bound_holds(slope, chord_ratio):
    transfer = analyse(SHORT, bent(slope, chord_ratio))
    assert transfer.slope == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("slope", [1.0, -0.3])
@pytest.mark.parametrize("chord_ratio", [2.01, 0.49])
def test_slope_just_past_chord_bound_fails(slope, chord_ratio):
    with pytest.raises(TransferError, match="not within a factor of 2 of the chord"):
        analyse(SHORT, bent(slope, chord_ratio))


# ------------------------------------------------------------------------------
# Reading ngspice columns
# ------------------------------------------------------------------------------

def test_read_columns_round_trip(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text(" vid vout\n-1.0e-3 -2.0e-4\n 0.0 0.0\n 1.0e-3 2.0e-4\n")
    vid, vout = read_columns(path, ["vid", "vout"])
    assert list(vid) == [-1e-3, 0.0, 1e-3]
    assert list(vout) == [-2e-4, 0.0, 2e-4]


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(TransferError, match="No such file"):
        read_columns(tmp_path / "absent.txt", ["vid"])


def test_read_empty_file_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("")
    with pytest.raises(TransferError, match="empty"):
        read_columns(path, ["vid"])


def test_read_missing_column_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("vid v(va_p)\n0 0\n")
    with pytest.raises(TransferError, match="no column vout"):
        read_columns(path, ["vid", "vout"])


def test_read_garbled_number_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("vid vout\n0 0\n1e-3 2.0e-4x\n")
    with pytest.raises(TransferError, match=":3: not a number"):
        read_columns(path, ["vid", "vout"])


def test_read_short_line_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("vid vout\n0 0\n1e-3\n")
    with pytest.raises(TransferError, match=":3: 1 fields, expected 2"):
        read_columns(path, ["vid", "vout"])


# ------------------------------------------------------------------------------
# Interpolated crossing
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("knees", [(0.3005, 0.5), (0.5, 0.3005)])
def test_interpolated_crossing_between_grid_points_in_both_orders(knees):
    # half the slope past each knee: 5% below the line at knee / 0.9
    out = scaled(GRID, *knees, 1.0)
    for sign, knee in ((1, knees[0]), (-1, knees[1])):
        side = sign * GRID > knee
        out[side] = sign * (knee + 0.5 * (sign * GRID[side] - knee))
    transfer = analyse(GRID, out)
    assert transfer.full_scale_v == pytest.approx(0.3005 / 0.9 + STEP, abs=STEP)
    assert interpolated(GRID, out, transfer) == pytest.approx(0.3005 / 0.9, abs=1e-9)


def test_interpolated_keeps_a_bound():
    transfer = analyse(GRID, GRID.copy())
    assert transfer.bounded
    assert interpolated(GRID, GRID.copy(), transfer) == transfer.full_scale_v

