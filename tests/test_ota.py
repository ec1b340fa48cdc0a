# ==============================================================================
# test_ota.py : OTA netlist structure, sizes record and bench errors
# ==============================================================================

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from aegle_size import ota, otabench, spice

ROOT = Path(__file__).resolve().parents[1]
CASE_SIZES = ROOT / "tests" / "cases" / "ota_sizes.json"
BUILT_SIZES = ROOT / "build" / "sizes.json"
BUILT_NETLIST = ROOT / "build" / "netlist" / "ota.spice"
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "rppd"}


def case_record():
    return json.loads(CASE_SIZES.read_text())


def write_record(tmp_path, record):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(record))
    return path


@pytest.fixture(params=["case", "built"])
def netlist(request, case_netlist):
    """A netlist and the sizes record it was written from."""
    if request.param == "case":
        return case_netlist, CASE_SIZES
    for path in (BUILT_SIZES, BUILT_NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make sizes netlist")
    return BUILT_NETLIST, BUILT_SIZES


# ------------------------------------------------------------------------------
# Netlist reader for the tests
# ------------------------------------------------------------------------------

def subcircuits(text):
    """{cell: (ports, lines)} of every .subckt block, lines outside any block under None."""
    cells, name = {None: ([], [])}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1]
            cells[name] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            name = None
        else:
            cells[name][1].append(fields)
    return cells


def flatten(text, top="ota"):
    """(path, model, d, g, s, b) of every device under the top cell, nets named as ota.flat()."""
    cells = subcircuits(text)
    rows = []

    def expand(cell, mapping, prefix):
        for fields in cells[cell][1]:
            if any("=" in field for field in fields):
                # an rppd holds two ends and the substrate, which the flat view repeats
                nets = fields[1:4] + fields[3:4] if fields[4] == "rppd" else fields[1:5]
                d, g, s, b = (mapping.get(net, f"{prefix}.{net}" if prefix else net) for net in nets)
                rows.append((f"{prefix}.{fields[0][1:]}", fields[5 if fields[4] != "rppd" else 4], d, g, s, b))
            else:
                ports, _ = cells[fields[-1]]
                nets = [mapping.get(net, net) for net in fields[1:-1]]
                expand(fields[-1], dict(zip(ports, nets)), fields[0])

    ports, _ = cells[top]
    expand(top, {port: port for port in ports}, "")
    return rows


# ------------------------------------------------------------------------------
# Netlist structure
# ------------------------------------------------------------------------------

def problems(text):
    """Every way in which a netlist breaks the rules of the OTA's netlist."""
    found = []
    cells = subcircuits(text)
    if "ota" not in cells:
        return ["no top cell ota"]
    if cells["ota"][0] != list(ota.PORTS):
        found.append(f"top cell ports {' '.join(cells['ota'][0])}")
    if cells.pop(None)[1]:
        found.append("element lines outside any subcircuit")
    for cell, (_, lines) in cells.items():
        for fields in lines:
            if fields[0][0] not in "Xx":
                found.append(f"{cell}: {fields[0]} is not a kit device or cell")
            if any(field.lower().startswith("m=") for field in fields):
                found.append(f"{cell}: {fields[0]} has a multiplier")
    try:
        rows = flatten(text)
    except (KeyError, IndexError) as error:
        return found + [f"cannot flatten ({error!r})"]
    for path, model, _, _, source, bulk in rows:
        if model not in MODELS:
            found.append(f"{path} is a {model}")
        elif MODELS[model] == "pmos" and source != "VDD" and bulk != source:
            found.append(f"{path} has its bulk on {bulk}, its source on {source}")
    return found


def test_netlist_keeps_its_rules(netlist):
    text = netlist[0].read_text()
    assert problems(text) == []
    assert {"sg13_hv_nmos", "sg13_hv_pmos"} <= {row[1] for row in flatten(text)} <= set(MODELS)
    assert [row for row in flatten(text) if row[1] == "sg13_hv_pmos" and row[4] != "VDD"]


