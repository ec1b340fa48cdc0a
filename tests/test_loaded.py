# ==============================================================================
# test_loaded.py : loaded gm bandwidth and the network it reads
# ==============================================================================

import math

import numpy as np
import pytest

from aegle_size import circuit, loaded, ota

FREQUENCY = loaded.FREQUENCIES


def one_pole(pole_hz, fraction=1.0, corner_hz=1e3):
    """|I(load)| / gm of a single pole behind an output that shares its current with fraction of the load."""
    f = FREQUENCY
    rise = (f / corner_hz) / np.sqrt(1 + (f / corner_hz) ** 2)
    return fraction * rise / np.sqrt(1 + (f / pole_hz) ** 2)


# ------------------------------------------------------------------------------
# Band edge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pole_hz", [3e6, 50e6, 400e6])
def test_edge_of_one_pole(pole_hz):
    assert loaded.band_edge(FREQUENCY, one_pole(pole_hz)) == pytest.approx(pole_hz, rel=0.005)


@pytest.mark.parametrize("fraction, inside", [(0.7072, True), (0.7070, False)])
def test_plateau_either_side_of_3_db(fraction, inside):
    edge = loaded.band_edge(FREQUENCY, one_pole(50e6, fraction))
    assert (edge > 0) is inside


def test_feedthrough_far_above_the_roll_off_is_not_the_band():
    # gate-drain feedthrough climbs back through the band at tens of GHz
    ratio = one_pole(50e6, 0.5) + FREQUENCY / 3e11
    assert loaded.band_edge(FREQUENCY, ratio) == 0.0
    ratio = one_pole(50e6) + FREQUENCY / 3e11
    assert loaded.band_edge(FREQUENCY, ratio) == pytest.approx(50e6, rel=0.02)


def test_feedthrough_after_a_shallow_dip_is_not_the_band():
    # the dip stays above a tenth of the plateau, yet the rise after it is
    # the input fed straight through
    ratio = one_pole(5e6, 0.68) + FREQUENCY / 1e9
    assert ratio[np.argmin(ratio)] > loaded.ROLL_OFF * 0.68
    assert loaded.band_edge(FREQUENCY, ratio) == 0.0
    edge, top, own = loaded.shape(FREQUENCY, ratio)
    assert top == pytest.approx(0.68, rel=0.01)
    assert own == pytest.approx(5e6, rel=0.05)


def test_peaking_past_3_db_ends_the_band():
    f = FREQUENCY
    ratio = one_pole(1e9) * (1 + 0.8 * np.exp(-np.log(f / 100e6) ** 2))
    edge = loaded.band_edge(f, ratio)
    assert 10e6 < edge < 100e6
    assert np.interp(math.log(edge), np.log(f), ratio) == pytest.approx(1 / loaded.WITHIN, rel=0.01)


def test_shape_of_a_response_within_3_db():
    # the plateau and its own edge are read from the roll-off as for a
    # response outside 3 dB, so the two agree at the bound
    f = FREQUENCY
    ratio = one_pole(1e9) * (1 + 0.8 * np.exp(-np.log(f / 100e6) ** 2)) + f / 3e11
    edge, top, own = loaded.shape(f, ratio)
    assert edge == loaded.band_edge(f, ratio) > 0
    assert top == pytest.approx(float(np.max(ratio[:loaded.roll_off(ratio)])))
    assert own == loaded.band_edge(f, ratio / top)


def test_shape_of_a_peak_into_feedthrough():
    # the peak never falls 3 dB before the feedthrough takes over, so the
    # band's own largest ratio and the figure stand in
    f = FREQUENCY
    ratio = one_pole(1e9) * (1 + 1.5 * np.exp(-np.log(f / 100e6) ** 2)) + f / 1e8
    assert loaded.roll_off(ratio) is None
    edge, top, own = loaded.shape(f, ratio)
    assert edge == own == loaded.band_edge(f, ratio) > 0
    assert top <= 1 / loaded.WITHIN


@pytest.mark.parametrize("plateau", [0.7072, 0.7070])
def test_own_edge_either_side_of_3_db(plateau):
    # the own edge does not jump where the figure does
    edge, top, own = loaded.shape(FREQUENCY, one_pole(20e6, plateau))
    assert (edge > 0) is (plateau > loaded.WITHIN)
    assert own == pytest.approx(20e6, rel=0.005)


def test_plateau_and_own_edge():
    edge, top, own = loaded.shape(FREQUENCY, one_pole(20e6, 0.5))
    assert edge == 0.0
    assert top == pytest.approx(0.5, rel=1e-3)
    assert own == pytest.approx(20e6, rel=0.005)


@pytest.mark.parametrize("frequency, ratio, message", [
    (FREQUENCY, np.ones_like(FREQUENCY), "still within 3 dB"),
    (FREQUENCY, np.full_like(FREQUENCY, 0.5), "neither within 3 dB nor rolled off"),
    (FREQUENCY[::-1], one_pole(50e6), "not positive and rising"),
    (FREQUENCY, np.where(FREQUENCY > 1e8, np.nan, one_pole(50e6)), "not finite"),
    (FREQUENCY, -one_pole(50e6), "negative"),
    (FREQUENCY[:-1], one_pole(50e6), "differ in shape"),
], ids=["flat", "never", "falling", "nan", "negative", "shape"])
def test_garbled_or_undecided_response_fails(frequency, ratio, message):
    with pytest.raises(loaded.BandError, match=message):
        loaded.band_edge(frequency, ratio)


# ------------------------------------------------------------------------------
# Response of a network by hand
# ------------------------------------------------------------------------------
# One internal node X (g1, C1) driven by gma Vid, and OUT driven by gmb V(X),
# with its own conductance go and capacitance Cout beside the load CL.

