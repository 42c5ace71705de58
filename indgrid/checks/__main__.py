# ============================================================================
# python3 -m indgrid.checks NAME ARGS... -- run one own layout check
# ============================================================================
#
# Exit codes: 0 pass, 1 fail, 2 the check could not be run (unknown check,
# bad arguments, unreadable input or any exception). Never 0 on an error.

import importlib
import sys

from indgrid.checks import CHECKS

USAGE = "usage: python3 -m indgrid.checks {" + ",".join(sorted(CHECKS)) + "} ARGS..."


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and argv[0] in ("-h", "--help"):
        print(USAGE)
        return 0
    if not argv or argv[0] not in CHECKS:
        given = repr(argv[0]) if argv else "none"
        print(f"checks: ERROR: no known check named ({given})")
        print(USAGE)
        return 2
    name = argv[0]
    try:
        module = importlib.import_module(CHECKS[name])
        code = module.main(argv[1:])
    except SystemExit as stop:  # argparse: 0 after --help, else a usage error
        return 0 if stop.code == 0 else 2
    except Exception as error:  # an error is never a pass
        print(f"{name}: ERROR: {type(error).__name__}: {error}")
        return 2
    return code if code in (0, 1, 2) else 2


if __name__ == "__main__":
    sys.exit(main())
