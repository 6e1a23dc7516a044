"""Helpers of the command benches."""

import os
from pathlib import Path


class BenchError(RuntimeError):
    """A simulation or its output that cannot be used."""


def signoff_path(name):
    """Return the existing file named by environment variable name."""
    text = os.environ.get(name, "")
    if not text:
        raise BenchError(f"{name} is not set")
    path = Path(text)
    if not path.is_file():
        raise BenchError(f"{name} {path} is not a file")
    return path