class HandNetwork:
    free = ["X"]
    fixed = ["VDD", "VSS", "INP", "INN", "OUT"]
    nets = free + fixed
    index = {net: number for number, net in enumerate(nets)}


def hand_matrices(cout_f, g1=1e-4, c1=1e-4 / (2 * math.pi * 50e6), gma=50e-6, gmb=100e-6, go=1e-9):
    index = HandNetwork.index
    g = np.zeros((1, 6, 6))
    c = np.zeros((1, 6, 6))
    g[0, index["X"], index["X"]] = g1
    g[0, index["X"], index["INP"]], g[0, index["X"], index["INN"]] = gma, -gma
    g[0, index["OUT"], index["OUT"]] = go
    g[0, index["OUT"], index["X"]] = gmb
    c[0, index["X"], index["X"]] = c1
    c[0, index["OUT"], index["OUT"]] = cout_f
    return g, c, gma * gmb / g1


def hand_ratio(frequency, load_f, cout_f, g1=1e-4, c1=1e-4 / (2 * math.pi * 50e6), go=1e-9):
    s = 2j * math.pi * np.asarray(frequency)
    return np.abs(s * load_f * g1 / ((g1 + s * c1) * (go + s * (cout_f + load_f))))


@pytest.mark.parametrize("cout_f", [0.0, 60e-15, 200e-15])
def test_response_of_a_hand_network(cout_f):
    g, c, gm = hand_matrices(cout_f)
    ratio, found = loaded.response(HandNetwork, g, c, {"INP": 0.5, "INN": -0.5}, 0.5e-12)
    assert found[0] == pytest.approx(gm, rel=1e-6)
    # GMIN on every node moves the low-frequency rise by a few parts in 1e5
    assert ratio[:, 0] == pytest.approx(hand_ratio(FREQUENCY, 0.5e-12, cout_f), rel=1e-4, abs=0)


def test_output_capacitance_costs_bandwidth_by_hand():
    # 60 fF beside 0.5 pF leaves 0.893 of gm, so the edge moves in from the
    # pole to where 1/sqrt(1 + (f/fp)^2) = 0.7071/0.893
    g, c, _ = hand_matrices(60e-15)
    ratio, _ = loaded.response(HandNetwork, g, c, {"INP": 1.0}, 0.5e-12)
    share = 0.5 / 0.56
    expected = 50e6 * math.sqrt((share / loaded.WITHIN) ** 2 - 1)
    assert loaded.band_edge(FREQUENCY, ratio[:, 0]) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("loads", [(0.5e-12, 5e-12), (5e-12, 0.5e-12)])
def test_larger_load_takes_more_of_the_current(loads):
    # the load shares Io with the OTA's own output capacitance
    g, c, _ = hand_matrices(100e-15)
    plateaus = [loaded.plateau(FREQUENCY, loaded.response(HandNetwork, g, c, {"INP": 1.0}, load)[0][:, 0])
                for load in loads]
    larger = int(np.argmax(loads))
    assert plateaus[larger] > plateaus[1 - larger]
    assert plateaus[larger] == pytest.approx(5 / 5.1, rel=1e-3)


@pytest.mark.parametrize("drive, load, message", [
    ({"INP": 0.5, "INN": 0.5}, 0.5e-12, "no differential part"),
    ({"INP": 1.0, "NIN": 1.0}, 0.5e-12, "NIN, which no source holds"),
    ({"INP": 1.0}, 0.0, "not positive"),
], ids=["common mode", "unheld net", "no load"])
def test_response_of_a_garbled_drive_fails(drive, load, message):
    g, c, _ = hand_matrices(0.0)
    with pytest.raises(circuit.CircuitError, match=message):
        loaded.response(HandNetwork, g, c, drive, load)


def test_response_without_out_fails():
    class NoOut(HandNetwork):
        fixed = ["VDD", "VSS", "INP", "INN"]
    g, c, _ = hand_matrices(0.0)
    with pytest.raises(circuit.CircuitError, match="no OUT"):
        loaded.response(NoOut, g, c, {"INP": 1.0}, 0.5e-12)


def test_network_without_transconductance_fails():
    g, c, _ = hand_matrices(0.0, gmb=0.0)
    with pytest.raises(circuit.CircuitError, match="no transconductance"):
        loaded.response(HandNetwork, g, c, {"INP": 1.0}, 0.5e-12)


# ------------------------------------------------------------------------------
# Garbled elements of a network
# ------------------------------------------------------------------------------
SIZE = ota.Device("nmos", 2.0, 2, 2.0)


@pytest.mark.parametrize("row, message", [
    (("MD", "nmos", "G", "G", "VSS", SIZE), "is not \\(path, kind"),
    (("MD", "nfet", "G", "G", "VSS", "VSS", SIZE), "kind 'nfet' is not one of"),
    (("MD", "nmos", "G", "", "VSS", "VSS", SIZE), "gate net '' is not a name"),
    (("MD", "nmos", "G", "G", None, "VSS", SIZE), "source net None is not a name"),
    (("MD", "nmos", "G", "G", "VSS", "VSS", ota.Device("nmos", 2.0, 0, 2.0)), "is not a drawn device"),
    (("MD", "nmos", "G", "G", "VSS", "VSS", ota.Device("nmos", -1.0, 2, 2.0)), "is not a drawn device"),
    (("MD", "nmos", "G", "G", "VSS", "VSS", (2.0, 2, 2.0)), "is not a drawn device"),
], ids=["short row", "kind", "empty net", "missing net", "no fingers", "negative width", "bare tuple"])
def test_network_with_a_garbled_element_fails(row, message):
    with pytest.raises(circuit.CircuitError, match=message):
        circuit.Network([row], ["VSS"], models=None)
