# ==============================================================================
# benchfull.py : every row of the OTA table through the project's own runs
# ==============================================================================
#
# signoff judges the short form of benches/*.sp. The same rows run here for
# make bench-full, with finer sweeps and 200 offset samples at tt, and in the
# short form for a netlist that signoff does not see, such as an attempt of
# doc/feasibility.rst.

import argparse
import itertools
import json
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import benchpost, benchrun, design

FORMS = {
    "short": {"params": {}, "samples": None, "sample_corners": None},
    "full": {"params": {"transfer": {"sweep_step_v": "0.5m"}, "tuning": {"tuning_points": 30},
                        "ac": {"ac_points": 100}},
             "samples": 200, "sample_corners": ("tt",)},
}


class FullError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Rows and runs
# ------------------------------------------------------------------------------
def rows(path=design.LIMITS):
    """The binding rows of the specification whose figure a whole-OTA bench gives."""
    try:
        table = tomllib.loads(Path(path).read_text())
        corners = [corner["name"] for corner in table["corner"]]
        found = []
        for row in table["spec"]:
            bench, _, figure = row["figure"].partition(".")
            if row.get("stretch") or bench not in benchpost.FIGURES:
                continue
            found.append({"name": row["name"], "bench": bench, "figure": figure,
                          "min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", ""),
                          "at": row.get("at", {}), "corners": row.get("corners", corners),
                          "samples": row.get("samples"), "statistic": row.get("statistic")})
    except (OSError, KeyError, TypeError, AttributeError, tomllib.TOMLDecodeError) as error:
        raise FullError(f"{path}: no specification table ({error!r})") from None
    if not found:
        raise FullError(f"{path}: no row of a whole-OTA bench")
    return found


def conditions(at):
    names = sorted(at)
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [dict(zip(names, combination)) for combination in itertools.product(*values)]


def label(corner, params, seed=None):
    text = "_".join([corner, *(f"{name}{value:g}" for name, value in sorted(params.items()))])
    return text if seed is None else f"{text}_seed{seed}"


def runs(table, form):
    """{(bench, corner, params, seed): None} of every run that the rows need, each once."""
    setting = FORMS[form]
    needed = {}
    for row in table:
        samples = row["samples"] and (setting["samples"] or row["samples"])
        for corner in row_corners(row, form):
            for params in conditions(row["at"]):
                for seed in (range(1, samples + 1) if samples else [None]):
                    needed[(row["bench"], corner, tuple(sorted(params.items())), seed)] = None
    return list(needed)


def run_all(keys, form, out_dir, netlist, workers=None):
    """{key: figures or the error's text}, one ngspice run per worker at a time."""
    extra = FORMS[form]["params"]
    workers = workers or len(os.sched_getaffinity(0))

    def one(key):
        bench, corner, params, seed = key
        folder = Path(out_dir) / "runs" / bench / label(corner, dict(params), seed)
        try:
            figures, _ = benchrun.run(bench, corner, folder, {**dict(params), **extra.get(bench, {})},
                                      seed=seed, netlist=netlist)
            return {name: float(value) for name, value in figures.items()}
        except benchrun.RunError as error:
            return str(error)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(keys, pool.map(one, keys)))


# ------------------------------------------------------------------------------
# Worst figures
# ------------------------------------------------------------------------------
def statistic(values, kind):
    values = np.asarray(values, dtype=float)
    if kind != "3sigma":
        raise FullError(f"no statistic {kind!r}")
    if len(values) < 2:
        raise FullError("a statistic of under two samples")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean, sigma, (mean - 3 * sigma, mean + 3 * sigma)


def shortfall(value, row):
    """How far a figure lies past the row's bound, positive when missed."""
    if not math.isfinite(value):
        return math.inf
    misses = []
    if row["min"] is not None:
        misses.append(row["min"] - value)
    if row["max"] is not None:
        misses.append(value - row["max"])
    return max(misses)


def row_corners(row, form):
    setting = FORMS[form]
    if row["samples"] and setting["samples"]:
        return [corner for corner in row["corners"] if corner in setting["sample_corners"]]
    return list(row["corners"])


