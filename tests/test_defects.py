import csv

import pytest

from bidex import cli
from bidex.base.kit import Kit
from bidex.cellaware.defects import defect_list

COUNTS = {
    "sg13g2_inv_1": 6,
    "sg13g2_nand2_1": 13,
    "sg13g2_a22oi_1": 30,
    "sg13g2_a221oi_1": 40,
    "sg13g2_mux2_1": 59,
    "sg13g2_xnor2_1": 40,
    "sg13g2_nor3_2": 21,
    "sg13g2_buf_8": 13,
}

NAND2 = [
    "open MP1", "open MP0", "open MN1", "open MN0",
    "on MP1", "on MP0", "on MN1", "on MN0",
    "short Y-net1", "short Y-VDD", "short Y-VSS", "short net1-VDD", "short net1-VSS",
]


@pytest.fixture(scope="module")
def kit():
    return Kit()


# COUNTS

@pytest.mark.parametrize("name", COUNTS)
def test_count_per_cell(kit, name):
    assert len(defect_list(kit.cell(name))) == COUNTS[name]


def test_count_in_all(kit):
    assert sum(len(defect_list(kit.cell(name))) for name in COUNTS) == 222


def test_buf_8_finger_opens(kit):
    cell = kit.cell("sg13g2_buf_8")
    fingers = [defect for defect in defect_list(cell, fingers=True) if defect.kind == "finger_open"]
    assert len(fingers) == 16
    assert {defect.device for defect in fingers} == {"MN1", "MP1"}
    assert [defect.name for defect in fingers[:2]] == ["finger MN1/1", "finger MN1/2"]


def test_counts_by_kind(kit):
    for name, opens, shorts in (("sg13g2_nand2_1", 4, 5), ("sg13g2_a22oi_1", 8, 14)):
        kinds = [defect.kind for defect in defect_list(kit.cell(name))]
        assert (kinds.count("open"), kinds.count("stuck_on"), kinds.count("short")) == (opens, opens, shorts)


# NAND2 LIST

def test_nand2_list(kit):
    defects = defect_list(kit.cell("sg13g2_nand2_1"))
    assert [defect.name for defect in defects] == NAND2
    short = defects[NAND2.index("short Y-VSS")]
    assert (short.kind, short.device, short.nets, short.resistances, short.finger) == ("short", None, ("Y", "VSS"), (1e3, 1e4), None)
    stuck = defects[NAND2.index("on MN0")]
    assert (stuck.kind, stuck.device, stuck.nets, stuck.resistances) == ("stuck_on", "MN0", (), ())


def test_no_rail_to_rail_short(kit):
    for name in COUNTS:
        cell = kit.cell(name)
        for defect in defect_list(cell):
            assert set(defect.nets) != {"VDD", "VSS"}
            assert not set(defect.nets) & set(cell.inputs)


def test_switches_select_kinds(kit):
    cell = kit.cell("sg13g2_nand2_1")
    assert {defect.kind for defect in defect_list(cell, shorts=False)} == {"open", "stuck_on"}
    assert {defect.kind for defect in defect_list(cell, opens=False)} == {"short"}
    assert defect_list(cell) == defect_list(cell)


# COMMAND

def test_cli_writes_csv(tmp_path, capsys):
    argv = ["--build", str(tmp_path), "defects", "sg13g2_nand2_1", "--opens", "--shorts", "--r-short", "1k,10k"]
    assert cli.main(argv) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0].startswith("sg13g2_nand2_1")
    assert "1k/10k" in out.splitlines()[0]
    path = tmp_path / "defects" / "sg13g2_nand2_1.csv"
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    assert [row["name"] for row in rows] == NAND2
    assert rows[NAND2.index("short Y-VSS")]["resistances"] == "1k/10k"
    assert [item.name for item in path.parent.iterdir()] == [path.name]


def test_cli_only_shorts(tmp_path):
    assert cli.main(["--build", str(tmp_path), "defects", "sg13g2_nand2_1", "--shorts", "--r-short", "500"]) == 0
    with (tmp_path / "defects" / "sg13g2_nand2_1.csv").open() as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 5
    assert {row["resistances"] for row in rows} == {"500"}


def test_garbled_resistance(tmp_path):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--build", str(tmp_path), "defects", "sg13g2_nand2_1", "--r-short", "1k,ten"])
    assert stop.value.code == 2


def test_unknown_cell(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "defects", "sg13g2_nand7_1"]) == 1
    assert "sg13g2_nand7_1" in capsys.readouterr().err
    assert not (tmp_path / "defects").exists()
