# ==============================================================================
# test_ota_ngspice.py : solver predictions against ngspice on the schematic
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from aegle_size import design, ota, otabench, spice

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "build" / "sizes.json"
NETLIST = ROOT / "build" / "netlist" / "ota.spice"
PENDING = ROOT / "signoff" / "pending"

CORNERS = [name for name, _, _ in design.spec_corners()]
SPANS = tuple(otabench.SPANS)
CASES = tuple(otabench.CASES)
FIGURES = ("eta", "av", "gm1_us", "ai", "gm_us", "supply_ua")

RELATIVE = 0.15
MARGIN_V = 0.05
FULL_SCALE_RELATIVE = 0.20
OFFSET_MV = 0.25
FULL_SCALE_CORNERS = ("tt", "ss_cold")
FULL_SCALE_CASES = tuple(f"{span}_{drive}" for span in SPANS for drive in otabench.DRIVES)
BANDWIDTH_DRIVES = ("balanced", "inp-0.6", "inp+0.0", "inp+0.6")
BANDWIDTH_IREF = 0.85
OFFSET_SAMPLES = 200
OFFSET_SEED = 1
OFFSET_SIGMA_RELATIVE = 0.10

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------
# A row "misses:solver:KIND:FIRST:SECOND  reason" of signoff/pending marks one
# case below as a strict xfail. KIND is a figure (FIRST a corner, SECOND a
# span), pole (a net and a span), margin or load_current (a device and a case),
# gm_bandwidth, load_fraction or own_bandwidth (a span and a drive) or
# offset_sigma (tt and a span).

MISS_PREFIX = "misses:solver:"


class PendingError(ValueError):
    pass


def solver_misses(text, corners=CORNERS, spans=SPANS, cases=CASES):
    """{(kind, first, second): reason} of the rows that list a miss of the solver."""
    allowed = {figure: (corners, spans) for figure in FIGURES}
    allowed.update({"pole": (None, spans), "margin": (None, cases),
                    "load_current": (otabench.LOADS, cases),
                    "full_scale": (FULL_SCALE_CORNERS, FULL_SCALE_CASES),
                    "systematic_offset": (FULL_SCALE_CORNERS, FULL_SCALE_CASES),
                    "gm_bandwidth": (spans, BANDWIDTH_DRIVES),
                    "load_fraction": (spans, BANDWIDTH_DRIVES),
                    "own_bandwidth": (spans, BANDWIDTH_DRIVES),
                    "offset_sigma": (("tt",), spans)})
    misses = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split(None, 1)
        if not fields or fields[0].startswith("#") or not fields[0].startswith(MISS_PREFIX):
            continue
        key = tuple(fields[0][len(MISS_PREFIX):].split(":"))
        reason = fields[1].strip() if len(fields) > 1 else ""
        if len(key) != 3 or not all(key) or not reason:
            raise PendingError(f"pending line {number}: {line.strip()!r} is not "
                               f"'{MISS_PREFIX}KIND:FIRST:SECOND  reason'")
        kind, first, second = key
        if kind not in allowed:
            raise PendingError(f"pending line {number}: no kind {kind!r}, expected one of "
                               f"{', '.join(allowed)}")
        for value, choices in zip((first, second), allowed[kind]):
            if choices is not None and value not in choices:
                raise PendingError(f"pending line {number}: {value!r} is not one of {', '.join(choices)}")
        if key in misses:
            raise PendingError(f"pending line {number}: {fields[0]} is listed twice")
        misses[key] = reason
    return misses


MISSES = solver_misses(PENDING.read_text())


def case(*key):
    """One parametrised case, a strict xfail when pending lists it."""
    reason = MISSES.get(key)
    marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
    return pytest.param(*key, marks=marks, id=":".join(key))


# ------------------------------------------------------------------------------
# Record and its view
# ------------------------------------------------------------------------------
# The cases are read from the record at collection. A record that cannot be
# read still yields one case of each test, which then fails with the reason.

def load():
    try:
        att, devices, record = ota.read(SIZES)
        rows = ota.flat(att, devices)
    except ota.RecordError as error:
        return None, [], str(error)
    return record, rows, None


