"""pytest set-up shared by the project's tests: tools/ is importable (measure, kit, ...)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
