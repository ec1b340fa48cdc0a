# ==============================================================================
# test_circuit.py : table-based operating point and small-signal network
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from aegle_size import circuit, ota, spice, tables

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def models():
    return circuit.Models(tables.Tables(ROOT / "build" / "tables"), "tt", 27)


def diode():
    size = ota.Device("nmos", 2.0, 2, 2.0)
    return [("MD", "nmos", "G", "G", "VSS", "VSS", size)], size


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("current_ua", [1.0, 10.0])
def test_diode_carries_its_current(models, current_ua):
    rows, size = diode()
    network = circuit.Network(rows, ["VSS"], models)
    voltages = network.solve({"VSS": np.zeros(1)}, {"G": np.array([current_ua * 1e-6])}, {"G": 1.0})
    values = network.evaluate(voltages)
    assert values[0, circuit.QUANTITIES.index("id"), 0] == pytest.approx(current_ua * 1e-6, rel=1e-5)
    assert 0.3 < network.voltage(voltages, "G")[0] < 1.5


def test_current_between_gate_points_against_ngspice(models, tmp_path):
    """A second simulation of a moderate-inversion point halfway between gate points."""
    size = ota.Device("nmos", 10.0, 1, 2.0)
    rows = [("MD", "nmos", "D", "G", "VSS", "VSS", size)]
    network = circuit.Network(rows, ["D", "G", "VSS"], models)
    point = np.array([[1.0, 0.775, 0.0]])
    looked_up = network.evaluate(point)[0, circuit.QUANTITIES.index("id"), 0]
    deck = "\n".join(["* moderate inversion point", *spice.header("tt", 27),
                      "vd d 0 1.0", "vg g 0 0.775", "xm d g 0 0 sg13_hv_nmos w=10u l=2u ng=1",
                      ".control", *spice.control_preamble(), "op", "print -i(vd)", ".endc", ".end", ""])
    log = spice.run(deck, tmp_path, "point")
    assert looked_up == pytest.approx(spice.printed(log, "-i(vd)"), rel=0.01)


def test_mirror_with_equal_drains_copies_its_ratio(models):
    unit = ota.Device("nmos", 2.0, 2, 2.0)
    double = ota.Device("nmos", 2.0, 4, 2.0)
    rows = [("MD", "nmos", "G", "G", "VSS", "VSS", unit), ("MO", "nmos", "D", "G", "VSS", "VSS", double)]
    network = circuit.Network(rows, ["VSS", "D"], models)
    voltages = network.solve({"VSS": np.zeros(1), "D": np.array([0.0])}, {"G": np.array([5e-6])}, {"G": 1.0})
    gate = float(network.voltage(voltages, "G")[0])
    voltages[:, network.index["D"]] = gate
    values = network.evaluate(voltages)
    assert values[1, circuit.QUANTITIES.index("id"), 0] == pytest.approx(10e-6, rel=1e-3)


def test_stamps_agree_with_a_finite_difference(models):
    pmos = ota.Device("pmos", 2.0, 3, 1.0)
    rows = [("MP", "pmos", "D", "G", "S", "B", pmos)]
    network = circuit.Network(rows, ["D", "G", "S", "B"], models)
    point = np.array([[1.2, 1.6, 3.0, 3.2]])
    _, matrix = network.stamps(network.evaluate(point))
    for column in range(4):
        moved = point.copy()
        moved[0, column] += 1e-3
        low = network.stamps(network.evaluate(point - (moved - point)))[0]
        high = network.stamps(network.evaluate(moved))[0]
        slope = (high - low)[0, 0] / 2e-3
        assert matrix[0, 0, column] == pytest.approx(slope, rel=0.05, abs=1e-9)


