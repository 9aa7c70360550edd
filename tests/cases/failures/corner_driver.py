import json
import sys

from anvet import cli
from anvet.fixed import capacitance
from anvet.jobs import run_jobs
from anvet.setting import run_setting

FAILING = "sg13g2_dfrbp_2"
real_characterise = cli.characterise_cell


def written_cell(paths, corner, cell, out_folder, run_folder, log=print):
    """The cell that runs on: its pin capacitances from real ngspice runs through the worker pool,
    written as a stand-in library and run record."""
    setting = run_setting(paths, corner, cell)
    jobs = [(setting, pin.name, setting.fast_slew, run_folder / f"capacitance_{pin.name}")
            for pin in setting.structure.inputs]
    found = run_jobs(capacitance.capacitance_job, jobs, describe=capacitance.describe_capacitance)
    capacitances = {pin: values for pin, values, _ in found}
    record = {"cell": cell, "corner": corner.name, "runs": {"capacitance": len(jobs)}, "core_seconds": 0.0,
              "wall_seconds": 0.0, "capacitances": capacitances}
    (out_folder / f"{cell}.json").write_text(json.dumps(record, indent=1))
    (out_folder / f"{cell}.lib").write_text(f"library (stand_in) {{ cell ({cell}) {{ }} }}\n")
    return record


def characterise_cell(paths, corner, cell, out_folder, run_folder, log=print):
    if cell == FAILING:
        return real_characterise(paths, corner, cell, out_folder, run_folder, log)
    return written_cell(paths, corner, cell, out_folder, run_folder, log)


cli.characterise_cell = characterise_cell
sys.exit(cli.main(sys.argv[1:]))
