# ==============================================================================
# resistor.py : the kit's rppd resistor, read from its model files
# ==============================================================================
#
# The kit's rppd is an r3_cmc resistor inside a subcircuit. Its DC value is
#
#   R = rsh * L / (W + dw_sub + xw) * (1 + tc1 dT + tc2 dT^2) + 2 * rzspec / W * (1 + tc1rc dT)
#
# with dT = T - 27 C, W and L in um as drawn, dw_sub the subcircuit's own
# widening and xw the model's; rsh is the sheet resistance of the resistor
# corner (res_typ unless named). Each end carries cax * a + cpx * p to the
# substrate, with the subcircuit's a and p in um2 and um. Every value is
# read by name from the kit.

import re
from pathlib import Path

from . import spice

TNOM_C = 27.0
CORNER = "res_typ"


class ResistorError(ValueError):
    pass


def model_folder():
    try:
        return spice.kit_files(resistors=True)["resistors"].parent
    except spice.SpiceError as error:
        raise ResistorError(str(error)) from None


NUMBER = r"([-+0-9.eE]+)"


def read_value(text, name, where):
    found = re.findall(rf"^\s*\+?\s*{re.escape(name)}\s*=\s*{NUMBER}\s*(?:;.*)?$", text, re.MULTILINE)
    if len(found) != 1:
        raise ResistorError(f"{where}: {name} is given {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise ResistorError(f"{where}: {name} = {found[0]!r} is not a number") from None


def block(text, start, end, where):
    match = re.search(rf"^{start}\b.*?^{end}\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ResistorError(f"{where}: no block from {start} to {end}")
    return match.group(0)


CARDS = {}


def card(corner=CORNER, folder=None):
    """The rppd values of one resistor corner, read once per process."""
    folder = Path(folder) if folder else model_folder()
    key = (corner, str(folder))
    if key in CARDS:
        return CARDS[key]
    model_path, corner_path = folder / "resistors_mod.lib", folder / "cornerRES.lib"
    try:
        model_text, corner_text = model_path.read_text(), corner_path.read_text()
    except FileNotFoundError as error:
        raise ResistorError(f"kit model file missing: {error.filename}") from None
    subckt = block(model_text, r"\.subckt rppd", r"\.ends rppd", model_path)
    model = block(subckt, r"\.model res_rppd", r"\.ends", model_path)
    section = block(corner_text, rf"\.LIB {re.escape(corner)}", r"\.ENDL", corner_path)
    found = {"rsh": read_value(section, ".param rsh_rppd", corner_path)}
    for name in ("tc1", "tc2", "tc1rc", "xw"):
        found[name] = read_value(model, name, model_path)
    for name in ("rzspec", "cax", "cpx", "lhead"):
        found[name] = read_value(subckt, name, model_path)
    # the subcircuit widens W by its own term: weff=w+0.006e-6
    widening = re.findall(r"^\s*\+?\s*weff\s*=\s*w\s*\+\s*" + NUMBER + r"\s*$", subckt, re.MULTILINE)
    if len(widening) != 1:
        raise ResistorError(f"{model_path}: no single weff = w + number in the rppd subcircuit")
    found["dw"] = float(widening[0])
    CARDS[key] = found
    return found


def resistance(w_um, l_um, temp_c, values):
    """DC resistance in ohm of a straight rppd of W and L in um at temp_c."""
    if not (w_um > 0 and l_um > 0):
        raise ResistorError(f"rppd of W = {w_um} um and L = {l_um} um")
    dt = temp_c - TNOM_C
    width = w_um + 1e6 * (values["dw"]) + values["xw"]
    body = values["rsh"] * l_um / width * (1 + values["tc1"] * dt + values["tc2"] * dt ** 2)
    ends = 2 * values["rzspec"] * 1e6 / w_um * (1 + values["tc1rc"] * dt)
    return body + ends


def end_capacitance(w_um, l_um, values):
    """Capacitance in F from each end to the substrate."""
    lhead = 1e6 * values["lhead"]
    area_um2 = 0.5 * (l_um + lhead) * w_um
    perimeter_um = l_um + lhead + w_um
    # the subcircuit hands r3_cmc its a and p in m2 and m with cax and cpx, which
    # act as F per um2 and per um (an AC run of the kit's rppd gives 14.17 fF
    # for W = 1 um, L = 100 um, both ends together)
    return values["cax"] * area_um2 + values["cpx"] * perimeter_um
