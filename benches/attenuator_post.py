# ==============================================================================
# attenuator_post.py : attenuation error and full scale
# ==============================================================================

import json
import os
import sys
from pathlib import Path

from aegle_size.attenuator import Sizes
from aegle_size.fullscale import TransferError, analyse, read_columns

ROOT = Path(__file__).resolve().parents[1]

SIZES = ROOT / "build" / "netlist" / "ota_attenuator.json"


def drawn_eta(path):
    try:
        record = json.loads(Path(path).read_text())
        return Sizes(**record["sizes"]).eta
    except FileNotFoundError:
        raise ValueError(f"{path}: no sizes file, run make netlist") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a sizes record ({error})") from None


def main(argv):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    sizes = Path(argv[0]) if argv else SIZES
    try:
        vid, vout = read_columns(run_dir / "attenuator_transfer.txt", ["vid", "vout"])
        transfer = analyse(vid, vout)
        eta = drawn_eta(sizes)
    except (TransferError, OSError, KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        print(f"attenuator_post: {error}", file=sys.stderr)
        return 1

    print(f"eta = {transfer.slope:.5g}")
    print(f"eta_drawn = {eta:.5g}")
    print(f"null_mv = {1e3 * transfer.null_v:.4f}")
    print(f"eta_error_pct = {100 * (transfer.slope / eta - 1):.4g}")
    print(f"full_scale_v = {transfer.full_scale_v:.4g}")
    if transfer.bounded:
        print("note: the 5% point lies beyond the sweep, so full_scale_v is its lower bound")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
