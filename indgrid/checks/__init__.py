# ============================================================================
# checks -- the project's own layout checks, one module each
# ============================================================================
#
# Run one as  python3 -m indgrid.checks NAME ARGS...  (see __main__.py).
# A check module gives check(path, ...) -> list[str] of failing places and
# main(argv) -> exit code: 0 pass, 1 fail, 2 the check could not be run.

CHECKS = {
    "guard": "indgrid.checks.guard",
}
