# ==============================================================================
# search.py : differential evolution over the knobs, and the front
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from . import circuit, constraints, equation, knobfile, tables
from . import design as design_inputs
from .predict import SolverError, predict, predict_corner, run_pool, setup_of
from .sizing import BOUNDS, KNOBS, attenuator_at, common_mode, from_vector, knob_names, size_at

SCREEN_CORNERS = ("tt", "ss_hot", "fs_cold", "ff_cold")
SEED           = 1
POPULATION     = 5          # per knob
GENERATIONS    = 6
POLISH         = 40         # evaluations of the local polish
FAILED         = 1e15       # scalar of a trial without an operating point
TRIAL_ERRORS   = (SolverError, circuit.CircuitError, tables.TableError, np.linalg.LinAlgError)

FRONT_OFFSETS  = (10.0, 20.0, 30.0, 45.0, 60.0)     # mV, mean plus 3 sigma
FRONT_POPULATION  = 3
FRONT_GENERATIONS = 2
FRONT_GM       = (None, 100.0)                     # the design's own target and 100 uS


@dataclass(frozen=True)
class Context:
    inputs: object
    folder: str
    source: str
    screen: tuple            # (name, process, temp) of each corner
    names: tuple             # knobs that the search moves
    base: tuple              # (name, value) of the rest
    goal: tuple = ()         # (span, 3-sigma offset in mV) of a point of the front


# ------------------------------------------------------------------------------
# One trial
# ------------------------------------------------------------------------------
STAGES = {}


def stage(knobs, context):
    """The attenuator at one common mode, eta and leg current, made once per worker process."""
    vcm = common_mode(knobs, context.inputs)
    key = (vcm, knobs["att_eta"], knobs["att_leg_ua"], context.inputs, context.folder)
    if key not in STAGES:
        try:
            STAGES[key] = attenuator_at(vcm, context.inputs, tables.shared(context.folder), context.source,
                                        knobs["att_eta"], knobs["att_leg_ua"])
        except SolverError as error:
            STAGES[key] = str(error)
    if isinstance(STAGES[key], str):
        raise SolverError(STAGES[key])
    return STAGES[key]


def screened(knobs, context):
    """The constraints of a sizing at the screening corners."""
    device_tables = tables.shared(context.folder)
    setup = setup_of(context.inputs)
    sizing = size_at(knobs, context.inputs, device_tables, context.source,
                     stage(knobs, context))
    corners = {name: predict_corner(sizing, circuit.Models(device_tables, process, temp), setup, full=False)
               for name, process, temp in context.screen}
    return sizing, corners, constraints.constraints(corners, setup)


def trial_task(arguments):
    """Rank of one trial, or the reason it has none."""
    knobs, context = arguments
    try:
        _, corners, found = screened(knobs, context)
    except TRIAL_ERRORS as error:
        return {"knobs": knobs, "scalar": FAILED, "error": f"{type(error).__name__}: {error}"}
    return {"knobs": knobs, "scalar": constraints.scalar(found), "key": constraints.key(found),
            "missed": [item.name for item in found if not item.met],
            "figures": {item.name: item.worst for item in found}}


class Trials:
    """Ranks of search points, each set of knobs worked out once, the new ones in parallel.

    It serves differential evolution as its map and keeps every trial.
    """

    def __init__(self, context, task=trial_task, workers=None):
        self.context = context
        self.task = task
        self.workers = workers
        self.known = {}
        self.order = []

    def knobs(self, vector):
        return from_vector(vector, self.context.names, dict(self.context.base))

    def rank(self, points):
        batch = [tuple(sorted(self.knobs(vector).items())) for vector in points]
        new = list(dict.fromkeys(name for name in batch if name not in self.known))
        results = run_pool(self.task, [(dict(name), self.context) for name in new], self.workers)
        for name, result in zip(new, results):
            self.known[name] = result
            self.order.append(name)
        return [self.known[name] for name in batch]

    def __call__(self, function, points):
        return [result["scalar"] for result in self.rank(list(points))]

    def best(self):
        """The trial of least exact rank, the first one found among equals."""
        ranked = [self.known[name] for name in self.order if "key" in self.known[name]]
        if not ranked:
            raise SolverError(f"no trial gives an operating point ({self.known[self.order[0]]['error']})")
        return min(ranked, key=lambda result: result["key"])


