import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "synth" / "map.tcl"
CASES = ROOT / "tests" / "cases" / "mapping"
CELL = "sg13g2_dfrbp_2"
SCAN_CELL = "sg13g2_sdfrbpq_1"
CORNERS = ("typ_1p20V_25C", "slow_0p90V_m40C")


def sample_library(corner):
    return ROOT / "samples" / f"anvet_sg13g2_{corner}.lib"


def run_yosys(arguments):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"

    # abc hangs under a long TMPDIR when TERM is unset or dumb.
    environment = dict(os.environ, TMPDIR="/tmp")

    return subprocess.run([yosys, *arguments], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=300)


def map_register(liberty, netlist, script=SCRIPT, cells=(CELL,)):
    return run_yosys(["-q", "-c", str(script), "--", str(liberty), str(netlist), *cells])


def library_cells(text):
    return re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", text, re.MULTILINE)


def without_cell(text, cell):
    start = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)\s*{{", text, re.MULTILINE)
    assert start, f"no cell {cell} to remove"
    depth = 0
    for end in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return text[:start.start()] + text[end + 1:]
    raise AssertionError(f"cell {cell} has no closing brace")


def instances(netlist, cell):
    return len(re.findall(rf"^\s*\\?{cell}\s", netlist.read_text(), re.MULTILINE))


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


@pytest.mark.parametrize("corner", CORNERS)
def test_register_maps_onto_dfrbp_beside_the_scan_cell(tmp_path, corner):
    netlist = tmp_path / "reset_register.v"
    result = map_register(sample_library(corner), netlist, cells=(CELL, "-unused", SCAN_CELL))

    assert result.returncode == 0, result.stderr
    assert instances(netlist, CELL) == 4
    assert instances(netlist, SCAN_CELL) == 0


# dfflibmap of Yosys 0.69 skips the scan cell, whose next_state is not one pin and holds no IQ,
# and reports the skip only among its debug messages, so it runs here under debug.
@pytest.mark.parametrize("corner", CORNERS)
def test_mux_before_register_leaves_the_scan_cell_unused(tmp_path, corner):
    library = sample_library(corner)
    assert SCAN_CELL in library_cells(library.read_text()), f"{library} has no cell {SCAN_CELL}"
    netlist = tmp_path / "mux_register.v"
    script = "; ".join([
        f"read_liberty -lib {library}",
        f"read_verilog {CASES / 'mux_register.v'}",
        "synth -flatten -top mux_register",
        f"debug dfflibmap -liberty {library}",
        "opt_clean",
        f"write_verilog -noattr {netlist}",
    ])
    result = run_yosys(["-p", script])
    log = result.stdout + result.stderr

    assert result.returncode == 0, log
    skipped = re.search(rf"Inference failed on expression '[^']*' in next_state attribute of cell '{SCAN_CELL}'"
                        r".* - skipping", log)
    assert skipped, f"dfflibmap no longer reports {SCAN_CELL} as skipped"
    assert not [line for line in log.splitlines() if "warning" in line.lower() and SCAN_CELL in line]
    assert instances(netlist, SCAN_CELL) == 0
    assert instances(netlist, CELL) == 4


@pytest.mark.parametrize("corner", CORNERS)
def test_scan_cell_alone_cannot_take_the_register(tmp_path, corner):
    text = sample_library(corner).read_text()
    library = tmp_path / "scan_only.lib"
    library.write_text(without_cell(text, CELL))
    netlist = tmp_path / "reset_register.v"
    result = map_register(library, netlist, cells=("-unused", SCAN_CELL))

    assert result.returncode != 0
    assert "cannot be legalized" in result.stderr, result.stderr
    assert not netlist.exists()


def test_unused_cell_that_is_used_fails(tmp_path):
    netlist = tmp_path / "reset_register.v"
    result = map_register(CASES / "dfrbp.lib", netlist, cells=("-unused", CELL))

    assert result.returncode != 0
    assert f"4 instances of {CELL}" in result.stderr
    assert not netlist.exists()
