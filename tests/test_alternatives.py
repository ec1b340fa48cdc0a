# ==============================================================================
# test_alternatives.py : the feasibility study's alternatives, solver against ngspice
# ==============================================================================
#
# Each alternative is sized from the knobs' starting values with its design
# choice, written as a netlist, and its small-signal figures and loaded gm
# bandwidth at tt, 27 C are compared with ngspice runs of that netlist.

from dataclasses import asdict, replace
from pathlib import Path

import pytest

from aegle_size import circuit, design, ota, otabench, predict, sizing, tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
CHOICES = {"wide_swing": {"output_stage": "wide_swing"},
           "resistive": {"dva_load": "resistive"},
           "both": {"output_stage": "wide_swing", "dva_load": "resistive"},
           "input_mirror": {"output_stage": "wide_swing", "input_mirror": "wide_swing"}}
KNOBS = dict(sizing.KNOBS, vcm_v=1.5, mirror_n_vov_v=0.3, cascode_v=0.15, k=0.2, id_ua=40.0)


@pytest.fixture(scope="module", params=list(CHOICES))
def alternative(request, tmp_path_factory):
    baseline = {name: values[0] for name, values in design.CHOICES.items()}
    inputs = replace(design.load(), **dict(baseline, **CHOICES[request.param]))
    device_tables = tables.shared(TABLES)
    chosen = sizing.size_at(sizing.quantized(KNOBS), inputs, device_tables)
    setup = predict.setup_of(inputs)
    folder = tmp_path_factory.mktemp(request.param)
    netlist = folder / "ota.spice"
    netlist.write_text(ota.netlist(chosen.att, chosen.devices))
    record = {"common_mode_v": chosen.common_mode_v, "ibias_top_ua": predict.IBIAS_TOP_UA,
              "iref_ua": predict.IREF_UA, "span_fractions": setup.spans, "linear_range_v": setup.linear_range_v,
              "load_pf": 1e12 * setup.load_f, "attenuator": asdict(chosen.att),
              "devices": {key: asdict(value) for key, value in chosen.devices.items()}}
    figures = predict.predict_corner(chosen, circuit.Models(device_tables, "tt", 27), setup, full=False)
    return request.param, chosen, record, netlist, figures, folder


def test_alternative_netlist_holds_its_cells(alternative):
    name, chosen, _, netlist, _, _ = alternative
    text = netlist.read_text()
    assert (".subckt ota_mirror_nw " in text) == ("output_stage" in CHOICES[name])
    assert (".subckt ota_mirror_pw " in text) == ("input_mirror" in CHOICES[name])
    assert (".subckt ota_dva_r " in text) == ("dva_load" in CHOICES[name])
    assert (" rppd w=" in text) == ("dva_load" in CHOICES[name])


@pytest.mark.parametrize("span", ["top", "bottom"])
def test_alternative_small_signal_against_ngspice(alternative, span):
    name, _, record, netlist, figures, folder = alternative
    measured = otabench.small_signal(record, netlist, "tt", span, folder / f"small_{span}")
    predicted = figures["spans"][span]
    for key in ("eta", "av", "gm_us"):
        print(f"{name} {span} {key}: solver {predicted[key]:.4g}, ngspice {measured[key]:.4g}")
        assert predicted[key] == pytest.approx(measured[key], rel=0.05)


@pytest.mark.parametrize("label", ["top/iref0.85/balanced", "bottom/iref0.85/balanced"])
def test_alternative_loaded_response_against_ngspice(alternative, label):
    # These sizings leave the load's share of gm near the 0.708 of 3 dB, where
    # the band edge flips between 0 and the band (a listed miss of the
    # default); the share and the own -3 dB frequency are compared instead.
    name, _, record, netlist, figures, folder = alternative
    span, _, drive = label.split("/")
    measured = otabench.loaded_bandwidth(record, netlist, "tt", span, drive, 0.85, folder / f"loaded_{span}")
    own = figures["schematic_own_bandwidth_mhz"][label]
    share = figures["schematic_load_fraction"][label]
    print(f"{name} {label}: solver own {own:.4g} MHz at a share of {share:.3f}, "
          f"ngspice {measured['own_mhz']:.4g} MHz at {measured['plateau']:.3f}")
    assert own == pytest.approx(measured["own_mhz"], rel=0.15)
    assert share == pytest.approx(measured["plateau"], rel=0.1)
