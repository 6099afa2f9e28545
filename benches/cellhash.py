"""Fingerprint of the cells that a model parameter file was fitted to."""

import hashlib
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
LINE = re.compile(r"^#\s*cells_sha256\s+([0-9a-f]{64})\s*$", re.MULTILINE)


def cells_hash(folder=None):
    """SHA-256 over every cells/*.sp file, by name and content, in name order."""
    folder = pathlib.Path(folder) if folder else ROOT / "cells"
    files = sorted(folder.glob("*.sp"))
    if not files:
        raise FileNotFoundError(f"no cells in {folder}")
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def header_line(folder=None):
    """The comment line that a parameter file carries for its cells."""
    return f"# cells_sha256 {cells_hash(folder)}"


def recorded_hash(text):
    """The cells hash written in a parameter file's text, or None when it has none."""
    match = LINE.search(text)
    return match.group(1) if match else None
