import json
import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from anvet import kit
from anvet.corner import Corner
from anvet.jobs import CornerLock, JobPool, LockError, StepError, run_jobs
from anvet.spice import ProcessEnded, Session, cell_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "failures"
ANVET = Path(sys.executable).parent / "anvet"
VENV = Path(sys.executable).parent.parent
CORNER = "typ_1p20V_25C"
CORNER_WORDS = ["--vdd", "1.2", "--temp", "25", "--process", "tt"]
CELL, SECOND_CELL = "sg13g2_dfrbp_2", "sg13g2_dfrbp_1"
EARLIER = "library (earlier) { }\n"

# polls of a tenth of a second each
FIRST_TRANSIENT_POLLS = 1200
END_POLLS = 50


@pytest.fixture
def project(tmp_path):
    (tmp_path / "cells.txt").write_text(f"{CELL}\n{SECOND_CELL}\n")
    return tmp_path


def environment(**settings):
    values = dict(os.environ)
    values.pop("ANVET_JOBS", None)
    values.update(settings)
    return values


def earlier_pair(project):
    folder = project / "build" / "cells" / CORNER
    folder.mkdir(parents=True)
    (folder / f"{CELL}.lib").write_text(EARLIER)
    (folder / f"{CELL}.json").write_text("{}\n")
    return folder


def group_members(group):
    """Processes of a process group that have not ended; a zombie has."""
    members = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if int(fields[2]) == group and fields[0] != "Z":
            members.append(int(entry.name))
    return members


def group_ended(group):
    for _ in range(END_POLLS):
        if not group_members(group):
            return True
        subprocess.run(["sleep", "0.1"])
    return False


def start(project, words, **settings):
    return subprocess.Popen([str(ANVET), *words], cwd=project, env=environment(**settings), start_new_session=True,
                            stdout=open(project / "out.txt", "w"), stderr=open(project / "err.txt", "w"))


def first_transient_done(project):
    runs = project / "build" / "runs"
    for _ in range(FIRST_TRANSIENT_POLLS):
        if runs.exists() and any("anvet_end" in log.read_text(errors="replace") for log in runs.rglob("*.log")):
            return True
        subprocess.run(["sleep", "0.1"])
    return False


# bad settings

@pytest.mark.parametrize("value", ["0", "-1", "abc", "1.5", ""])
@pytest.mark.parametrize("words", [["corner", *CORNER_WORDS, "--cells", "cells.txt"], ["check", CORNER],
                                   ["merge", CORNER]])
def test_bad_worker_count_exits_2_before_any_folder(project, value, words):
    result = subprocess.run([str(ANVET), *words], cwd=project, env=environment(ANVET_JOBS=value),
                            capture_output=True, text=True)

    assert result.returncode == 2
    assert result.stdout == ""
    [line] = result.stderr.splitlines()
    assert line.startswith(f"anvet {words[0]}: ANVET_JOBS must be")
    assert not (project / "build").exists()


def test_missing_kit_root_exits_2_before_any_folder(project):
    settings = environment()
    settings.pop("PDK_ROOT", None)
    result = subprocess.run([str(ANVET), "corner", *CORNER_WORDS, "--cells", "cells.txt"], cwd=project, env=settings,
                            capture_output=True, text=True)

    assert result.returncode == 2
    assert result.stderr.splitlines() == ["anvet corner: PDK_ROOT is not set"]
    assert not (project / "build").exists()


@pytest.mark.parametrize("value", ["1", None])
def test_one_worker_and_the_default_run(project, value):
    (project / "cells.txt").write_text("sg13g2_nocell_1\n")
    settings = environment() if value is None else environment(ANVET_JOBS=value)
    result = subprocess.run([str(ANVET), "corner", *CORNER_WORDS, "--cells", "cells.txt"], cwd=project, env=settings,
                            capture_output=True, text=True)

    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert result.stdout.startswith(f"sg13g2_nocell_1 at {CORNER} failed: ")
    assert (project / "build" / "runs" / CORNER / "lock").exists()


# an ngspice that ends, stops or closes its pipe

@pytest.mark.parametrize("end, how", [("exit", "exited with status 3"), ("signal", "was killed by SIGKILL"),
                                      ("stop", "was stopped"), ("close", "closed its pipe")])
