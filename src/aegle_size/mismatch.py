# ==============================================================================
# mismatch.py : kit mismatch terms and their Monte Carlo check
# ==============================================================================
#
# The kit draws four values per instance in its mismatch section: delvto and
# factuo scaled by 1/sqrt(m l w), and absolute sigmas on w and l. The w drawn
# is the total width, which PSP divides by nf, so every finger of an instance
# moves by sigma_w / nf and a W = 20 um, ng = 2 device sees sigma_w / W.

import argparse
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice, tables

# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------
MODELS          = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
SECTION         = "mos_tt_mismatch"
PARAMETER_FILE  = "sg13g2_moshv_mismatch.lib"
USAGE_FILE      = "sg13g2_moshv_mod_mismatch.lib"

# Every agauss must take sigma 1 (mm_ok left at 1), so the parameter is the
# one-sigma value. The area is l w in m2 scaled to um2.
SIGMA           = r"\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)"
AREA            = r"/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)"
USAGES          = {"delvto": r"\bdelvto\s*=\s*'agauss\(\s*0\s*,\s*NAME\s*" + AREA + r"\s*,\s*" + SIGMA + r"\s*\)'",
                   "factuo": r"\bfactuo\s*=\s*'agauss\(\s*1\s*,\s*NAME\s*" + AREA + r"\s*,\s*" + SIGMA + r"\s*\)'",
                   "dw":     r"\bw\s*=\s*'agauss\(\s*w\s*,\s*NAME\s*,\s*" + SIGMA + r"\s*\)'",
                   "dl":     r"\bl\s*=\s*'agauss\(\s*l\s*,\s*NAME\s*,\s*" + SIGMA + r"\s*\)'"}
TO_UM           = {"delvto": 1.0, "factuo": 1.0, "dw": 1e6, "dl": 1e6}

NUMBER          = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|t|g|k|m|u|n|p|f)?", re.IGNORECASE)
SCALES          = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                   "n": 1e-9, "p": 1e-12, "f": 1e-15}

# ------------------------------------------------------------------------------
# Check configurations
# ------------------------------------------------------------------------------
# Sizes bracket the OTA: a short narrow device where W and L sigmas count, a
# DVA pair device and a wide two-finger device.
SIZES           = ((1.0, 0.5, 1), (1.0, 4.0, 1), (20.0, 5.0, 2))     # W um, L um, fingers
LEVELS          = (5.0, 12.0)                                        # gm/Id, 1/V
TEMPERATURE     = 27
SUPPLY_V        = 3.3
PAIRS           = 1000
SEED            = 1

# The bar is 3.6 standard errors of a sigma estimated from the pair count,
# 8 % at 1000 pairs.
SPREAD          = 3.6

FINGER_RANGE_UM = (0.5, 10.0)
GATES           = "gates.txt"
OUTPUT          = "mismatch.txt"


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Terms:
    kind: str
    threshold_v_um: float       # sigma Vth times sqrt(W L)
    current_factor_um: float    # sigma beta / beta times sqrt(W L)
    width_sigma_um: float       # absolute sigma of the total width
    length_sigma_um: float      # absolute sigma of L


@dataclass(frozen=True)
class Slopes:
    gm_over_id: float           # 1/V
    dlnid_dl: float             # 1/um, at fixed bias
    dlnid_dlnw: float           # of the current per um in ln(finger width)


# ------------------------------------------------------------------------------
# Kit parameters
# ------------------------------------------------------------------------------
def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(text)
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[scale]


def statements(path, name):
    """Lines of a kit file without its comment lines; a missing file raises."""
    if not path.is_file():
        raise MismatchError(f"{path}: kit file missing, needed for {name}")
    return [line for line in path.read_text(errors="replace").splitlines()
            if not line.lstrip().startswith("*")]


def parameter(path, name):
    lines = [line for line in statements(path, name)
             if re.match(r"\s*\.param\b", line, re.IGNORECASE) and re.search(rf"\b{name}\b", line, re.IGNORECASE)]
    if len(lines) != 1:
        raise MismatchError(f"{path}: {name} is defined {len(lines)} times, expected once")
    match = re.fullmatch(rf"\s*\.param\s+{name}\s*=\s*(\S+)\s*", lines[0], re.IGNORECASE)
    try:
        value = spice_number(match.group(1)) if match else None
    except ValueError:
        value = None
    if value is None or not math.isfinite(value) or value < 0:
        raise MismatchError(f"{path}: {name} is not a plain number: {lines[0].strip()!r}")
    return value


