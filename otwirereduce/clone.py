"""The clone that the package runs from: its committed libraries and its commit.

The package is installed from the clone in editable mode, so its files lie in
the clone and the defaults below do not depend on the working folder.
"""

from __future__ import annotations

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit() -> str:
    """git describe of the clone, marked -dirty where it has changes."""
    try:
        done = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                              text=True, check=False, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "no commit"
    return done.stdout.strip() or "no commit"
