import datetime
import os
import subprocess
from pathlib import Path


def commit_text():
    root = Path(__file__).resolve().parents[2]
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"at commit {head}" + (" with local changes" if changed else "")


def run_line(command):
    """Which run wrote a report, so that a figure quoted from it names its run."""
    return (f"Written by `{command}` {commit_text()}, on a machine of {os.cpu_count()} cores, "
            f"{datetime.date.today().isoformat()}.")