RECORD, ROWS, UNREAD = load()
NETS = otabench.internal_nets(ROWS) if ROWS else ["unread"]
DEVICES = [row[0] for row in ROWS if row[1] in ("nmos", "pmos")] if ROWS else ["unread"]


@pytest.fixture(scope="module")
def record():
    if UNREAD:
        pytest.fail(f"{UNREAD}")
    return RECORD


@pytest.fixture(scope="module")
def measured(record, tmp_path_factory):
    """Every ngspice run of the module in one pool; a run's error stands in for its result."""
    folder = tmp_path_factory.mktemp("otabench")
    tasks = {}
    for corner in CORNERS:
        for span in SPANS:
            tasks[("small", corner, span)] = (
                lambda corner=corner, span=span:
                otabench.small_signal(record, NETLIST, corner, span, folder / "small" / f"{corner}_{span}"))
    for span in SPANS:
        for net in NETS:
            tasks[("pole", net, span)] = (
                lambda net=net, span=span:
                otabench.net_pole(record, NETLIST, net, span, folder / "poles" / span / net))
    for corner in FULL_SCALE_CORNERS:
        for label in FULL_SCALE_CASES:
            span, drive = label.split("_")
            tasks[("full_scale", corner, label)] = (
                lambda corner=corner, span=span, drive=drive, label=label:
                otabench.transfer(record, NETLIST, corner, span, drive, folder / "transfer" / f"{corner}_{label}"))
    for drive in CASES:
        tasks[("margins", drive)] = (
            lambda drive=drive: otabench.margins(record, NETLIST, drive, "top", folder / "margins" / drive))
    for span in SPANS:
        for drive in BANDWIDTH_DRIVES:
            tasks[("bandwidth", span, drive)] = (
                lambda span=span, drive=drive:
                otabench.loaded_bandwidth(record, NETLIST, "tt", span, drive, BANDWIDTH_IREF,
                                          folder / "bandwidth" / f"{span}_{drive}"))
    for span in SPANS:
        runs = otabench.offset_tasks(record, NETLIST, span, OFFSET_SAMPLES, OFFSET_SEED, folder / "offset" / span)
        for seed, task in runs.items():
            tasks[("offset", span, seed)] = task

    def kept(task):
        try:
            return task()
        except (otabench.BenchError, spice.SpiceError) as error:
            return error

    return otabench.parallel({key: (lambda task=task: kept(task)) for key, task in tasks.items()})


def result(measured, key):
    value = measured[key]
    if isinstance(value, Exception):
        pytest.fail(f"{':'.join(key)}: ngspice measurement failed: {value}")
    return value


