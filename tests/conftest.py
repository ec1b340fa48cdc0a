# ==============================================================================
# conftest.py : this tree's own sources and shared fixtures
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

# A copy of the project keeps the venv of the tree it was copied from, whose
# editable install names that tree's src/, so this tree's own src/ goes first.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from aegle_size import ota, spice  # noqa: E402

CASE_SIZES = Path(__file__).resolve().parent / "cases" / "ota_sizes.json"


@pytest.fixture(scope="module")
def case_netlist(tmp_path_factory):
    """The netlist of the case sizes, written once per module."""
    att, devices, _ = ota.read(CASE_SIZES)
    path = tmp_path_factory.mktemp("netlist") / "ota.spice"
    path.write_text(ota.netlist(att, devices))
    return path


@pytest.fixture
def private_kit(tmp_path, monkeypatch):
    """Copies the corner library and the named model files under a PDK_ROOT of the test's own."""

    def copy(*names):
        real = spice.kit_files()
        models = tmp_path / "pdk" / spice.KIT / "libs.tech" / "ngspice" / "models"
        osdi = models.parent / "osdi"
        models.mkdir(parents=True)
        osdi.mkdir()
        for name in (real["corners"].name, *names):
            shutil.copy(real["corners"].parent / name, models / name)
        for key in ("osdi", "osdi_nqs"):
            (osdi / real[key].name).symlink_to(real[key])
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
        return models
    return copy
