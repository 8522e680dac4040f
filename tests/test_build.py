# Cell build tests

import dataclasses
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from unfold_pass import build, implants, magic, template
from unfold_pass.build import BuildError
from unfold_pass.errors import UnfoldError
from unfold_pass.magic import MagicError

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ("mag", "lef", "gds")
STALE = "stale view of an earlier build\n"


@pytest.fixture(scope="module")
def rules():
    return template.load()


def copy_cells(folder):
    cells = folder / "cells"
    for name in ("INV_8", "TAP"):
        shutil.copytree(ROOT / "cells" / name, cells / name)
    return cells


def views(build_folder, name="INV_8"):
    where = build.paths(name, build_folder)
    return {key: where[key] for key in VIEWS}


def plant_stale_views(build_folder):
    for path in views(build_folder).values():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(STALE)
        path.chmod(0o444)


def fake_magic(folder, body):
    path = folder / "fake-magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """INV_8 built under a path with a space, over read-only stale views."""
    folder = tmp_path_factory.mktemp("repository") / "with space"
    cells = copy_cells(folder)
    build_folder = folder / "build"
    plant_stale_views(build_folder)
    count = build.build("INV_8", build_folder, cells)
    print(f"INV_8 built in {folder}: drc(full) count {count}")
    return folder, cells, build_folder


def fresh_copy(built, tmp_path):
    """A copy of the built repository, so that a test may break its views."""
    folder, _, _ = built
    copy = tmp_path / "copy"
    shutil.copytree(folder, copy)
    return copy / "cells", copy / "build"


# Good build
def test_path_with_space_builds(built):
    _, _, build_folder = built
    for key, path in views(build_folder).items():
        assert path.is_file(), key
    assert "MACRO INV_8" in views(build_folder)["lef"].read_text()


def test_stale_read_only_views_replaced(built):
    _, _, build_folder = built
    for key, path in views(build_folder).items():
        assert path.read_bytes() != STALE.encode(), key


def test_views_leave_the_run_folder(built):
    _, _, build_folder = built
    assert list((build_folder / "run" / "INV_8" / "views").iterdir()) == []


# Failed builds leave no view
def test_failing_template_leaves_no_view(built, tmp_path, rules):
    cells, build_folder = fresh_copy(built, tmp_path)
    assert all(path.is_file() for path in views(build_folder).values())

    # A gate pitch of 0.30 um cannot be drawn
    narrow = dataclasses.replace(rules, gate_pitch=30)
    with pytest.raises(UnfoldError) as caught:
        build.build("INV_8", build_folder, cells, template=narrow)
    print(caught.value)
    for key, path in views(build_folder).items():
        assert not path.exists(), key


def test_failing_port_check_after_magic_leaves_no_view(built, tmp_path, monkeypatch):
    cells, build_folder = fresh_copy(built, tmp_path)

    # Refuse the ports once Magic has run
    def refuse(name, wanted, found, where):
        raise MagicError(f"ports of {name} refused here")

    monkeypatch.setattr(magic, "check_ports", refuse)
    with pytest.raises(MagicError, match="refused here"):
        build.build("INV_8", build_folder, cells)
    assert (build_folder / "run" / "INV_8" / "INV_8.ext").is_file()
    for key, path in views(build_folder).items():
        assert not path.exists(), key


def test_failing_implant_step_leaves_no_view(built, tmp_path, monkeypatch):
    cells, build_folder = fresh_copy(built, tmp_path)

    # Refuse in the last step
    def refuse(*arguments, **options):
        raise implants.ImplantError("INV_8: refused here")

    monkeypatch.setattr(implants, "add", refuse)
    with pytest.raises(implants.ImplantError, match="refused here"):
        build.build("INV_8", build_folder, cells)
    for key, path in views(build_folder).items():
        assert not path.exists(), key


def test_killed_build_leaves_no_view(built, tmp_path):
    cells, build_folder = fresh_copy(built, tmp_path)
    magic = fake_magic(tmp_path, "touch magic-started; sleep 60")
    code = (
        "import sys; from unfold_pass import build; "
        f"build.build('INV_8', {str(build_folder)!r}, {str(cells)!r}, magic_command={magic!r})"
    )
    process = subprocess.Popen([sys.executable, "-c", code], cwd=ROOT, start_new_session=True)

    # Stop it while Magic runs
    started = build_folder / "run" / "INV_8" / "magic-started"
    for _ in range(600):
        if started.exists() or process.poll() is not None:
            break
        time.sleep(0.05)
    assert started.exists(), "the build never reached Magic"
    os.killpg(process.pid, signal.SIGKILL)
    process.wait()
    for key, path in views(build_folder).items():
        assert not path.exists(), key


def test_magic_stopping_early_names_its_log(built, tmp_path):
    cells, build_folder = fresh_copy(built, tmp_path)
    magic = fake_magic(tmp_path, 'echo "Error parsing \\"finish.tcl\\": invalid command name \\"bogus\\""; exit 1')
    with pytest.raises(MagicError) as caught:
        build.build("INV_8", build_folder, cells, magic_command=magic)
    message = str(caught.value)
    print(message)
    assert str(build_folder / "run" / "INV_8" / "magic.log") in message
    assert 'invalid command name "bogus"' in message
    assert not views(build_folder)["lef"].exists()


# Locks
def test_second_build_refused(built, tmp_path):
    import fcntl

    cells, build_folder = fresh_copy(built, tmp_path)
    lock = build.paths("INV_8", build_folder)["lock"]
    with open(lock, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(BuildError, match="INV_8 is being built by another process"):
            build.build("INV_8", build_folder, cells)

    # The first build's views are untouched
    for key, path in views(build_folder).items():
        assert path.is_file(), key


# Names and folders
@pytest.mark.parametrize("name", ["INV[pwd]", "INV$8", "INV;x", "inv-8.a", "INV 8", ""])
def test_cell_name_refused_before_magic(tmp_path, name):
    with pytest.raises(BuildError, match="letters, digits and underscores only"):
        build.build(name, tmp_path / "build", ROOT / "cells")
    assert not (tmp_path / "build").exists()


def test_run_folder_not_a_folder(tmp_path):
    build_folder = tmp_path / "build"
    build_folder.mkdir()
    (build_folder / "run").write_text("not a folder\n")
    with pytest.raises(BuildError) as caught:
        build.build("INV_8", build_folder, ROOT / "cells")
    print(caught.value)
    assert str(build_folder / "run") in str(caught.value)
