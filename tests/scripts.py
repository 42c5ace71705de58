# ============================================================================
# scripts.py -- bench scripts and stored cases for the tests
# ============================================================================

import importlib.util
from pathlib import Path

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    """A script of benches/ as a module, without running its main."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", REPO / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stored(folder, name):
    """A case file by its name in the tests; raw files and logs are kept with .txt added, as git ignores them."""
    return CASES / folder / (name + ".txt" if name.endswith((".raw", ".log")) else name)
