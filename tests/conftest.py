# ============================================================================
# conftest.py   shared helpers of the measurement tests
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
