# ============================================================================
# revision.py -- the commit that a generated file comes from
# ============================================================================

import subprocess


def commit(root):
    """The short hash of HEAD, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             cwd=root, capture_output=True, text=True)
    stated = head.stdout.strip() or "unknown"
    return stated + (" with uncommitted changes" if changed.stdout.strip() else "")
