# ==============================================================================
# otabench.py : ngspice measurements of the whole OTA schematic
# ==============================================================================

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import attenuator, circuit, design, loaded, mismatch, ota, spice
from .fullscale import TransferError, analyse, read_columns

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "ota_op.sp"
RUNS = ROOT / "build" / "otabench"

SMALL_SIGNAL  = ("eta", "av", "gm1_us", "ai", "gm_us", "supply_ua")
SPANS         = ("top", "bottom")
HELD_NETS     = ("VDD", "VSS", "INP", "INN", "OUT")
LOADS         = ("XDVA.MA3", "XDVA.MA4")
TOP_GM_LIMIT  = 0.01
SMALL_HZ      = 10.0
SWEEP_HZ      = (1.0, 1e11)
SWEEP_POINTS  = 20          # per decade
FLAT_DECADES  = 2

# Offsets of INP and INN from the common mode, in volts
CASES = {
    "balanced_0":    (0.0, 0.0),
    "balanced_+0.6": (0.3, -0.3),
    "balanced_-0.6": (-0.3, 0.3),
    "single_+0.6":   (0.6, 0.0),
    "single_-0.6":   (-0.6, 0.0),
}


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Record and conditions
# ------------------------------------------------------------------------------
def number(record, key, owner="sizes record"):
    if key not in record:
        raise BenchError(f"{owner} has no {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise BenchError(f"{owner}: {key} = {value!r} is not a positive number")
    return float(value)


def span_fraction(record, span):
    fractions = record.get("span_fractions")
    if not isinstance(fractions, dict):
        raise BenchError("sizes record has no span_fractions, so IBIAS of the span is unknown")
    return number(fractions, span, "sizes record: span_fractions")


def conditions(record, span):
    """Common mode in volts, IBIAS and IREF in uA, for one end of the tuning span."""
    if span not in SPANS:
        raise BenchError(f"no span {span!r}, expected one of {', '.join(SPANS)}")
    vcm, ibias_ua, iref_ua = (number(record, key) for key in ("common_mode_v", "ibias_top_ua", "iref_ua"))
    return vcm, span_fraction(record, span) * ibias_ua, iref_ua


def corner(name):
    corners = {corner_name: (process, temp) for corner_name, process, temp in design.spec_corners()}
    if name not in corners:
        raise BenchError(f"no corner {name!r} in the specification")
    return corners[name]


def view(record):
    """The flat view of the record's sizes, as ota.flat() gives it."""
    try:
        sizes = attenuator.Sizes(**record["attenuator"])
        devices = {key: ota.Device(**value) for key, value in record["devices"].items()}
    except (KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"sizes record: no sizes ({error!r})") from None
    return ota.flat(sizes, devices)


def internal_nets(rows):
    """Every net of the flat view that no bench source holds, in the order of the view."""
    nets = []
    for _, _, *terminals, _ in rows:
        for net in terminals:
            if net not in HELD_NETS and net not in nets:
                nets.append(net)
    return nets


def netlist_file(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise BenchError(f"{path}: no netlist, run make netlist")
    return path


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------
def sources(vcm, ibias_ua, iref_ua, suffix=""):
    """Supply, bias currents and output source of one copy of the OTA."""
    vdd, out, ibias, iref = (f"{net}{suffix}" for net in ("VDD", "OUT", "IBIAS", "IREF"))
    return [f"VDD{suffix}   {vdd} 0 {{vdd}}",
            f"VOUT{suffix}  {out} 0 {vcm:g}",
            f"IBIAS{suffix} {vdd} {ibias} {ibias_ua:g}u",
            f"IREF{suffix}  {vdd} {iref} {iref_ua:g}u"]


def drive(vcm, ac=False):
    """Balanced inputs about the common mode; an AC of 1 V differential if asked."""
    return ["VSS   VSS 0 0",
            f"VCM   CM  0 {vcm:g}",
            f"VDP   INP CM 0{' AC 0.5' if ac else ''}",
            "EDN   INN CM INP CM -1"]


def stages(record, nets=None, cells=None):
    """The top cell's instances of the record's stages, placed at the deck's top level.

    nets renames an instance's nets and cells swaps its cell, each keyed by instance.
    """
    lines = []
    for instance, cell, connections in ota.instances(record.get("devices", {})):
        renamed = (nets or {}).get(instance, {})
        connections = [renamed.get(net, net) for net in connections]
        lines.append(f"{instance} {' '.join(connections)} {(cells or {}).get(instance, cell)}")
    return lines


def subcircuit(netlist, cell):
    """Lines of one .subckt block of a netlist, from its header to .ends."""
    block = []
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not block and len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            block.append(line)
        elif block:
            block.append(line)
            if fields and fields[0].lower() == ".ends":
                return block
    raise BenchError(f"{netlist}: no complete subcircuit {cell}")


def deck(title, process, temp, netlist, body, control):
    resistors = spice.has_resistors(Path(netlist).read_text())
    return "\n".join([f"* {title}", *spice.header(process, temp, resistors=resistors), f".include {netlist}", "",
                      *body, "", ".control", *spice.control_preamble(resistors), *control,
                      ".endc", ".end", ""])


def finite(values, where):
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{where}: {name} = {value}")
    return values


# ------------------------------------------------------------------------------
# Parallel runs
# ------------------------------------------------------------------------------
def parallel(tasks):
    """Results of zero-argument callables keyed as given, one worker per usable core."""
    workers = max(1, min(len(tasks), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(task) for key, task in tasks.items()}
        results = {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except Exception as error:
                raise BenchError(f"{key}: {error}") from error
    return results


# ------------------------------------------------------------------------------
# Small-signal figures
# ------------------------------------------------------------------------------
# The flat copy senses the pair's drain currents in 0 V sources, and the top
# cell copy beside it shares only the inputs, so that its gm can be compared.
# The bias sources hang from VDD, so the supply current includes them.


def small_signal_deck(record, netlist, corner_name, span):
    vcm, ibias_ua, iref_ua = conditions(record, span)
    process, temp = corner(corner_name)
    body = [*drive(vcm, ac=True),
            *sources(vcm, ibias_ua, iref_ua),
            "VMI1  DP DP_PAIR 0",
            "VMI2  DN DN_PAIR 0",
            *stages(record, nets={"XPAIR": {"DP": "DP_PAIR", "DN": "DN_PAIR"}}),
            "",
            *sources(vcm, ibias_ua, iref_ua, suffix="_CELL"),
            "XOTA VDD_CELL VSS INP INN OUT_CELL IBIAS_CELL IREF_CELL ota"]

    # Low-frequency AC at Vid = 0, 1 V differential
    control = ["op",
               "let supply_ua = -1e6 * i(vdd)",
               "print supply_ua",
               f"ac lin 1 {SMALL_HZ:g} {SMALL_HZ:g}",
               "let vid = v(inp) - v(inn)",
               "let va = v(va_p) - v(va_n)",
               "let vb = v(vb_p) - v(vb_n)",
               "let ipair = i(vmi1) - i(vmi2)",
               "let eta = real(va / vid)",
               "let av = real(vb / va)",
               "let gm1_us = 1e6 * real(ipair / vb)",
               "let ai = real(i(vout) / ipair)",
               "let gm_us = 1e6 * real(i(vout) / vid)",
               "let gm_cell_us = 1e6 * real(i(vout_cell) / vid)",
               "print eta av gm1_us ai gm_us gm_cell_us"]
    title = f"ota small-signal figures, {corner_name}, {span} of the span"
    return deck(title, process, temp, netlist, body, control)


def check_top_cell(gm_us, gm_cell_us, where="small signal"):
    """The flat copy and the top cell ota must give the same gm."""
    if not (math.isfinite(gm_us) and math.isfinite(gm_cell_us)) or gm_us == 0:
        raise BenchError(f"{where}: gm {gm_us} uS, top cell {gm_cell_us} uS")
    if abs(gm_cell_us / gm_us - 1) > TOP_GM_LIMIT:
        raise BenchError(f"{where}: top cell ota gives gm = {gm_cell_us:.5g} uS, the flat copy "
                         f"{gm_us:.5g} uS, more than {100 * TOP_GM_LIMIT:g}% apart")


def small_signal(record, netlist_path, corner_name, span, folder=None):
    """eta, av, gm1_us, ai, gm_us and supply_ua at Vid = 0."""
    netlist = netlist_file(netlist_path)
    text = small_signal_deck(record, netlist, corner_name, span)
    folder = Path(folder) if folder else RUNS / "small_signal" / f"{corner_name}_{span}"
    log = spice.run(text, folder, "small_signal")
    values = finite({name: spice.printed(log, name) for name in (*SMALL_SIGNAL, "gm_cell_us")},
                    f"{folder}")
    check_top_cell(values["gm_us"], values.pop("gm_cell_us"), f"{corner_name}, {span}")
    return values


# ------------------------------------------------------------------------------
# Composed transfer
# ------------------------------------------------------------------------------
TRANSFER_STEP_V  = 0.002      # of Vid
TRANSFER_SPAN_V  = 0.9
DRIVES           = ("balanced", "single")
IREF_FRACTION    = 0.85


def transfer_deck(record, netlist, corner_name, span, drive_name):
    """DC sweep of Vid with OUT held at VCM and IREF at the low end of its window."""
    if drive_name not in DRIVES:
        raise BenchError(f"no drive {drive_name!r}, expected one of {', '.join(DRIVES)}")
    vcm, ibias_ua, iref_ua = conditions(record, span)
    process, temp = corner(corner_name)
    # balanced drive moves each input by half of Vid
    half = drive_name == "balanced"
    inputs = ["VSS   VSS 0 0", f"VCM   CM  0 {vcm:g}", "VDP   INP CM 0",
              "EDN   INN CM INP CM -1" if half else "VDN   INN CM 0"]
    body = [*inputs, *sources(vcm, ibias_ua, IREF_FRACTION * iref_ua),
            "XOTA VDD VSS INP INN OUT IBIAS IREF ota"]
    scale = 2 if half else 1
    control = ["set wr_singlescale", "set wr_vecnames",
               f"dc VDP {-TRANSFER_SPAN_V / scale:g} {TRANSFER_SPAN_V / scale:g} {TRANSFER_STEP_V / scale:g}",
               "let vid = v(inp) - v(inn)",
               "let io = i(vout)",
               "wrdata transfer.txt vid io"]
    title = f"ota transfer, {drive_name} drive, {corner_name}, {span} of the span"
    return deck(title, process, temp, netlist, body, control)


def transfer(record, netlist_path, corner_name, span, drive_name, folder=None):
    """Full scale of the whole OTA's DC transfer, as the specification defines it."""
    netlist = netlist_file(netlist_path)
    folder = Path(folder) if folder else RUNS / "transfer" / f"{corner_name}_{span}_{drive_name}"
    spice.run(transfer_deck(record, netlist, corner_name, span, drive_name), folder, "transfer")
    try:
        vid, io = read_columns(folder / "transfer.txt", ["vid", "io"])
        found = analyse(vid, io)
    except TransferError as error:
        raise BenchError(f"{folder}: {error}") from None
    return {"full_scale_v": found.full_scale_v, "null_v": found.null_v, "bounded": found.bounded}


# ------------------------------------------------------------------------------
# Driving-point impedance and poles
# ------------------------------------------------------------------------------
def pole(frequency, magnitude):
    """|Z| at the sweep's start, the first frequency at which |Z| falls to 1/sqrt(2) of it,
    and the peak, the largest |Z| below that frequency over the first."""
    try:
        frequency, magnitude = loaded.checked(frequency, magnitude)
    except loaded.BandError as error:
        raise BenchError(f"impedance sweep: {error}") from None
    if np.any(magnitude <= 0):
        raise BenchError("impedance sweep: |Z| is not positive")

    low = magnitude[0]
    target = low / math.sqrt(2)
    below = np.flatnonzero(magnitude <= target)
    if not below.size:
        raise BenchError(f"|Z| stays above {target:.4g} ohm up to {frequency[-1]:.4g} Hz")
    index = below[0]
    if frequency[index - 1] < frequency[0] * 10 ** FLAT_DECADES:
        raise BenchError(f"|Z| falls to {target:.4g} ohm within {FLAT_DECADES} decades of "
                         f"{frequency[0]:g} Hz, so the low-frequency value is not flat")

    # Straight line in log |Z| against log f between the two points either side
    f0, f1 = np.log(frequency[index - 1:index + 1])
    z0, z1 = np.log(magnitude[index - 1:index + 1])
    hz = math.exp(f0 + (math.log(target) - z0) * (f1 - f0) / (z1 - z0))
    return float(low), hz, float(magnitude[:index].max() / low)


def pole_deck(record, netlist, net, span):
    vcm, ibias_ua, iref_ua = conditions(record, span)
    rows = view(record)
    nets = internal_nets(rows)
    if net not in nets:
        raise BenchError(f"no internal net {net!r} in the flat view")

    # A net inside a stage cell is reached through a probe copy of that cell,
    # used by its one instance only
    injection = "IPROBE 0 {net} DC 0 AC 1"
    probe, cells = [], {}
    instance, _, inner = net.rpartition(".")
    if instance:
        cell = {name: cell for name, cell, _ in ota.instances(record.get("devices", {}))}[instance]
        header, *block = subcircuit(netlist, cell)
        cells[instance] = f"{cell}_probe_{inner.lower()}"
        probe = [header.replace(cell, cells[instance], 1), *block[:-1],
                 injection.format(net=inner), block[-1], ""]
        observed = f"{instance}.{inner}".lower()
    else:
        probe = [injection.format(net=net)]
        observed = net.lower()

    body = [*probe, *drive(vcm), *sources(vcm, ibias_ua, iref_ua), *stages(record, cells=cells)]
    control = ["set wr_singlescale", "set wr_vecnames",
               f"ac dec {SWEEP_POINTS} {SWEEP_HZ[0]:g} {SWEEP_HZ[1]:g}",
               f"let z = mag(v({observed}))",
               "wrdata impedance.txt z"]
    title = f"ota driving-point impedance at {net}, tt, 27 C, {span} of the span"
    return deck(title, "tt", 27, netlist, body, control)


def net_pole(record, netlist_path, net, span, folder=None):
    """r_kohm, mhz and peak of one internal net at tt, 27 C."""
    netlist = netlist_file(netlist_path)
    text = pole_deck(record, netlist, net, span)
    folder = Path(folder) if folder else RUNS / "poles" / span / net
    spice.run(text, folder, "impedance")
    try:
        frequency, magnitude = read_columns(folder / "impedance.txt", ["frequency", "z"])
    except TransferError as error:
        raise BenchError(str(error)) from None
    try:
        ohm, hz, peak = pole(frequency, magnitude)
    except BenchError as error:
        raise BenchError(f"{net}: {error}") from None
    return {"r_kohm": ohm / 1e3, "mhz": hz / 1e6, "peak": peak}


def pole_tasks(record, netlist_path, span, folder=None):
    root = Path(folder) if folder else RUNS / "poles" / span
    return {net: (lambda net=net: net_pole(record, netlist_path, net, span, root / net))
            for net in internal_nets(view(record))}


def poles(record, netlist_path, span, folder=None):
    """{net: {"r_kohm", "mhz", "peak"}} of every internal net, one deck each, in parallel."""
    netlist_file(netlist_path)
    conditions(record, span)
    return parallel(pole_tasks(record, netlist_path, span, folder))


# ------------------------------------------------------------------------------
# Saturation margins
# ------------------------------------------------------------------------------
MARGIN_LINE = re.compile(r"^(\S+)\.margin\s*=", re.MULTILINE)


def bench_parameters(vcm, inp_v, inn_v, ibias_ua, iref_ua):
    return "\n".join([
        "* ota_op.param : drive of the operating-point testbench",
        "* Generated by src/aegle_size/otabench.py.",
        f".param vcm   = {vcm:g}",
        f".param vinp  = {vcm + inp_v:g}",
        f".param vinn  = {vcm + inn_v:g}",
        f".param ibias = {ibias_ua:g}u",
        f".param iref  = {iref_ua:g}u",
        ""])


PORTS = {net: net.lower() for net in ota.PORTS}


def probe_node(net):
    """The bench's name of a net of the flat view."""
    return PORTS.get(net, f"xota.{net.lower()}")


def probe_device(path, kind):
    instance, name = path.split(".")
    return f"@n.xota.{instance.lower()}.x{name.lower()}.n{ota.MODELS[kind]}"


def margin_lines(rows):
    """Control lines printing every transistor's Vds - Vdsat and the DVA load currents."""
    lines = []
    for path, kind, drain, _, source, _, _ in rows:
        if kind not in circuit.KINDS:
            continue
        high, low = (drain, source) if kind == "nmos" else (source, drain)
        lines += [f"let margin = v({probe_node(high)}) - v({probe_node(low)}) - abs({probe_device(path, kind)}[vdss])",
                  f'echo "{path}.margin = $&margin"']
    for device in LOADS:
        lines += [f"let load = 1e6 * abs({probe_device(device, 'pmos')}[ids])",
                  f'echo "{device}.load_ua = $&load"']
    return lines


def bench_deck(netlist, rows, process="tt", temp=27):
    """benches/ota_op.sp with the kit's models, the netlist and the margin lines of its flat view."""
    title, *body = BENCH.read_text().splitlines()
    resistors = spice.has_resistors(Path(netlist).read_text())
    end = max(number for number, line in enumerate(body) if line.strip().lower() == ".endc")
    body = body[:end] + margin_lines(rows) + body[end:]
    return "\n".join([title, *spice.header(process, temp, resistors=resistors), f".include {netlist}",
                      ".control", *spice.control_preamble(resistors), ".endc", *body]) + "\n"


def margins(record, netlist_path, case, span="top", folder=None):
    """Vds - Vdsat of every device in volts and the DVA load currents in uA, at tt, 27 C."""
    netlist = netlist_file(netlist_path)
    vcm, ibias_ua, iref_ua = conditions(record, span)
    if case not in CASES:
        raise BenchError(f"no drive case {case!r}, expected one of {', '.join(CASES)}")
    rows = view(record)
    paths = [row[0] for row in rows if row[1] in circuit.KINDS]

    folder = Path(folder) if folder else RUNS / "margins" / span / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ota_op.param").write_text(bench_parameters(vcm, *CASES[case], ibias_ua, iref_ua))
    log = spice.run(bench_deck(netlist, rows), folder, "ota_op")

    printed = MARGIN_LINE.findall(log)
    missing = sorted(set(paths) - set(printed))
    extra = sorted(set(printed) - set(paths))
    repeated = sorted({path for path in printed if printed.count(path) > 1})
    if missing or extra or repeated:
        raise BenchError(f"{folder}: margins do not follow the flat view (missing {missing}, "
                         f"extra {extra}, repeated {repeated})")
    found = {path: spice.printed(log, f"{path}.margin") for path in paths}
    loads = {device: spice.printed(log, f"{device}.load_ua") for device in LOADS}
    return {"margins": finite(found, str(folder)), "load_currents_ua": finite(loads, str(folder))}


# ------------------------------------------------------------------------------
# Loaded gm bandwidth
# ------------------------------------------------------------------------------
LOAD_SWEEP_HZ  = (1e3, 1e11)
LOAD_POINTS    = 40         # per decade
LOAD_FILE      = "loaded.txt"

# 1e12 H is 6e15 ohm at 1 kHz, five decades above the output resistance at
# tt (0.2 GOhm at the top of the span, 9 GOhm at the bottom), and resonates
# with 0.5 pF near 0.2 Hz, well below the sweep.
HOLD_H         = 1e12


def loaded_drives(record):
    """{label: DC offset of INP from VCM in volts}, None for the balanced drive."""
    reach = number(record, "linear_range_v")
    drives = {"balanced": None}
    for delta in (-reach, 0.0, reach):
        drives[f"inp{delta:+.1f}"] = delta
    return drives


def loaded_deck(record, netlist, corner_name, span, drive_name, iref_fraction):
    drives = loaded_drives(record)
    if drive_name not in drives:
        raise BenchError(f"no drive {drive_name!r}, expected one of {', '.join(drives)}")
    if isinstance(iref_fraction, bool) or not isinstance(iref_fraction, (int, float)) \
            or not iref_fraction > 0:
        raise BenchError(f"IREF fraction {iref_fraction!r} is not a positive number")
    vcm, ibias_ua, iref_ua = conditions(record, span)
    load_pf = number(record, "load_pf")
    process, temp = corner(corner_name)

    # single drive holds INN at VCM and offsets INP at DC
    delta = drives[drive_name]
    if delta is None:
        inputs = drive(vcm, ac=True)
    else:
        inputs = ["VSS   VSS 0 0", f"VCM   CM  0 {vcm:g}", f"VDP   INP CM {delta:g} AC 1",
                  "VDN   INN CM 0"]
    iref_ua = iref_fraction * iref_ua
    body = [*inputs,
            "",
            "* short-circuit copy",
            *sources(vcm, ibias_ua, iref_ua),
            "XOTA  VDD VSS INP INN OUT IBIAS IREF ota",
            "",
            "* loaded copy, held at VCM by LHOLD at DC only",
            *sources(vcm, ibias_ua, iref_ua, suffix="_LOAD"),
            "XLOAD VDD_LOAD VSS INP INN LOAD IBIAS_LOAD IREF_LOAD ota",
            f"LHOLD LOAD OUT_LOAD {HOLD_H:g}",
            "VSENSE LOAD CAP 0",
            f"CLOAD CAP VSS {load_pf:g}p"]

    # The ratio reads gm_dc from plot ac1, so the gm run must stay the first ac
    start, stop = LOAD_SWEEP_HZ
    control = [f"ac lin 1 {SMALL_HZ:g} {SMALL_HZ:g}",
               "let gm_dc = real(i(vout) / (v(inp) - v(inn)))",
               "let gm_us = 1e6 * gm_dc",
               "print gm_us",
               "set wr_singlescale", "set wr_vecnames",
               f"ac dec {LOAD_POINTS} {start:g} {stop:g}",
               "let ratio = mag(i(vsense)) / (ac1.gm_dc * mag(v(inp) - v(inn)))",
               f"wrdata {LOAD_FILE} ratio"]
    title = (f"ota loaded gm bandwidth, {drive_name} drive, {corner_name}, {span} of the span, "
             f"IREF {iref_fraction:g} of nominal")
    return deck(title, process, temp, netlist, body, control)


def sweep_points(start, stop, per_decade):
    return round(per_decade * math.log10(stop / start)) + 1


def read_loaded(path):
    """Band edge in Hz, plateau and own -3 dB frequency in Hz of the ratio sweep ngspice wrote."""
    try:
        frequency, ratio = read_columns(path, ["frequency", "ratio"])
    except TransferError as error:
        raise BenchError(str(error)) from None
    expected = sweep_points(*LOAD_SWEEP_HZ, LOAD_POINTS)
    if len(frequency) != expected:
        raise BenchError(f"{path}: {len(frequency)} frequencies, expected {expected}")
    try:
        return loaded.shape(frequency, ratio)
    except loaded.BandError as error:
        raise BenchError(f"{path}: {error}") from None


def loaded_bandwidth(record, netlist_path, corner_name, span, drive, iref_fraction, folder=None):
    """Loaded gm bandwidth, plateau, own -3 dB frequency in MHz and the DC short-circuit gm in uS of one drive."""
    netlist = netlist_file(netlist_path)
    text = loaded_deck(record, netlist, corner_name, span, drive, iref_fraction)
    folder = Path(folder) if folder else \
        RUNS / "loaded" / f"{corner_name}_{span}_iref{iref_fraction:g}_{drive}"
    (folder / LOAD_FILE).unlink(missing_ok=True)
    log = spice.run(text, folder, "loaded")
    try:
        gm_us = spice.printed(log, "gm_us")
    except spice.SpiceError as error:
        raise BenchError(f"{folder}: {error}") from None
    if not (math.isfinite(gm_us) and gm_us > 0):
        raise BenchError(f"{folder}: DC short-circuit gm is {gm_us} uS")
    edge, plateau, own = read_loaded(folder / LOAD_FILE)
    return {"mhz": edge / 1e6, "plateau": plateau, "own_mhz": own / 1e6, "gm_us": gm_us}


# ------------------------------------------------------------------------------
# Offset Monte Carlo
# ------------------------------------------------------------------------------
# Every copy of the top cell draws its own mismatch. A current-controlled
# source closes each copy's loop, Vid = -R i(VOUT), so one solution nulls
# every copy's output current with OUT held at VCM.
#
# A fixed R of 1e5 ohm or more, started cold, either fails to converge or
# lands on a solution with the inputs hundreds of volts apart. R is therefore
# raised from 1 ohm by a DC sweep of its decade, each step starting from the
# last solution, and tanh bounds Vid to 0.3 V. The null is missed by Vid over
# R gm, which falls by sqrt(10) each step, so a last step that moves Vid by
# under SETTLED leaves it within half of SETTLED.

OFFSET_COPIES  = 25         # per deck, each deck with its own seed
LOOP_DECADES   = (0.0, 10.0, 0.5)
LOOP_CLAMP_V   = 0.3
SETTLED        = 1e-3       # relative change of Vid over the last step
SETTLED_V      = 1e-6
OFFSET_FILE    = "offsets.txt"


def mismatch_header(resistors=False, process="tt", temp=27):
    """The kit's mismatch sections in place of the plain sections of a corner."""
    files = spice.kit_files(resistors)
    section = mismatch.SECTION if process == "tt" else f"mos_{process}_mismatch"
    lines = [f".lib {files['corners']} {section}"]
    if resistors:
        lines.append(f".lib {files['resistors']} {spice.RESISTOR_CORNER}_mismatch")
    return lines + [line for line in spice.header(process, temp) if not line.startswith(".lib")]


def offset_deck(record, netlist, span, copies, seed, sweep=None):
    """copies of the ota on one seed, each closed on its own null by its loop.

    sweep = (start, stop, step) opens every loop and sweeps Vid of all
    copies together instead, writing each output current.
    """
    if isinstance(copies, bool) or not isinstance(copies, int) or copies < 1:
        raise BenchError(f"no offset deck of {copies!r} copies")
    vcm, ibias_ua, iref_ua = conditions(record, span)
    names = [f"v(vid{index})" for index in range(copies)]
    resistors = spice.has_resistors(Path(netlist).read_text())

    # loop gain or open sweep
    if sweep is None:
        start, stop, step = LOOP_DECADES
        control_source = f"VGAIN GAIN 0 {start:g}"
        feedback = (f"BVID{{index}} VID{{index}} 0 V = -{LOOP_CLAMP_V:g} * "
                    f"tanh(pow(10, v(gain)) * i(VOUT{{index}}) / {LOOP_CLAMP_V:g})")
        control = [f"dc VGAIN {start:g} {stop:g} {step:g}", f"wrdata {OFFSET_FILE} {' '.join(names)}"]
    else:
        start, stop, step = sweep
        control_source = "VSWEEP SWEEP 0 0"
        feedback = "EVID{index} VID{index} 0 SWEEP 0 1"
        currents = [f"i(vout{index})" for index in range(copies)]
        control = [f"dc VSWEEP {start:g} {stop:g} {step:g}", f"wrdata {OFFSET_FILE} {' '.join(currents)}"]

    # The default reltol leaves microvolts between two valid solutions. KLU is
    # left out because its gmin stepping fails on some seeds, after which the
    # transient op can run for many minutes; Sparse 1.3 takes a third longer.
    lines = [f"* ota offset Monte Carlo, {span} of the span, {copies} copies, seed {seed}",
             *mismatch_header(resistors),
             f".options seed={seed} reltol=1e-6 vntol=1e-9 abstol=1e-15",
             f".include {netlist}",
             "",
             "VDD   VDD 0 {vdd}",
             "VSS   VSS 0 0",
             f"VCM   CM  0 {vcm:g}",
             control_source]
    for index in range(copies):
        lines += ["",
                  f"IBIAS{index} VDD IBIAS{index} {ibias_ua:g}u",
                  f"IREF{index} VDD IREF{index} {iref_ua:g}u",
                  f"VOUT{index} OUT{index} 0 {vcm:g}",
                  feedback.format(index=index),
                  f"EINP{index} INP{index} CM VID{index} 0 0.5",
                  f"EINN{index} INN{index} CM VID{index} 0 -0.5",
                  f"X{index} VDD VSS INP{index} INN{index} OUT{index} IBIAS{index} IREF{index} ota"]
    lines += ["", ".control", *spice.control_preamble(resistors),
              "set wr_singlescale", "set wr_vecnames",
              *control, ".endc", ".end", ""]
    return "\n".join(lines)


def read_offsets(path, copies):
    """Vid of every copy at the sweep's last loop gain, in volts."""
    names = [f"v(vid{index})" for index in range(copies)]
    try:
        gain, *columns = read_columns(path, ["v-sweep", *names])
    except TransferError as error:
        raise BenchError(str(error)) from None
    start, stop, step = LOOP_DECADES
    expected = round((stop - start) / step) + 1
    if len(gain) != expected or abs(gain[-1] - stop) > 1e-6:
        raise BenchError(f"{path}: loop gain swept over {len(gain)} steps, expected {expected} "
                         f"up to 1e{stop:g} ohm")
    values = np.array(columns)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: a Vid is not finite")

    offsets, previous = values[:, -1], values[:, -2]
    clamped = np.flatnonzero(np.abs(offsets) > LOOP_CLAMP_V / 2)
    if clamped.size:
        raise BenchError(f"{path}: copy {clamped[0]} sits at {offsets[clamped[0]]:.4g} V, "
                         f"near the loop's {LOOP_CLAMP_V:g} V bound")
    unsettled = np.flatnonzero(np.abs(offsets - previous) > SETTLED * np.abs(offsets) + SETTLED_V)
    if unsettled.size:
        index = unsettled[0]
        raise BenchError(f"{path}: copy {index} still moves from {previous[index]:.6g} to "
                         f"{offsets[index]:.6g} V over the last step of loop gain")
    return offsets


def offset_run(record, netlist_path, span, copies, seed, folder):
    netlist = netlist_file(netlist_path)
    text = offset_deck(record, netlist, span, copies, seed)
    folder = Path(folder)
    (folder / OFFSET_FILE).unlink(missing_ok=True)
    spice.run(text, folder, "offset")
    return read_offsets(folder / OFFSET_FILE, copies)


def offset_tasks(record, netlist_path, span, samples, seed, folder=None):
    """One task per deck of OFFSET_COPIES copies, keyed by its seed, in order."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise BenchError(f"no Monte Carlo of {samples!r} samples")
    root = Path(folder) if folder else RUNS / "offset" / f"{span}_seed{seed}"
    tasks = {}
    for index, first in enumerate(range(0, samples, OFFSET_COPIES)):
        copies, deck_seed = min(OFFSET_COPIES, samples - first), seed + index
        tasks[f"seed{deck_seed}"] = (
            lambda copies=copies, deck_seed=deck_seed:
            offset_run(record, netlist_path, span, copies, deck_seed, root / f"seed{deck_seed}"))
    return tasks


def offset_samples(record, netlist_path, span, samples, seed, folder=None):
    """Input offset of every sample in volts, tt, 27 C, IREF nominal, OUT at VCM."""
    netlist_file(netlist_path)
    conditions(record, span)
    runs = parallel(offset_tasks(record, netlist_path, span, samples, seed, folder))
    return np.concatenate(list(runs.values()))
