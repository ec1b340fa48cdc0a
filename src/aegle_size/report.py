# ==============================================================================
# report.py : sizing record and constraint table
# ==============================================================================

import math
from dataclasses import asdict

from . import constraints, fullscale, ota
from .predict import GROUPS, IBIAS_TOP_UA, IREF_UA, SPAN_NAMES, STAGE_DEVICES, STAGE_SHARES, SolverError
from .sizing import group_sigma

def stage_sigma(offsets, stage):
    prefixes = STAGE_DEVICES[stage]
    return math.sqrt(sum(value ** 2 for path, value in offsets.items() if path.startswith(prefixes)))


def dynamic_ranges(corners_found, setup):
    """Each stage's linear range over its input-referred sigma, at both span ends
    and at the corners of highest and lowest gm there.

    The linear range is the least over the conditions of that span end.
    """
    rows = []
    for span in SPAN_NAMES:
        gm = {name: item["spans"][span]["gm_us"] for name, item in corners_found.items()}
        for which, name in (("highest", max(gm, key=gm.get)), ("lowest", min(gm, key=gm.get))):
            item = corners_found[name]
            ranges = {label: value for label, value in item["linear_range_v"].items()
                      if label.startswith(f"{span}/")}
            if not ranges:
                raise SolverError(f"{name}: no linear range at the {span} of the span")
            for stage in STAGE_SHARES:
                label = min(ranges, key=lambda key: ranges[key][stage]["volts"])
                volts, bounded = ranges[label][stage]["volts"], ranges[label][stage]["bounded"]
                sigma = stage_sigma(item["spans"][span]["offset_devices_mv"], stage)
                if not sigma > 0:
                    raise SolverError(f"{name}, {span}: the {stage} has no offset sigma")
                rows.append({"span": span, "gm": which, "corner": name, "gm_us": gm[name], "stage": stage,
                             "share_pct": 100 * STAGE_SHARES[stage] * fullscale.DEVIATION,
                             "range_v": volts, "bounded": bounded, "where": label,
                             "sigma_mv": sigma, "ratio": 1e3 * volts / sigma})
    return {"needed": setup.linear_range_v / (1e-3 * setup.offset_mv / 3), "rows": rows}


