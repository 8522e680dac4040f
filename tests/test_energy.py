# Energy of the library against a second simulation

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from unfold_pass import specify
from unfold_pass.characterise import corners

sys.path.insert(0, str(Path(__file__).resolve().parent))
import scratch_signoff  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "energy"
LIBRARY = ROOT / "lib" / "unfold15t__tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"
PERIOD_NS = 10.0
LOAD_PF = 0.0005
TOLERANCE = 0.05
FIGURE = re.compile(r"^figure (\w+) = (\S+)\s*$", re.M)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """INV_8 and MUX2_4 built in a scratch project and extracted with wire resistance by signoff."""
    folder = tmp_path_factory.mktemp("energy")
    names = ["INV_8", "MUX2_4"]
    scratch_signoff.prepare(folder, {name: ROOT / "cells" for name in names}, 'parasitics = "rc"\n')

    # Extract them as the characteriser's netlists are
    print("extracting with signoff extract")
    result = subprocess.run(["signoff", "extract", "signoff/scratch.toml", *names], cwd=folder,
                            capture_output=True, text=True, env={**os.environ})
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0, "signoff extract failed"
    paths = {name: folder / "build" / "extracted" / f"{name}.spice" for name in names}
    for path in paths.values():
        assert path.is_file(), f"signoff extract wrote no {path}"
    return paths


@pytest.fixture(scope="module")
def library():
    print(f"reading {LIBRARY}")
    return parse_liberty(LIBRARY.read_text(encoding="utf-8"))


def simulate(deck, netlists, folder, held=None):
    """Run one deck of tests/cases/energy beside the corner's header and the netlists; give its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    if held is not None:
        (folder / "held.sp").write_text(f".param level0={held[0]} level1={held[1]}\n")
    corner = corners.load(ROOT, "signoff/unfold.toml")[CORNER]
    (folder / "header.sp").write_text(corners.header(corner))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    for path in netlists.values():
        shutil.copy(path, folder)
    shutil.copy(CASES / deck, folder)
    print(f"simulating {deck} in {folder}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(folder), "OMP_NUM_THREADS": "1"})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return figures(result.stdout + result.stderr, result.returncode, folder / "run.log")


def figures(text, returncode, where):
    """The deck's 'figure NAME = VALUE' lines; any error or failed measure stops the test."""
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|Fatal)\b", line) or line.strip().endswith("failed!")]
    assert returncode == 0 and not errors, f"{where}: ngspice failed: {errors[:3]}"
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    print(found)
    return found


def group(parent, kind, **keys):
    """The one group of a kind whose attributes have these values."""
    found = [entry for entry in parent.get_groups(kind)
             if all(str(getattr(entry[key], "value", entry[key])) == value for key, value in keys.items())]
    assert len(found) == 1, f"{len(found)} groups {kind} with {keys}"
    return found[0]


def cell_of(library, name):
    return next(cell for cell in library.get_groups("cell") if specify.plain(cell.args[0]) == name)


def energy_fj(library, cell, output, related, when, kind, slew_ns):
    """One edge's internal energy in fJ from a power table, at a slew and the bench's load."""
    power = cell.get_group("pin", output).get_groups("internal_power")
    power = [entry for entry in power if specify.plain(entry["related_pin"]) == related
             and (specify.plain(entry["when"]) if entry["when"] is not None else None) == when]
    assert len(power) == 1, f"{len(power)} internal_power groups of {related} when {when}"
    table = power[0].get_group(kind)
    template = next(entry for entry in library.get_groups("power_lut_template")
                    if specify.plain(entry.args[0]) == specify.plain(table.args[0]))
    slews = list(template.get_array("index_1").flatten())
    loads = list(template.get_array("index_2").flatten())
    return specify.interpolate(slews, loads, table.get_array("values").tolist(), slew_ns, LOAD_PF) * 1e3


def leakage_fj(cell, when):
    """Energy of one leakage state over a period, in fJ."""
    entry = next(entry for entry in cell.get_groups("leakage_power") if specify.plain(entry["when"]) == when)
    return float(entry["value"]) * 1e-9 * PERIOD_NS * 1e-9 * 1e15


def pin_fj(cell, pin, vdd):
    """Switching energy of an input net a cycle, C_pin V^2, in fJ."""
    return float(cell.get_group("pin", pin)["capacitance"]) * 1e3 * vdd**2


def judge(real, booked, what):
    error = (booked - real) / real
    print(f"{what}: real {real:.2f} fJ a cycle, Liberty books {booked:.2f} fJ ({error:+.1%})")
    assert abs(error) <= TOLERANCE, f"{what}: the Liberty books {booked:.2f} fJ against {real:.2f} fJ, {error:+.1%}"


