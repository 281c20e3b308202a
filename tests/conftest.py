# ---------------------------------------------------------------------------
# conftest.py : import paths for FREDA unit tests
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# The root comes first, because the model bench benches/model.py shares its name with the package model.
for folder in (ROOT / "benches", ROOT):
    if str(folder) in sys.path:
        sys.path.remove(str(folder))
    sys.path.insert(0, str(folder))
