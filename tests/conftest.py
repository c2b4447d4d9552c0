"""ILFD23 test setup."""

import sys
from pathlib import Path

# Put the repository root on the path so tests import the ilfd package from source
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
