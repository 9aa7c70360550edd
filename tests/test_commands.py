import json

import numpy as np
import pytest

from anvet import cli, kit, liberty
from anvet.fixed.characterise import CharacterisationError
from anvet.proof import check
from anvet.corner import parse_corner

CORNER = "typ_1p20V_25C"


def made_up_cell(name):
    slews, loads = [0.0186, 0.1, 0.5], [0.001, 0.05, 0.3]
    values = 0.2 + 0.3 * np.array(slews)[:, None] + 2.0 * np.array(loads)[None, :] ** 0.9
    timing = liberty.TimingModel("CLK", "rising_edge", "non_unate", tables={
        "cell_rise": liberty.Table("delay", slews, loads, values),
        "rise_transition": liberty.Table("delay", slews, loads, values / 3),
    })
    return liberty.CellModel(name, 54.432, "ff", ["IQ", "IQN"],
                             [("clear", "!RESET_B"), ("clocked_on", "CLK"), ("next_state", "D")], [
        liberty.PinModel("Q", "output", function="IQ", max_capacitance=0.3, timings=[timing]),
        liberty.PinModel("CLK", "input", clock=True, capacitance=0.0031, rise_capacitance=0.0032,
                         fall_capacitance=0.003, max_transition=0.5),
        liberty.PinModel("D", "input", capacitance=0.0015, rise_capacitance=0.0016,
                         fall_capacitance=0.0014, max_transition=0.5),
        liberty.PinModel("RESET_B", "input", capacitance=0.004, rise_capacitance=0.0041,
                         fall_capacitance=0.0039, max_transition=0.5),
    ])


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "cells.txt").write_text("good_cell_a\nbad_cell\ngood_cell_b\n")
    kit_library = kit.read_library(kit.kit_paths().typical_liberty)

    def characterise(paths, corner, cell, out_folder, run_folder, log=print):
        if cell == "bad_cell":
            raise CharacterisationError(f"{cell}: made to fail")
        out_folder.mkdir(parents=True, exist_ok=True)
        record = {"runs": {"delay": 1}, "core_seconds": 1.0, "wall_seconds": 1.0}
        liberty.write_file(out_folder / f"{cell}.lib", kit_library, corner, [made_up_cell(cell)])
        (out_folder / f"{cell}.json").write_text(json.dumps(record))
        return record

    monkeypatch.setattr(cli, "characterise_cell", characterise)

    # the check passes every cell but one named to miss it
    def check_cell(paths, corner, cell, cell_folder, run_folder, seed=check.GATE_SEED):
        library = cell_folder / f"{cell}.lib"
        return {"cell": cell, "seed": seed, "sha256": check.library_digest(library), "tables": [],
                "passed": cell != "missing_cell"}

    monkeypatch.setattr(check, "check_cell", check_cell)
    return tmp_path


def run(*words):
    return cli.main(list(words))


def test_failing_cell_is_left_out_and_the_others_written(project):
    corner = parse_corner(CORNER)
    status = run("corner", "--vdd", "1.2", "--temp", "25", "--process", "tt", "--cells", "cells.txt")

    assert status == 1
    written = sorted(p.stem for p in (project / "build/cells" / corner.name).glob("*.lib"))
    assert written == ["good_cell_a", "good_cell_b"]


def test_merge_fails_on_a_left_out_cell_without_a_pending_row(project):
    run("corner", "--vdd", "1.2", "--temp", "25", "--process", "tt", "--cells", "cells.txt")
    run("check", CORNER)

    assert run("merge", CORNER, "--cells", "cells.txt") == 1
    merged = liberty.read_library(project / "build/lib/anvet_sg13g2_typ_1p20V_25C.lib")
    assert sorted(str(c.args[0]) for c in merged.get_groups("cell")) == ["good_cell_a", "good_cell_b"]


def test_merge_accepts_a_left_out_cell_with_its_pending_row(project):
    run("corner", "--vdd", "1.2", "--temp", "25", "--process", "tt", "--cells", "cells.txt")
    run("check", CORNER)
    (project / "signoff/pending").write_text(
        f"sample:liberty:bad_cell/{CORNER}/present   misses its delay bound by 7%\n")

    assert run("merge", CORNER, "--cells", "cells.txt") == 0


def test_merge_with_no_cell_fails(project):
    assert run("merge", CORNER, "--cells", "cells.txt") == 1


def test_cell_that_misses_the_check_is_left_out_and_the_others_merged(project):
    (project / "cells.txt").write_text("good_cell_a\nmissing_cell\ngood_cell_b\n")
    run("corner", "--vdd", "1.2", "--temp", "25", "--process", "tt", "--cells", "cells.txt")

    assert run("check", CORNER) == 1
    assert run("merge", CORNER, "--cells", "cells.txt") == 1
    merged = liberty.read_library(project / "build/lib/anvet_sg13g2_typ_1p20V_25C.lib")
    assert sorted(str(c.args[0]) for c in merged.get_groups("cell")) == ["good_cell_a", "good_cell_b"]

    (project / "signoff/pending").write_text(
        f"sample:liberty:missing_cell/{CORNER}/present   misses the check by 4.1 ps\n")
    assert run("merge", CORNER, "--cells", "cells.txt") == 0


def test_unchecked_cell_is_not_merged(project):
    run("corner", "--vdd", "1.2", "--temp", "25", "--process", "tt", "--cells", "cells.txt")

    assert run("merge", CORNER, "--cells", "cells.txt") == 1
    assert not (project / "build/lib/anvet_sg13g2_typ_1p20V_25C.lib").exists()


def test_cell_written_again_after_its_check_is_not_merged(project):
    run("corner", "--vdd", "1.2", "--temp", "25", "--process", "tt", "--cells", "cells.txt")
    run("check", CORNER)
    library = project / "build/cells" / CORNER / "good_cell_b.lib"
    library.write_text(library.read_text().replace("54.432", "54.433"))

    assert run("merge", CORNER, "--cells", "cells.txt") == 1
    merged = liberty.read_library(project / "build/lib/anvet_sg13g2_typ_1p20V_25C.lib")
    assert [str(c.args[0]) for c in merged.get_groups("cell")] == ["good_cell_a"]


def test_score_of_another_seed_writes_no_verdict(project):
    run("corner", "--vdd", "1.2", "--temp", "25", "--process", "tt", "--cells", "cells.txt")

    assert run("check", CORNER, "--seed", "7") == 0
    assert (project / "build/check" / CORNER / "seed_7" / "good_cell_a.json").exists()
    assert not (project / "build/check" / CORNER / "good_cell_a.json").exists()
