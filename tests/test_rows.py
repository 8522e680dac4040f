# Row placement tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "rows"
SCRIPT = CASES / "place_rows.tcl"
SITE_LEF = ROOT / "lef" / "unfold15t.tlef"
CELL_LEFS = [ROOT / "lef" / "INV_8.lef", ROOT / "lef" / "TAP.lef"]
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# Floorplan in database units, 1000 a micron
SITE = "unfold15t"
SITE_WIDTH = 460
ROW_HEIGHT = 5100
SITES = 40

# Rows alternate as in a block: (name, y, DEF orientation, OpenROAD orientation)
ROWS = [
    ("ROW_0", 0, "N", "R0"),
    ("ROW_1", 5100, "FS", "MX"),
    ("ROW_2", 10200, "N", "R0"),
]

# Instances: name -> (master, x, row index, status)
COMPONENTS = {
    "inv_r0_a": ("INV_8", 0, 0, "PLACED"),
    "inv_r0_b": ("INV_8", 5520, 0, "PLACED"),
    "tap_r0": ("TAP", 11040, 0, "PLACED"),
    "inv_mx_a": ("INV_8", 0, 1, "PLACED"),
    "inv_mx_b": ("INV_8", 5520, 1, "PLACED"),
    "tap_mx": ("TAP", 11040, 1, "PLACED"),
}
MX_ROW_INSTANCES = {name for name, (_, _, row, _) in COMPONENTS.items() if ROWS[row][2] == "FS"}

INSTANCE_LINE = re.compile(r"ROWS_INSTANCE (\S+) (\S+) (-?\d+) (-?\d+) (R0|R90|R180|R270|MX|MY|MXR90|MYR90)")


class PlacementError(Exception):
    """An OpenROAD run or output that does not give every instance's placement."""


def read_case(name):
    return (CASES / name).read_text()


def row_label(y):
    for name, row_y, _, orientation in ROWS:
        if row_y == y:
            return f"{name} ({orientation})"
    return f"off the rows at y {y}"


def write_def(path, components=COMPONENTS):
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        "DESIGN rows ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {SITES * SITE_WIDTH} {len(ROWS) * ROW_HEIGHT} ) ;",
    ]
    for name, y, orientation, _ in ROWS:
        lines.append(f"ROW {name} {SITE} 0 {y} {orientation} DO {SITES} BY 1 STEP {SITE_WIDTH} 0 ;")
    lines.append(f"COMPONENTS {len(components)} ;")
    for name, (master, x, row, status) in components.items():
        _, y, orientation, _ = ROWS[row]
        lines.append(f"- {name} {master} + {status} ( {x} {y} ) {orientation} ;")
    lines += ["END COMPONENTS", "END DESIGN"]
    path.write_text("\n".join(lines) + "\n")
    return path


def tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the row placement check needs the sky130 technology LEF")
    path = Path(root) / TECH_LEF
    if not path.is_file():
        pytest.fail(f"no technology LEF at $PDK_ROOT/{TECH_LEF}")
    return path


def openroad():
    path = shutil.which("openroad")
    if path is None:
        pytest.fail("openroad is not on the PATH")
    return path


def place(folder, cell_lefs, components=COMPONENTS):
    """Run the placement script and return its output; raise PlacementError when OpenROAD fails.

    The script reads ROWS_TECH_LEF, ROWS_SITE_LEF, ROWS_CELL_LEFS (joined by ':') and ROWS_DEF,
    and prints "ROWS_INSTANCE name master x y orientation" per instance, in database units.
    """
    print(f"placing with {', '.join(str(lef) for lef in cell_lefs)}")
    environment = dict(
        os.environ,
        ROWS_TECH_LEF=str(tech_lef()),
        ROWS_SITE_LEF=str(SITE_LEF),
        ROWS_CELL_LEFS=":".join(str(lef) for lef in cell_lefs),
        ROWS_DEF=str(write_def(folder / "rows.def", components)),
    )
    result = subprocess.run(
        [openroad(), "-no_init", "-no_splash", "-exit", str(SCRIPT)],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=120,
    )
    output = result.stdout + result.stderr
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise PlacementError(f"openroad exited {result.returncode}:\n{tail}")
    return output


