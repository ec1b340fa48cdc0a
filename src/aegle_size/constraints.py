# ==============================================================================
# constraints.py : the solver's constraints and their ranking
# ==============================================================================

import math
from dataclasses import dataclass, field

from . import loaded
from .predict import SQUARE_LAW_5, SolverError

# ------------------------------------------------------------------------------
# Limits of the solver's own constraints
# ------------------------------------------------------------------------------
OFFSET_SIGMA_MV  = 4.5
OFFSET_SYST_MV   = 1.0
SAT_MARGIN_V     = 0.05
LOAD_SWING       = 0.5
SUPPLY_UA        = 400.0
IC_FLOOR         = 10.0     # inversion coefficient of both pairs at the bottom
GM_TOLERANCE     = 0.10
SLOPE_ERROR_PCT  = 10.0

# ------------------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------------------
# Margins in volts go negative, so they score by their shortfall over
# VOLT_SCALE; every other figure scores by the log of its ratio to the limit.
# The slope error is judged over the whole span, whose bottom sets it, so it
# ranks with the bottom.
VOLT_SCALE       = 0.1
VOLT_CONSTRAINTS = ("dva_overdrive", "saturation_margin", "margin_sum")
TIERS            = ("top", "bottom")
SPAN_WIDE        = {"slope_error": "bottom", "dva_overdrive": "bottom", "pair_inversion": "bottom",
                    "gm_target": "top", "supply_current": "top"}
SCORE_CAP        = 1e3      # a score without limit, as the scalar carries it
MISS_WEIGHT      = 0.01     # of each next miss of a tier in the scalar
TIER_WEIGHTS     = (1e8, 1e4)
OVER_SUPPLY      = 1e12


def configuration():
    """Everything that sets the constraints and their ranking, for the knob file's digest."""
    return {"offset_sigma_mv": OFFSET_SIGMA_MV, "offset_systematic_mv": OFFSET_SYST_MV,
            "saturation_margin_v": SAT_MARGIN_V, "load_swing": LOAD_SWING, "supply_ua": SUPPLY_UA,
            "ic_floor": IC_FLOOR, "gm_tolerance": GM_TOLERANCE, "slope_error_pct": SLOPE_ERROR_PCT,
            "volt_scale": VOLT_SCALE, "span_wide": SPAN_WIDE, "score_cap": SCORE_CAP,
            "miss_weight": MISS_WEIGHT, "tier_weights": TIER_WEIGHTS}


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------
@dataclass
class Constraint:
    name: str
    limit: str
    unit: str
    worst: float
    margin: float            # positive when met
    where: str
    by_corner: dict
    missed: list
    bound: float = 0.0
    sense: str = "max"
    by_span: dict = field(default_factory=dict)     # span -> (worst figure, the figure ranked)

    @property
    def met(self):
        return self.margin >= 0


def span_of(where):
    """The span a condition label names, or None."""
    head = where.split()[-1].split("/")[0] if where else ""
    return head if head in TIERS else None


