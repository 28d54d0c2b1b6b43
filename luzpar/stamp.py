# ----------------------------------------------------------------------------
# stamp.py   Commit stamp of the records made outside CI
# ----------------------------------------------------------------------------
"""The commit that a record outside CI was made on, as its header names it."""

import subprocess

from luzpar.simulate import ROOT


def commit():
    """Short hash and subject of HEAD, marked when tracked files differ from it."""
    done = subprocess.run(["git", "log", "-1", "--format=%h %s"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")