def judge(row, results, form):
    """The worst figure of a row over its runs: (figure, shortfall, where, failed runs).

    A row with samples is judged by mean and 3 sigma at each corner and
    condition, as the specification states.
    """
    corners, wanted = row_corners(row, form), conditions(row["at"])
    failed, groups = [], {}
    for (bench, corner, params, seed), result in results.items():
        if bench != row["bench"] or corner not in corners or dict(params) not in wanted \
                or bool(row["samples"]) != (seed is not None):
            continue
        if isinstance(result, str):
            failed.append(result)
        elif row["figure"] not in result:
            failed.append(f"{label(corner, dict(params), seed)}: no {row['figure']}")
        else:
            groups.setdefault((corner, params), []).append(result[row["figure"]])
    if failed:
        return None, math.inf, None, failed
    expected = len(corners) * len(wanted)
    if len(groups) != expected:
        raise FullError(f"row {row['name']}: {len(groups)} of {expected} corners and conditions measured")
    worst = None
    for (corner, params), values in groups.items():
        where = label(corner, dict(params))
        if row["samples"]:
            mean, sigma, ends = statistic(values, row["statistic"])
            candidates = [(end, f"{where}, mean {mean:.4g} sigma {sigma:.4g} of {len(values)}") for end in ends]
        else:
            candidates = [(values[0], where)]
        for value, place in candidates:
            miss = shortfall(value, row)
            if worst is None or miss > worst[1]:
                worst = (value, miss, place)
    return (*worst, failed)


def summary(table, results, form, netlist):
    lines = [f"Whole-OTA benches, {form} form, on {netlist}", "",
             f"{'row':18s} {'worst':>11s} {'unit':5s} {'limit':>14s}  met  where"]
    missed = False
    failures = []
    for row in table:
        value, miss, where, failed = judge(row, results, form)
        limit = " ".join(part for part in (f">= {row['min']:g}" if row["min"] is not None else "",
                                           f"<= {row['max']:g}" if row["max"] is not None else "") if part)
        if failed:
            failures += failed
            lines.append(f"{row['name']:18s} {'failed':>11s} {row['unit']:5s} {limit:>14s}  no   "
                         f"{len(failed)} runs failed")
            continue
        met = miss <= 0
        missed = missed or not met
        lines.append(f"{row['name']:18s} {value:11.5g} {row['unit']:5s} {limit:>14s}  "
                     f"{'yes' if met else 'no ':3s}  {where}")
    if failures:
        lines += ["", "Failed runs:", *sorted(set(failures))]
    return "\n".join(lines) + "\n", bool(failures)


