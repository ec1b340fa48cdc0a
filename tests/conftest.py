# ==============================================================================
# conftest.py : tests import this tree's own sources
# ==============================================================================

import sys
from pathlib import Path

# A copy of the project keeps the venv of the tree it was copied from, whose
# editable install names that tree's src/, so this tree's own src/ goes first.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
