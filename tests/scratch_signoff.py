# Scratch sign-off of built cells

import json
import os
import shutil
import subprocess
from pathlib import Path

from unfold_pass import build

ROOT = Path(__file__).resolve().parent.parent


def prepare(folder, sources, library=""):
    """Build cells into a scratch project with a scratch configuration; library adds lines to its [library].

    sources maps each cell to the folder that holds its schematic folder.
    """
    folder = Path(folder)
    for name, source in sources.items():
        shutil.copytree(Path(source) / name, folder / "cells" / name)
    (folder / "lef").mkdir()
    shutil.copy(ROOT / "lef" / "unfold15t.tlef", folder / "lef")

    # Build every cell
    for name in sources:
        print(f"building {name}")
        build.build(name, folder / "build", folder / "cells")
        shutil.copy(folder / "build" / "lef" / f"{name}.lef", folder / "lef")

    # Write the scratch configuration
    cells = ", ".join(f'"{name}"' for name in sources)
    (folder / "signoff").mkdir()
    (folder / "signoff" / "scratch.toml").write_text(
        'kind = "cells"\nkit = "sky130"\n[library]\n'
        f"cells = [{cells}]\n"
        'layout = "build/gds/{cell}.gds"\nschematic = "cells/{cell}/{cell}.cdl"\n'
        'lef = ["lef/{cell}.lef", "lef/unfold15t.tlef"]\ntap = "TAP"\n' + library
    )


def judge(folder, sources, checks):
    """Build cells into a scratch project and run signoff's checks on it, giving its report."""
    folder = Path(folder)
    prepare(folder, sources)
    print(f"running signoff's {', '.join(checks)} on the scratch configuration")
    result = subprocess.run(
        ["signoff", "run", "signoff/scratch.toml", "--only", ",".join(checks)],
        cwd=folder,
        capture_output=True,
        text=True,
        env={**os.environ},
    )
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    report = folder / "build" / "signoff" / "scratch" / "report.json"
    assert report.is_file(), "signoff wrote no report"
    return json.loads(report.read_text())


def items_of(report, check, name):
    """Items of one check that belong to a cell, printed."""
    assert check in report["checks"], f"signoff ran no {check}"
    items = [item for item in report["checks"][check]["items"] if item["name"] == name or item["name"].startswith(f"{name}/")]
    for item in items:
        print(check, item["name"], item["status"], item.get("text", ""))
    return items