def test_failed_ngspice_fails_its_cell_by_name_and_the_list_goes_on(project, end, how):
    folder = earlier_pair(project)
    settings = environment(PATH=f"{CASES / 'bin'}{os.pathsep}{os.environ['PATH']}", STAND_IN_CELL=CELL,
                           STAND_IN_END=end, ANVET_JOBS="2")
    result = subprocess.run([sys.executable, str(CASES / "corner_driver.py"), "corner", *CORNER_WORDS,
                             "--cells", "cells.txt"], cwd=project, env=settings, capture_output=True, text=True)

    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    [line] = [line for line in result.stdout.splitlines() if "failed" in line]
    assert line.startswith(f"{CELL} at {CORNER} failed in delay of ")
    assert " at its preparing run: ngspice process " in line
    assert how in line
    assert line.endswith(f"the earlier library is kept as build/cells/{CORNER}/previous/{CELL}.lib")
    assert sorted(path.name for path in folder.glob("*.lib")) == [f"{SECOND_CELL}.lib"]
    assert (folder / "previous" / f"{CELL}.lib").read_text() == EARLIER
    record = json.loads((folder / f"{SECOND_CELL}.json").read_text())
    assert set(record["capacitances"]) == {"CLK", "D", "RESET_B"}


def test_check_and_merge_after_a_failed_cell_list_only_real_cells(project):
    folder = earlier_pair(project)
    settings = environment(PATH=f"{CASES / 'bin'}{os.pathsep}{os.environ['PATH']}", STAND_IN_CELL=CELL,
                           STAND_IN_END="exit", ANVET_JOBS="2")
    subprocess.run([sys.executable, str(CASES / "corner_driver.py"), "corner", *CORNER_WORDS, "--cells", "cells.txt"],
                   cwd=project, env=settings, capture_output=True, text=True)
    (folder / "partial" / f"{CELL}.lib").write_text(EARLIER)

    checked = subprocess.run([str(ANVET), "check", CORNER], cwd=project, env=environment(), capture_output=True,
                             text=True)
    (project / "signoff").mkdir()
    (project / "signoff" / "pending").write_text("")
    merged = subprocess.run([str(ANVET), "merge", CORNER], cwd=project, env=environment(), capture_output=True,
                            text=True)

    for result in (checked, merged):
        assert result.returncode == 1
        assert "Traceback" not in result.stderr
        assert CELL not in result.stdout + result.stderr
    assert checked.stdout.startswith(f"{SECOND_CELL} at {CORNER}: check did not run: ")
    assert f"{SECOND_CELL}: not checked" in merged.stdout


# interrupts

@pytest.mark.parametrize("number, workers", [(signal.SIGINT, "2"), (signal.SIGTERM, "1")])
def test_interrupt_ends_every_process_and_keeps_the_earlier_library(project, number, workers):
    folder = earlier_pair(project)
    command = start(project, ["corner", *CORNER_WORDS, "--cells", "cells.txt"], ANVET_JOBS=workers)
    try:
        assert first_transient_done(project)
        second = subprocess.run([str(ANVET), "corner", *CORNER_WORDS, "--cells", "cells.txt"], cwd=project,
                                env=environment(), capture_output=True, text=True)
        os.killpg(command.pid, number)
        status = command.wait()
        assert group_ended(command.pid)
    finally:
        if group_members(command.pid):
            os.killpg(command.pid, signal.SIGKILL)

    assert second.returncode == 4
    assert second.stderr.startswith(f"anvet corner: build/runs/{CORNER} is locked by process {command.pid} (anvet corner ")
    assert status == 128 + number
    error = (project / "err.txt").read_text()
    [line] = error.splitlines()
    assert line.startswith(f"anvet corner: stopped by {signal.Signals(number).name} during {CELL} at {CORNER} in "
                           f"delay of ")
    assert line.endswith(f"the earlier library is kept as build/cells/{CORNER}/previous/{CELL}.lib")
    assert "failed" not in (project / "out.txt").read_text()
    assert SECOND_CELL not in (project / "out.txt").read_text()
    assert not (folder / f"{CELL}.lib").exists()
    assert (folder / "previous" / f"{CELL}.lib").read_text() == EARLIER


def test_killed_command_leaves_no_worker_or_ngspice_and_frees_the_lock(project):
    command = start(project, ["corner", *CORNER_WORDS, "--cells", "cells.txt"], ANVET_JOBS="2")
    try:
        assert first_transient_done(project)
        members = group_members(command.pid)
        assert len(members) >= 3
        os.kill(command.pid, signal.SIGKILL)
        command.wait()
        assert group_ended(command.pid)
    finally:
        if group_members(command.pid):
            os.killpg(command.pid, signal.SIGKILL)

    with CornerLock(project / "build" / "runs" / CORNER, "test"):
        pass