def test_inverter_driven_by_inverter(netlists, library, tmp_path):
    found = simulate("inv_8_driven.sp", netlists, tmp_path / "inv_8")
    vdd, cycles = 1.8, found["cycles"]

    # Real energy a cycle
    real = (found["supply_fj"] + found["charge_fc"] * vdd) / cycles

    # Liberty's booking a cycle
    cell = cell_of(library, "INV_8")
    internal = (energy_fj(library, cell, "Y", "A", None, "rise_power", found["slew_fall_ps"] * 1e-3)
                + energy_fj(library, cell, "Y", "A", None, "fall_power", found["slew_rise_ps"] * 1e-3))
    booked = internal + pin_fj(cell, "A", vdd) + LOAD_PF * 1e3 * vdd**2
    booked += (leakage_fj(cell, "A") + leakage_fj(cell, "!A")) / 2
    print(f"internal {internal:.2f} fJ, pin {pin_fj(cell, 'A', vdd):.2f} fJ, pin charge {found['charge_fc'] / cycles:.2f} fC")
    judge(real, booked, "INV_8 driven by INV_8")


# A0 and A1 held, with the S arc's sense and condition
MUX_STATES = {(0, 1): ("positive_unate", "!A0&A1"), (1, 0): ("negative_unate", "A0&!A1")}
MISS_PIN = pytest.mark.xfail(strict=True, reason="miss:energy:MUX2_4_held_A1: S's one pin capacitance is that of its other state")


@pytest.fixture(scope="module")
def mux_runs(netlists, library, tmp_path_factory):
    """Real energy and the Liberty's booking of MUX2_4 in both held states, each part apart, in fJ a cycle."""
    runs = {}
    for held, (sense, when) in MUX_STATES.items():
        found = simulate("mux2_4_held.sp", netlists, tmp_path_factory.mktemp(f"mux2_4_{held[0]}{held[1]}"), held)
        vdd, cycles = 1.8, found["cycles"]
        cell, driver = cell_of(library, "MUX2_4"), cell_of(library, "INV_8")
        rising, falling = ("slew_rise_ps", "slew_fall_ps") if sense == "positive_unate" else ("slew_fall_ps", "slew_rise_ps")
        internal = (energy_fj(library, cell, "X", "S", when, "rise_power", found[rising] * 1e-3)
                    + energy_fj(library, cell, "X", "S", when, "fall_power", found[falling] * 1e-3))
        leakage = (leakage_fj(cell, f"{when}&!S") + leakage_fj(cell, f"{when}&S")) / 2
        leakage += sum(leakage_fj(driver, "!A" if level else "A") for level in held)
        runs[held] = {
            "cell": (found["supply_fj"] + found["held0_fj"] + found["held1_fj"]) / cycles,
            "pin": found["charge_fc"] * vdd / cycles,
            "internal": internal + LOAD_PF * 1e3 * vdd**2 + leakage,
            "booked_pin": pin_fj(cell, "S", vdd),
        }
        print(f"A0 = {held[0]}, A1 = {held[1]}: " + ", ".join(f"{key} {value:.2f} fJ" for key, value in runs[held].items()))
    return runs


@pytest.mark.parametrize("held", [pytest.param((0, 1), id="A0_low_A1_high", marks=MISS_PIN),
                                  pytest.param((1, 0), id="A0_high_A1_low")])
def test_mux_with_held_inputs(mux_runs, held):
    run = mux_runs[held]
    judge(run["cell"] + run["pin"], run["internal"] + run["booked_pin"], f"MUX2_4 with A0 = {held[0]} and A1 = {held[1]}")


@pytest.mark.parametrize("held", [(0, 1), (1, 0)], ids=["A0_low_A1_high", "A0_high_A1_low"])
def test_mux_internal_energy_with_held_inputs(mux_runs, held):
    """The cell's own supplies and its held inputs' drivers, without the switching pin's net."""
    run = mux_runs[held]
    judge(run["cell"], run["internal"], f"MUX2_4 internal energy with A0 = {held[0]} and A1 = {held[1]}")


# The test's own figures and bound
def test_figures_refuse_errors_and_read_values():
    assert figures("figure cycles = 4\nfigure supply_fj = 157.8\n", 0, "deck") == {"cycles": 4.0, "supply_fj": 157.8}
    with pytest.raises(AssertionError, match="ngspice failed"):
        figures("Error: unknown subckt\nfigure cycles = 4\n", 0, "deck")
    with pytest.raises(AssertionError, match="ngspice failed"):
        figures(" meas tran charge_1 integ i(vsense) failed!\n", 0, "deck")
    with pytest.raises(AssertionError, match="ngspice failed"):
        figures("figure cycles = 4\n", 1, "deck")


@pytest.mark.parametrize("booked", [94.9, 105.1])
def test_bound_refuses_just_past(booked):
    with pytest.raises(AssertionError, match="the Liberty books"):
        judge(100.0, booked, "bound")


@pytest.mark.parametrize("booked", [95.1, 104.9])
def test_bound_keeps_just_inside(booked):
    judge(100.0, booked, "bound")
