"""Shared by the tests: benches/loop.py loaded once, under the name `loop_bench`
(model/loop.py holds the name `loop`), so that a test imports it as
`import loop_bench as lb`."""
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

if "loop_bench" not in sys.modules:
    _spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    _mod = importlib.util.module_from_spec(_spec)
    sys.modules["loop_bench"] = _mod
    _spec.loader.exec_module(_mod)
