import re
import subprocess

from bidex.base import runs
from bidex.base.runs import commit_text, run_line


def test_the_run_line_names_the_command_the_commit_the_cores_and_the_date():
    line = run_line("bidex library cells_ci.txt --corner typ --jobs 2")
    assert line.startswith("Written by `bidex library cells_ci.txt --corner typ --jobs 2` at commit ")
    assert re.search(r"on a machine of \d+ cores, \d{4}-\d\d-\d\d\.$", line)


def test_a_run_outside_a_git_checkout_says_so(monkeypatch):
    def no_git(*arguments, **options):
        raise subprocess.CalledProcessError(128, "git")

    monkeypatch.setattr(runs.subprocess, "run", no_git)
    assert commit_text() == "outside a git checkout"