# the corner's lock

def test_locked_corner_is_refused_with_exit_4_and_make_stops(project):
    runs = project / "build" / "runs" / CORNER
    (project / "cells").mkdir()
    (project / "cells" / "sample.txt").write_text(f"{CELL}\n")
    (project / "cells" / "rebuilt.txt").write_text(f"{CELL}\n")
    with CornerLock(runs, "anvet corner held by the test"):
        results = [subprocess.run([str(ANVET), *words], cwd=project, env=environment(), capture_output=True, text=True)
                   for words in (["corner", *CORNER_WORDS, "--cells", "cells.txt"], ["check", CORNER],
                                 ["merge", CORNER])]
        made = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "--no-print-directory", "sample-corner",
                               f"CORNER={CORNER}", f"VENV={VENV}"], cwd=project, env=environment(),
                              capture_output=True, text=True)

    for words, result in zip(("corner", "check", "merge"), results):
        assert result.returncode == 4
        assert result.stderr.splitlines() == [
            f"anvet {words}: build/runs/{CORNER} is locked by process {os.getpid()} (anvet corner held by the test)"]
    assert made.returncode != 0
    assert "is locked by process" in made.stderr
    assert f"check {CORNER}" not in made.stdout
    assert not (project / "build" / "cells").exists()


def test_second_lock_is_refused_and_named():
    folder = Path(os.environ.get("TMPDIR", "/tmp")) / f"anvet_lock_{os.getpid()}"
    with CornerLock(folder, "first"):
        with pytest.raises(LockError, match=f"locked by process {os.getpid()} \\(first\\)"):
            with CornerLock(folder, "second"):
                pass
    with CornerLock(folder, "third"):
        pass


# the worker pool

def killed_worker(table):
    os.kill(os.getpid(), signal.SIGKILL)


def failing_job(table):
    raise ValueError(f"{table} made to fail")


def table_and_point(job):
    return job[0], "its only point"


def test_worker_that_dies_fails_its_step_by_name():
    with JobPool(2) as pool:
        with pytest.raises(StepError) as caught:
            pool.run(killed_worker, [("setup_rise",)], describe=table_and_point)

    assert str(caught.value).startswith("setup_rise at its only point: worker process ")
    assert str(caught.value).endswith(" was killed by SIGKILL")
    with pytest.raises(StepError, match="no worker is left"):
        pool.run(failing_job, [("hold_rise",)], describe=table_and_point)


@pytest.mark.parametrize("workers", [1, 2])
def test_failed_job_names_its_table_and_point(workers):
    # with two workers either job may fail first, so the line must name the job whose failure it gives
    with pytest.raises(StepError, match="^(hold_fall|hold_rise) at its only point: \\1 made to fail$") as caught:
        run_jobs(failing_job, [("hold_fall",), ("hold_rise",)], workers=workers, describe=table_and_point)
    if workers == 1:
        assert caught.value.table == "hold_fall"


# a session's own checks

def stand_in_session(tmp_path, monkeypatch, end):
    monkeypatch.setenv("PATH", f"{CASES / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STAND_IN_CELL", "session")
    monkeypatch.setenv("STAND_IN_END", end)
    paths = kit.kit_paths()
    corner = Corner("tt", 1.2, 25)
    deck = cell_deck(paths, corner, CELL, [], [], [], {}, "stand-in")
    return Session(paths, tmp_path / "session", deck)


@pytest.mark.parametrize("end, how", [("exit", "exited with status 3"), ("signal", "was killed by SIGKILL"),
                                      ("stop", "was stopped"), ("close", "closed its pipe")])
def test_session_names_how_its_ngspice_ended(tmp_path, monkeypatch, end, how):
    session = stand_in_session(tmp_path, monkeypatch, end)
    pid = session.process.pid

    with pytest.raises(ProcessEnded, match=f"^ngspice process {pid} {how}"):
        session.transient(1e-12, 1e-9, [], temp=25.0)
    session.close()
    assert session.process.poll() is not None


def test_session_names_an_ngspice_that_left_before_the_step(tmp_path, monkeypatch):
    session = stand_in_session(tmp_path, monkeypatch, "leave")
    pid = session.process.pid
    for _ in range(END_POLLS):
        if session.process.poll() is not None:
            break
        subprocess.run(["sleep", "0.1"])

    with pytest.raises(ProcessEnded, match=f"^ngspice process {pid} exited with status 3 before a step could be sent$"):
        session.transient(1e-12, 1e-9, [], temp=25.0)
    session.close()