def prediction(record, *keys):
    value = record
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            pytest.fail(f"{SIZES}: no prediction at {'/'.join(keys[:depth + 1])}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        pytest.fail(f"{SIZES}: prediction at {'/'.join(keys)} is {value!r}, not a number")
    return float(value)


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

def relative_error(predicted, measured):
    """(predicted - measured) / |measured|, ngspice being the reference."""
    if measured == 0:
        raise ValueError("measured value is zero")
    return (predicted - measured) / abs(measured)


def within_relative(predicted, measured, limit=RELATIVE):
    return abs(relative_error(predicted, measured)) <= limit


def within_absolute(predicted, measured, limit=MARGIN_V):
    return abs(predicted - measured) <= limit


@pytest.mark.parametrize("figure, corner, span",
                         [case(figure, corner, span) for figure in FIGURES
                          for corner in CORNERS for span in SPANS])
def test_small_signal_prediction(record, measured, figure, corner, span):
    value = result(measured, ("small", corner, span))[figure]
    predicted = prediction(record, "predicted", corner, span, figure)
    assert within_relative(predicted, value), (
        f"{figure} at {corner}, {span}: solver {predicted:.4g}, ngspice {value:.4g}, "
        f"{100 * relative_error(predicted, value):+.1f}% against {100 * RELATIVE:g}%")


@pytest.mark.parametrize("kind, net, span", [case("pole", net, span) for net in NETS for span in SPANS])
def test_pole_prediction(record, measured, kind, net, span):
    # the schematic has no n-well junctions, so its run meets the solver's
    # pole without them
    value = result(measured, ("pole", net, span))
    predicted = prediction(record, "poles", span, net, "schematic_mhz")
    assert within_relative(predicted, value["mhz"]), (
        f"pole of {net}, {span}: solver {predicted:.4g} MHz, ngspice {value['mhz']:.4g} MHz "
        f"({100 * relative_error(predicted, value['mhz']):+.1f}%), ngspice |Z| {value['r_kohm']:.4g} kOhm "
        f"peaking {value['peak']:.3g} times its low-frequency value")


@pytest.mark.parametrize("kind, device, drive", [case("margin", device, drive)
                                                 for device in DEVICES for drive in CASES])
def test_margin_prediction(record, measured, kind, device, drive):
    value = result(measured, ("margins", drive))["margins"][device]
    predicted = prediction(record, "margins", "top", drive, device)
    assert within_absolute(predicted, value), (
        f"margin of {device}, {drive}: solver {1e3 * predicted:.1f} mV, ngspice {1e3 * value:.1f} mV, "
        f"against {1e3 * MARGIN_V:g} mV")


@pytest.mark.parametrize("kind, device, drive", [case("load_current", device, drive)
                                                 for device in otabench.LOADS for drive in CASES])
def test_load_current_prediction(record, measured, kind, device, drive):
    value = result(measured, ("margins", drive))["load_currents_ua"][device]
    predicted = prediction(record, "load_currents_ua", "top", drive, device)
    assert within_relative(predicted, value), (
        f"load current of {device}, {drive}: solver {predicted:.4g} uA, ngspice {value:.4g} uA")


@pytest.mark.parametrize("kind, corner, label", [case("full_scale", corner, label)
                                                 for corner in FULL_SCALE_CORNERS for label in FULL_SCALE_CASES])
def test_full_scale_prediction(record, measured, kind, corner, label):
    # OUT at VCM, IREF at 0.85 of nominal, as otabench.transfer runs it
    value = result(measured, ("full_scale", corner, label))["full_scale_v"]
    span, drive = label.split("_")
    predicted = prediction(record, "predicted", corner, "full_scale_v", f"{span}/iref0.85/{drive}/out+0.0")
    assert within_relative(predicted, value, FULL_SCALE_RELATIVE), (
        f"full scale at {corner}, {label}: solver {predicted:.4g} V, ngspice {value:.4g} V "
        f"({100 * relative_error(predicted, value):+.1f}% against {100 * FULL_SCALE_RELATIVE:g}%)")


@pytest.mark.parametrize("kind, corner, label", [case("systematic_offset", corner, f"{span}_balanced")
                                                 for corner in FULL_SCALE_CORNERS for span in SPANS])
def test_systematic_offset_prediction(record, measured, kind, corner, label):
    # the null of the same transfer, against a quarter of the 1 mV allowance
    value = 1e3 * result(measured, ("full_scale", corner, label))["null_v"]
    span = label.split("_")[0]
    predicted = prediction(record, "predicted", corner, "iref", "0.85", span, "offset_systematic_mv")
    assert within_absolute(predicted, value, OFFSET_MV), (
        f"systematic offset at {corner}, {span}: solver {predicted:.4g} mV, ngspice {value:.4g} mV")


@pytest.mark.parametrize("kind, span, drive", [case("gm_bandwidth", span, drive)
                                               for span in SPANS for drive in BANDWIDTH_DRIVES])
def test_loaded_bandwidth_prediction(record, measured, kind, span, drive):
    # tt, the record's load on OUT, which is held at VCM at DC only
    value = result(measured, ("bandwidth", span, drive))
    label = f"{span}/iref{BANDWIDTH_IREF:g}/{drive}"
    predicted = prediction(record, "predicted", "tt", "schematic_gm_bandwidth_mhz", label)
    message = (f"loaded gm bandwidth at tt, {label}: solver {predicted:.4g} MHz, "
               f"ngspice {value['mhz']:.4g} MHz at a DC gm of {value['gm_us']:.4g} uS")
    print(message)

    # A response that never comes within 3 dB reads 0, and only 0 meets it
    if value["mhz"] == 0:
        assert predicted == 0, f"{message}, never within 3 dB in ngspice"
    else:
        assert within_relative(predicted, value["mhz"]), (
            f"{message} ({100 * relative_error(predicted, value['mhz']):+.1f}% against {100 * RELATIVE:g}%)")


SHAPES = {"load_fraction": ("schematic_load_fraction", "plateau", ""),
          "own_bandwidth": ("schematic_own_bandwidth_mhz", "own_mhz", " MHz")}


@pytest.mark.parametrize("kind, span, drive", [case(kind, span, drive) for kind in SHAPES
                                               for span in SPANS for drive in BANDWIDTH_DRIVES])
def test_loaded_response_prediction(record, measured, kind, span, drive):
    # the share of gm that reaches the load in the band, and the -3 dB
    # frequency from that share, which hold the response when the figure is 0
    key, field, unit = SHAPES[kind]
    value = result(measured, ("bandwidth", span, drive))[field]
    label = f"{span}/iref{BANDWIDTH_IREF:g}/{drive}"
    predicted = prediction(record, "predicted", "tt", key, label)
    message = (f"{kind} at tt, {label}: solver {predicted:.4g}{unit}, ngspice {value:.4g}{unit} "
               f"({100 * relative_error(predicted, value):+.1f}% against {100 * RELATIVE:g}%)")
    print(message)
    assert within_relative(predicted, value), message


@pytest.mark.parametrize("kind, corner, span", [case("offset_sigma", "tt", span) for span in SPANS])
def test_offset_sigma_prediction(record, measured, kind, corner, span):
    # At 200 samples a sigma has a standard error of 5%, so the bar is two of
    # them wide. The seed is fixed, so the verdict repeats.
    keys = [key for key in measured if key[:2] == ("offset", span)]
    samples = 1e3 * np.concatenate([result(measured, key) for key in keys])
    if len(samples) != OFFSET_SAMPLES:
        pytest.fail(f"offset Monte Carlo at {span}: {len(samples)} samples, expected {OFFSET_SAMPLES}")
    sigma, mean = float(np.std(samples, ddof=1)), float(np.mean(samples))
    predicted = prediction(record, "predicted", corner, span, "offset_sigma_mv")
    message = (f"offset sigma at {corner}, {span}: solver {predicted:.4g} mV, ngspice {sigma:.4g} mV "
               f"({100 * relative_error(predicted, sigma):+.1f}% against {100 * OFFSET_SIGMA_RELATIVE:g}%), "
               f"mean {mean:+.3g} mV over {len(samples)} samples from seed {OFFSET_SEED}")
    print(message)
    assert within_relative(predicted, sigma, OFFSET_SIGMA_RELATIVE), message


# ------------------------------------------------------------------------------
# Comparison limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, inside", [(1.1499, True), (0.8501, True), (1.1501, False), (0.8499, False)])
def test_relative_limit_either_side(predicted, inside):
    assert within_relative(predicted, 1.0) is inside


@pytest.mark.parametrize("predicted, measured, inside", [
    (-0.8501, -1.0, True), (-1.1501, -1.0, False), (50.0, 43.4, False), (43.4, 50.0, True)])
def test_relative_limit_in_both_orders(predicted, measured, inside):
    assert within_relative(predicted, measured) is inside


def test_relative_against_zero_fails():
    with pytest.raises(ValueError, match="zero"):
        within_relative(0.1, 0.0)


@pytest.mark.parametrize("predicted, measured, inside", [
    (0.1499, 0.1, True), (0.1, 0.1499, True), (0.1501, 0.1, False), (0.1, 0.1501, False),
    (-0.0499, 0.0, True), (-0.0501, 0.0, False)])
def test_margin_limit_in_both_orders(predicted, measured, inside):
    assert within_absolute(predicted, measured) is inside


# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

def test_pending_rows_of_every_kind():
    text = "\n".join([
        "# comment misses:solver:eta:tt:top  not a row",
        "misses:equation-square-law-b-0.5  another kind of miss",
        "misses:solver:eta:ss_cold:bottom    square law at the bottom",
        "misses:solver:pole:XN.B:top         a feedback node",
        "misses:solver:margin:XPAIR.MI1:single_+0.6  pair at its edge",
        "misses:solver:load_current:XDVA.MA4:balanced_-0.6  load starves",
        "misses:solver:gm_bandwidth:bottom:inp+0.6  output capacitance",
        "misses:solver:offset_sigma:tt:top  mirror term",
        "aegle:solver  the solver is not built yet"])
    assert solver_misses(text) == {
        ("eta", "ss_cold", "bottom"): "square law at the bottom",
        ("pole", "XN.B", "top"): "a feedback node",
        ("margin", "XPAIR.MI1", "single_+0.6"): "pair at its edge",
        ("load_current", "XDVA.MA4", "balanced_-0.6"): "load starves",
        ("gm_bandwidth", "bottom", "inp+0.6"): "output capacitance",
        ("offset_sigma", "tt", "top"): "mirror term"}


@pytest.mark.parametrize("row, message", [
    ("misses:solver:eta:tt", "is not 'misses:solver:KIND"),
    ("misses:solver:eta:tt:top:extra  reason", "is not 'misses:solver:KIND"),
    ("misses:solver:eta:tt:top", "is not 'misses:solver:KIND"),
    ("misses:solver:eta::top  reason", "is not 'misses:solver:KIND"),
    ("misses:solver:gain:tt:top  reason", "no kind 'gain'"),
    ("misses:solver:eta:tt_warm:top  reason", "'tt_warm' is not one of"),
    ("misses:solver:gm_us:tt:middle  reason", "'middle' is not one of"),
    ("misses:solver:pole:VB_P:bottom_  reason", "'bottom_' is not one of"),
    ("misses:solver:margin:XDVA.MA1:single_+0.7  reason", "'single_\\+0.7' is not one of"),
    ("misses:solver:load_current:XDVA.MA5:balanced_0  reason", "'XDVA.MA5' is not one of"),
    ("misses:solver:gm_bandwidth:top:inp+0.3  reason", "'inp\\+0.3' is not one of"),
    ("misses:solver:gm_bandwidth:balanced:top  reason", "'balanced' is not one of"),
    ("misses:solver:offset_sigma:ss_cold:top  reason", "'ss_cold' is not one of"),
    ("misses:solver:offset_sigma:tt:middle  reason", "'middle' is not one of"),
], ids=["short", "long", "no reason", "empty field", "kind", "corner", "span", "pole span", "case",
        "load device", "bandwidth drive", "bandwidth order", "offset corner", "offset span"])
def test_garbled_pending_row_fails(row, message):
    with pytest.raises(PendingError, match=f"pending line 2: .*{message}"):
        solver_misses("# rows\n" + row + "\n")


def test_pending_row_listed_twice_fails():
    row = "misses:solver:av:tt:top  reason"
    with pytest.raises(PendingError, match="listed twice"):
        solver_misses(f"{row}\n{row} again\n")


def test_listed_miss_is_a_strict_xfail(monkeypatch):
    monkeypatch.setitem(MISSES, ("eta", "tt", "top"), "a listed case")
    (mark,) = case("eta", "tt", "top").marks
    assert mark.name == "xfail"
    assert mark.kwargs == {"strict": True, "reason": "a listed case"}
    assert not case("eta", "tt", "bottom").marks


def test_every_listed_miss_names_a_case():
    cases = {(figure, corner, span) for figure in FIGURES for corner in CORNERS for span in SPANS}
    cases |= {("pole", net, span) for net in NETS for span in SPANS}
    cases |= {("margin", device, drive) for device in DEVICES for drive in CASES}
    cases |= {("load_current", device, drive) for device in otabench.LOADS for drive in CASES}
    cases |= {("full_scale", corner, label) for corner in FULL_SCALE_CORNERS for label in FULL_SCALE_CASES}
    cases |= {("systematic_offset", corner, f"{span}_balanced") for corner in FULL_SCALE_CORNERS for span in SPANS}
    cases |= {(kind, span, drive) for kind in ("gm_bandwidth", *SHAPES)
              for span in SPANS for drive in BANDWIDTH_DRIVES}
    cases |= {("offset_sigma", "tt", span) for span in SPANS}
    assert not sorted(set(MISSES) - cases)
