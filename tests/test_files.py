import pytest

from bidex.base import files
from bidex.base.files import write_atomic


def test_a_write_replaces_the_file_whole(tmp_path):
    path = tmp_path / "deep" / "report.md"
    write_atomic(path, "first\n")
    write_atomic(path, "second\n")
    assert path.read_text() == "second\n"
    assert [item.name for item in path.parent.iterdir()] == ["report.md"]


def test_an_interrupted_write_keeps_the_old_file_and_leaves_no_temporary(tmp_path, monkeypatch):
    path = tmp_path / "entry.txt"
    write_atomic(path, "whole result\n")

    def interrupted(source, target):
        raise KeyboardInterrupt

    monkeypatch.setattr(files.os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        write_atomic(path, "half a result")
    assert path.read_text() == "whole result\n"
    assert [item.name for item in tmp_path.iterdir()] == ["entry.txt"]


def test_a_written_file_takes_the_mode_of_the_umask(tmp_path):
    old = files.os.umask(0o022)
    try:
        write_atomic(tmp_path / "report.md", "text\n")
    finally:
        files.os.umask(old)
    assert (tmp_path / "report.md").stat().st_mode & 0o777 == 0o644
