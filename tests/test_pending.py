import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ACCURACY = re.compile(r"reference|median|held_out|heldout|playback|:arcs\b")


def rows(path):
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        found.append((number, key, reason.strip()))
    return found


def accuracy_rows(path):
    return [(number, key) for number, key, _ in rows(path) if ACCURACY.search(key)]


def test_every_pending_row_has_a_key_and_a_reason():
    for number, key, reason in rows(ROOT / "signoff" / "pending"):
        assert ":" in key, f"signoff/pending:{number}: {key!r} is not a key"
        assert reason, f"signoff/pending:{number}: {key} has no reason"


def test_no_accuracy_gate_stands_on_the_pending_list():
    assert accuracy_rows(ROOT / "signoff" / "pending") == []


@pytest.mark.parametrize("row", ["bidex:reference:typ/plain   median above the bound",
                                 "plan:playback   not built", "plan:held_out_points  later",
                                 "bidex:arcs:sg13g2_inv_1/typ/delay/A-Y/rise  5.2 %"])
def test_an_accuracy_row_is_found(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text("# rows\n" + row + "\n")
    assert len(accuracy_rows(path)) == 1


def test_a_cell_left_out_of_the_library_is_not_an_accuracy_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("bidex:liberty:sg13g2_xnor2_1/typ/present   held-out miss of 6.1 %\n")
    assert accuracy_rows(path) == []
