# ------------------------------------------------------------------
# records.py   bench runs behind the model's recorded results
# ------------------------------------------------------------------
import os
import re
import subprocess

from model.raw import InputError

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")


def run_folder(out, bench, corner):
    """Folder of one corner's run under a `signoff sim --out OUT` tree."""
    return os.path.join(out, "spec", bench, corner)


def printed(path):
    """{name: value} of the "name = number" lines of a bench log."""
    if not os.path.isfile(path):
        raise InputError(f"no bench log at {path}")
    found = {}
    with open(path, errors="replace") as stream:
        for line in stream:
            match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*", line)
            if match:
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    raise InputError(f"{path}: unreadable figure in {line.strip()!r}") from None
    return found


def failure(log):
    """The last lines of a run's log, to stand in a record for a run that failed."""
    if not os.path.isfile(log):
        return f"no log at {log}"
    with open(log, errors="replace") as stream:
        lines = [line.strip() for line in stream if line.strip()]
    return " / ".join(lines[-3:]) if lines else f"{log} is empty"


def revision(root):
    """The checkout's commit, marked when files differ from it."""
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (no git checkout)"
    return f"commit {commit}" + (" with local changes" if changed else "")
