# ==============================================================================
# test_benches.py : each testbench figure against a second calculation
# ==============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from aegle_size import benchpost, benchrun, otabench, spice

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "build" / "sizes.json"
NETLIST = ROOT / "build" / "netlist" / "ota.spice"

GM_RELATIVE     = 0.01
ROUT_RELATIVE   = 0.15
OFFSET_MV       = 0.01
SUPPLY_RELATIVE = 1e-4
SOLVER_RELATIVE = 0.05
SEED            = 5

# XP1 pulls OUT up and XN pulls it down, each through a cascode MW3 on MW2
OUTPUT_DEVICES = {"up": ("XP1.MW3", "XP1.MW2", "pmos"), "down": ("XN.MW3", "XN.MW2", "nmos")}


@pytest.fixture(scope="module")
def record():
    try:
        return json.loads(SIZES.read_text())
    except (OSError, ValueError) as error:
        pytest.fail(f"{SIZES}: {error}; run make sizes netlist")


def probe_lines(devices, values=("gm", "gmb", "gds", "ids")):
    lines = []
    for path, kind in devices:
        for value in values:
            name = f"{path}.{value}"
            lines += [f"let probe = {otabench.probe_device(path, kind)}[{value}]", f'echo "{name} = $&probe"']
    return lines


def probed(log, devices, values=("gm", "gmb", "gds", "ids")):
    return {f"{path}.{value}": spice.printed(log, f"{path}.{value}") for path, _ in devices for value in values}


def cascode(gm, gmb, gds_cascode, gds_source):
    """Resistance looking into a cascode's drain over its source device."""
    r3, r2 = 1 / gds_cascode, 1 / gds_source
    return r3 + r2 + (gm + gmb) * r3 * r2


# ------------------------------------------------------------------------------
# gm: dc bench against the ac bench at low frequency
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("span", [1.0, 0.1])
def test_dc_gm_meets_ac_gm(tmp_path, span):
    params = {"ibias_fraction": span}
    dc, _ = benchrun.run("dc", "tt", tmp_path / "dc", params)
    ac, _ = benchrun.run("ac", "tt", tmp_path / "ac", params)
    assert dc["gm_us"] == pytest.approx(ac["gm_us"], rel=GM_RELATIVE)


# ------------------------------------------------------------------------------
# Rout: dc bench against the output devices' conductances
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("out_delta_v", [-0.6, 0.0, 0.6])
def test_rout_meets_output_devices(tmp_path, out_delta_v):
    devices = [(path, kind) for pair in OUTPUT_DEVICES.values() for path in pair[:2] for kind in pair[2:]]
    figures, log = benchrun.run("dc", "tt", tmp_path, {"out_delta_v": out_delta_v},
                                extra=probe_lines(devices))
    values = probed(log, devices)
    legs = []
    for cascode_path, source_path, _ in OUTPUT_DEVICES.values():
        legs.append(cascode(values[f"{cascode_path}.gm"], values[f"{cascode_path}.gmb"],
                            values[f"{cascode_path}.gds"], values[f"{source_path}.gds"]))
    expected = 1 / sum(1 / leg for leg in legs)
    assert figures["rout_mohm"] == pytest.approx(expected / 1e6, rel=ROUT_RELATIVE)


# ------------------------------------------------------------------------------
# Offset: one sample of the dc bench against the transfer bench's null
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("span", [1.0, 0.1])
def test_offset_meets_transfer_null_on_one_seed(tmp_path, span):
    params = {"ibias_fraction": span}
    dc, _ = benchrun.run("dc", "tt", tmp_path / "dc", params, seed=SEED)
    transfer, _ = benchrun.run("transfer", "tt", tmp_path / "transfer", params, seed=SEED)
    plain, _ = benchrun.run("dc", "tt", tmp_path / "plain", params)
    assert dc["offset_mv"] == pytest.approx(transfer["null_mv"], abs=OFFSET_MV)
    # the seed draws mismatch: the sample's null lies well away from the plain one
    assert abs(dc["offset_mv"] - plain["offset_mv"]) > 10 * OFFSET_MV


def test_offset_sign_follows_a_shifted_input(tmp_path):
    # INP held 5 mV above INN moves the null by -5 mV of VID, but v(inp) - v(inn) stays
    plain, _ = benchrun.run("dc", "tt", tmp_path / "plain")
    shifted, _ = benchrun.run("dc", "tt", tmp_path / "shifted", {"input_delta_v": 0.005})
    assert shifted["offset_mv"] == pytest.approx(plain["offset_mv"], abs=OFFSET_MV)


