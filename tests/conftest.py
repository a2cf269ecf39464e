#------------------------------------------------------------------------------
# conftest.py  pytest set-up: tools/ importable
#------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
