# ==============================================================================
# spice.py : own ngspice runs on the ihp-sg13g2 kit
# ==============================================================================
#
# Every run loads the kit's corner library and OSDI model itself, because the
# kit's .spiceinit resolves through $PDK, which names another kit here.

import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|unknown subckt|"
                   r"no such file|can't find", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def kit_files(resistors=False):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    ngspice = Path(root) / KIT / "libs.tech" / "ngspice"
    files = {"corners": ngspice / "models" / "cornerMOShv.lib",
             "osdi": ngspice / "osdi" / "psp103.osdi",
             "osdi_nqs": ngspice / "osdi" / "psp103_nqs.osdi"}
    if resistors:
        files.update({"resistors": ngspice / "models" / "cornerRES.lib",
                      "osdi_r3": ngspice / "osdi" / "r3_cmc.osdi"})
    for path in files.values():
        if not path.is_file():
            raise SpiceError(f"kit model file missing: {path}")
    return files


RESISTOR_CORNER = "res_typ"   # the MOS corners name none, so the rppd stays typical


def header(corner="tt", temp=27, supply_v=3.3, resistors=False):
    if corner not in CORNERS:
        raise SpiceError(f"no MOS corner {corner!r} in {KIT}")
    files = kit_files(resistors)
    lines = [f".lib {files['corners']} mos_{corner}"]
    if resistors:
        lines.append(f".lib {files['resistors']} {RESISTOR_CORNER}")
    return lines + [f".temp {temp:g}", f".param vdd = {supply_v:g}"]


def control_preamble(resistors=False):
    files = kit_files(resistors)
    loads = [f"pre_osdi {files['osdi']}", f"pre_osdi {files['osdi_nqs']}"]
    if resistors:
        loads.append(f"pre_osdi {files['osdi_r3']}")
    return loads + ["set num_threads = 1"]


def has_resistors(netlist_text):
    """Whether a netlist places the kit's rppd."""
    return re.search(r"^\s*X\S+(\s+\S+){3}\s+rppd\b", netlist_text, re.MULTILINE | re.IGNORECASE) is not None


def run(deck, folder, name="run"):
    """Run a deck in batch mode and return its log; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode}, see {log_path}")
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise SpiceError(f"ngspice reported {errors[0].strip()!r}, see {log_path}")
    return log


def printed(log, name):
    """Value of a 'name = number' line of a log; a missing one raises."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE)
    found = pattern.findall(log)
    if len(found) != 1:
        raise SpiceError(f"{name}: printed {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise SpiceError(f"{name}: not a number: {found[0]}") from None