def instances(lines, model):
    """Instance statements of one PSP model, continuation lines joined."""
    found, current = [], None
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("+") and current is not None:
            current.append(stripped[1:])
            continue
        current = None
        if re.match(rf"N{model}\b", stripped, re.IGNORECASE):
            current = [stripped]
            found.append(current)
    return [" ".join(words) for words in found]


def check_usage(path, name, usage, model):
    """Every instance of the model must draw name in the agauss form the terms assume."""
    lines = statements(path, name)
    form = re.compile(USAGES[usage].replace("NAME", name), re.IGNORECASE)
    mentions = len(re.findall(rf"\b{name}\b", "\n".join(lines), re.IGNORECASE))
    if mentions == 0:
        raise MismatchError(f"{path}: {name} is never used")
    blocks = instances(lines, model)
    if not blocks:
        raise MismatchError(f"{path}: no instance of {model} to draw {name}")
    for number, block in enumerate(blocks, 1):
        if len(form.findall(block)) != 1:
            raise MismatchError(f"{path}: instance {number} of {model} does not draw {usage} "
                                f"as agauss of {name}")
    if mentions != len(blocks):
        raise MismatchError(f"{path}: {name} is used {mentions} times, {len(blocks)} in the expected form")


def check_section(path, name):
    lines = statements(path, name)
    text = "\n".join(lines)
    match = re.search(rf"^\s*\.lib\s+{SECTION}\s*$(.*?)^\s*\.endl\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MismatchError(f"{path}: no section {SECTION}, needed for {name}")
    for included in (PARAMETER_FILE, USAGE_FILE):
        if not re.search(rf"^\s*\.include\s+{re.escape(included)}\s*$", match.group(1), re.IGNORECASE | re.MULTILINE):
            raise MismatchError(f"{path}: section {SECTION} does not include {included}, needed for {name}")


def terms(kind):
    """Mismatch coefficients of one device kind, read from the kit at run time."""
    if kind not in MODELS:
        raise MismatchError(f"no device kind {kind!r}")
    try:
        corners = spice.kit_files()["corners"]
    except spice.SpiceError as error:
        raise MismatchError(f"{error}, needed for the {kind} mismatch terms") from None
    folder = corners.parent

    values = {}
    for usage in USAGES:
        name = f"sg13g2_hv_{kind}_{usage}_mm"
        values[usage] = parameter(folder / PARAMETER_FILE, name) * TO_UM[usage]
        check_usage(folder / USAGE_FILE, name, usage, MODELS[kind])
    check_section(corners, f"the {kind} mismatch terms")
    return Terms(kind, values["delvto"], values["factuo"], values["dw"], values["dl"])


# ------------------------------------------------------------------------------
# Sigma of one device and of a pair
# ------------------------------------------------------------------------------
TERM_NAMES = ("threshold", "factor", "width", "length")


def current_terms(terms, w_um, l_um, gm_over_id, dlnid_dl, dlnid_dlnw):
    """Relative sigma of the drain current of each term alone, at fixed terminal voltages."""
    w_um, l_um = np.asarray(w_um, dtype=float), np.asarray(l_um, dtype=float)
    area = np.sqrt(w_um * l_um)
    return {"threshold": np.asarray(gm_over_id) * terms.threshold_v_um / area,
            "factor": terms.current_factor_um / area * np.ones_like(np.asarray(gm_over_id, dtype=float)),
            "width": terms.width_sigma_um / w_um * (1 + np.asarray(dlnid_dlnw)),
            "length": np.asarray(dlnid_dl) * terms.length_sigma_um}


def current_sigma(terms, w_um, l_um, gm_over_id, dlnid_dl, dlnid_dlnw):
    """Relative sigma of the drain current at fixed terminal voltages."""
    parts = current_terms(terms, w_um, l_um, gm_over_id, dlnid_dl, dlnid_dlnw)
    return np.sqrt(sum(value ** 2 for value in parts.values()))


def gate_sigma(terms, w_um, l_um, gm_over_id, dlnid_dl, dlnid_dlnw, conductance_over_id=None):
    """Sigma of Vgs in V that restores the current.

    A diode-connected device holds its current through gm + gds, not gm, and
    conductance_over_id carries that sum when it matters.
    """
    conductance = gm_over_id if conductance_over_id is None else conductance_over_id
    return current_sigma(terms, w_um, l_um, gm_over_id, dlnid_dl, dlnid_dlnw) / np.asarray(conductance)


def pair_sigma(terms, w_um, l_um, gm_over_id, dlnid_dl, dlnid_dlnw, conductance_over_id=None):
    """Sigma of the Vgs difference of two like devices, in V."""
    return math.sqrt(2) * gate_sigma(terms, w_um, l_um, gm_over_id, dlnid_dl, dlnid_dlnw, conductance_over_id)


def threshold_pair_sigma(terms, w_um, l_um):
    """The threshold term alone, Avt / sqrt(W L) times sqrt 2, in V."""
    return math.sqrt(2) * terms.threshold_v_um / np.sqrt(np.asarray(w_um, dtype=float) * np.asarray(l_um))


def tolerance(samples):
    return SPREAD / math.sqrt(2 * samples)


# ------------------------------------------------------------------------------
# Inputs from a device table
# ------------------------------------------------------------------------------
def slopes(table, l_um, finger_um, vgs, vds, vsb=0.0):
    """gm/Id and the L and finger-width sensitivities of ln(Id) at one bias.

    The sensitivities are the table's own, the ones the solver reads for
    every device, so the Monte Carlo check holds what the solver uses.
    """
    read = lambda quantity: table.at(quantity, l_um, vgs, vds, vsb=vsb, finger_um=finger_um)
    current = read("id")
    if not current > 0:
        raise MismatchError(f"{table.name}: no current at L = {l_um:g} um, Vgs = {vgs:g} V")
    return Slopes(read("gm") / current, read("dlnid_dl"), read("dlnid_dlnw"))


def diode_bias(table, l_um, gm_over_id, finger_um, vsb=0.0):
    """Vgs and current per um of a diode-connected device (Vds = Vgs) at a target gm/Id."""
    vgs = tables.vgs_for_gm_over_id(table, gm_over_id, l_um, None, vsb, finger_um)
    if vgs is None:
        raise MismatchError(f"{table.name}: gm/Id = {gm_over_id:g} /V is not reached by the diode "
                            f"at L = {l_um:g} um")
    return vgs, table.at("id", l_um, vgs, vgs, vsb=vsb, finger_um=finger_um)


# ------------------------------------------------------------------------------
# Monte Carlo deck
# ------------------------------------------------------------------------------
def deck(kind, w_um, l_um, fingers, current_a, pairs, seed, guess_v=None):
    """Pairs of diode-connected devices, each on its own current source."""
    if kind not in MODELS:
        raise MismatchError(f"no device kind {kind!r}")
    if not (pairs >= 2 and current_a > 0 and w_um > 0 and l_um > 0 and int(fingers) == fingers >= 1):
        raise MismatchError(f"no Monte Carlo of {pairs} pairs at W = {w_um:g} um, L = {l_um:g} um, "
                            f"ng = {fingers}, Id = {current_a:g} A")
    model = MODELS[kind]
    corners = spice.kit_files()["corners"]
    lines = [f"* mismatch {kind} W={w_um:g}u L={l_um:g}u ng={fingers} Id={current_a:.6g} "
             f"pairs={pairs} seed={seed}",
             f".lib {corners} {SECTION}",
             f".temp {TEMPERATURE:g}",
             f".param vdd = {SUPPLY_V:g}",
             # The default reltol leaves some 15 uV between two valid solutions,
             # a visible share of the smallest pair sigma
             f".options seed={seed} reltol=1e-6 vntol=1e-9 abstol=1e-15",
             # Sparse 1.3 factors the pmos deck, all sources on one vdd node,
             # twice as slowly as KLU
             ".options klu"]
    if kind == "pmos":
        lines.append("vdd vdd 0 {vdd}")
    rail = "0" if kind == "nmos" else "vdd"
    for index in range(pairs):
        for side in "ab":
            gate = f"g{side}{index}"
            source = f"0 {gate}" if kind == "nmos" else f"{gate} 0"
            lines.append(f"i{side}{index} {source} {current_a:.9g}")
            lines.append(f"x{side}{index} {gate} {gate} {rail} {rail} {model} "
                         f"w={w_um:g}u l={l_um:g}u ng={fingers}")

    # Only the gates are saved, so print all holds nothing else
    names = [f"v(g{side}{index})" for index in range(pairs) for side in "ab"]
    lines += [".save " + " ".join(names[start:start + 32]) for start in range(0, len(names), 32)]
    if guess_v is not None:
        node = guess_v if kind == "nmos" else SUPPLY_V - guess_v
        lines += [".nodeset " + " ".join(f"{name}={node:.6g}" for name in names[start:start + 32])
                  for start in range(0, len(names), 32)]

    # An op that fails leaves print all on the constants plot (true, false,
    # boltz) without an error line, and the reader rejects those lines
    lines += [".control", *spice.control_preamble(), "set numdgt = 12", "op", f"print all > {GATES}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_gates(path, pairs):
    """Gate voltages of sides a and b; any other line or a missing gate raises."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: ngspice wrote no gate voltages")
    gates = {"a": np.full(pairs, np.nan), "b": np.full(pairs, np.nan)}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*g([ab])(\d+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(3)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MismatchError(f"{path}:{number}: unparsed line {line.strip()!r}")
        side, index = match.group(1), int(match.group(2))
        if index >= pairs or not math.isnan(gates[side][index]):
            raise MismatchError(f"{path}:{number}: unexpected gate g{side}{index}")
        gates[side][index] = value

    missing = sum(int(np.isnan(values).sum()) for values in gates.values())
    if missing:
        raise MismatchError(f"{path}: {missing} of {2 * pairs} gate voltages missing")
    return gates["a"], gates["b"]


def monte_carlo(kind, w_um, l_um, fingers, current_a, pairs, seed, folder, guess_v=None):
    """Vgs difference of every pair in V (source-gate for the pmos), from one seeded op."""
    folder = Path(folder)
    (folder / GATES).unlink(missing_ok=True)
    spice.run(deck(kind, w_um, l_um, fingers, current_a, pairs, seed, guess_v), folder, "monte_carlo")
    side_a, side_b = read_gates(folder / GATES, pairs)
    return side_a - side_b if kind == "nmos" else side_b - side_a


# ------------------------------------------------------------------------------
# Model against Monte Carlo
# ------------------------------------------------------------------------------
def configurations():
    return [(kind, w_um, l_um, fingers, level)
            for kind in MODELS for w_um, l_um, fingers in SIZES for level in LEVELS]


def predict(table, kind_terms, w_um, l_um, fingers, gm_over_id):
    """Bias and predicted pair sigma of one diode pair at a target gm/Id."""
    finger_um = w_um / fingers
    vgs, density = diode_bias(table, l_um, gm_over_id, finger_um)
    slope = slopes(table, l_um, finger_um, vgs, vgs)
    gds = table.at("gds", l_um, vgs, vgs, finger_um=finger_um)
    conductance = slope.gm_over_id + gds / density
    area = math.sqrt(w_um * l_um)
    parts = {"threshold": slope.gm_over_id * kind_terms.threshold_v_um / area,
             "factor": kind_terms.current_factor_um / area,
             "width": kind_terms.width_sigma_um / w_um * (1 + slope.dlnid_dlnw),
             "length": slope.dlnid_dl * kind_terms.length_sigma_um}
    return {"vgs": vgs, "current_a": density * w_um, "slopes": slope, "conductance_over_id": conductance,
            "parts_mv": {name: 1e3 * math.sqrt(2) * abs(value) / conductance for name, value in parts.items()},
            "predicted_mv": 1e3 * float(pair_sigma(kind_terms, w_um, l_um, slope.gm_over_id, slope.dlnid_dl,
                                                   slope.dlnid_dlnw, conductance)),
            "threshold_mv": 1e3 * float(threshold_pair_sigma(kind_terms, w_um, l_um))}


def run_name(kind, w_um, l_um, level):
    return f"mismatch_{kind}_w{w_um:g}_l{l_um:g}_gm{level:g}"


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def check(table_pair, folder, pairs=PAIRS, seed=SEED, jobs=None):
    """Predicted and Monte Carlo pair sigma of every configuration, tt 27 C."""
    folder = Path(folder)
    kit = {kind: terms(kind) for kind in MODELS}
    rows = []
    for number, (kind, w_um, l_um, fingers, level) in enumerate(configurations()):
        row = {"kind": kind, "w_um": w_um, "l_um": l_um, "fingers": fingers, "gm_over_id": level,
               "seed": seed + number, "pairs": pairs}
        row.update(predict(table_pair[kind], kit[kind], w_um, l_um, fingers, level))
        rows.append(row)

    def simulate(row):
        run = folder / "runs" / run_name(row["kind"], row["w_um"], row["l_um"], row["gm_over_id"])
        if run.exists():
            shutil.rmtree(run)
        return monte_carlo(row["kind"], row["w_um"], row["l_um"], row["fingers"], row["current_a"],
                           row["pairs"], row["seed"], run, row["vgs"])

    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        samples = list(pool.map(simulate, rows))
    for row, differences in zip(rows, samples):
        row["monte_carlo_mv"] = 1e3 * float(np.std(differences, ddof=1))
        row["ratio"] = row["predicted_mv"] / row["monte_carlo_mv"]
        row["threshold_ratio"] = row["threshold_mv"] / row["monte_carlo_mv"]
        row["verdict"] = "pass" if abs(row["ratio"] - 1) <= tolerance(row["pairs"]) else "miss"
    return rows, kit


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
COLUMNS = (("device", "kind", "s"), ("W_um", "w_um", ".2f"), ("L_um", "l_um", ".2f"), ("ng", "fingers", "d"),
           ("gm/Id", "gm_over_id", ".1f"), ("Id_uA", "id_ua", ".4f"), ("Vgs_V", "vgs", ".3f"),
           ("vth_mV", "vth_mv", ".3f"), ("beta_mV", "beta_mv", ".3f"), ("W_mV", "width_mv", ".3f"),
           ("L_mV", "length_mv", ".3f"), ("model_mV", "predicted_mv", ".3f"),
           ("vth_only_mV", "threshold_mv", ".3f"), ("MC_mV", "monte_carlo_mv", ".3f"), ("pairs", "pairs", "d"),
           ("seed", "seed", "d"), ("model/MC", "ratio", ".3f"), ("vth_only/MC", "threshold_ratio", ".3f"),
           ("verdict", "verdict", "s"))


def flatten(row):
    parts = row["parts_mv"]
    return {**row, "id_ua": 1e6 * row["current_a"], "vth_mv": parts["threshold"], "beta_mv": parts["factor"],
            "width_mv": parts["width"], "length_mv": parts["length"]}


def format_rows(rows, kit):
    pairs = min(row["pairs"] for row in rows)
    lines = [f"Pair sigma of the Vgs difference of diode-connected pairs, tt {TEMPERATURE} C, "
             f"kit section {SECTION}.",
             "Kit terms read from the model files:"]
    for kind, item in kit.items():
        lines.append(f"  {kind}  Avt {1e3 * item.threshold_v_um:g} mV um, Abeta {1e2 * item.current_factor_um:g} % um, "
                     f"sigma W {1e3 * item.width_sigma_um:g} nm, sigma L {1e3 * item.length_sigma_um:g} nm")
    lines += [f"A configuration passes when model/MC is within {SPREAD:g} standard errors of a sigma "
              f"from its pair count ({1e2 * tolerance(pairs):.1f} % at {pairs} pairs).",
              "Each term column is that term alone, input-referred for the pair.",
              ""]

    table = [[title for title, _, _ in COLUMNS]]
    for row in rows:
        values = flatten(row)
        table.append([format(values[key], spec) for _, key, spec in COLUMNS])
    widths = [max(len(line[column]) for line in table) for column in range(len(COLUMNS))]
    lines += [" ".join(word.rjust(width) for word, width in zip(line, widths)) for line in table]
    return "\n".join(lines) + "\n"


def read_rows(path):
    """Rows of a mismatch.txt as dictionaries keyed by column title."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no mismatch check, run python -m aegle_size.mismatch")
    titles = [title for title, _, _ in COLUMNS]
    lines = path.read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line.split() == titles]
    if len(starts) != 1:
        raise MismatchError(f"{path}: no column titles")
    rows = []
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(COLUMNS):
            raise MismatchError(f"{path}:{number}: {len(words)} columns, expected {len(COLUMNS)}")
        row = {}
        for word, (title, _, spec) in zip(words, COLUMNS):
            try:
                row[title] = word if spec == "s" else int(word) if spec == "d" else float(word)
            except ValueError:
                raise MismatchError(f"{path}:{number}: {title} is not a number: {word}") from None
        rows.append(row)
    if not rows:
        raise MismatchError(f"{path}: no configurations")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aegle_size.mismatch",
                                     description="Hold the kit mismatch model against a Monte Carlo in ngspice.")
    parser.add_argument("out_dir", nargs="?", default=str(tables.DEFAULT_DIR))
    parser.add_argument("--tables", default=str(tables.DEFAULT_DIR), help="folder of the device tables")
    parser.add_argument("--pairs", type=int, default=PAIRS)
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    out_dir = Path(args.out_dir)
    try:
        device_tables = tables.Tables(args.tables)
        table_pair = {kind: device_tables.get(kind, "tt", TEMPERATURE) for kind in MODELS}
        rows, kit = check(table_pair, out_dir, args.pairs, jobs=args.jobs)
    except (spice.SpiceError, tables.TableError, MismatchError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    text = format_rows(rows, kit)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / OUTPUT).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
