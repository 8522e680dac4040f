# Placement tests

import itertools
import subprocess
import sys
import time
from pathlib import Path

import pytest

from unfold_pass import cli, fold, netlist, place, study, template
from unfold_pass.fold import Finger
from unfold_pass.place import Column, Placement

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "placement"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
STANDARD = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Study cells that pytest runs, with the exact score that make study recorded
SUBSET = {"nand2": 0, "xor2_cpl": 4, "mux2_tg_4": 6, "gdi_mux2": 5, "mux4_tg": 13}

# A select inverter and two transmission gates on swapped selects
TG_PAIR = """\
.subckt tg_pair A0 A1 S VGND VNB VPB VPWR Z
XMN0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN1 A0 SB Z VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP1 A0 S Z VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2 A1 S Z VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP2 A1 SB Z VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
"""
TG_RECIPE = netlist.Recipe(
    drive=1,
    rated_load_ff=20.0,
    pins={"A0": "input", "A1": "input", "S": "input", "Z": "output"},
    pair=[("XMN1", "XMP1"), ("XMN2", "XMP2")],
    restoring=["XMN0"],
)

# An inverter whose 1.15 um n device folds into 0.58 and 0.57 um
UNEVEN = """\
.subckt uneven A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.15 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.54 l=0.15
.ends
"""

WIDE = """\
.subckt wide A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 m=15
.ends
"""


@pytest.fixture(scope="module")
def rules():
    return template.load()


def columns_of(text, rules, recipe=None):
    (subckt,) = netlist.parse(text, "test", rules).values()
    return place.cell_columns(subckt, recipe, rules)


def finger(left, right, gate="A", model=STANDARD, width=84, device="XMN1", index=0):
    return Finger(device, index, width, model, left, gate, right, "VNB" if model != PFET else "VPB")


def n_row(*fingers):
    return Placement(tuple(Column(finger, None) for finger in fingers))


def brute_force(columns):
    return min(place.score(place.orient(order)) for order in itertools.permutations(columns))


# Exact placer by hand


def test_exact_tg_pair_by_hand(rules):
    # The inverter's 0.42 um standard n finger can share diffusion with neither 0.84 um lvt finger,
    # and its 1.14 um p finger with neither 1.68 um one, so each row breaks at least once. The two
    # gates share Z in both rows when they stand together, but their split columns (SB, S) and
    # (S, SB) then clash on both contact rows: one clash. The inverter at either end puts S on the
    # row where its neighbour has S: no clash. 1 + 1 + 1 = 3. With the inverter between the gates,
    # each row breaks twice: 2 + 2 + 1 = 5.
    columns = columns_of(TG_PAIR, rules, TG_RECIPE)
    placement = place.exact(columns)
    print(place.breaks(placement))
    assert place.score(placement) == 3
    assert sorted(kind for _, kind in place.breaks(placement)) == ["contact", "n", "p"]


def test_exact_uneven_fingers_by_hand(rules):
    # Two columns on gate A: the n fingers of 0.58 and 0.57 um break wherever they stand, the two
    # 2.27 um p fingers share Y or VPWR, and one gate needs no second contact row: 1 + 0 + 0 = 1.
    columns = columns_of(UNEVEN, rules)
    assert [(column.n.width, column.p.width) for column in columns] == [(58, 227), (57, 227)]
    assert place.score(place.exact(columns)) == 1


def test_exact_refuses_fifteen_columns(rules):
    columns = columns_of(WIDE, rules)
    assert len(columns) == 15
    with pytest.raises(place.PlaceError, match=r"at most 14 columns, and this cell has 15"):
        place.exact(columns)


def test_exact_one_split_column():
    # A lone column has no neighbour to clash with
    split = Column(finger("A0", "Z", gate="S", model=LVT), finger("A0", "Z", gate="SB", model=PFET, device="XMP1"))
    assert place.score(place.exact([split])) == 0