@pytest.mark.parametrize("old, new, problem", [
    (".subckt ota VDD VSS INP INN OUT IBIAS IREF", ".subckt ota VDD VSS INN INP OUT IBIAS IREF",
     "top cell ports VDD VSS INN INP"),
    ("sg13_hv_nmos w=10u l=20u ng=2", "sg13_lv_nmos w=10u l=20u ng=2", "XDVA.MA1 is a sg13_lv_nmos"),
    ("sg13_hv_nmos w=10u l=20u ng=2", "sg13_hv_nmos w=10u l=20u ng=2 m=2", "XMA1 has a multiplier"),
    ("XMW3 OUT IN B B sg13_hv_pmos", "XMW3 OUT IN B VDD sg13_hv_pmos",
     "XP1.MW3 has its bulk on VDD, its source on XP1.B"),
    ("XMB3 PB PB VDD VDD sg13_hv_pmos", "XMB3 PB PB VDD PB sg13_hv_pmos", ""),
    (".ends\n\n.subckt ota ", ".ends\nR1 VDD VSS 1k\n\n.subckt ota ", "outside any subcircuit"),
    ("XMA0 SA IBIAS VSS VSS sg13_hv_nmos", "MA0 SA IBIAS VSS VSS sg13_hv_nmos", "MA0 is not a kit device"),
    (".subckt ota VDD", ".subckt ota_top VDD", "no top cell ota"),
    ("XN VSS NIN OUT ota_mirror_n", "XN VSS NIN OUT ota_mirror_q", "cannot flatten"),
], ids=["ports", "model", "multiplier", "pmos bulk", "pmos on vdd", "outside", "primitive", "no top",
        "unknown cell"])
def test_netlist_rule_breaks_are_found(case_netlist, old, new, problem):
    text = case_netlist.read_text()
    assert old in text
    found = problems(text.replace(old, new))
    if problem:
        assert [line for line in found if problem in line], found
    else:
        assert found == []


def test_netlist_devices_follow_flat_view(netlist):
    path, sizes = netlist
    expected = [(name, ota.MODELS[kind], d, g, s, b)
                for name, kind, d, g, s, b, _ in otabench.view(json.loads(sizes.read_text()))]
    assert flatten(path.read_text()) == expected


