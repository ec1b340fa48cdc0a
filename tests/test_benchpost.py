# ==============================================================================
# test_benchpost.py : figures of the whole-OTA testbenches from their files
# ==============================================================================

import math

import numpy as np
import pytest

from aegle_size import benchpost
from aegle_size.benchpost import PostError

TANH_FULL_SCALE = 0.39946       # tanh(x) / x = 0.95


def table(path, names, rows, append=False):
    """A file as ngspice's wrdata writes it, with wr_singlescale and wr_vecnames."""
    lines = [" ".join(f"{name:<17s}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    with open(path, "a" if append else "w") as handle:
        handle.write("\n".join(lines) + "\n")


def printed(path, **values):
    path.write_text("".join(f"{name} = {value:e}\n" for name, value in values.items()))


# ------------------------------------------------------------------------------
# dc
# ------------------------------------------------------------------------------
def newton(path, steps, gm=50e-6):
    """Newton steps as the dc deck appends them: three points, Io, slope, step."""
    for k, step in enumerate(steps):
        centre = 1e-3 * k
        rows = [[centre + d, gm * (centre + d), gm, step] for d in (-1e-4, 0.0, 1e-4)]
        table(path, ["v-sweep", "io", "slope", "step"], rows, append=k > 0)


def dc_run(folder, steps=(5e-4, 3e-10), supply=298e-6, vin=0.55e-3, io=-2e-14, gm=50.3e-6,
           gout=-3.3e-8, target=50e-6):
    newton(folder / "dc_newton.txt", steps)
    table(folder / "dc_null.txt", ["vdd", "supply", "vin", "io"], [[3.3, supply, vin, io]])
    table(folder / "dc_small.txt", ["frequency", "gm", "gout", "target"], [[1.0, gm, gout, target]])
    return folder


def test_dc_figures(tmp_path):
    figures = benchpost.dc_figures(dc_run(tmp_path))
    assert figures["supply_current_ua"] == pytest.approx(298.0)
    assert figures["offset_mv"] == pytest.approx(0.55)
    assert figures["gm_error_pct"] == pytest.approx(0.6)
    # Io falls as OUT rises, so a negative dIo/dV is a positive resistance
    assert figures["rout_mohm"] == pytest.approx(1 / 3.3e-8 / 1e6)


def test_dc_rising_output_current_gives_negative_rout(tmp_path):
    assert benchpost.dc_figures(dc_run(tmp_path, gout=3.3e-8))["rout_mohm"] < 0


def test_dc_gm_below_target_is_negative_error(tmp_path):
    assert benchpost.dc_figures(dc_run(tmp_path, gm=45e-6))["gm_error_pct"] == pytest.approx(-10)


@pytest.mark.parametrize("last, settled", [(0.99e-7, True), (1.01e-7, False)])
def test_dc_last_step_limit(tmp_path, last, settled):
    folder = dc_run(tmp_path, steps=(5e-4, last))
    if settled:
        benchpost.dc_figures(folder)
    else:
        with pytest.raises(PostError, match="null search stopped"):
            benchpost.dc_figures(folder)


@pytest.mark.parametrize("count, settled", [(benchpost.NEWTON_STEPS, True), (benchpost.NEWTON_STEPS + 1, False)])
def test_dc_step_count_limit(tmp_path, count, settled):
    folder = dc_run(tmp_path, steps=[1e-3] * (count - 1) + [1e-9])
    if settled:
        benchpost.dc_figures(folder)
    else:
        with pytest.raises(PostError, match="Newton steps"):
            benchpost.dc_figures(folder)


@pytest.mark.parametrize("io, settled", [(0.99e-6 * 50.3e-6, True), (1.01e-6 * 50.3e-6, False)])
def test_dc_residue_at_null_limit(tmp_path, io, settled):
    folder = dc_run(tmp_path, io=io)
    if settled:
        benchpost.dc_figures(folder)
    else:
        with pytest.raises(PostError, match="at the null"):
            benchpost.dc_figures(folder)


def test_dc_step_of_two_points_fails(tmp_path):
    folder = dc_run(tmp_path)
    table(folder / "dc_newton.txt", ["v-sweep", "io", "slope", "step"],
          [[0.0, 0.0, 5e-5, 1e-9], [1e-4, 5e-9, 5e-5, 1e-9]])
    with pytest.raises(PostError, match="2 points"):
        benchpost.dc_figures(folder)


def test_dc_flat_output_fails(tmp_path):
    folder = dc_run(tmp_path)
    newton(folder / "dc_newton.txt", [1e-9], gm=0.0)
    with pytest.raises(PostError, match="no slope"):
        benchpost.dc_figures(folder)


@pytest.mark.parametrize("name", ["dc_newton.txt", "dc_null.txt", "dc_small.txt"])
def test_dc_missing_file_fails(tmp_path, name):
    folder = dc_run(tmp_path)
    (folder / name).unlink()
    with pytest.raises(PostError, match="No such file"):
        benchpost.dc_figures(folder)


@pytest.mark.parametrize("name", ["dc_newton.txt", "dc_null.txt", "dc_small.txt"])
def test_dc_garbled_file_fails(tmp_path, name):
    folder = dc_run(tmp_path)
    with open(folder / name, "a") as handle:
        handle.write(" 1.0e-3 nan-ish 2\n")
    with pytest.raises(PostError):
        benchpost.dc_figures(folder)


def test_dc_not_finite_fails(tmp_path):
    with pytest.raises(PostError, match="not finite"):
        benchpost.dc_figures(dc_run(tmp_path, supply=math.nan))


# ------------------------------------------------------------------------------
# tuning
# ------------------------------------------------------------------------------
IBIAS = 10e-6 * np.logspace(-1, 0, 10)


def tuning_run(folder, gm, ibias=IBIAS, points=None):
    for k, (current, value) in enumerate(zip(ibias, gm)):
        table(folder / "tuning.txt", ["frequency", "ibias", "gm"], [[1.0, current, value]], append=k > 0)
    printed(folder / "tuning_points.txt", points=len(ibias) if points is None else points)
    return folder


def test_slope_error_of_a_line_is_zero():
    assert benchpost.slope_error(IBIAS, 5.0 * IBIAS)[0] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("gm, worst", [([1.0, 2.2], 100 * 0.08 / 1.08), ([1.1, 2.0], 100 * 0.08 / 1.02)])
def test_slope_error_worst_in_both_orders(gm, worst):
    # a line through the origin fitted to (1, gm0), (2, gm1): slope (gm0 + 2 gm1) / 5
    error, slope = benchpost.slope_error([1.0, 2.0], gm)
    assert slope == pytest.approx((gm[0] + 2 * gm[1]) / 5)
    assert error == pytest.approx(worst)


def test_tuning_figures(tmp_path):
    gm = 5.0 * IBIAS
    gm[0] *= 1.1
    figures = benchpost.tuning_figures(tuning_run(tmp_path, gm))
    slope = np.dot(IBIAS, gm) / np.dot(IBIAS, IBIAS)
    assert figures["slope_error_pct"] == pytest.approx(100 * (gm[0] / (slope * IBIAS[0]) - 1))
    assert figures["gm_top_us"] == pytest.approx(1e6 * gm[-1])


def test_tuning_zero_gm_everywhere_fails(tmp_path):
    with pytest.raises(PostError, match="zero at every point"):
        benchpost.tuning_figures(tuning_run(tmp_path, np.zeros(10)))


def test_tuning_short_of_its_points_fails(tmp_path):
    with pytest.raises(PostError, match="9 IBIAS points written, expected 10"):
        benchpost.tuning_figures(tuning_run(tmp_path, 5.0 * IBIAS[:9], ibias=IBIAS[:9], points=10))


@pytest.mark.parametrize("span, holds", [(10.0, True), (10.01, False)])
def test_tuning_span_limit(tmp_path, span, holds):
    ibias = 1e-6 * np.logspace(0, math.log10(span), 10)
    folder = tuning_run(tmp_path, 5.0 * ibias, ibias=ibias)
    if holds:
        benchpost.tuning_figures(folder)
    else:
        with pytest.raises(PostError, match="expected 10:1"):
            benchpost.tuning_figures(folder)


def test_tuning_falling_ibias_fails(tmp_path):
    with pytest.raises(PostError, match="positive and rising"):
        benchpost.slope_error(IBIAS[::-1], 5.0 * IBIAS[::-1])


def test_tuning_missing_points_file_fails(tmp_path):
    folder = tuning_run(tmp_path, 5.0 * IBIAS)
    (folder / "tuning_points.txt").unlink()
    with pytest.raises(PostError, match="No such file"):
        benchpost.tuning_figures(folder)


def test_tuning_garbled_points_fails(tmp_path):
    folder = tuning_run(tmp_path, 5.0 * IBIAS)
    (folder / "tuning_points.txt").write_text("points = ten\n")
    with pytest.raises(PostError, match="not a number"):
        benchpost.tuning_figures(folder)


# ------------------------------------------------------------------------------
# transfer
# ------------------------------------------------------------------------------
def transfer_run(folder, end=1.5, step=2e-3, out=np.tanh, cut=0):
    """Both halves of the sweep as the transfer deck writes them, each from Vid = 0 outward."""
    folder.mkdir(parents=True, exist_ok=True)
    up = np.linspace(0, end, round(end / step) + 1)
    if cut:
        up = up[:-cut]
    for name, vin in (("transfer_up.txt", up), ("transfer_down.txt", -np.linspace(0, end, round(end / step) + 1))):
        table(folder / name, ["v-sweep", "vin", "io"], [[v, v, 1e-5 * out(v)] for v in vin])
    printed(folder / "transfer_sweep.txt", sweep_end=end, sweep_step=step)
    return folder


def test_transfer_interpolates_the_crossing(tmp_path):
    # the grid's own point lies up to a step past the crossing
    figures = benchpost.transfer_figures(transfer_run(tmp_path))
    assert figures["full_scale_v"] == pytest.approx(TANH_FULL_SCALE, abs=2e-4)
    assert figures["null_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["gm_us"] == pytest.approx(10, rel=1e-4)


@pytest.mark.parametrize("step, holds", [(5e-3, True), (5.01e-3, False)])
def test_transfer_step_limit(tmp_path, step, holds):
    folder = transfer_run(tmp_path, end=1.503, step=step)
    if holds:
        assert benchpost.transfer_figures(folder)["full_scale_v"] == pytest.approx(TANH_FULL_SCALE, abs=1e-3)
    else:
        with pytest.raises(PostError, match="5 mV or less"):
            benchpost.transfer_figures(folder)


def test_transfer_cut_short_fails(tmp_path):
    with pytest.raises(PostError, match="sweep up stopped after 750 of 751"):
        benchpost.transfer_figures(transfer_run(tmp_path, cut=1))


def test_transfer_without_crossing_in_sweep_gives_no_figure(tmp_path):
    with pytest.raises(PostError, match="so no figure"):
        benchpost.transfer_figures(transfer_run(tmp_path, end=0.3))


@pytest.mark.parametrize("knees", [(0.3, 0.5), (0.5, 0.3)])
def test_transfer_nearer_side_in_both_orders(tmp_path, knees):
    positive, negative = knees

    def bent(v):
        limit = positive if v > 0 else negative
        return v if abs(v) <= limit else math.copysign(limit + 0.5 * (abs(v) - limit), v)

    # 5% below the line where limit + (x - limit) / 2 = 0.95 x, x = limit / 0.9
    figures = benchpost.transfer_figures(transfer_run(tmp_path, out=bent))
    assert figures["full_scale_v"] == pytest.approx(0.3 / 0.9, abs=1e-6)


def test_transfer_missing_sweep_file_fails(tmp_path):
    folder = transfer_run(tmp_path)
    (folder / "transfer_sweep.txt").unlink()
    with pytest.raises(PostError, match="No such file"):
        benchpost.transfer_figures(folder)


def test_transfer_garbled_fails(tmp_path):
    folder = transfer_run(tmp_path)
    with open(folder / "transfer_up.txt", "a") as handle:
        handle.write("1.5 x 2\n")
    with pytest.raises(PostError):
        benchpost.transfer_figures(folder)


# ------------------------------------------------------------------------------
# ac
# ------------------------------------------------------------------------------
FREQUENCY = np.logspace(3, 11, 8 * 40 + 1)


def response(frequency, low=1e4, high=40e6, q=None):
    """Load current over gm Vid: a high-pass edge at low, then one pole or a pair at high."""
    s = 1j * frequency
    rise = (s / low) / (1 + s / low)
    fall = 1 / (1 + s / high) if q is None else 1 / (1 + s / (q * high) + (s / high) ** 2)
    return np.abs(rise * fall)


def ac_run(folder, ratio, gm=50e-6, frequency=FREQUENCY, points=40):
    table(folder / "ac_gm.txt", ["frequency", "gm"], [[10.0, gm]])
    table(folder / "ac.txt", ["frequency", "iload", "vid"],
          [[f, gm * r, 1.0] for f, r in zip(frequency, ratio)])
    printed(folder / "ac_points.txt", points=points)
    return folder


def test_ac_one_pole_edge(tmp_path):
    figures = benchpost.ac_figures(ac_run(tmp_path, response(FREQUENCY)))
    assert figures["gm_bandwidth_mhz"] == pytest.approx(40, rel=0.01)
    assert figures["gm_peaking_db"] == pytest.approx(0, abs=0.01)


def test_ac_peaking_is_reported(tmp_path):
    # a pair at Q = 1.2 peaks by 20 log10(Q / sqrt(1 - 1 / (4 Q^2))) = 2.41 dB, inside 3 dB
    q = 1.2
    peak = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    figures = benchpost.ac_figures(ac_run(tmp_path, response(FREQUENCY, q=q)))
    assert figures["gm_peaking_db"] == pytest.approx(peak, abs=0.05)
    assert 0 < figures["gm_bandwidth_mhz"] < 80


def test_ac_wrong_point_count_fails(tmp_path):
    with pytest.raises(PostError, match="frequencies, expected 321"):
        benchpost.ac_figures(ac_run(tmp_path, response(FREQUENCY[:-1]), frequency=FREQUENCY[:-1]))


def test_ac_zero_gm_fails(tmp_path):
    with pytest.raises(PostError, match="short-circuit gm"):
        benchpost.ac_figures(ac_run(tmp_path, response(FREQUENCY), gm=0.0))


def test_ac_missing_file_fails(tmp_path):
    folder = ac_run(tmp_path, response(FREQUENCY))
    (folder / "ac_gm.txt").unlink()
    with pytest.raises(PostError, match="No such file"):
        benchpost.ac_figures(folder)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_main_prints_figures(tmp_path, capsys):
    assert benchpost.main(["dc", str(dc_run(tmp_path))]) == 0
    assert "offset_mv = 0.55\n" in capsys.readouterr().out


def test_main_fails_on_a_bad_run(tmp_path, capsys):
    assert benchpost.main(["ac", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "post ac" in out.err


def test_main_refuses_an_unknown_bench(capsys):
    assert benchpost.main(["noise"]) == 2


def folded(v):
    """tanh that turns back through zero beyond 1.3 V, as with INP near a rail."""
    return np.tanh(v) - (v > 1.3) * 8 * (v - 1.3)


def test_transfer_fold_back_beyond_the_null_keeps_the_figure(tmp_path):
    plain = benchpost.transfer_figures(transfer_run(tmp_path / "plain"))
    figures = benchpost.transfer_figures(transfer_run(tmp_path, out=folded))
    assert figures["zero_crossings"] == 2 and plain["zero_crossings"] == 1
    assert figures["full_scale_v"] == pytest.approx(plain["full_scale_v"])
    assert figures["null_mv"] == pytest.approx(plain["null_mv"], abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_transfer_null_is_the_crossing_nearest_zero_in_both_orders(tmp_path, sign):
    figures = benchpost.transfer_figures(transfer_run(tmp_path, out=lambda v: folded(sign * v)))
    assert figures["null_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["full_scale_v"] == pytest.approx(TANH_FULL_SCALE, abs=2e-4)


def test_transfer_down_half_cut_short_fails(tmp_path):
    folder = transfer_run(tmp_path)
    lines = (folder / "transfer_down.txt").read_text().splitlines()
    (folder / "transfer_down.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(PostError, match="sweep down stopped after 750 of 751"):
        benchpost.transfer_figures(folder)