@pytest.mark.parametrize("name", ["gdi_or2", "aoi22", "nor2_2", "mux2_tg", "gdi_and2"])
def test_exact_equals_every_order(rules, name):
    (subckt, recipe), = study.read(CASES / name / f"{name}.cdl", rules)
    columns = place.cell_columns(subckt, recipe, rules)
    exact = place.score(place.exact(columns))
    print(f"{name}: {len(columns)} columns, exact {exact}")
    assert exact == brute_force(columns)


# Choosing the best


def test_best_either_order():
    one = n_row(finger("VGND", "Y"), finger("Z", "VGND", index=1))
    two = n_row(finger("VGND", "Y"), finger("Z", "VGND", index=1), finger("Q", "Z", index=2))
    assert (place.score(one), place.score(two)) == (1, 2)
    assert place.best([one, two]) is one
    assert place.best([two, one]) is one


def test_orient_either_way():
    first = finger("VGND", "Y")
    second = finger("VGND", "Y", index=1)
    for given in (second, place.flipped(second)):
        placement = place.orient([Column(first, None), Column(given, None)])
        assert place.score(placement) == 0


def test_insert_either_order():
    # The lone column shares Y only with the end of XMN2
    start = Column(finger("VGND", "A", device="XMN1"), None)
    middle = Column(finger("A", "Y", device="XMN2"), None)
    lone = Column(finger("Y", "Q", device="XMN3"), None)
    for order in ([start, middle], [middle, start]):
        placed = place.orient(place.insert(order, [lone]))
        assert place.score(placed) == 0


def test_placers_either_input_order(rules):
    columns = columns_of(TG_PAIR, rules, TG_RECIPE)
    for given in (columns, columns[::-1]):
        assert place.score(place.exact(given)) == 3
        assert place.score(place.euler(given)) == 3


# Score, each kind of break just at and just past


def test_net_break():
    assert place.score(n_row(finger("VGND", "Y"), finger("Y", "VGND", index=1))) == 0
    assert place.score(n_row(finger("VGND", "Y"), finger("Z", "VGND", index=1))) == 1


def test_flavour_break():
    assert place.score(n_row(finger("VGND", "Y", model=LVT), finger("Y", "VGND", model=LVT, index=1))) == 0
    assert place.score(n_row(finger("VGND", "Y", model=LVT), finger("Y", "VGND", model=STANDARD, index=1))) == 1


def test_width_break():
    assert place.score(n_row(finger("VGND", "Y", width=84), finger("Y", "VGND", width=84, index=1))) == 0
    assert place.score(n_row(finger("VGND", "Y", width=84), finger("Y", "VGND", width=85, index=1))) == 1


def test_contact_clash():
    split = Column(finger("A0", "Z", gate="S", model=LVT), finger("A0", "Z", gate="SB", model=PFET, device="XMP1"))
    # A neighbour on gate S shares the split column's n contact row
    same = Column(None, finger("VPWR", "SB", gate="S", model=PFET, device="XMP2"))
    other = Column(None, finger("VPWR", "SB", gate="T", model=PFET, device="XMP2"))
    assert place.score(Placement((split, same))) == 1  # the p row breaks, the contacts do not clash
    assert place.breaks(Placement((split, same))) == [(1, "p")]
    assert place.breaks(Placement((split, other))) == [(1, "contact"), (1, "p")]


def test_split_neighbours():
    def split(n_gate, p_gate, index):
        return Column(
            finger("A0", "Z", gate=n_gate, model=LVT, index=index),
            finger("A0", "Z", gate=p_gate, model=PFET, device="XMP1", index=index),
        )

    assert place.clash_positions([split("S", "SB", 0), split("S", "SB", 1)]) == ()
    assert place.clash_positions([split("S", "SB", 0), split("S", "T", 1)]) == (1,)