def test_ngspice_reads_netlist(netlist, tmp_path):
    path, sizes = netlist
    vcm, ibias_ua, iref_ua = otabench.conditions(json.loads(sizes.read_text()), "top")
    resistors = spice.has_resistors(path.read_text())
    lines = ["* ota netlist read check", *spice.header(resistors=resistors), f".include {path}",
             "VDD vdd 0 {vdd}", "VSS vss 0 0", f"VINP inp 0 {vcm:g}", f"VINN inn 0 {vcm:g}",
             f"VOUT out 0 {vcm:g}", f"IBIAS vdd ibias {ibias_ua:g}u", f"IREF vdd iref {iref_ua:g}u",
             "XOTA vdd vss inp inn out ibias iref ota",
             ".control", *spice.control_preamble(resistors), "op", "print v(xota.va_p)", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", tmp_path, "read")
    assert vcm < spice.printed(log, "v(xota.va_p)") < 3.3


def test_built_netlist_is_written_from_built_record():
    if not BUILT_SIZES.is_file() or not BUILT_NETLIST.is_file():
        pytest.fail(f"{BUILT_SIZES} or {BUILT_NETLIST} is missing: run make sizes netlist")
    att, devices, _ = ota.read(BUILT_SIZES)
    assert BUILT_NETLIST.read_text() == ota.netlist(att, devices)


# ------------------------------------------------------------------------------
# Sizes record errors
# ------------------------------------------------------------------------------

def test_read_missing_record_fails(tmp_path):
    with pytest.raises(ota.RecordError, match="absent.json: no sizes"):
        ota.read(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ['{"attenuator": {', "", "[1, 2]"], ids=["cut", "empty", "list"])
def test_read_garbled_record_fails(tmp_path, text):
    path = tmp_path / "sizes.json"
    path.write_text(text)
    with pytest.raises(ota.RecordError, match="not a sizes record"):
        ota.read(path)


def test_read_record_without_attenuator_fails(tmp_path):
    record = case_record()
    del record["attenuator"]
    with pytest.raises(ota.RecordError, match="not a sizes record"):
        ota.read(write_record(tmp_path, record))


@pytest.mark.parametrize("value", [None, "1.5 V"])
def test_read_record_without_a_common_mode_fails(tmp_path, value):
    record = case_record()
    if value is None:
        del record["common_mode_v"]
    else:
        record["common_mode_v"] = value
    with pytest.raises(ota.RecordError, match="not a sizes record"):
        ota.read(write_record(tmp_path, record))


def test_record_missing_device_fails(tmp_path):
    record = case_record()
    del record["devices"]["ota_pair.MI2"]
    att, devices, _ = ota.read(write_record(tmp_path, record))
    with pytest.raises(ota.RecordError, match="no size for ota_pair.MI2"):
        ota.netlist(att, devices)
    with pytest.raises(ota.RecordError, match="no size for ota_pair.MI2"):
        ota.flat(att, devices)


def wide_swing_record(pmos=False):
    """The case record with its NMOS output, and its PMOS mirrors if asked, in the wide-swing cells."""
    record = case_record()
    devices = {key.replace("ota_mirror_n.", "ota_mirror_nw."): value for key, value in record["devices"].items()}
    devices["ota_cascode_n.MC1"] = dict(devices["ota_bias.MB3"])
    devices["ota_cascode_n.MC2"] = {"kind": "nmos", "finger_um": 1.0, "fingers": 1, "l_um": 2.0}
    if pmos:
        devices = {key.replace("ota_mirror_p.", "ota_mirror_pw."): value for key, value in devices.items()}
        devices["ota_cascode_p.MC1"] = dict(devices["ota_bias.MB1"])
        devices["ota_cascode_p.MC2"] = {"kind": "pmos", "finger_um": 1.0, "fingers": 1, "l_um": 2.0}
    record["devices"] = devices
    return record


def test_wide_swing_record_writes_its_own_cells(tmp_path):
    att, devices, _ = ota.read(write_record(tmp_path, wide_swing_record()))
    assert ota.output_stage(devices) == "wide_swing" and ota.input_mirror(devices) == "wilson"
    cells = subcircuits(ota.netlist(att, devices))
    assert {"ota_mirror_nw", "ota_cascode_n", "ota_mirror_p"} <= set(cells)
    assert not {"ota_mirror_n", "ota_mirror_pw", "ota_cascode_p"} & set(cells)
    top = {fields[0]: fields[1:] for fields in cells["ota"][1]}
    assert top["XN"] == ["VSS", "NIN", "OUT", "VC", "ota_mirror_nw"]
    assert top["XCN"] == ["VDD", "VSS", "PB", "VC", "ota_cascode_n"]
    rows = {row[0]: row[1:6] for row in ota.flat(att, devices)}
    # the cascodes' gates on VC, the mirror devices' gates on the input
    assert rows["XN.MW3"] == ("nmos", "OUT", "VC", "XN.B", "VSS")
    assert rows["XN.MW1"][2] == rows["XN.MW2"][2] == "NIN"
    assert rows["XCN.MC2"] == ("nmos", "VC", "VC", "VSS", "VSS")


def test_wide_swing_input_mirror_writes_its_own_cells(tmp_path):
    att, devices, _ = ota.read(write_record(tmp_path, wide_swing_record(pmos=True)))
    assert ota.input_mirror(devices) == "wide_swing"
    cells = subcircuits(ota.netlist(att, devices))
    top = {fields[0]: fields[1:] for fields in cells["ota"][1]}
    assert top["XP1"] == ["VDD", "DP", "OUT", "VCP", "ota_mirror_pw"]
    assert top["XP2"] == ["VDD", "DN", "NIN", "VCP", "ota_mirror_pw"]
    assert top["XCP"] == ["VDD", "VSS", "IBIAS", "VCP", "ota_cascode_p"]
    rows = {row[0]: row[1:6] for row in ota.flat(att, devices)}
    # the pair's drain is one Vsg below VDD, the cascodes in wells on their sources
    assert rows["XP1.MW1"] == ("pmos", "XP1.C", "DP", "VDD", "VDD")
    assert rows["XP1.MW3"] == ("pmos", "OUT", "VCP", "XP1.B", "XP1.B")


def test_record_of_both_output_stages_fails(tmp_path):
    record = wide_swing_record()
    record["devices"]["ota_mirror_n.MW1"] = record["devices"]["ota_mirror_nw.MW1"]
    att, devices, _ = ota.read(write_record(tmp_path, record))
    with pytest.raises(ota.RecordError, match="both ota_mirror_n and ota_mirror_nw"):
        ota.netlist(att, devices)


def test_wide_swing_record_missing_its_cascode_bias_fails(tmp_path):
    record = wide_swing_record()
    del record["devices"]["ota_cascode_n.MC2"]
    att, devices, _ = ota.read(write_record(tmp_path, record))
    with pytest.raises(ota.RecordError, match="no size for ota_cascode_n.MC2"):
        ota.flat(att, devices)


def test_cascode_bias_without_its_mirror_fails(tmp_path):
    record = case_record()
    record["devices"]["ota_cascode_p.MC1"] = dict(record["devices"]["ota_bias.MB1"])
    att, devices, _ = ota.read(write_record(tmp_path, record))
    with pytest.raises(ota.RecordError, match="sizes ota_cascode_p, which no instance places"):
        ota.netlist(att, devices)


def test_record_with_wrong_kind_fails(tmp_path):
    record = case_record()
    record["devices"]["ota_dva.MA3"]["kind"] = "nmos"
    att, devices, _ = ota.read(write_record(tmp_path, record))
    with pytest.raises(ota.RecordError, match="ota_dva.MA3 is a pmos, the record says nmos"):
        ota.flat(att, devices)


def test_record_with_garbled_device_fails(tmp_path):
    record = case_record()
    record["devices"]["ota_dva.MA3"]["width"] = 2.0
    with pytest.raises(ota.RecordError, match="not a sizes record"):
        ota.read(write_record(tmp_path, record))


# ------------------------------------------------------------------------------
# Bench conditions and view
# ------------------------------------------------------------------------------

def test_internal_nets_leave_out_held_nets():
    nets = otabench.internal_nets(otabench.view(case_record()))
    assert sorted(nets) == sorted([
        "VA_P", "VA_N", "VB_P", "VB_N", "XDVA.SA", "IBIAS", "IREF", "PB", "DP", "DN", "XPAIR.SI",
        "XP1.B", "XP1.C", "XP2.B", "XP2.C", "NIN", "XN.B", "XN.C"])


def test_span_conditions():
    record = case_record()
    assert otabench.conditions(record, "top") == (1.5, 10.0, 10.0)
    assert otabench.conditions(record, "bottom") == pytest.approx((1.5, 1.0, 10.0))


@pytest.mark.parametrize("measure", [
    lambda record, netlist, folder: otabench.small_signal(record, netlist, "tt", "top", folder),
    lambda record, netlist, folder: otabench.poles(record, netlist, "top", folder),
    lambda record, netlist, folder: otabench.margins(record, netlist, "balanced_0", "top", folder),
], ids=["small_signal", "poles", "margins"])
def test_record_without_common_mode_fails(case_netlist, tmp_path, measure):
    record = case_record()
    del record["common_mode_v"]
    with pytest.raises(otabench.BenchError, match="sizes record has no common_mode_v"):
        measure(record, case_netlist, tmp_path)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("value", ["1.5", 0, -1.5, float("nan"), True, None])
def test_garbled_common_mode_fails(value):
    record = case_record()
    record["common_mode_v"] = value
    with pytest.raises(otabench.BenchError, match="common_mode_v = .* is not a positive number"):
        otabench.conditions(record, "top")


@pytest.mark.parametrize("key", ["ibias_top_ua", "iref_ua"])
def test_record_without_bias_fails(key):
    record = case_record()
    del record[key]
    with pytest.raises(otabench.BenchError, match=f"sizes record has no {key}"):
        otabench.conditions(record, "bottom")


def test_record_without_devices_fails():
    record = case_record()
    del record["devices"]
    with pytest.raises(otabench.BenchError, match="no sizes"):
        otabench.view(record)


def test_unknown_span_corner_and_case_fail(case_netlist, tmp_path):
    record = case_record()
    with pytest.raises(otabench.BenchError, match="no span 'middle'"):
        otabench.conditions(record, "middle")
    with pytest.raises(otabench.BenchError, match="no corner 'tt_warm'"):
        otabench.small_signal(record, case_netlist, "tt_warm", "top", folder=tmp_path)
    with pytest.raises(otabench.BenchError, match=re.escape("no drive case 'single_+0.7'")):
        otabench.margins(record, case_netlist, "single_+0.7", folder=tmp_path)


@pytest.mark.parametrize("net", ["OUT", "VDD", "XDVA.SB", "va_p"])
def test_net_outside_the_view_fails(case_netlist, net):
    with pytest.raises(otabench.BenchError, match=f"no internal net '{re.escape(net)}'"):
        otabench.pole_deck(case_record(), case_netlist, net, "top")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(otabench.BenchError, match="absent.spice: no netlist"):
        otabench.small_signal(case_record(), tmp_path / "absent.spice", "tt", "top", folder=tmp_path)


def test_probe_copy_of_missing_cell_fails(tmp_path, case_netlist):
    cut = tmp_path / "ota.spice"
    cut.write_text(case_netlist.read_text().replace(".subckt ota_mirror_n", ".subckt ota_mirror_x"))
    with pytest.raises(otabench.BenchError, match="no complete subcircuit ota_mirror_n"):
        otabench.pole_deck(case_record(), cut, "XN.B", "top")


def test_probe_copy_serves_one_instance(case_netlist):
    text = otabench.pole_deck(case_record(), case_netlist, "XP2.C", "top")
    assert "XP2 VDD DN NIN ota_mirror_p_probe_c" in text.splitlines()
    assert "XP1 VDD DP OUT ota_mirror_p" in text.splitlines()
    assert "IPROBE 0 C DC 0 AC 1" in text.splitlines()
    assert "let z = mag(v(xp2.c))" in text.splitlines()


def broken_netlist(tmp_path, case_netlist, old, new):
    text = case_netlist.read_text()
    assert old in text
    path = tmp_path / "ota.spice"
    path.write_text(text.replace(old, new))
    return path


def test_unknown_model_fails_in_ngspice(tmp_path, case_netlist):
    broken = broken_netlist(tmp_path, case_netlist, "VSS sg13_hv_nmos w=10u l=20u",
                            "VSS sg13_hv_nokit w=10u l=20u")
    record = case_record()
    with pytest.raises(spice.SpiceError, match="ngspice exited 1"):
        otabench.small_signal(record, broken, "tt", "top", folder=tmp_path / "small")
    with pytest.raises(spice.SpiceError, match="ngspice exited 1"):
        otabench.margins(record, broken, "balanced_0", folder=tmp_path / "margins")
    with pytest.raises(otabench.BenchError, match="VA_P: ngspice exited 1"):
        otabench.poles(record, broken, "top", folder=tmp_path / "poles")


def test_unknown_cell_in_top_cell_fails_in_ngspice(tmp_path, case_netlist):
    broken = broken_netlist(tmp_path, case_netlist, "XN VSS NIN OUT ota_mirror_n",
                            "XN VSS NIN OUT ota_mirror_q")
    record = case_record()
    with pytest.raises(spice.SpiceError, match="ngspice exited 1"):
        otabench.small_signal(record, broken, "tt", "top", folder=tmp_path / "small")
    with pytest.raises(spice.SpiceError, match="ngspice exited 1"):
        otabench.margins(record, broken, "balanced_0", folder=tmp_path / "margins")


# ------------------------------------------------------------------------------
# Top cell against the flat copy
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gm_cell_us", [50.0 * 1.0099, 50.0 * 0.9901])
def test_top_cell_gm_just_inside(gm_cell_us):
    otabench.check_top_cell(50.0, gm_cell_us)


@pytest.mark.parametrize("gm_cell_us", [50.0 * 1.0101, 50.0 * 0.9899, float("nan")])
def test_top_cell_gm_just_past_fails(gm_cell_us):
    with pytest.raises(otabench.BenchError, match="top cell|gm nan"):
        otabench.check_top_cell(50.0, gm_cell_us)


FIGURES = ("supply_ua = 2.841084e+02\neta = 3.594079e-01\nav = 9.924724e-01\ngm1_us = 7.066030e+01\n"
           "ai = 1.999053e+00\ngm_us = 5.038554e+01\ngm_cell_us = {gm_cell}\n")


def fake_run(log, files=None):
    def run(deck, folder, name="run"):
        Path(folder).mkdir(parents=True, exist_ok=True)
        for file_name, text in (files or {}).items():
            (Path(folder) / file_name).write_text(text)
        return log
    return run


def test_small_signal_figures_from_log(monkeypatch, case_netlist, tmp_path):
    monkeypatch.setattr(otabench.spice, "run", fake_run(FIGURES.format(gm_cell="5.04e+01")))
    values = otabench.small_signal(case_record(), case_netlist, "tt", "top", folder=tmp_path)
    assert values == {"eta": 0.3594079, "av": 0.9924724, "gm1_us": 70.6603, "ai": 1.999053,
                      "gm_us": 50.38554, "supply_ua": 284.1084}


@pytest.mark.parametrize("gm_cell, error", [
    ("5.10e+01", "top cell ota gives gm = 51 uS"), ("nan", "gm_cell_us = nan"), ("5.0e+01x", "not a number")])
def test_small_signal_bad_log_fails(monkeypatch, case_netlist, tmp_path, gm_cell, error):
    monkeypatch.setattr(otabench.spice, "run", fake_run(FIGURES.format(gm_cell=gm_cell)))
    with pytest.raises((otabench.BenchError, spice.SpiceError), match=error):
        otabench.small_signal(case_record(), case_netlist, "tt", "top", folder=tmp_path)


def test_small_signal_missing_figure_fails(monkeypatch, case_netlist, tmp_path):
    log = FIGURES.format(gm_cell="5.04e+01").replace("ai = 1.999053e+00\n", "")
    monkeypatch.setattr(otabench.spice, "run", fake_run(log))
    with pytest.raises(spice.SpiceError, match="ai: printed 0 times"):
        otabench.small_signal(case_record(), case_netlist, "tt", "top", folder=tmp_path)


# ------------------------------------------------------------------------------
# Pole from a driving-point impedance
# ------------------------------------------------------------------------------

def sweep(points_per_decade=20, start=1.0, stop=1e11):
    decades = round(math.log10(stop / start))
    return start * 10 ** (np.arange(decades * points_per_decade + 1) / points_per_decade)


def test_single_pole_found():
    frequency = sweep()
    ohm, hz, peak = otabench.pole(frequency, 2e4 / np.sqrt(1 + (frequency / 3.3e7) ** 2))
    assert ohm == pytest.approx(2e4)
    assert hz == pytest.approx(3.3e7, rel=0.005)
    assert peak == 1.0


def test_pole_at_a_sample_is_that_sample():
    frequency = np.array([1.0, 10.0, 1e3, 1e4, 1e5])
    magnitude = np.array([100.0, 100.0, 90.0, 100 / math.sqrt(2), 10.0])
    assert otabench.pole(frequency, magnitude)[1] == pytest.approx(1e4)


@pytest.mark.parametrize("last, found", [(1.0001, False), (0.9999, True)])
def test_fall_just_inside_and_past_the_sweep(last, found):
    frequency = np.array([1.0, 10.0, 1e3, 1e4])
    magnitude = np.array([100.0, 100.0, 90.0, last * 100 / math.sqrt(2)])
    if found:
        assert otabench.pole(frequency, magnitude)[1] == pytest.approx(1e4, rel=2e-3)
    else:
        with pytest.raises(otabench.BenchError, match="stays above 70.71 ohm up to 1e\\+04 Hz"):
            otabench.pole(frequency, magnitude)


@pytest.mark.parametrize("start, found", [(99.0, False), (101.0, True)])
def test_pole_just_inside_and_past_the_flat_decades(start, found):
    frequency = np.array([1.0, start, 1e4])
    magnitude = np.array([100.0, 99.0, 10.0])
    if found:
        assert otabench.pole(frequency, magnitude)[1] > 101.0
    else:
        with pytest.raises(otabench.BenchError, match="not flat"):
            otabench.pole(frequency, magnitude)


def test_pole_at_first_point_fails():
    with pytest.raises(otabench.BenchError, match="not flat"):
        otabench.pole([1.0, 1e3], [100.0, 100.0 / math.sqrt(2)])


@pytest.mark.parametrize("depths", [(60.0, 20.0), (20.0, 60.0)])
def test_first_fall_is_the_pole_in_either_order(depths):
    frequency = sweep()
    magnitude = np.full(frequency.shape, 100.0)
    magnitude[(frequency >= 1e4) & (frequency < 1e5)] = depths[0]
    magnitude[frequency >= 1e7] = depths[1]
    assert otabench.pole(frequency, magnitude)[1] == pytest.approx(1e4, rel=0.15)


@pytest.mark.parametrize("heights", [(3.0, 2.0), (2.0, 3.0)])
def test_peak_is_the_greater_bump_in_either_order(heights):
    frequency = sweep()
    magnitude = np.full(frequency.shape, 100.0)
    magnitude[(frequency > 1e3) & (frequency < 1e4)] = 100.0 * heights[0]
    magnitude[(frequency > 1e5) & (frequency < 1e6)] = 100.0 * heights[1]
    magnitude[frequency >= 1e8] = 10.0
    assert otabench.pole(frequency, magnitude)[2] == pytest.approx(3.0)


@pytest.mark.parametrize("frequency, magnitude, message", [
    ([1.0, 10.0, 1e3], [100.0, float("nan"), 1.0], "not finite"),
    ([1.0, 10.0, 1e3], [100.0, 50.0], "differ in shape"),
    ([1.0], [100.0], "under two points"),
    ([1.0, 1e3, 1e2], [100.0, 100.0, 1.0], "not positive and rising"),
    ([1.0, 1e3, 1e4], [100.0, -100.0, 1.0], "negative"),
], ids=["nan", "shape", "one point", "falling frequency", "negative"])
def test_garbled_impedance_fails(frequency, magnitude, message):
    with pytest.raises(otabench.BenchError, match=message):
        otabench.pole(frequency, magnitude)


@pytest.mark.parametrize("text, message", [
    (None, "impedance.txt: No such file"),
    (" frequency z\n 1.0 2.0e4\n 10.0 2.0e4x\n", "not a number"),
    (" frequency\n 1.0\n", "no column z"),
], ids=["missing", "garbled", "no column"])
def test_garbled_impedance_file_fails(monkeypatch, case_netlist, tmp_path, text, message):
    files = {} if text is None else {"impedance.txt": text}
    monkeypatch.setattr(otabench.spice, "run", fake_run("", files))
    with pytest.raises(otabench.BenchError, match=message):
        otabench.net_pole(case_record(), case_netlist, "VB_P", "top", folder=tmp_path)


# ------------------------------------------------------------------------------
# Operating-point testbench
# ------------------------------------------------------------------------------
# The margin lines are written from the flat view, so they are read back
# against it: drain over source for an NMOS, source over drain for a PMOS.

MARGIN = re.compile(r"^let margin = v\((\S+)\) - v\((\S+)\) - "
                    r"abs\(@n\.xota\.(\w+)\.x(\w+)\.n(sg13_hv_[np]mos)\[vdss\]\)$")


def bench_net(net):
    return net.lower() if net in ota.PORTS else f"xota.{net.lower()}"


@pytest.mark.parametrize("which", ["case", "wide_swing"])
def test_bench_margins_follow_flat_view(which):
    record = case_record() if which == "case" else wide_swing_record(pmos=True)
    lines = otabench.margin_lines(otabench.view(record))
    found = {}
    for number, line in enumerate(lines):
        match = MARGIN.match(line)
        if match:
            high, low, instance, device, model = match.groups()
            name = re.fullmatch(r'echo "(\S+)\.margin = \$&margin"', lines[number + 1]).group(1)
            assert name == f"{instance.upper()}.{device.upper()}"
            found[name] = (model, high, low)
    expected = {}
    for path, kind, drain, _, source, _, _ in otabench.view(record):
        high, low = (drain, source) if kind == "nmos" else (source, drain)
        expected[path] = (ota.MODELS[kind], bench_net(high), bench_net(low))
    assert found == expected
    assert sum(line.startswith("let margin") for line in lines) == len(expected)


def test_bench_reads_drive_from_parameters():
    lines = otabench.BENCH.read_text().splitlines()
    assert ".include ota_op.param" in lines
    assert not [line for line in lines if line.lower().startswith(".param")]
    text = otabench.bench_parameters(1.4, 0.6, 0.0, 1.0, 11.5)
    assert ".param vcm   = 1.4" in text
    assert ".param vinp  = 2" in text and ".param vinn  = 1.4" in text
    assert ".param ibias = 1u" in text and ".param iref  = 11.5u" in text


def test_margins_written_for_the_record_common_mode(monkeypatch, case_netlist, tmp_path):
    record = case_record()
    record["common_mode_v"] = 1.4
    rows = otabench.view(record)
    log = "".join(f"{row[0]}.margin = 0.1\n" for row in rows)
    log += "XDVA.MA3.load_ua = 9.5\nXDVA.MA4.load_ua = 10.5\n"
    monkeypatch.setattr(otabench.spice, "run", fake_run(log))
    result = otabench.margins(record, case_netlist, "single_-0.6", folder=tmp_path)
    text = (tmp_path / "ota_op.param").read_text()
    assert ".param vinp  = 0.8" in text and ".param vinn  = 1.4" in text
    assert result["load_currents_ua"] == {"XDVA.MA3": 9.5, "XDVA.MA4": 10.5}
    assert set(result["margins"]) == {row[0] for row in rows}


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("XP2.MW3.margin = 0.1\n", ""), "missing \\['XP2.MW3'\\]"),
    (lambda log: log + "XP3.MW3.margin = 0.1\n", "extra \\['XP3.MW3'\\]"),
    (lambda log: log + "XP2.MW3.margin = 0.2\n", "repeated \\['XP2.MW3'\\]"),
    (lambda log: log.replace("XN.MW1.margin = 0.1", "XN.MW1.margin = nan"), "XN.MW1 = nan"),
    (lambda log: log.replace("XDVA.MA4.load_ua = 10.5\n", ""), "XDVA.MA4.load_ua: printed 0 times"),
], ids=["missing device", "extra device", "twice", "nan", "missing load"])
def test_margins_bad_log_fails(monkeypatch, case_netlist, tmp_path, change, message):
    log = "".join(f"{row[0]}.margin = 0.1\n" for row in otabench.view(case_record()))
    log = change(log + "XDVA.MA3.load_ua = 9.5\nXDVA.MA4.load_ua = 10.5\n")
    monkeypatch.setattr(otabench.spice, "run", fake_run(log))
    with pytest.raises((otabench.BenchError, spice.SpiceError), match=message):
        otabench.margins(case_record(), case_netlist, "balanced_0", folder=tmp_path)


