# ============================================================================
# scripts.py -- bench scripts and stored cases for the tests
# ============================================================================

import importlib.util
from pathlib import Path

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    """A script of benches/ or studies/ as a module, without running its main."""
    found = [folder / f"{name}.py" for folder in (REPO / "benches", REPO / "studies") if (folder / f"{name}.py").is_file()]
    if len(found) != 1:
        raise FileNotFoundError(f"{name}.py is in {len(found)} of benches/ and studies/, not in one")
    spec = importlib.util.spec_from_file_location(f"{name}_bench", found[0])
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stored(folder, name):
    """A case file by its name in the tests; raw files and logs are kept with .txt added, as git ignores them."""
    return CASES / folder / (name + ".txt" if name.endswith((".raw", ".log")) else name)