def test_break_across_empty_column():
    lone = Column(None, finger("VPWR", "Y", gate="B", model=PFET, device="XMP1"))
    shared = Placement((Column(finger("VGND", "Y"), None), lone, Column(finger("Y", "VGND", index=1), None)))
    broken = Placement((Column(finger("VGND", "Y"), None), lone, Column(finger("Z", "VGND", index=1), None)))
    assert place.score(shared) == 0
    assert place.breaks(broken) == [(2, "n")]


# Cells


def test_inv_8_euler_places_in_folding_order(rules):
    subckt = netlist.read_cell(ROOT / "cells" / "INV_8" / "INV_8.cdl", "INV_8", rules)
    recipe = netlist.read_recipe(ROOT / "cells" / "INV_8" / "recipe.toml")
    placement, value = place.place_cell(subckt, recipe, rules)
    assert value == 0
    n_fingers, p_fingers = (fold.fold_device(device, rules) for device in subckt.devices)
    assert placement == place.in_order(n_fingers, p_fingers)


def test_partners(rules):
    (subckt, recipe), = study.read(CASES / "xor2_cpl" / "xor2_cpl.cdl", rules)
    columns = place.cell_columns(subckt, recipe, rules)
    pairs = {(column.n and column.n.device, column.p and column.p.device) for column in columns}
    # Inverters pair on their drains, and the keepers and pass devices stand alone
    assert {("XMN1", "XMP1"), ("XMN2", "XMP2"), ("XMN7", "XMP5"), (None, "XMP3"), (None, "XMP4")} <= pairs
    assert ("XMN3", None) in pairs


def test_split_partners(rules):
    columns = columns_of(TG_PAIR, rules, TG_RECIPE)
    assert [place.is_split(column) for column in columns] == [True, True, False]


# Command line


def test_place_command(capsys):
    assert cli.main(["place", str(ROOT / "cells" / "INV_8" / "INV_8.cdl")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "euler   0" in lines and "exact   0" in lines


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.cdl"
    path.write_text(".subckt garbled A VGND VNB VPB VPWR Y\nXMN1 Y A VGND\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="too few fields"):
        netlist.read_cdl(path)
    run = subprocess.run(
        [sys.executable, "-m", "unfold_pass.cli", "place", str(path)], capture_output=True, text=True, cwd=ROOT
    )
    print(run.stderr)
    assert run.returncode == 1
    assert run.stderr.startswith(f"unfold-pass: {path}:2: device XMN1 has too few fields")
    assert "Traceback" not in run.stderr


# Study subset


@pytest.mark.parametrize("name", sorted(SUBSET))
def test_study_subset(rules, name):
    start = time.perf_counter()
    result = study.run_one("study", name, CASES / name / f"{name}.cdl", rules)
    print(f"{name}: {result.columns} columns, Euler {result.euler}, exact {result.exact}, {time.perf_counter() - start:.2f} s")
    assert result.problem is None
    assert result.euler >= result.exact
    assert result.exact == SUBSET[name]


# Same placement under every hash seed
PLACEMENT_TEXT = """\
import sys
from pathlib import Path
from unfold_pass import netlist, place, template
rules = template.load()
for folder in map(Path, sys.argv[1:]):
    name = next(folder.glob("*.cdl")).stem
    cell = netlist.read_cell(folder / f"{name}.cdl", name, rules)
    placement, breaks = place.place_cell(cell, netlist.read_recipe(folder / "recipe.toml"), rules)
    print(name, breaks, placement)
"""


def test_placement_ignores_hash_seed():
    folders = [str(CASES / "mux4_tg"), str(CASES / "mux2_tg_4"), str(ROOT / "cells" / "MUX4_4")]
    found = []
    for seed in ("0", "1", "2"):
        result = subprocess.run([sys.executable, "-c", PLACEMENT_TEXT, *folders], capture_output=True, text=True,
                                env={"PYTHONHASHSEED": seed, "PATH": "/usr/bin:/bin"}, check=True)
        print(f"seed {seed}: " + " ".join(line.split()[0] + " " + line.split()[1] for line in result.stdout.splitlines()))
        found.append(result.stdout)
    assert found[0] == found[1] == found[2]