# ------------------------------------------------------------------------------
# Parallel runs
# ------------------------------------------------------------------------------

def test_parallel_keeps_keys():
    tasks = {("pole", net): (lambda net=net: net.lower()) for net in ("VA_P", "XN.B", "DP")}
    assert otabench.parallel(tasks) == {("pole", "VA_P"): "va_p", ("pole", "XN.B"): "xn.b",
                                        ("pole", "DP"): "dp"}


def test_parallel_failure_names_its_task():
    def broken():
        raise spice.SpiceError("ngspice exited 1")
    with pytest.raises(otabench.BenchError, match="XN.B: ngspice exited 1"):
        otabench.parallel({"VA_P": lambda: 1, "XN.B": broken})


# ------------------------------------------------------------------------------
# Composed transfer
# ------------------------------------------------------------------------------

def transfer_file(points):
    lines = ["vid io"] + [f"{vid:.6e} {current:.6e}" for vid, current in points]
    return "\n".join(lines) + "\n"


def test_transfer_full_scale_from_its_sweep(monkeypatch, case_netlist, tmp_path):
    vid = np.linspace(-0.9, 0.9, 901)
    io = 1e-4 * np.tanh((vid - 0.002) / 0.5)
    monkeypatch.setattr(otabench.spice, "run", fake_run("", {"transfer.txt": transfer_file(zip(vid, io))}))
    found = otabench.transfer(case_record(), case_netlist, "tt", "top", "balanced", folder=tmp_path)
    assert found["full_scale_v"] == pytest.approx(0.3930 * 0.5, abs=0.005)
    assert found["null_v"] == pytest.approx(0.002, abs=1e-4)