def constraints(corners, setup):
    """The solver's own constraints over every corner of a prediction."""
    found = []

    def add(name, limit, unit, per_corner, sense, bound):
        # per_corner maps corner -> [(value, where), ...] over its spans and
        # conditions; a third member is the figure that the score reads,
        # where it differs from the value
        if not per_corner or not all(per_corner.values()):
            raise SolverError(f"{name}: no corner of the prediction judges it")
        pick = max if sense == "max" else min
        worst = {corner: pick(items, key=lambda item: item[0]) for corner, items in per_corner.items()}
        corner = pick(worst, key=lambda name_: worst[name_][0])
        value, where = worst[corner][:2]
        margin = bound - value if sense == "max" else value - bound
        missed = [key for key, item in worst.items() if (item[0] > bound if sense == "max" else item[0] < bound)]
        by_span = {}
        for items in per_corner.values():
            for item in items:
                span = SPAN_WIDE.get(name) or span_of(item[1])
                if span is None:
                    raise SolverError(f"{name}: condition {item[1]!r} names no end of the span")
                figure = item[2] if len(item) > 2 else item[0]
                if span not in by_span or (figure > by_span[span][1] if sense == "max" else figure < by_span[span][1]):
                    by_span[span] = (item[0], figure)
        found.append(Constraint(name, limit, unit, value, margin, f"{corner} {where}".strip(),
                                {key: item[0] for key, item in worst.items()}, missed, bound, sense, by_span))

    def spans(item, key, absolute=False):
        return [(abs(entry[key]) if absolute else entry[key], span) for span, entry in item["spans"].items()]

    def labelled(item, key):
        return [(value, label) for label, value in item[key].items()]

    target = setup.gm_top_us
    tt = corners["tt"]["spans"]["top"]["gm_us"]
    margin = GM_TOLERANCE * target - abs(tt - target)
    found.append(Constraint("gm_target", f"within {100 * GM_TOLERANCE:g}% of {target:g}", "uS", tt,
                            margin, "tt top", {"tt": tt}, [] if margin >= 0 else ["tt"], target, "near",
                            {"top": (tt, tt)}))
    add("supply_current", f"<= {SUPPLY_UA:g}", "uA",
        {name: [(item["supply_ua"], "top")] for name, item in corners.items()}, "max", SUPPLY_UA)
    add("offset_sigma", f"<= {OFFSET_SIGMA_MV:g}", "mV",
        {name: spans(item, "offset_sigma_mv") for name, item in corners.items()}, "max", OFFSET_SIGMA_MV)
    add("offset_systematic", f"<= {OFFSET_SYST_MV:g}", "mV",
        {name: spans(item, "offset_systematic_mv", True) for name, item in corners.items()},
        "max", OFFSET_SYST_MV)

    # A response that never comes within 3 dB reads 0 whatever its shape, so
    # it ranks by its own -3 dB frequency times its plateau's share of the
    # bound, and a sizing that brings more of gm to the load ranks better
    def shaped(item):
        return [(value, label, value if value > 0 else
                 item["own_bandwidth_mhz"][label] * item["load_fraction"][label] / loaded.WITHIN)
                for label, value in item["gm_bandwidth_mhz"].items()]

    megahertz = setup.bandwidth_hz / 1e6
    add("gm_bandwidth", f">= {megahertz:g}", "MHz",
        {name: shaped(item) for name, item in corners.items()}, "min", megahertz)
    floor = setup.linear_range_v / SQUARE_LAW_5
    add("dva_overdrive", ">= floor", "V",
        {name: [(item["dva_overdrive_v"] - item["spans"]["bottom"]["eta"] * floor, "bottom")]
         for name, item in corners.items()}, "min", 0.0)
    add("pair_inversion", f">= {IC_FLOOR:g}", "IC",
        {name: [(min(item["dva_inversion"], item["pair_inversion"]), "bottom")] for name, item in corners.items()},
        "min", IC_FLOOR)
    if "margins_v" in next(iter(corners.values())):
        add("saturation_margin", f">= {SAT_MARGIN_V:g}", "V",
            {name: [(value, f"{path} {where}") for path, (value, where) in item["margins_v"].items()]
             for name, item in corners.items()}, "min", SAT_MARGIN_V)
        add("load_swing", f"<= {LOAD_SWING:g}", "of DC",
            {name: labelled(item, "load_swing") for name, item in corners.items()}, "max", LOAD_SWING)
        add("margin_sum", f">= {2 * SAT_MARGIN_V:g}", "V",
            {name: labelled(item, "margin_sum_v") for name, item in corners.items()}, "min", 2 * SAT_MARGIN_V)
        if "full_scale_v" in next(iter(corners.values())):
            add("full_scale", f">= {setup.linear_range_v:g}", "V",
                {name: labelled(item, "full_scale_v") for name, item in corners.items()}, "min",
                setup.linear_range_v)
    add("slope_error", f"<= {SLOPE_ERROR_PCT:g}", "%",
        {name: [(max(item["slope_error_pct"].values()), "")] for name, item in corners.items()},
        "max", SLOPE_ERROR_PCT)
    return found


# ------------------------------------------------------------------------------
# Scores, tiers and the rank of a sizing
# ------------------------------------------------------------------------------
def score(item, figure):
    """How far one figure misses its constraint: above 0 a miss, without limit for a zero on a lower bound.

    A figure that is not a number misses without limit.
    """
    if math.isnan(figure):
        return math.inf
    if item.name in VOLT_CONSTRAINTS:
        return (item.bound - figure) / VOLT_SCALE
    if item.sense == "near":
        return abs(math.log(figure / item.bound)) - math.log(1 + GM_TOLERANCE) if figure > 0 else math.inf
    if item.sense == "min":
        return math.log(item.bound / figure) if figure > 0 else math.inf
    return math.log(figure / item.bound) if figure > 0 else -math.inf


def tiers(found):
    """{tier: misses sorted largest first}, every constraint at every span scored once."""
    misses = {tier: [] for tier in TIERS}
    for item in found:
        for span, (_, figure) in item.by_span.items():
            value = score(item, figure)
            if value > 0:
                misses[span].append(value)
    return {tier: sorted(values, reverse=True) for tier, values in misses.items()}


def supply_of(found):
    return next(item for item in found if item.name == "supply_current")


def key(found):
    """The exact rank: over the supply limit last, then each tier's sorted misses, then the supply current."""
    misses = tiers(found)
    longest = max(len(values) for values in misses.values())
    padded = tuple(tuple(values + [0.0] * (longest - len(values))) for values in misses.values())
    supply = supply_of(found)
    return (not supply.met, *padded, supply.worst)


def scalar(found):
    """One number that orders sizings as key() does, as far as a sum can.

    Each tier weighs its k-th largest miss by MISS_WEIGHT^k, so its largest
    miss leads, and the tiers and the supply limit are kept apart by scale.
    """
    total = 0.0
    for weight, values in zip(TIER_WEIGHTS, tiers(found).values()):
        total += weight * sum(min(value, SCORE_CAP) * MISS_WEIGHT ** number for number, value in enumerate(values))
    supply = supply_of(found)
    return total + (0.0 if supply.met else OVER_SUPPLY) + supply.worst / 1e3
