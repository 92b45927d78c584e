"""Test setup"""

import sys
from pathlib import Path

# make the bench modules importable
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