def unused(vector):
    raise RuntimeError("differential evolution evaluates through its map")


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
def minimise(trials, seed=SEED, population=POPULATION, generations=GENERATIONS, polish=POLISH, start=None):
    """Differential evolution with a fixed seed and count, then a Nelder-Mead polish from its best.

    The population is ranked as a whole through the trials' map, so the
    result does not depend on the number of worker processes. start, a set
    of knobs, takes the place of the first member of the population.
    """
    names = trials.context.names
    bounds = [BOUNDS[name][:2] for name in names]
    first = None if start is None else [start[name] for name in names]
    optimize.differential_evolution(unused, bounds, strategy="best1bin", maxiter=generations,
                                    popsize=population, tol=0.0, atol=0.0, seed=seed, polish=False,
                                    init="latinhypercube", updating="deferred", workers=trials, x0=first)
    if polish:
        start = trials.best()["knobs"]
        low = np.array([bound[0] for bound in bounds])
        span = np.array([bound[1] - bound[0] for bound in bounds])
        # the polish walks in the unit cube, so one step size suits every knob
        scale = lambda point: low + span * np.clip(point, 0.0, 1.0)
        origin = (np.array([start[name] for name in names], dtype=float) - low) / span
        optimize.minimize(lambda point: trials.rank([scale(point)])[0]["scalar"], origin, method="Nelder-Mead",
                          options={"maxfev": polish, "initial_simplex": simplex(origin),
                                   "xatol": 0.0, "fatol": 0.0})
    return trials.best()


def simplex(origin, step=0.05):
    points = [origin]
    for axis in range(len(origin)):
        point = origin.copy()
        point[axis] = point[axis] + step if point[axis] + step <= 1.0 else point[axis] - step
        points.append(point)
    return np.array(points)


def context_for(inputs, device_tables, corners, source, names=None, base=None, goal=()):
    screen = tuple(corner for corner in corners if corner[0] in SCREEN_CORNERS) or tuple(corners[:1])
    names = tuple(names or knob_names(inputs))
    base = tuple(sorted((base or {name: value for name, value in KNOBS.items() if name not in names}).items()))
    return Context(inputs, str(device_tables.folder), str(source), screen, names, base, goal)


def prepare(context):
    """Tables and equation made once here, so that every worker process inherits them."""
    equation.eta_function()
    device_tables = tables.shared(context.folder)
    for _, process, temp in context.screen:
        for kind in ("nmos", "pmos"):
            device_tables.get(kind, process, temp)


def search(inputs, device_tables, source="design", seed=SEED, population=POPULATION,
           generations=GENERATIONS, polish=POLISH):
    corners = design_inputs.spec_corners()
    context = context_for(inputs, device_tables, corners, source)
    if inputs.common_mode_v is not None:
        stage(KNOBS, context)
    prepare(context)
    trials = Trials(context)
    best = minimise(trials, seed, population, generations, polish)
    return best, trials


# ------------------------------------------------------------------------------
# Front of bandwidth against offset at the supply limit
# ------------------------------------------------------------------------------
def front_task(arguments):
    """Least loaded bandwidth at one end of the span, with the 3-sigma offset and supply there."""
    knobs, context = arguments
    span, target_mv = context.goal
    try:
        _, corners, found = screened(knobs, context)
    except TRIAL_ERRORS as error:
        return {"knobs": knobs, "scalar": FAILED, "error": f"{type(error).__name__}: {error}"}
    offset = max(3 * item["spans"][span]["offset_sigma_mv"] + abs(item["spans"][span]["offset_systematic_mv"])
                 for item in corners.values())
    bandwidth = next(item for item in found if item.name == "gm_bandwidth").by_span[span]
    supply = constraints.supply_of(found)
    excess = max(offset / target_mv - 1, 0.0) + max(supply.worst / constraints.SUPPLY_UA - 1, 0.0)
    # feasible points rank by their bandwidth, the rest after them by how far off they are
    value = 1e3 * (1 + excess) if excess > 0 else -math.log(max(bandwidth[1], 1e-6))
    return {"knobs": knobs, "scalar": value, "key": (value,), "offset_mv": offset, "supply_ua": supply.worst,
            "bandwidth_mhz": bandwidth[0], "ranked_mhz": bandwidth[1], "feasible": excess == 0}


