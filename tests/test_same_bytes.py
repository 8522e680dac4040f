# Same sources, same bytes

import shutil
import time
from pathlib import Path

import pytest

from unfold_pass import build, template

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["INV_8", "TAP", "FILL1"]


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Each cell built twice, into two build folders, over a second apart."""
    folder = tmp_path_factory.mktemp("same_bytes")
    for name in NAMES:
        shutil.copytree(ROOT / "cells" / name, folder / "cells" / name)
    shutil.copytree(ROOT / "templates", folder / "templates")
    rules = template.load(folder=folder / "templates")
    folders = []
    for run in ("first", "second"):
        if folders:
            time.sleep(1.5)
        build_folder = folder / run
        for name in NAMES:
            print(f"building {name} into {build_folder}")
            build.build(name, build_folder, folder / "cells", template=rules)
        folders.append(build_folder)
    return folders


@pytest.mark.parametrize("name", NAMES)
def test_gds_bytes_equal(builds, name):
    first, second = (build.paths(name, folder)["gds"].read_bytes() for folder in builds)
    print(f"{name}.gds: {len(first)} and {len(second)} bytes")
    assert first == second


@pytest.mark.parametrize("name", NAMES)
def test_lef_bytes_equal(builds, name):
    first, second = (build.paths(name, folder)["lef"].read_bytes() for folder in builds)
    print(f"{name}.lef: {len(first)} and {len(second)} bytes")
    assert first == second