# ------------------------------------------------------------------------------
# Supply: dc bench against the branch currents and the solver
# ------------------------------------------------------------------------------
def test_supply_meets_branch_currents(tmp_path, record):
    rows = otabench.view(record)
    from_vdd = [(path, kind) for path, kind, drain, _, source, _, _ in rows
                if kind == "pmos" and source == "VDD"]
    assert len(from_vdd) > 10
    figures, log = benchrun.run("dc", "tt", tmp_path, extra=probe_lines(from_vdd, ("ids",)))
    values = probed(log, from_vdd, ("ids",))
    sources_ua = record["ibias_top_ua"] + record["iref_ua"]
    branches_ua = 1e6 * sum(abs(value) for value in values.values()) + sources_ua
    assert figures["supply_current_ua"] == pytest.approx(branches_ua, rel=SUPPLY_RELATIVE)
    solver = next(row for row in record["constraints"] if row["name"] == "supply_current")
    assert figures["supply_current_ua"] == pytest.approx(solver["by_corner"]["tt"], rel=SOLVER_RELATIVE)


# ------------------------------------------------------------------------------
# Slope error: the tuning bench against the dc bench's gm at its points
# ------------------------------------------------------------------------------
def test_tuning_meets_dc_gm_at_both_ends(tmp_path):
    tuning, _ = benchrun.run("tuning", "tt", tmp_path / "tuning")
    top, _ = benchrun.run("dc", "tt", tmp_path / "top")
    bottom, _ = benchrun.run("dc", "tt", tmp_path / "bottom", {"ibias_fraction": 0.1})
    assert tuning["gm_top_us"] == pytest.approx(top["gm_us"], rel=GM_RELATIVE)
    assert tuning["gm_bottom_us"] == pytest.approx(bottom["gm_us"], rel=GM_RELATIVE)
    # a line through the origin cannot pass both ends of a gm that is not
    # proportional to IBIAS, so the slope error is at least half their mismatch
    ratio = (bottom["gm_us"] / 0.1) / top["gm_us"]
    assert tuning["slope_error_pct"] >= 100 * abs(ratio - 1) / (ratio + 1) / 2


# ------------------------------------------------------------------------------
# Full scale: the transfer bench against the solver's own bench
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("single", [0, 1])
def test_transfer_meets_otabench(tmp_path, record, single):
    drive = ("balanced", "single")[single]
    figures, _ = benchrun.run("transfer", "tt", tmp_path / "bench",
                              {"single_ended": single, "iref_fraction": otabench.IREF_FRACTION})
    own = otabench.transfer(record, NETLIST, "tt", "top", drive, tmp_path / "own")
    assert figures["null_mv"] == pytest.approx(1e3 * own["null_v"], abs=0.05)
    assert figures["full_scale_v"] == pytest.approx(own["full_scale_v"], abs=2 * otabench.TRANSFER_STEP_V)


# ------------------------------------------------------------------------------
# The runner
# ------------------------------------------------------------------------------
def test_unknown_parameter_fails():
    with pytest.raises(benchrun.RunError, match="takes no parameter"):
        benchrun.deck("dc", "tt", {"load_pf": 1})


def test_unknown_corner_fails():
    with pytest.raises(benchrun.RunError, match="no corner"):
        benchrun.deck("dc", "nokit_hot")


def test_overrides_follow_the_deck_defaults():
    text = benchrun.deck("dc", "tt", {"ibias_fraction": 0.1})
    assert text.index(".param ibias_fraction = 1.0") < text.index(".param ibias_fraction = 0.1")
    assert text.rstrip().endswith(".end")


def test_failed_post_fails_the_run(tmp_path):
    # a file that the deck wrote and that is gone leaves the post-processing short
    with pytest.raises(benchrun.RunError, match="dc at tt.*dc_small.txt"):
        benchrun.run("dc", "tt", tmp_path, extra=["shell rm dc_small.txt"])


def test_figures_are_the_post_scripts(tmp_path):
    assert set(benchpost.FIGURES) == {path.stem for path in (ROOT / "benches").glob("*.sp")} - {
        "attenuator", "ota_op"}
    assert np.isfinite(list(benchrun.run("tuning", "tt", tmp_path)[0].values())).all()


def test_drive_comes_from_beside_the_netlist(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(NETLIST.read_text())
    with pytest.raises(benchrun.RunError, match="no bench parameters beside the netlist"):
        benchrun.deck("dc", "tt", netlist=netlist)
    (tmp_path / "ota.param").write_text(".param vcm = 1.4\n")
    text = benchrun.deck("dc", "tt", netlist=netlist)
    assert f".include {tmp_path / 'ota.param'}" in text and "build/netlist/ota.param" not in text


def test_mismatch_sections_follow_the_corner():
    text = "\n".join(benchrun.deck("dc", "ss_hot", seed=3).splitlines()[:8])
    assert "mos_ss_mismatch" in text and ".option seed=3" in text and ".temp 125" in text