def front(inputs, device_tables, source="design", seed=SEED, start=None):
    """Best loaded bandwidth for each offset target, bottom of the span first, then the top.

    Each point's search starts from the knobs given, so that it is never
    worse than that sizing where the sizing meets the target.
    """
    corners = design_inputs.spec_corners()
    rows = []
    for span in ("bottom", "top"):
        for target in FRONT_OFFSETS:
            context = context_for(inputs, device_tables, corners, source, goal=(span, target))
            prepare(context)
            trials = Trials(context, task=front_task)
            best = minimise(trials, seed, FRONT_POPULATION, FRONT_GENERATIONS, polish=0, start=start)
            rows.append({"span": span, "target_mv": target, **{key: best.get(key) for key in (
                "feasible", "bandwidth_mhz", "ranked_mhz", "offset_mv", "supply_ua")}, "knobs": best["knobs"],
                "trials": len(trials.order)})
    return rows


def front_text(fronts):
    lines = ["Best loaded gm bandwidth for each 3-sigma offset target at the supply limit, screened at "
             f"{', '.join(SCREEN_CORNERS)}. A bandwidth of 0 never comes within 3 dB of gm; the ranked figure is "
             "then its own -3 dB frequency times its share of gm over 0.708.",
             f"{'gm_uS':>6s} {'span':7s} {'target_mV':>9s} {'feasible':>8s} {'gm_bw_MHz':>9s} {'ranked_MHz':>10s} "
             f"{'offset_mV':>9s} {'supply_uA':>9s} {'trials':>6s}"]
    for gm, rows in fronts.items():
        for row in rows:
            number = lambda key, spec: format(row[key], spec) if row[key] is not None else "-"
            lines.append(f"{gm:6g} {row['span']:7s} {row['target_mv']:9g} {str(row['feasible']):>8s} "
                         f"{number('bandwidth_mhz', '9.3g')} {number('ranked_mhz', '10.3g')} "
                         f"{number('offset_mv', '9.3g')} {number('supply_ua', '9.4g')} {row['trials']:6d}")
    return "\n".join(lines) + "\n"


def front_plot(fronts, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for gm, rows in fronts.items():
        for span, marker in (("bottom", "o"), ("top", "s")):
            chosen = [row for row in rows if row["span"] == span and row["ranked_mhz"] is not None]
            axes.plot([row["target_mv"] for row in chosen], [row["ranked_mhz"] for row in chosen], marker=marker,
                      label=f"{gm:g} uS, {span} of the span")
    axes.axhline(50.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_xlabel("3-sigma offset target (mV)")
    axes.set_ylabel("loaded gm bandwidth, ranked (MHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aegle_size.search",
                                     description="Search the knobs of a design, or draw its front.")
    parser.add_argument("out_dir")
    parser.add_argument("design", nargs="?", default=str(design_inputs.DEFAULT))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--population", type=int, default=POPULATION)
    parser.add_argument("--generations", type=int, default=GENERATIONS)
    parser.add_argument("--polish", type=int, default=POLISH)
    parser.add_argument("--front", action="store_true", help="write front.txt and front.png instead")
    args = parser.parse_args(argv)
    out_dir, source = Path(args.out_dir), Path(args.design)
    try:
        inputs = design_inputs.load(source)
        device_tables = tables.shared(out_dir / "tables")
        if args.front:
            # the design's own knobs start every point, for either target gm
            path = knobfile.path_for(source)
            start = knobfile.read(path, inputs)[0] if path.is_file() else None
            fronts = {}
            for gm in FRONT_GM:
                chosen = inputs if gm is None else replace(inputs, gm_top_us=gm)
                fronts[chosen.gm_top_us] = front(chosen, device_tables, source, args.seed, start)
            (out_dir / "front.txt").write_text(front_text(fronts))
            front_plot(fronts, out_dir / "front.png")
            print(front_text(fronts), end="")
            return 0
        best, trials = search(inputs, device_tables, source, args.seed, args.population, args.generations,
                              args.polish)
        setup = setup_of(inputs)
        sizing = size_at(best["knobs"], inputs, device_tables, str(source))
        found = constraints.constraints(predict(sizing, device_tables, setup, design_inputs.spec_corners()), setup)
    except (design_inputs.DesignError, SolverError, tables.TableError, circuit.CircuitError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    run = (f"python -m aegle_size.search {args.out_dir} {source} --seed {args.seed} "
           f"--population {args.population} --generations {args.generations} --polish {args.polish}")
    knobfile.write(knobfile.path_for(source), inputs, best["knobs"],
                   {"run": run, "seed": args.seed, "population": args.population, "generations": args.generations,
                    "polish": args.polish, "trials": len(trials.order),
                    "screen": [corner[0] for corner in trials.context.screen]}, found)
    print(f"{len(trials.order)} trials, best {best['scalar']:.6g}, missed {best['missed']}; "
          f"knobs written to {knobfile.path_for(source)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
