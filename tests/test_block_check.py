# Shifter proof and simulation tests

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_check"
# The committed models, which signoff's rebuilt check holds equal to the built ones
MODELS = sorted((ROOT / "verilog").glob("*.v"))
BUFFER_MODELS = [CASES / "INV_8_buffer.v" if path.name == "INV_8.v" else path for path in MODELS]


def environment(**values):
    return dict(os.environ, TMPDIR="/tmp", **{key: str(value) for key, value in values.items()})


def run(command, **values):
    result = subprocess.run(
        command, cwd=ROOT, env=environment(**values), capture_output=True, text=True, timeout=120,
    )
    return result, result.stdout + result.stderr


def prove(netlist, models):
    return run(
        ["yosys", "-q", "-c", "block/prove.tcl"],
        BLOCK_NETLIST=netlist, BLOCK_MODELS=" ".join(map(str, models)),
    )


def simulate(netlist, models, work):
    return run(
        ["block/simulate.sh"],
        BLOCK_NETLIST=netlist, BLOCK_MODELS=" ".join(map(str, models)), BLOCK_WORK=work,
    )


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    netlist = folder / "shifter.v"
    result, log = run(["yosys", "-q", "-c", "block/map.tcl"], BLOCK_NETLIST=netlist)
    assert result.returncode == 0, log
    print(f"mapped into {netlist}")
    return netlist


def test_models_cover_every_cell():
    names = sorted(path.stem for path in MODELS)
    print(f"models: {names}")
    assert names == sorted(["INV_8", "MUX2_4", "MUX4_4", "XOR2_4", "GDIAND2_4", "TAP", "FILL1", "FILL4"])
    assert "assign Y = A;" in (CASES / "INV_8_buffer.v").read_text()


def test_proof_passes(mapped):
    result, log = prove(mapped, MODELS)
    print(log.strip())
    assert result.returncode == 0, log
    assert "proof: 28 of 28 equivalence cells proven" in log


def test_proof_refutes_buffer_inverter(mapped):
    result, log = prove(mapped, BUFFER_MODELS)
    print(log.strip())
    assert result.returncode != 0
    assert "proof: FAILED" in log
    assert "of 28 equivalence cells proven" not in log


def test_simulation_passes(mapped, tmp_path):
    result, log = simulate(mapped, MODELS, tmp_path)
    print(log.strip())
    assert result.returncode == 0, log
    assert "simulation: 8192 vectors, 0 mismatches" in log.splitlines()
    assert "mismatch:" not in log


def test_simulation_refutes_buffer_inverter(mapped, tmp_path):
    result, log = simulate(mapped, BUFFER_MODELS, tmp_path)
    lines = log.splitlines()
    mismatches = [line for line in lines if line.startswith("mismatch: ")]
    print("\n".join(lines[:3] + lines[-4:]))
    assert result.returncode != 0
    assert mismatches
    assert f"simulation: 8192 vectors, {len(mismatches)} mismatches" in lines
