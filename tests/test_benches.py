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


def run_bench(folder, bench, cell, kit=False):
    # Build the deck as signoff does
    header = [f"* {bench} on {cell.stem}"]
    if kit:
        library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
        header.append(f".lib {library} tt")
    header += [".temp 25", f".param vdd={VDD}", f".include {cell}"]
    body = (BENCHES / f"{bench}.sp").read_text().splitlines()[1:]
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


def swing_time(fraction, tau):
    """Time from the input's 50% point until an RC output has covered `fraction` of its swing.

    The ideal cell's source ramps linearly over RAMP into R and the load. Over the ramp the
    output has covered (t - tau*(1 - exp(-t/tau)))/RAMP of its swing, and afterwards the
    remainder decays as exp(-(t - RAMP)/tau). The crossing is found by bisection.
    """
    def covered(time):
        if time <= RAMP:
            return (time - tau * (1 - math.exp(-time / tau))) / RAMP
        return 1 - (1 - covered(RAMP)) * math.exp(-(time - RAMP) / tau)

    low, high = 0.0, RAMP + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if covered(middle) < fraction:
            low = middle
        else:
            high = middle
    return (low + high) / 2 - RAMP / 2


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


# Missing cell fails both benches
@pytest.mark.parametrize("bench", ["skew_INV_8", "levels_INV_8"])
def test_missing_cell_fails(tmp_path, bench):
    result, figures = run_bench(tmp_path, bench, CASES / "absent_INV_8.cdl")
    assert result.returncode != 0
    assert not figures


# Wrong sense fails the skew bench
def test_buffer_fails_skew(tmp_path):
    result, figures = run_bench(tmp_path, "skew_INV_8", CASES / "buffer_INV_8.cdl")
    assert result.returncode != 0
    assert "Error: Y does not invert A" in result.stdout
    assert "ratio" not in figures
