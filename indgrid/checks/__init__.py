# ============================================================================
# checks -- the project's own layout checks, one module each
# ============================================================================
#
# Run one as  python3 -m indgrid.checks NAME ARGS...  (see __main__.py).
# A check module gives check(path, ...) -> list[str] of failing places and
# main(argv) -> exit code: 0 pass, 1 fail, 2 the check could not be run.

from indgrid import gds

CHECKS = {
    "guard":    "indgrid.checks.guard",
    "centroid": "indgrid.checks.centroid",
    "dummies":  "indgrid.checks.dummies",
    "devices":  "indgrid.checks.devices",
}


class CheckError(RuntimeError):
    """A check could not be run on its input: never a pass."""


def read(path, cell=None):
    """The layout and the cell to judge, or CheckError saying why not."""
    try:
        return gds.read(path, cell)
    except gds.GdsError as error:
        raise CheckError(str(error)) from None


def could_not_run(name, error):
    """Print why a check could not run, and give its exit code 2."""
    kind = "" if isinstance(error, CheckError) else f"{type(error).__name__}: "
    print(f"{name}: ERROR: {kind}{error}", flush=True)
    return 2
