# ==============================================================================
# gmlaw.py : departure of gm from the square-root law
# ==============================================================================
#
# A pair biased at IBIAS/10 should keep gm / sqrt(I); the figure of merit is
# sqrt(10) gm(I/10) / gm(I), which is 1 in square law and 1/sqrt(10) in weak
# inversion. The current density is fixed at tt 27 C by the pair's gm/Id at
# the top of the span and then held at every corner, as a bias mirror would.

import math
import sys
from pathlib import Path

from . import design, tables

# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------
LEVELS       = {"strong": 5.0, "moderate": 10.0}     # gm/Id at the top current, 1/V
LENGTHS_UM   = (1.0, 4.0)
VDS_V        = 1.0
VSB_V        = 0.0
SPAN         = 10
OUTPUT       = "gm_law.txt"


class LawError(ValueError):
    pass


def density_for(table, length_um, gm_over_id, vds=VDS_V, vsb=VSB_V):
    """Drain current per um at which gm/Id falls to gm_over_id."""
    vgs = tables.vgs_for_gm_over_id(table, gm_over_id, length_um, vds, vsb)
    if vgs is None:
        raise LawError(f"{table.name}: gm/Id = {gm_over_id:g} /V is not reached at L = {length_um:g} um")
    return table.at("id", length_um, vgs, vds, vsb)


def law_ratio(table, length_um, id_per_um, vds=VDS_V, vsb=VSB_V):
    """sqrt(10) gm(I/10) / gm(I) at one length and current density."""
    gm = []
    for current in (id_per_um / SPAN, id_per_um):
        vgs = table.vgs_for(current, length_um, vds, vsb)
        gm.append(table.at("gm", length_um, vgs, vds, vsb))
    return math.sqrt(SPAN) * gm[0] / gm[1]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def law_rows(device_tables, corners=None):
    corners = design.spec_corners() if corners is None else corners
    rows = []
    for device in tables.DEVICES:
        typical = device_tables.get(device, "tt", 27)
        for length in LENGTHS_UM:
            for level, gm_over_id in LEVELS.items():
                density = density_for(typical, length, gm_over_id)
                ratios = {name: law_ratio(device_tables.get(device, process, temp), length, density)
                          for name, process, temp in corners}
                low = min(ratios, key=ratios.get)
                high = max(ratios, key=ratios.get)
                rows.append({"device": device, "length_um": length, "level": level,
                             "gm_over_id": gm_over_id, "id_per_um": density, "ratios": ratios,
                             "least": (low, ratios[low]), "greatest": (high, ratios[high])})
    return rows


def format_rows(rows):
    lines = [f"sqrt({SPAN}) gm(I/{SPAN}) / gm(I) at Vds = {VDS_V:g} V, Vsb = {VSB_V:g} V; "
             f"I/W set at tt 27 C by gm/Id at I",
             "",
             f"{'device':7s} {'L um':>5s} {'level':9s} {'gm/Id':>6s} {'I/W uA/um':>10s} "
             f"{'tt 27 C':>8s} {'least':>16s} {'greatest':>16s}"]
    for row in rows:
        least, greatest = row["least"], row["greatest"]
        typical = row["ratios"].get("tt", float("nan"))
        lines.append(f"{row['device']:7s} {row['length_um']:5.1f} {row['level']:9s} "
                     f"{row['gm_over_id']:6.1f} {1e6 * row['id_per_um']:10.4f} {typical:8.3f} "
                     f"{least[1]:7.3f} {least[0]:>8s} {greatest[1]:7.3f} {greatest[0]:>8s}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else tables.DEFAULT_DIR
    try:
        text = format_rows(law_rows(tables.Tables(folder)))
    except (tables.TableError, LawError, design.DesignError) as error:
        print(f"gmlaw: {error}", file=sys.stderr)
        return 1
    (folder / OUTPUT).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
