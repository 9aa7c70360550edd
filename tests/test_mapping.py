import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "synth" / "map.tcl"
CASES = ROOT / "tests" / "cases" / "mapping"
CELL = "sg13g2_dfrbp_2"


def map_register(liberty, netlist, script=SCRIPT):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"

    # abc hangs under a long TMPDIR when TERM is unset or dumb.
    environment = dict(os.environ, TMPDIR="/tmp")

    command = [yosys, "-q", "-c", str(script), "--", str(liberty), str(netlist), CELL]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def test_register_maps_onto_library_flip_flop(tmp_path):
    netlist = tmp_path / "reset_register.v"
    result = map_register(CASES / "dfrbp.lib", netlist)

    assert result.returncode == 0, result.stderr
    text = netlist.read_text()
    assert f"{CELL} " in text
    assert "$_DFF" not in text
    assert "always" not in text


@pytest.mark.parametrize(
    ("library", "message"),
    [
        ("latch_only.lib", f"has no cell {CELL}"),
        ("no_clear.lib", "cannot be legalized"),
    ],
)
def test_library_without_reset_flip_flop_fails(tmp_path, library, message):
    netlist = tmp_path / "reset_register.v"
    result = map_register(CASES / library, netlist)

    assert result.returncode != 0
    assert message in result.stderr
    assert not netlist.exists()


def test_missing_liberty_fails(tmp_path):
    result = map_register(tmp_path / "absent.lib", tmp_path / "reset_register.v")

    assert result.returncode != 0
    assert "not found" in result.stderr


def test_garbled_liberty_fails(tmp_path):
    result = map_register(CASES / "garbled.lib", tmp_path / "reset_register.v")

    assert result.returncode != 0
    assert "cannot read Liberty file" in result.stderr


@pytest.mark.parametrize(
    ("patch", "message"),
    [
        ("map_without_dfflibmap.patch", "left unmapped"),
        ("map_forgets_library_cells.patch", "neither library cells nor generic gates"),
    ],
)
def test_planted_script_fault_is_caught(tmp_path, patch, message):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "synth", copy / "synth")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True)

    result = map_register(CASES / "dfrbp.lib", tmp_path / "reset_register.v", copy / "synth" / "map.tcl")

    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "reset_register.v").exists()
