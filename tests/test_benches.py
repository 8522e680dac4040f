# Skew and levels bench tests

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases" / "benches"
KIT_CELL = ROOT / "cells" / "INV_8" / "INV_8.cdl"
KIT_LIBRARY = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

VDD = 1.8
LOAD = 160e-15
RAMP = 100e-12 / 0.6

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def kit_section(process):
    """Lines of the kit's combined library for one process, inlined as signoff writes them.

    ngspice takes several seconds to find a section with .lib, and a second or two to
    read the same files included one by one.
    """
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    text = (combined / "sky130.lib.spice").read_text()
    section = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}$", text, re.MULTILINE | re.DOTALL).group(1)
    lines = []
    for line in section.splitlines():
        if line.startswith(".include "):
            line = f".include {combined / line.split()[1]}"
        lines.append(line)
    return lines


def kit_cells(names):
    """The kit's own subcircuits of the standard cells that a deck names, as signoff supplies them."""
    text = KIT_LIBRARY.read_text()
    return [
        re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
        for name in sorted(set(names))
    ]


def run_bench(folder, bench, cell, kit=False, process="tt", vdd=VDD, temp=25, deck=None):
    # Build the deck as signoff does, with the kit's models wherever it drives a cell through kit cells
    body = (deck or BENCHES / f"{bench}.sp").read_text().splitlines()[1:]
    drivers = re.findall(r"\bsky130_fd_sc_hd__\w+", "\n".join(body))
    header = [f"* {bench} on {cell.stem}"]
    if kit or drivers:
        header += kit_section(process)
    header += [f".temp {temp}", f".param vdd={vdd}", f".include {cell}"]
    header += kit_cells(drivers)
    (folder / "deck.sp").write_text("\n".join(header + body) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Run and collect the figures
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
    )
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures.setdefault(name, []).append(float(value))
    print(f"{bench} on {cell.stem}: exit {result.returncode}, {figures}")
    return result, figures