# ------------------------------------------------------------------------------
# Pictures of the full form
# ------------------------------------------------------------------------------
def pictures(out_dir, results):
    import matplotlib
    from matplotlib.figure import Figure

    def new(*shape, size=(7, 5)):
        figure = Figure(figsize=size)
        return figure, figure.subplots(*shape)

    out_dir = Path(out_dir)
    written = []

    def folder(bench, corner, params, seed=None):
        return out_dir / "runs" / bench / label(corner, params, seed)

    # gm against IBIAS at every corner, with tt's line through the origin
    figure, axes = new()
    colours = matplotlib.colormaps["tab20"].colors
    for index, (corner, _, _) in enumerate(design.spec_corners()):
        path = folder("tuning", corner, {"iref_fraction": 0.85}) / "tuning.txt"
        if path.is_file():
            ibias, gm = np.concatenate(benchpost.blocks(path, ["ibias", "gm"])).T
            axes.plot(1e6 * ibias, 1e6 * gm, marker=".", color=colours[2 * index % 20], label=corner)
            if corner == "tt":
                _, slope = benchpost.slope_error(ibias, gm)
                axes.plot(1e6 * ibias, 1e6 * slope * ibias, "k--", label="tt, line through the origin")
    axes.set(xscale="log", yscale="log", xlabel="IBIAS (uA)", ylabel="gm (uS)",
             title="gm against IBIAS, IREF 0.85 of nominal")
    axes.legend(fontsize=7)
    written.append(save(figure, out_dir / "gm_ibias.png"))

    # transfer and its 5% line at tt, balanced and single-ended, both ends of the span
    figure, grid = new(2, 2, size=(10, 7))
    for (row, span), (column, single) in itertools.product(enumerate((1.0, 0.1)), enumerate((0, 1))):
        axes = grid[row][column]
        params = {"ibias_fraction": span, "iref_fraction": 0.85, "out_delta_v": 0.0, "single_ended": single}
        path = folder("transfer", "tt", params)
        if not (path / "transfer_up.txt").is_file():
            continue
        vin, io = benchpost.transfer_sweep(path)
        found = benchpost.transfer_figures(path)
        gm = 1e-6 * found["gm_us"]
        null = 1e-3 * found["null_mv"]
        line = gm * (vin - null)
        axes.plot(vin, 1e6 * io, label="Io")
        axes.plot(vin, 1e6 * line, "k--", label="gm0 dV")
        axes.fill_between(vin, 1e6 * 0.95 * line, 1e6 * 1.05 * line, color="grey", alpha=0.3, label="5%")
        for sign in (-1, 1):
            axes.axvline(null + sign * found["full_scale_v"], color="r", lw=0.8)
        axes.set(xlim=(-1.0, 1.0), ylim=(-1.5e6 * gm, 1.5e6 * gm), xlabel="Vid (V)", ylabel="Io (uA)",
                 title=f"tt, {'single-ended' if single else 'balanced'}, IBIAS {span:g} of top: "
                       f"{found['full_scale_v']:.3f} V")
        axes.legend(fontsize=7)
    written.append(save(figure, out_dir / "transfer.png"))

    # load current over gm Vid against frequency at tt
    figure, axes = new()
    for span, delta in itertools.product((1.0, 0.1), (-0.6, 0.0, 0.6)):
        params = {"ibias_fraction": span, "input_delta_v": delta, "iref_fraction": 0.85}
        path = folder("ac", "tt", params)
        if (path / "ac.txt").is_file():
            frequency, iload, vid = benchpost.columns(path / "ac.txt", ["frequency", "iload", "vid"])
            (gm,) = benchpost.columns(path / "ac_gm.txt", ["gm"])
            axes.plot(frequency, 20 * np.log10(iload / (gm[0] * vid)), label=f"IBIAS {span:g}, INP {delta:+.1f} V")
    axes.axhline(-3, color="k", lw=0.8)
    axes.axhline(3, color="k", lw=0.8)
    axes.set(xscale="log", ylim=(-30, 6), xlabel="frequency (Hz)", ylabel="I(load) / (gm Vid) (dB)",
             title="loaded gm into 0.5 pF at tt, IREF 0.85 of nominal")
    axes.legend(fontsize=7)
    written.append(save(figure, out_dir / "gm_frequency.png"))

    # offset histogram at tt
    figure, axes = new()
    for span in (1.0, 0.1):
        values = [result["offset_mv"] for (bench, corner, params, seed), result in results.items()
                  if bench == "dc" and corner == "tt" and seed is not None
                  and dict(params) == {"ibias_fraction": span} and not isinstance(result, str)]
        if values:
            axes.hist(values, bins=30, alpha=0.5,
                      label=f"IBIAS {span:g} of top: mean {np.mean(values):.2f}, sigma "
                            f"{np.std(values, ddof=1):.2f} mV, {len(values)} samples")
    axes.axvline(-20, color="k", lw=0.8)
    axes.axvline(20, color="k", lw=0.8)
    axes.set(xlabel="offset (mV)", ylabel="samples", title="input offset at tt, 27 C")
    axes.legend(fontsize=7)
    written.append(save(figure, out_dir / "offset.png"))
    return written


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    return path


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aegle_size.benchfull",
                                     description="every row of the OTA table through the own runs")
    parser.add_argument("out_dir")
    parser.add_argument("--form", choices=sorted(FORMS), default="full")
    parser.add_argument("--netlist", default=str(benchrun.NETLIST))
    parser.add_argument("--rows", help="names of the rows to run, comma-separated")
    arguments = parser.parse_args(argv)
    out_dir = Path(arguments.out_dir)
    try:
        table = rows()
        if arguments.rows:
            wanted = arguments.rows.split(",")
            unknown = sorted(set(wanted) - {row["name"] for row in table})
            if unknown:
                raise FullError(f"no row {', '.join(unknown)}")
            table = [row for row in table if row["name"] in wanted]
        keys = runs(table, arguments.form)
        print(f"{len(keys)} runs of the {arguments.form} form", flush=True)
        results = run_all(keys, arguments.form, out_dir, arguments.netlist)
        text, failed = summary(table, results, arguments.form, arguments.netlist)
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / "summary.txt").write_text(text)
        (out_dir / "runs.json").write_text(json.dumps(
            [{"bench": bench, "corner": corner, "params": dict(params), "seed": seed, "result": result}
             for (bench, corner, params, seed), result in results.items()], indent=1) + "\n")
        print(text, end="")
        if arguments.form == "full":
            for path in pictures(out_dir, results):
                print(f"wrote {path}")
    except (FullError, benchpost.PostError, design.DesignError) as error:
        print(f"benchfull: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