def record_for(sizing, knobs, corners_found, op_figures, found, search, source, setup):
    predicted = {}
    for name, item in corners_found.items():
        predicted[name] = {}
        for span, entry in item["spans"].items():
            predicted[name][span] = {key: value for key, value in entry.items()
                                     if key not in ("offset_devices_mv", "gm_over_id")}
            predicted[name][span]["offset_sources_mv"] = {
                group: group_sigma(entry["offset_devices_mv"], group) for group in GROUPS}
        predicted[name]["slope_error_pct"] = item["slope_error_pct"]
        predicted[name]["iref"] = item["iref"]
        predicted[name]["supply_ua"] = item["supply_ua"]
        for key in ("dva_overdrive_v", "dva_inversion", "pair_inversion"):
            predicted[name][key] = item[key]
        for key in ("full_scale_v", "stage_errors_pct", "linear_range_v", "load_swing", "margin_sum_v",
                    *(f"{prefix}{figure}" for prefix in ("", "schematic_")
                      for figure in ("gm_bandwidth_mhz", "load_fraction", "own_bandwidth_mhz"))):
            predicted[name][key] = item[key]
        predicted[name]["stage_sigma_mv"] = {
            span: {stage: stage_sigma(item["spans"][span]["offset_devices_mv"], stage) for stage in STAGE_SHARES}
            for span in SPAN_NAMES}
        predicted[name]["margins_v"] = {path: {"volts": value, "case": where}
                                        for path, (value, where) in item["margins_v"].items()}
    tt = corners_found["tt"]
    return {
        "design": str(source),
        "common_mode_v": sizing.common_mode_v,
        "ibias_top_ua": IBIAS_TOP_UA,
        "iref_ua": IREF_UA,
        "span_fractions": dict(setup.spans),
        "linear_range_v": setup.linear_range_v,
        "load_pf": 1e12 * setup.load_f,
        "currents": sizing.currents,
        "knobs": knobs,
        "attenuator": asdict(sizing.att),
        "devices": ota.device_record(sizing.devices),
        "predicted": predicted,
        "offset_devices_mv": {span: tt["spans"][span]["offset_devices_mv"] for span in SPAN_NAMES},
        "gm_over_id": {span: tt["spans"][span]["gm_over_id"] for span in SPAN_NAMES},
        "poles": tt["poles"],
        "dynamic_range": dynamic_ranges(corners_found, setup),
        "margins": {span: op_figures[span][0] for span in SPAN_NAMES},
        "load_currents_ua": {span: op_figures[span][1] for span in SPAN_NAMES},
        "constraints": [{"name": item.name, "limit": item.limit, "unit": item.unit, "worst": item.worst,
                         "margin": item.margin, "met": item.met, "where": item.where,
                         "by_corner": item.by_corner, "missed": item.missed,
                         "by_span": {span: value for span, (value, _) in item.by_span.items()}}
                        for item in found],
        "tiers": constraints.tiers(found),
        "search": search,
    }


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def table_text(record, corner_names):
    lines = []
    width = 9
    header = f"{'constraint':18s} {'limit':>16s} " + " ".join(f"{name:>{width}s}" for name in corner_names)
    lines.append(header)
    lines.append("-" * len(header))
    for item in record["constraints"]:
        cells = []
        for name in corner_names:
            if name not in item["by_corner"]:
                cells.append(f"{'':>{width}s}")
                continue
            value = item["by_corner"][name]
            mark = "*" if name in item["missed"] else " "
            cells.append(f"{value:>{width - 1}.4g}{mark}")
        lines.append(f"{item['name']:18s} {item['limit'] + ' ' + item['unit']:>16s} " + " ".join(cells))
    lines.append("")
    lines.append("* marks a corner that misses the constraint")
    lines.append("")
    for item in record["constraints"]:
        state = "met   " if item["met"] else "MISSED"
        lines.append(f"{state} {item['name']:18s} worst {item['worst']:.4g} {item['unit']}, "
                     f"margin {item['margin']:+.4g}, at {item['where']}")
    lines += ["", *dynamic_text(record["dynamic_range"], record["linear_range_v"]),
              "", *diagnostic_text(record)]
    return "\n".join(lines)


def dynamic_text(dynamic, range_v):
    lines = [f"Dynamic range of each stage: the Vid at which its own error reaches its share of the 5% "
             f"(least over the conditions), over its input-referred offset sigma. "
             f"{range_v:g} V of full scale with the offset limit at 3 sigma need {dynamic['needed']:.3g}.",
             f"{'span':7s} {'gm':8s} {'corner':8s} {'gm_uS':>7s} {'stage':11s} {'share_%':>7s} {'range_V':>8s} "
             f"{'sigma_mV':>8s} {'range/sigma':>11s}  condition"]
    for row in dynamic["rows"]:
        shown = (">=" if row["bounded"] else "") + f"{row['range_v']:.3g}"
        lines.append(f"{row['span']:7s} {row['gm']:8s} {row['corner']:8s} {row['gm_us']:7.4g} {row['stage']:11s} "
                     f"{row['share_pct']:7.2g} {shown:>8s} {row['sigma_mv']:8.3g} {row['ratio']:11.3g}  "
                     f"{row['where']}")
    return lines


def diagnostic_text(record):
    tt = record["predicted"]["tt"]
    lines = ["Diagnostics at tt, not judged: the sum of node time constants along the signal paths, "
             "and the short-circuit gm bandwidth with OUT held."]
    for span in SPAN_NAMES:
        lines.append(f"{span:7s} time constants {tt[span]['tau_sum_ns']:.4g} ns, short-circuit bandwidth "
                     f"{tt[span]['short_circuit_bandwidth_mhz']:.4g} MHz, offset terms "
                     + ", ".join(f"{name} {value:.3g} mV" for name, value in tt[span]["offset_terms_mv"].items()))
    return lines