def test_junctions_of_shared_diffusions_are_stamped(models):
    """Each junction is the single finger's times the factor of the drawn device."""
    size = ota.Device("nmos", 2.0, 6, 2.0)
    network = circuit.Network([("MJ", "nmos", "D", "G", "S", "B", size)], ["D", "G", "S", "B"], models)
    values = network.evaluate(np.array([[1.0, 0.9, 0.2, 0.0]]))
    shared = network.capacitance(values)[0]
    network.junctions[:] = 1.0
    single = network.capacitance(values)[0]
    drain, gate, source, bulk = (network.index[net] for net in ("D", "G", "S", "B"))
    factors = tables.junction_scale("nmos", 6, 2.0, 2.0)
    for node, factor, name in ((drain, factors[0], "cjd"), (source, factors[1], "cjs")):
        junction = values[0, circuit.QUANTITIES.index(name), 0]
        assert single[node, node] - shared[node, node] == pytest.approx((1 - factor) * junction, rel=1e-9)
        assert shared[node, bulk] - single[node, bulk] == pytest.approx((1 - factor) * junction, rel=1e-9)
    assert shared[gate, gate] == single[gate, gate]


def test_source_junction_on_the_bulk_net_stamps_nothing(models):
    size = ota.Device("pmos", 10.0, 38, 6.5)
    network = circuit.Network([("MW", "pmos", "D", "G", "VDD", "VDD", size)], ["D", "G", "VDD"], models)
    values = network.evaluate(np.array([[1.65, 2.0, 3.3]]))
    shared = network.capacitance(values)
    network.junctions[:, 1] = 1.0
    assert np.array_equal(network.capacitance(values), shared)


def test_network_without_the_kit_names_the_device(models, monkeypatch, tmp_path):
    rows, _ = diode()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(circuit.CircuitError, match="MD: junction factors: kit model file missing"):
        circuit.Network(rows, ["VSS"], models)


def test_current_with_no_path_fails(models):
    rows, _ = diode()
    network = circuit.Network(rows, ["VSS"], models)
    with pytest.raises(circuit.CircuitError, match="no operating point"):
        network.solve({"VSS": np.zeros(1)}, {"G": np.array([1.0])}, {"G": 1.0})


def test_length_off_the_table_fails(models):
    with pytest.raises(circuit.CircuitError, match="off the table"):
        models.get("nmos", 40.0)


@pytest.mark.parametrize("bias, moved", [((3.3, 3.3, 0.0), (4.0, 3.9, -0.5)), ((1.0, 0.0, 0.0), (1.0, -0.2, 0.0)),
                                         ((0.0, 1.0, 0.0), (-0.1, 1.0, 0.0))])
def test_bias_off_the_table_follows_the_edge_slopes(models, bias, moved):
    """Past the grid the current moves on by gm, gds and gmb, so Newton sees the slopes it is given."""
    model = models.get("nmos", 1.0)
    index = {name: circuit.QUANTITIES.index(name) for name in ("id", "gm", "gds", "gmb")}
    edge = model.lookup(*(np.array([value]) for value in bias))[0]
    past = model.lookup(*(np.array([value]) for value in moved))[0]
    gate, drain, bulk = (moved[n] - bias[n] for n in range(3))
    if gate < 0:
        expected = edge[index["id"]] * np.exp(edge[index["gm"]] / edge[index["id"]] * gate)
    else:
        expected = (edge[index["id"]] + edge[index["gm"]] * gate + edge[index["gds"]] * drain
                    - edge[index["gmb"]] * bulk)
    assert past[index["id"]] == pytest.approx(expected, rel=1e-6)
    assert past[index["gds"]] == pytest.approx(edge[index["gds"]] * (expected / edge[index["id"]] if gate < 0 else 1),
                                               rel=1e-6)


def test_reversed_drain_converges(models):
    """A triode device whose drain is pulled below its source settles as a resistor would."""
    size = ota.Device("nmos", 2.0, 2, 1.0)
    rows = [("MS", "nmos", "D", "G", "S", "VSS", size)]
    network = circuit.Network(rows, ["D", "G", "VSS"], models)
    voltages = network.solve({"D": np.zeros(1), "G": np.full(1, 2.0), "VSS": np.zeros(1)},
                             {"S": np.array([2e-6])}, {"S": -0.5})
    source = network.voltage(voltages, "S")[0]
    gds = network.evaluate(voltages)[0, circuit.QUANTITIES.index("gds"), 0]
    assert 0.0 < source < 0.2
    assert source == pytest.approx(2e-6 / gds, rel=0.05)
