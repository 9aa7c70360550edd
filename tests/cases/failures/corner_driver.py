import json
import sys

from anvet import characterise, cli, kit
from anvet.jobs import run_jobs

FAILING = "sg13g2_dfrbp_2"
real_characterise = cli.characterise_cell


def written_cell(paths, corner, cell, out_folder, run_folder, log=print):
    """The cell that runs on: its pin capacitances from real ngspice runs through the worker pool,
    written as a stand-in library and run record."""
    structure = kit.read_cell(paths, cell)
    jobs = [(paths, corner, structure, pin.name, 0.0186, run_folder / f"capacitance_{pin.name}")
            for pin in structure.inputs]
    found = run_jobs(characterise.capacitance_job, jobs, describe=characterise.describe_capacitance)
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
