# Failures

This report gives each failure case of DR-25 to DR-29 in the design review, section Failure handling, as it ran before and after the change to failure handling. Every case ran with `anvet corner --vdd 1.2 --temp 25 --process tt` on sg13g2_dfrbp_2 at typ_1p20V_25C, with an earlier `sg13g2_dfrbp_2.lib` in `build/cells/typ_1p20V_25C/`.

## Runs

| run | what ran |
|---|---|
| F1 | main at 40b9ee1, the commit before the change. Each case ran once on cell list `sg13g2_dfrbp_2` with `ANVET_JOBS=2` unless the case says otherwise. The stand-in ngspice is `tests/cases/failures/bin/ngspice`, which answers the deck's loading and then ends as the case names, and passes every other cell's runs to the real ngspice. The command was watched for 300 polls 0.1 s apart, and its process group was listed 2 s after it ended. |
| F2 | `tests/test_failures.py` and `tests/test_commands.py` at the commit of the change, all passing. The stand-in cases run on the cell list `sg13g2_dfrbp_2`, `sg13g2_dfrbp_1`, where the second cell is written from real capacitance runs through the worker pool by `tests/cases/failures/corner_driver.py`. |

## Cases

| case | F1, before | F2, after |
|---|---|---|
| `ANVET_JOBS` set to 0, -1, `abc`, `1.5` or empty | a traceback of 21 to 29 lines ending in `ValueError`, exit 1, and `build/cells/typ_1p20V_25C/` made | one line, exit 2, no folder made, for `corner`, `check` and `merge` |
| `ANVET_JOBS` set to 1, and unset | not run | the command runs, and fails on a cell that the kit lacks with exit 1 |
| `PDK_ROOT` unset | not run | one line, exit 2, no folder made |
| stand-in ngspice exits with status 3 after the deck's loading | `failed: ngspice ended unexpectedly in build/runs/typ_1p20V_25C/sg13g2_dfrbp_2/delay_prepare_0`, exit 1, earlier library deleted | one line naming the edge's delay table, its preparing run and `exited with status 3`, exit 1, earlier library in `previous/`, second cell written |
| stand-in kills itself with SIGKILL | the same line as the exit, with no signal named, exit 1, earlier library deleted | one line with `was killed by SIGKILL`, exit 1, earlier library in `previous/`, second cell written |
| stand-in stops itself with SIGSTOP | still running after 300 polls, the stopped ngspice in state T, no line, earlier library deleted | one line with `was stopped`, the stopped process killed, exit 1, second cell written |
| stand-in closes its output and goes on running | still running after 300 polls, no line, earlier library deleted | one line with `closed its pipe`, the process killed, exit 1, second cell written |
| stand-in exits before a step is sent | not run | the session names `exited with status 3 before a step could be sent` |
| a worker process killed with SIGKILL | not run | the step fails with one line naming its table, point and `worker process ... was killed by SIGKILL` |
| SIGINT to the process group after the first transient, 2 workers | a `KeyboardInterrupt` traceback, the command killed by SIGINT, earlier library deleted, no process left after 2 s | exit 130, one line naming the cell and the tables that were running, no process of the group left, earlier library in `previous/`, no later cell started |
| SIGTERM to the process group after the first transient, 1 worker | the command killed by SIGTERM with no line, earlier library deleted, no process left after 2 s | exit 143, the same line and outcome as SIGINT |
| SIGKILL to the command after the first transient, 2 workers | 2 workers and 2 ngspice processes still running 2 s after | no process of the group left within 50 polls, and the corner's lock free again |
| two `anvet corner` runs of one corner at once, 1 worker each | both ran, with 3 ngspice processes between them in one run folder | a second `corner` during a real run is refused with exit 4 and one line naming the running command's process, and a lock held by the test refuses `corner`, `check` and `merge` alike |
| `make sample-corner` on a locked corner | not run; the Makefile of 40b9ee1 went on after any status of `corner` and `check` (`\|\| true`) | make stops after `corner` exits 4, before the check |
| `check` and `merge` without a cell list after a failed cell | not run; at 40b9ee1 a cell's earlier library was deleted when the cell started, so none was kept to be listed | only the written cell is listed, with files of the failed cell in `previous/` and `partial/` |

No case of this report fails after the change, so none stands as a listed miss.

## What is not covered

An ngspice that runs without ever answering is not failed by the session, since no wall-clock limit is set. CI's own time limit ends it. A signal that reaches the command before its Python start-up has installed the handler ends it with the signal's default action, which leaves the earlier library in place, since no cell has started.
