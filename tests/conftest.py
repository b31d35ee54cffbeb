import os
import shutil
from pathlib import Path

import pytest

from bidex.base.kit import KIT_NAME, Kit

KIT_FILES = (
    "libs.ref/sg13g2_stdcell/cdl",
    "libs.ref/sg13g2_stdcell/spice",
    "libs.ref/sg13g2_stdcell/lef",
    "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "libs.tech/ngspice/models",
    "libs.tech/ngspice/osdi",
    "libs.tech/ngspice/.spiceinit",
)


@pytest.fixture(scope="session")
def kit(tmp_path_factory):
    """The kit with each corner's step divisor taken from its own convergence runs, as every command does."""
    from bidex.base.kit import CORNERS
    from bidex.base.pool import Pool
    from bidex.timing.steps import step_rule

    kit = Kit()
    pool = Pool(kit, tmp_path_factory.mktemp("steps"), jobs=2, quiet=True)
    for name in CORNERS:
        step_rule(kit, name, pool)
    return kit


@pytest.fixture
def copied_kit(tmp_path):
    source = Path(os.environ["PDK_ROOT"]) / KIT_NAME
    root = tmp_path / KIT_NAME
    for name in KIT_FILES:
        target = root / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if (source / name).is_dir():
            shutil.copytree(source / name, target)
        else:
            shutil.copy2(source / name, target)
    return root


ONE_ARC_CELLS = ("sg13g2_inv_1", "sg13g2_buf_8")


@pytest.fixture(scope="session")
def one_arc_build(kit, tmp_path_factory):
    """The typical library of two one-arc cells, written by bidex library, which the qa and path tests share."""
    from bidex.cli import main

    build = tmp_path_factory.mktemp("qa") / "build"
    listed = build / "qa_cells.txt"
    listed.parent.mkdir(parents=True)
    listed.write_text("\n".join(ONE_ARC_CELLS) + "\n")
    assert main(["--build", str(build), "--jobs", str(os.cpu_count() or 1), "library", str(listed)]) == 0
    return build
