import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "cells_ci.txt"
RELEASE = ROOT / "cells.txt"
LOCKED = ROOT / "signoff" / "bidex_ci.limits.toml"
CI_CONFIGURATION = ROOT / "signoff" / "bidex_ci.toml"
RELEASE_CONFIGURATION = ROOT / "signoff" / "bidex.toml"
CELL_NAME = re.compile(r"[A-Za-z0-9_]+")


def cell_list(path):
    names = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        assert CELL_NAME.fullmatch(text), f"{path}:{number}: not a cell name: {text!r}"
        names.append(text)
    return names


def read_toml(path):
    with open(path, "rb") as file:
        return tomllib.load(file)


def locked_cells(path):
    return list(read_toml(path)["library"]["cells"])


def faults(path):
    return list(read_toml(path).get("fault", []))


def sample_problems(sample, locked, release):
    if not sample:
        return ["the CI sample lists no cell"]
    problems = [f"{name} is listed twice in the CI sample"
                for name in sorted({name for name in sample if sample.count(name) > 1})]
    problems += [f"{name} is in the CI sample but not among the locked cells" for name in sample
                 if name not in locked]
    problems += [f"{name} is a locked cell missing from the CI sample" for name in locked if name not in sample]
    problems += [f"{name} is in the CI sample but not in cells.txt" for name in sample if name not in release]
    return problems


def fault_differences(sample, release):
    def by_name(entries):
        return {entry.get("name", entry.get("patch")): entry for entry in entries}

    ours = by_name(sample)
    theirs = by_name(release)
    if len(ours) != len(sample) or len(theirs) != len(release):
        return ["two faults share a name"]
    differences = [f"{name} is missing from the CI configuration" for name in sorted(theirs.keys() - ours.keys())]
    differences += [f"{name} is only in the CI configuration" for name in sorted(ours.keys() - theirs.keys())]
    for name in sorted(ours.keys() & theirs.keys()):
        for key in sorted(ours[name].keys() | theirs[name].keys()):
            if ours[name].get(key) != theirs[name].get(key):
                differences.append(f"{name}: {key} differs")
    return differences


# CELL LISTS

def test_the_sample_is_the_locked_ci_cells():
    assert sample_problems(cell_list(SAMPLE), locked_cells(LOCKED), cell_list(RELEASE)) == []


@pytest.mark.parametrize("change, problem", [
    (lambda cells: cells + ["sg13g2_mux2_1"], "sg13g2_mux2_1 is in the CI sample but not among the locked cells"),
    (lambda cells: cells[:-1], "sg13g2_dfrbp_1 is a locked cell missing from the CI sample"),
    (lambda cells: cells + cells[:1], "sg13g2_inv_1 is listed twice in the CI sample"),
])
def test_a_sample_one_cell_off_fails(change, problem):
    locked = locked_cells(LOCKED)
    assert sample_problems(change(list(locked)), locked, cell_list(RELEASE)) == [problem]


def test_a_ci_cell_missing_from_the_release_list_fails():
    locked = locked_cells(LOCKED) + ["sg13g2_nor2_1"]
    assert sample_problems(list(locked), locked, cell_list(RELEASE)) == [
        "sg13g2_nor2_1 is in the CI sample but not in cells.txt"]


def test_an_empty_sample_fails():
    assert sample_problems([], [], cell_list(RELEASE)) == ["the CI sample lists no cell"]


@pytest.mark.parametrize("read, name", [(cell_list, "cells_ci.txt"), (locked_cells, "bidex_ci.limits.toml"),
                                        (faults, "bidex_ci.toml")])
def test_a_missing_file_fails(tmp_path, read, name):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / name)


def test_locked_limits_without_cells_fail(tmp_path):
    path = tmp_path / "bidex_ci.limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(KeyError):
        locked_cells(path)


# PLANTED FAULTS

def test_the_ci_configuration_includes_the_locked_limits():
    assert read_toml(CI_CONFIGURATION)["include"] == "signoff/bidex_ci.limits.toml"


def test_both_configurations_carry_the_same_faults():
    release = faults(RELEASE_CONFIGURATION)
    assert release, "signoff/bidex.toml carries no [[fault]] entry"
    assert fault_differences(faults(CI_CONFIGURATION), release) == []


def test_a_dropped_fault_fails():
    release = faults(RELEASE_CONFIGURATION)
    assert fault_differences(release[1:], release) == [f"{release[0]['name']} is missing from the CI configuration"]


@pytest.mark.parametrize("key", ["patch", "command"])
def test_a_changed_fault_fails(key):
    release = faults(RELEASE_CONFIGURATION)
    sample = [dict(entry) for entry in release]
    sample[-1][key] += " "
    assert fault_differences(sample, release) == [f"{release[-1]['name']}: {key} differs"]


def test_the_corner_sample_is_the_locked_corner_cells():
    sample = cell_list(ROOT / "cells_ci_corners.txt")
    locked = locked_cells(ROOT / "signoff" / "bidex_ci_corners.limits.toml")
    assert sample_problems(sample, locked, cell_list(RELEASE)) == []


def test_the_release_configuration_holds_every_corner_of_the_corner_sample():
    release = read_toml(RELEASE_CONFIGURATION)
    included = read_toml(ROOT / release["include"])
    corners = {corner["name"] for corner in release.get("corner", []) + included.get("corner", [])}
    locked = {corner["name"] for corner in read_toml(ROOT / "signoff" / "bidex_ci_corners.limits.toml")["corner"]}
    assert locked <= corners


# LOCKED CELLS NOT BUILT

UNBUILT_KEY = re.compile(r"^bidex:liberty:(?P<cell>[A-Za-z0-9_]+)/\*/present$")


def pending_keys(path):
    keys = []
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        if text and not text.startswith("#"):
            keys.append(text.split()[0])
    return keys


def unbuilt_problems(locked, built, keys):
    rows = [match["cell"] for match in map(UNBUILT_KEY.match, keys) if match]
    problems = [f"{name} is locked but neither built nor pending" for name in locked
                if name not in built and name not in rows]
    problems += [f"{name} is built but stands as not built" for name in rows if name in built]
    problems += [f"{name} stands as not built but is not a locked cell" for name in rows if name not in locked]
    return problems


def test_every_locked_cell_is_built_or_pending():
    locked = locked_cells(ROOT / "signoff" / "bidex.limits.toml")
    assert unbuilt_problems(locked, cell_list(RELEASE), pending_keys(ROOT / "signoff" / "pending")) == []


def test_a_locked_cell_without_its_row_a_built_cell_with_one_and_a_stray_row_fail():
    locked = ["sg13g2_inv_1", "sg13g2_dfrbp_2", "sg13g2_lgcp_1"]
    keys = ["bidex:liberty:sg13g2_inv_1/*/present", "bidex:liberty:sg13g2_lgcp_1/*/present",
            "bidex:liberty:sg13g2_ebufn_2/*/present", "bidex:liberty:sg13g2_dfrbp_2/typ/present"]
    assert unbuilt_problems(locked, ["sg13g2_inv_1"], keys) == [
        "sg13g2_dfrbp_2 is locked but neither built nor pending", "sg13g2_inv_1 is built but stands as not built",
        "sg13g2_ebufn_2 stands as not built but is not a locked cell"]