def read_placement(output):
    """Instances' (master, x, y, orientation) from the script's output, by name."""
    placement = {}
    checked = ended = False
    for line in output.splitlines():
        if not line.startswith("ROWS_"):
            continue
        if line == "ROWS_CHECK passed":
            checked = True
            continue
        if line == "ROWS_END":
            ended = True
            continue
        match = INSTANCE_LINE.fullmatch(line)
        if match is None:
            raise PlacementError(f"unparsable line: {line!r}")
        name, master, x, y, orientation = match.groups()
        if name in placement:
            raise PlacementError(f"instance {name} printed twice")
        placement[name] = (master, int(x), int(y), orientation)
    if not checked:
        raise PlacementError("check_placement did not pass")
    if not ended:
        raise PlacementError("output stopped before ROWS_END")
    return placement


def moved_instances(output, components=COMPONENTS):
    """Instances whose row changed, as (name, set y, placed y), sorted by name."""
    placement = read_placement(output)
    missing = sorted(set(components) - set(placement))
    if missing:
        raise PlacementError(f"no placement line for {', '.join(missing)}")
    unknown = sorted(set(placement) - set(components))
    if unknown:
        raise PlacementError(f"placement line for unknown {', '.join(unknown)}")
    moved = []
    for name, (master, _, row, _) in sorted(components.items()):
        placed_master, x, y, orientation = placement[name]
        if placed_master != master:
            raise PlacementError(f"{name} is a {placed_master}, set as a {master}")
        set_y = ROWS[row][1]
        print(f"{name} ({master}): set in {row_label(set_y)}, now {row_label(y)} at x {x} as {orientation}")
        if y != set_y:
            moved.append((name, set_y, y))
    return moved


def test_committed_lefs_keep_rows(tmp_path):
    output = place(tmp_path, CELL_LEFS)
    assert moved_instances(output) == []

    # Compare orientations with the rows
    placement = read_placement(output)
    for name, (_, _, row, _) in COMPONENTS.items():
        assert placement[name][3] == ROWS[row][3], name


def test_symmetry_y_copy_leaves_mx_row(tmp_path):
    # Copy LEFs without symmetry X
    copies = []
    for lef in CELL_LEFS:
        text = lef.read_text()
        assert text.count("SYMMETRY X Y ;") == 1, lef.name
        copy = tmp_path / lef.name
        copy.write_text(text.replace("SYMMETRY X Y ;", "SYMMETRY Y ;"))
        copies.append(copy)

    # Place and collect the moves
    moved = moved_instances(place(tmp_path, copies))
    for name, set_y, y in moved:
        print(f"moved: {name} from {row_label(set_y)} to {row_label(y)}")
    assert {name for name, _, _ in moved} == MX_ROW_INSTANCES


def test_parser_reads_placement():
    assert moved_instances(read_case("placed.txt")) == []


def test_parser_reports_moved_line():
    line = "ROWS_INSTANCE tap_mx TAP 11040 5100 MX"
    output = read_case("placed.txt").replace(line, "ROWS_INSTANCE tap_mx TAP 11040 0 R0")
    assert moved_instances(output) == [("tap_mx", 5100, 0)]


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled.txt", "unparsable line"),
        ("missing_line.txt", "no placement line for inv_mx_b"),
        ("no_check.txt", "check_placement did not pass"),
        ("no_end.txt", "stopped before ROWS_END"),
    ],
)
def test_parser_bad_output_fails(case, message):
    with pytest.raises(PlacementError, match=message):
        moved_instances(read_case(case))


def test_failed_check_fails(tmp_path):
    # Fix two overlapping inverters
    components = dict(COMPONENTS, inv_r0_a=("INV_8", 0, 0, "FIXED"), inv_r0_b=("INV_8", 1840, 0, "FIXED"))
    with pytest.raises(PlacementError, match="openroad exited") as caught:
        place(tmp_path, CELL_LEFS, components)
    print(caught.value)
    assert "DPL-0033" in str(caught.value)


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        place(tmp_path, CELL_LEFS)


def test_missing_technology_lef_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="no technology LEF"):
        place(tmp_path, CELL_LEFS)


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="openroad is not on the PATH"):
        place(tmp_path, CELL_LEFS)