def swing_time(fraction, tau, ramp=RAMP):
    """Time from the input's 50% point until an RC output has covered `fraction` of its swing.

    The ideal cell's source ramps linearly over `ramp` into R and the load. Over the ramp the
    output has covered (t - tau*(1 - exp(-t/tau)))/ramp of its swing, and afterwards the
    remainder decays as exp(-(t - ramp)/tau). The crossing is found by bisection. A ramp of
    0 is a step.
    """
    if ramp == 0:
        return -tau * math.log(1 - fraction)

    def covered(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        return 1 - (1 - covered(ramp)) * math.exp(-(time - ramp) / tau)

    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if covered(middle) < fraction:
            low = middle
        else:
            high = middle
    return (low + high) / 2 - ramp / 2


# Delays of ideal cells against the hand calculation
@pytest.mark.parametrize(
    "cell, rise_ohms, fall_ohms",
    [("ideal", 1e3, 1e3), ("slow_rise", 2e3, 1e3), ("slow_fall", 1e3, 2e3)],
    ids=["ideal", "slow_rise", "slow_fall"],
)
def test_skew_ideal(tmp_path, cell, rise_ohms, fall_ohms):
    result, figures = run_bench(tmp_path, "skew_INV_8", CASES / f"{cell}_INV_8.cdl")
    assert result.returncode == 0, result.stdout + result.stderr

    # Compare with the hand calculation
    rise_ps = swing_time(0.5, rise_ohms * LOAD) * 1e12
    fall_ps = swing_time(0.5, fall_ohms * LOAD) * 1e12
    print(f"hand: tplh_ps {rise_ps:.3f}, tphl_ps {fall_ps:.3f}, ratio {rise_ps / fall_ps:.4f}")
    assert figures["tplh_ps"] == [pytest.approx(rise_ps, rel=0.02)]
    assert figures["tphl_ps"] == [pytest.approx(fall_ps, rel=0.02)]
    assert figures["ratio"] == [pytest.approx(rise_ps / fall_ps, rel=0.01)]


# Balance of kit-model cells
@pytest.mark.parametrize(
    "cell, low, high",
    [
        (KIT_CELL, 0.9, 1.1),
        (CASES / "weak_up_INV_8.cdl", 1.5, math.inf),
        (CASES / "weak_down_INV_8.cdl", 0, 0.67),
    ],
    ids=["INV_8", "weak_up", "weak_down"],
)
def test_skew_kit(tmp_path, cell, low, high):
    result, figures = run_bench(tmp_path, "skew_INV_8", cell, kit=True)
    assert result.returncode == 0, result.stdout + result.stderr
    [ratio] = figures["ratio"]
    assert low < ratio < high


# Levels of the ideal cell against the hand calculation
def test_levels_ideal(tmp_path):
    result, figures = run_bench(tmp_path, "levels_INV_8", CASES / "ideal_INV_8.cdl")
    assert result.returncode == 0, result.stdout + result.stderr

    settle_ns = swing_time(0.9, 1e3 * LOAD) * 1e9
    print(f"hand: settle_ns {settle_ns:.4f}")
    assert len(figures["level_pct"]) == 2
    assert all(0 <= level < 0.1 for level in figures["level_pct"])
    assert figures["settle_ns"] == [pytest.approx(settle_ns, rel=0.02)] * 2
    assert all(abs(current) < 1e-3 for current in figures["static_ua"])


# Output high level either side of the limit
@pytest.mark.parametrize(
    "cell, level_pct",
    [
        ("high_91", 9),
        ("high_89", 11),
    ],
    ids=["high_91", "high_89"],
)
def test_levels_high_level(tmp_path, cell, level_pct):
    result, figures = run_bench(tmp_path, "levels_INV_8", CASES / f"{cell}_INV_8.cdl")
    assert result.returncode == 0, result.stdout + result.stderr
    rising, falling = figures["level_pct"]
    assert rising < 0.1
    assert falling == pytest.approx(level_pct, abs=0.05)

    # An output outside its band never settles within the 20 ns step
    settled = figures["settle_ns"][1]
    assert (settled < 1) if level_pct < 10 else (settled > 19)


# Static current of a leaky cell
def test_levels_static(tmp_path):
    result, figures = run_bench(tmp_path, "levels_INV_8", CASES / "leaky_INV_8.cdl")
    assert result.returncode == 0, result.stdout + result.stderr

    # Compare with V/R
    microamps = VDD / 1.8e6 * 1e6
    assert figures["static_ua"] == [pytest.approx(microamps, rel=0.01)] * 2


# Stuck output fails the skew bench
def test_stuck_output_fails_skew(tmp_path):
    result, figures = run_bench(tmp_path, "skew_INV_8", CASES / "stuck_INV_8.cdl")
    assert result.returncode != 0
    assert re.search(r"^Error: ", result.stdout, re.MULTILINE)
    assert "ratio" not in figures


# Stuck output fails the levels rows
def test_stuck_output_fails_levels(tmp_path):
    result, figures = run_bench(tmp_path, "levels_INV_8", CASES / "stuck_INV_8.cdl")
    assert result.returncode == 0, result.stdout + result.stderr

    # The low output is right after A rises, and wrong by the whole supply after A falls
    assert figures["level_pct"] == [pytest.approx(0, abs=0.01), pytest.approx(100, abs=0.01)]
    assert figures["settle_ns"][1] > 19


# Missing cell fails every bench
@pytest.mark.parametrize(
    "bench",
    [f"{kind}_{cell}" for cell in ("INV_8", "MUX2_4", "MUX4_4", "XOR2_4", "GDIAND2_4") for kind in ("skew", "levels")]
    + ["fanout_GDIAND2_4"],
)
def test_missing_cell_fails(tmp_path, bench):
    cell = bench.split("_", 1)[1]
    result, figures = run_bench(tmp_path, bench, CASES / f"absent_{cell}.cdl")
    assert result.returncode != 0
    assert not figures


# Wrong sense fails the skew bench
def test_buffer_fails_skew(tmp_path):
    result, figures = run_bench(tmp_path, "skew_INV_8", CASES / "buffer_INV_8.cdl")
    assert result.returncode != 0
    assert "Error: Y does not invert A" in result.stdout
    assert "ratio" not in figures


# Cells of several inputs. Each stand-in delays one input by LATE through a matched
# line, so that its arcs differ from the others'.
CELL_LOAD = 80e-15
LATE = 100e-12
CELLS = {
    "MUX2_4": {
        "function": lambda bits: bits["a1"] if bits["s"] else bits["a0"],
        "inputs": ("a0", "a1", "s"),
        "late": "s",
        "arcs": ("a0", "a1", "s", "s"),
        "step_ns": 50,
    },
    "MUX4_4": {
        "function": lambda bits: (bits["a3"] if bits["s0"] else bits["a2"]) if bits["s1"] else (bits["a1"] if bits["s0"] else bits["a0"]),
        "inputs": ("a0", "a1", "a2", "a3", "s0", "s1"),
        "late": "s1",
        "arcs": ("a0", "a1", "a2", "a3", "s0", "s0", "s0", "s0", "s1", "s1", "s1", "s1"),
        "step_ns": 4,
    },
    "XOR2_4": {
        "function": lambda bits: bits["a"] ^ bits["b"],
        "inputs": ("a", "b"),
        "late": "b",
        "arcs": ("a", "a", "b", "b"),
        "step_ns": 50,
    },
    "GDIAND2_4": {
        "function": lambda bits: bits["a"] & bits["b"],
        "inputs": ("a", "b"),
        "late": "b",
        "arcs": ("a", "b"),
        "step_ns": 50,
    },
}
OHMS = {"slow_rise": (2e3, 1e3), "slow_fall": (1e3, 2e3)}


def walk(cell):
    """Vectors and changed inputs of each levels step, read from the deck's step list."""
    text = (BENCHES / f"levels_{cell}.sp").read_text()
    changes = re.search(r"^foreach input (.+)$", text, re.MULTILINE).group(1).split()
    expected = [int(value) for value in re.search(r"^compose expected values (.+)$", text, re.MULTILINE).group(1).split()]
    bits = {name: 0 for name in CELLS[cell]["inputs"]}
    steps = []
    for name in changes:
        before = dict(bits)
        bits[name] ^= 1
        steps.append((name, before, dict(bits)))
    return steps, expected


LEVELS_BENCHES = [(cell, f"levels_{cell}") for cell in CELLS] + [("GDIAND2_4", "fanout_GDIAND2_4")]
LEVELS_IDS = [bench for _, bench in LEVELS_BENCHES]


def printed_steps(bench):
    """Every step whose figures a levels deck prints, in order: (walk, input, before, after).

    A levels deck walks its steps with ideal sources, and GDIAND2_4's walks them again with
    kit drivers on its inputs. The fanout deck steps B, with A held high, on each of three
    cells that share the B net.
    """
    text = (BENCHES / f"{bench}.sp").read_text()
    if bench.startswith("fanout_"):
        levels = [int(value) for value in re.search(r"^compose expected values (.+)$", text, re.MULTILINE).group(1).split()]
        cells = re.search(r"^foreach cell (.+)$", text, re.MULTILINE).group(1).split()
        steps = [("fanout", "b", {"a": 1, "b": before}, {"a": 1, "b": after}) for before, after in zip([0] + levels, levels)]
        return steps * len(cells)
    steps, _ = walk(bench.split("_", 1)[1])
    printed = [("ideal", name, before, after) for name, before, after in steps]
    walks = re.findall(r"^foreach input (.+)$", text, re.MULTILINE)
    if len(walks) > 1:
        assert walks[1] == walks[0], "the driven walk must make the ideal walk's changes"
        printed += [("driven", name, before, after) for name, before, after in steps]
    return printed


# Step list of each levels bench
@pytest.mark.parametrize("cell", CELLS)
def test_levels_walk(cell):
    steps, expected = walk(cell)
    inputs = CELLS[cell]["inputs"]

    # Every vector is left once by every single-input change
    changes = {(tuple(before.values()), name) for name, before, _ in steps}
    assert len(steps) == len(inputs) * 2 ** len(inputs)
    assert len(changes) == len(steps)
    print(f"{cell}: {len(steps)} steps, each change of each vector once")

    # The deck's levels follow the function
    function = CELLS[cell]["function"]
    assert expected == [function(after) for _, _, after in steps]


# Fanout of GDIAND2_4: B rises and falls on three cells with A high
def test_fanout_walk():
    steps = printed_steps("fanout_GDIAND2_4")
    changes = [(before["b"], after["b"]) for _, _, before, after in steps[:2]]
    assert changes == [(0, 1), (1, 0)]
    assert len(steps) == 6
    print(f"fanout: B {changes} on three cells")


# Arcs of ideal cells against the hand calculation, in both orders of rise and fall
@pytest.mark.parametrize("variant", OHMS)
@pytest.mark.parametrize("cell", CELLS)
def test_skew_arcs(tmp_path, cell, variant):
    result, figures = run_bench(tmp_path, f"skew_{cell}", CASES / f"{variant}_{cell}.cdl")
    assert result.returncode == 0, result.stdout + result.stderr

    # Compare every arc with the hand calculation
    rise_ohms, fall_ohms = OHMS[variant]
    rise_ps, fall_ps = [], []
    for name in CELLS[cell]["arcs"]:
        late = LATE if name == CELLS[cell]["late"] else 0
        rise_ps.append((swing_time(0.5, rise_ohms * CELL_LOAD) + late) * 1e12)
        fall_ps.append((swing_time(0.5, fall_ohms * CELL_LOAD) + late) * 1e12)
    print(f"hand: tplh_ps {rise_ps}, tphl_ps {fall_ps}")
    assert figures["tplh_ps"] == [pytest.approx(value, rel=0.02) for value in rise_ps]
    assert figures["tphl_ps"] == [pytest.approx(value, rel=0.02) for value in fall_ps]
    ratios = [rise / fall for rise, fall in zip(rise_ps, fall_ps)]
    assert figures["ratio"] == [pytest.approx(value, rel=0.01) for value in ratios]


# Settle times of ideal cells against the hand calculation, in both orders
@pytest.mark.parametrize("variant", OHMS)
@pytest.mark.parametrize("cell, bench", LEVELS_BENCHES, ids=LEVELS_IDS)
def test_levels_settle(tmp_path, cell, bench, variant):
    result, figures = run_bench(tmp_path, bench, CASES / f"{variant}_{cell}.cdl")
    assert result.returncode == 0, result.stdout + result.stderr

    # Settle only where X changes, from the 50% point of the input that moved. A kit
    # driver's pin moves in a few ps, so the driven walks settle as after a step.
    function = CELLS[cell]["function"]
    rise_ohms, fall_ohms = OHMS[variant]
    settle_ns = []
    for walk_name, name, before, after in printed_steps(bench):
        late = LATE if name == CELLS[cell]["late"] else 0
        old, new = function(before), function(after)
        if old == new:
            settle_ns.append(pytest.approx(0, abs=1e-3))
        elif walk_name == "ideal":
            ohms = rise_ohms if new else fall_ohms
            settle_ns.append(pytest.approx((swing_time(0.9, ohms * CELL_LOAD) + late) * 1e9, rel=0.02, abs=1e-3))
        else:
            ohms = rise_ohms if new else fall_ohms
            settle_ns.append(pytest.approx((swing_time(0.9, ohms * CELL_LOAD, ramp=0) + late) * 1e9, rel=0.1))
    print(f"hand: settle_ns {settle_ns}")
    assert figures["settle_ns"] == settle_ns
    assert figures["level_pct"] == [pytest.approx(0, abs=0.1)] * len(settle_ns)
    assert all(abs(current) < 1e-3 for current in figures["static_ua"])


# Level and static current of a weak, leaky cell in each settled state
@pytest.mark.parametrize("cell, bench", LEVELS_BENCHES, ids=LEVELS_IDS)
def test_levels_leaky(tmp_path, cell, bench):
    result, figures = run_bench(tmp_path, bench, CASES / f"leaky_{cell}.cdl")
    assert result.returncode == 0, result.stdout + result.stderr

    # A high X is 5% short of its rail and draws 0.95 * VDD / 1.8 Mohm
    function = CELLS[cell]["function"]
    expected = [function(after) for _, _, _, after in printed_steps(bench)]
    microamps = 0.95 * VDD / 1.8e6 * 1e6
    assert figures["level_pct"] == [pytest.approx(5 * high, abs=0.05) for high in expected]
    assert figures["static_ua"] == [pytest.approx(microamps * high, rel=0.01, abs=1e-3) for high in expected]


# Stuck output fails the skew bench
@pytest.mark.parametrize("cell", CELLS)
def test_stuck_multi(tmp_path, cell):
    result, figures = run_bench(tmp_path, f"skew_{cell}", CASES / f"stuck_{cell}.cdl")
    assert result.returncode != 0
    assert re.search(r"^Error: ", result.stdout, re.MULTILINE)
    assert "ratio" not in figures


# Stuck output fails the levels rows
@pytest.mark.parametrize("cell, bench", LEVELS_BENCHES, ids=LEVELS_IDS)
def test_levels_stuck(tmp_path, cell, bench):
    result, figures = run_bench(tmp_path, bench, CASES / f"stuck_{cell}.cdl")
    assert result.returncode == 0, result.stdout + result.stderr

    # Every step that wants a high X misses by the whole supply and never settles
    function = CELLS[cell]["function"]
    expected = [function(after) for _, _, _, after in printed_steps(bench)]
    assert figures["level_pct"] == [pytest.approx(100 * high, abs=0.01) for high in expected]
    step_ns = CELLS[cell]["step_ns"]
    assert all(settle > step_ns - 0.5 for settle, high in zip(figures["settle_ns"], expected) if high)


# Wrong sense fails the skew bench
def test_xnor_fails_skew(tmp_path):
    result, figures = run_bench(tmp_path, "skew_XOR2_4", CASES / "inverted_XOR2_4.cdl")
    assert result.returncode != 0
    assert "Error: X does not follow a in arc 0" in result.stdout
    assert "ratio" not in figures


def test_inverted_select_fails_skew(tmp_path):
    result, figures = run_bench(tmp_path, "skew_MUX4_4", CASES / "inverted_MUX4_4.cdl")
    assert result.returncode != 0
    assert "Error: X does not follow a0 in arc 0" in result.stdout
    assert "ratio" not in figures


# Drifting GDI node of an unrestored stage at ss, 1.60 V and -40 C
def test_levels_drift(tmp_path):
    result, figures = run_bench(
        tmp_path, "levels_GDIAND2_4", CASES / "unrestored_GDIAND2_4.cdl", kit=True, process="ss", vdd=1.6, temp=-40,
    )
    assert result.returncode == 0, result.stdout + result.stderr

    # The p device passes the low after A falls with B high, and X settles late
    steps, _ = walk("GDIAND2_4")
    [index] = [index for index, (name, before, _) in enumerate(steps) if name == "a" and before == {"a": 1, "b": 1}]
    print(f"step {index}: settle_ns {figures['settle_ns'][index]}")
    assert figures["settle_ns"][index] > 10


# Static current of a driven cell, from its supply and from a driver that feeds a pin
@pytest.mark.parametrize("bench", ["levels_GDIAND2_4", "fanout_GDIAND2_4"])
@pytest.mark.parametrize("cell", ["pin_sink", "pin_source"])
def test_levels_driven_static(tmp_path, cell, bench):
    result, figures = run_bench(tmp_path, bench, CASES / f"{cell}_GDIAND2_4.cdl")
    assert result.returncode == 0, result.stdout + result.stderr

    # 1 Mohm between B and a rail draws VDD / 1 Mohm while B sits at the other rail.
    # The ideal walk counts the cell's supply alone, so a pin that sinks its source's
    # current counts only in the driven walks.
    microamps = VDD / 1e6 * 1e6
    expected = []
    for walk_name, _, _, after in printed_steps(bench):
        if cell == "pin_sink":
            expected.append(microamps * after["b"] if walk_name != "ideal" else 0)
        else:
            expected.append(microamps * (1 - after["b"]))
    print(f"hand: static_ua {expected}")
    assert figures["static_ua"] == [pytest.approx(value, rel=0.02, abs=0.01) for value in expected]


# A B pin that must overpower a keeper stalls under a kit driver
@pytest.mark.parametrize(
    "cell, stalls",
    [(CASES / "keeper_fight_GDIAND2_4.cdl", True), (ROOT / "cells" / "GDIAND2_4" / "GDIAND2_4.cdl", False)],
    ids=["keeper_fight", "GDIAND2_4"],
)
@pytest.mark.parametrize("bench", ["levels_GDIAND2_4", "fanout_GDIAND2_4"])
def test_levels_kit_drivers(tmp_path, bench, cell, stalls):
    result, figures = run_bench(tmp_path, bench, cell, kit=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # Ideal sources pass; a driven B rising with A high leaves X low when the pin stalls
    printed = printed_steps(bench)
    for (walk_name, name, before, after), level in zip(printed, figures["level_pct"]):
        stalled = stalls and walk_name != "ideal" and name == "b" and after["a"] and after["b"]
        print(f"{walk_name} {name} {before} -> {after}: level_pct {level}")
        assert (level > 90) if stalled else (level < 10)
    assert len(figures["level_pct"]) == len(printed)


# Power-up with both inputs high from kit buf_2 cells, at sf, 1.60 V and -40 C
@pytest.mark.parametrize(
    "cell, wrong",
    [(CASES / "keeper_fight_GDIAND2_4.cdl", True), (ROOT / "cells" / "GDIAND2_4" / "GDIAND2_4.cdl", False)],
    ids=["keeper_fight", "GDIAND2_4"],
)
def test_powerup_kit_drivers(tmp_path, cell, wrong):
    result, figures = run_bench(
        tmp_path, "powerup_GDIAND2_4", cell, process="sf", vdd=1.6, temp=-40, deck=CASES / "powerup_GDIAND2_4.sp",
    )
    assert result.returncode == 0, result.stdout + result.stderr

    # X must come up high after the first ramp and after a power-down and return
    for name in ("first_pct", "again_pct"):
        [level] = figures[name]
        assert (level > 90) if wrong else (level < 10), f"{name} {level}"
