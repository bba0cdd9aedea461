import re
import subprocess
from pathlib import Path

from lumen import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def git_commit(root=ROOT):
    """Short hash of HEAD, marked when tracked files differ from it, or 'unknown' outside a work tree."""
    try:
        commit, changes = (subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                                          check=True).stdout.strip()
                           for arguments in (["rev-parse", "--short", "HEAD"],
                                             ["status", "--porcelain", "--untracked-files=no"]))
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + (" with local changes" if changes else "")


def read_figures(path):
    """The 'name = value' lines of a post or command log. A value that is not a number is kept as a message."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.+?)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = f"{path}: '{line.strip()}' is not a number"
    return figures