@pytest.mark.parametrize("text, error", [
    ("vid io\n0.0 1e-6 3\n", "fields"),
    ("vid current\n0.0 1e-6\n", "no column io"),
    ("vid io\n" + "".join(f"{v:.3f} 1e-6\n" for v in np.linspace(-0.9, 0.9, 41)), "never crosses zero"),
])
def test_garbled_transfer_fails(monkeypatch, case_netlist, tmp_path, text, error):
    monkeypatch.setattr(otabench.spice, "run", fake_run("", {"transfer.txt": text}))
    with pytest.raises(otabench.BenchError, match=error):
        otabench.transfer(case_record(), case_netlist, "tt", "top", "single", folder=tmp_path)


def test_transfer_without_its_file_fails(monkeypatch, case_netlist, tmp_path):
    monkeypatch.setattr(otabench.spice, "run", fake_run(""))
    with pytest.raises(otabench.BenchError, match="transfer.txt"):
        otabench.transfer(case_record(), case_netlist, "tt", "top", "single", folder=tmp_path)


def test_unknown_drive_of_the_transfer_fails(case_netlist, tmp_path):
    with pytest.raises(otabench.BenchError, match="no drive 'mirrored'"):
        otabench.transfer(case_record(), case_netlist, "tt", "top", "mirrored", folder=tmp_path)
