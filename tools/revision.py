"""The commit that a generated report names."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def revision():
    """git describe of the working tree, marked -dirty when it has changes; 'unknown' outside git."""
    found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() or "unknown"
