# Measurement test set-up

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# make the package and the tone generator importable without installing
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]
