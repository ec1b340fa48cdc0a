# ==============================================================================
# benchrun.py : the project's own runs of the whole-OTA testbenches
# ==============================================================================
#
# signoff runs benches/*.sp for the sign-off. The tests that compare each
# figure with a second calculation, and make bench-full, run the same decks
# here: the kit's models of one corner, mismatch with a fixed seed if asked,
# the netlist with the bench parameters written beside it, and the conditions
# as .param lines after the deck's own defaults, which ngspice lets the last
# one win. Lines a caller adds to the control block run after the deck's own.

import re
from pathlib import Path

from . import benchpost, otabench, spice

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
NETLIST = ROOT / "build" / "netlist" / "ota.spice"
NAME = re.compile(r"[a-z_][a-z0-9_]*$")


class RunError(RuntimeError):
    pass


def header(process, temp, resistors, seed=None):
    """The kit's sections of a corner, its mismatch sections when a seed is given."""
    if seed is None:
        return spice.header(process, temp, resistors=resistors)
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise RunError(f"seed {seed!r} is not a positive integer")
    return [*otabench.mismatch_header(resistors, process, temp), f".option seed={seed}"]


def deck(bench, corner_name, params=None, seed=None, extra=(), netlist=NETLIST):
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise RunError(f"no bench {path}")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise RunError(f"{netlist}: no netlist, run make netlist")
    try:
        process, temp = otabench.corner(corner_name)
    except otabench.BenchError as error:
        raise RunError(str(error)) from None

    # the drive of the netlist's own sizing, written beside it by ota.write
    drive = netlist.with_name("ota.param")
    if not drive.is_file():
        raise RunError(f"{drive}: no bench parameters beside the netlist, run make netlist")
    text = path.read_text().replace("$ROOT/build/netlist/ota.param", str(drive)).replace("$ROOT", str(ROOT))
    title, *body = text.splitlines()
    for name, value in (params or {}).items():
        if not NAME.match(name) or not re.search(rf"\b{name}\b", text):
            raise RunError(f"bench {bench} takes no parameter {name!r}")
    overrides = [f".param {name} = {value}" for name, value in (params or {}).items()]
    starts = [k for k, line in enumerate(body) if line.strip().lower() == ".control"]
    ends = [k for k, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise RunError(f"{path}: expected one .control block")
    start, end = starts[0], ends[0]
    resistors = spice.has_resistors(netlist.read_text())
    lines = [title, *header(process, temp, resistors, seed), f".include {netlist}",
             *body[:start + 1], *spice.control_preamble(resistors), *body[start + 1:end], *extra,
             *body[end:]]
    last = max(k for k, line in enumerate(lines) if line.strip().lower() == ".end")
    return "\n".join(lines[:last] + overrides + lines[last:]) + "\n"


def run(bench, corner_name, folder, params=None, seed=None, extra=(), netlist=NETLIST):
    """The bench's figures and the run's log; a failed run or figure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    text = deck(bench, corner_name, params, seed, extra, netlist)
    try:
        log = spice.run(text, folder, bench)
        return benchpost.FIGURES[bench](folder), log
    except (spice.SpiceError, benchpost.PostError) as error:
        raise RunError(f"{bench} at {corner_name}: {error}") from None
