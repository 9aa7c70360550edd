import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from anvet import kit
from anvet.arcs import TableKey
from anvet.corner import parse_corner
from anvet.fixed import constraints, replay
from anvet.fixed.characterise import table_record
from anvet.fixed.constraints import ConstraintError, ConstraintTable, PointResult, Seeds, SideResult
from anvet.fixed.refinement import RULES, ADOPTED_RULE, Refinement
from anvet.jobs import JobPool, run_jobs
from anvet.proof import check
from anvet.setting import setting_from_record

REPOSITORY = Path(__file__).resolve().parents[1]
TYPICAL = "typ_1p20V_25C"
START = [0.0186, 0.51636, 1.263, 2.5074]
TABLE = TableKey("setup", "fall", "SCE")
LOW, HIGH = (("D", 1), ("SCD", 0)), (("D", 0), ("SCD", 1))


def surface(x, y, lead):
    return 0.2 + 0.05 * x + 0.08 * (x - 1.0) ** 2 - 0.03 * y + lead


def truths(trailing, leading):
    index = [0.0186, 0.3, 0.7, 1.1, 1.6, 2.0, 2.5074]
    tables = {}
    for side, lead in ((trailing, 0.0), (leading, 0.020)):
        values = [[surface(x, y, lead) for y in index] for x in index]
        tables[(TABLE, side)] = replay.TruthTable(TABLE, index, index, values)
    return tables


class Opener:
    """Stand-in sessions that a worker process can receive."""

    def __init__(self, tables):
        self.tables = tables

    def __call__(self, context, table, variant, folder, side=()):
        return replay.TruthSession(self.tables[(TableKey(*table), side)]), True


def rebuilt(listed, leading, workers):
    opener = Opener(truths(*(side for side in listed if side != leading), leading))
    with JobPool(workers) as pool:
        (table,) = run_jobs(constraints.grid_job, [(None, TABLE, START, START, None, opener, listed)], pool=pool)

        def evaluate(requests, stage):
            jobs = [(None, key, x, y, seeds, None, decide, opener, listed) for key, (x, y), seeds, decide in requests]
            return run_jobs(constraints.point_job, jobs, pool=pool)

        worst = Refinement([table], evaluate, **RULES[ADOPTED_RULE]).run()
    return table, worst


# DR-36, the second listed state governing everywhere

@pytest.mark.parametrize("listed", [[LOW, HIGH], [HIGH, LOW]])
def test_state_that_governs_everywhere_costs_one_search_a_point_after_the_first(listed):
    table, worst = rebuilt(listed, HIGH, 1)

    assert worst is None and len(table.rounds) > 2
    for entry in table.rounds[1:]:
        assert entry["failed_proof_steps"] == 0
        assert entry["searches"] == entry["proof_steps"] + entry["audits"]
    recorded = table_record(table, START, START)["sides"]
    assert recorded["D=0 SCD=1"]["governs"] == len(table.points)
    trailing = recorded["D=1 SCD=0"]
    searched = [(x, y) for i, x in enumerate(table.index_1) for j, y in enumerate(table.index_2)
                if trailing["values"][i][j] is not None]
    assert constraints.kit_point(START, START) in searched
    assert len(searched) < len(table.points) / 4
    results = list(table.points.values()) + list(table.extra.values())
    assert trailing["searches"] == sum(1 for result in results if result.sides and result.sides[LOW].value is not None)


def test_rebuilds_with_different_worker_counts_write_the_same_table():
    one, _ = rebuilt([LOW, HIGH], HIGH, 1)
    three, _ = rebuilt([LOW, HIGH], HIGH, 3)

    def written(table):
        found = table_record(table, START, START)
        return json.dumps({"grid": found["grid"], "values": found["values"],
                           "sides": {label: {"values": side["values"], "bounds": side["bounds"]}
                                     for label, side in found["sides"].items()}})

    assert written(one) == written(three)


# the run record

def recorded_table():
    table = ConstraintTable(TABLE, [0.0, 1.0], [0.0, 1.0], sides=[LOW, HIGH])
    for x in (0.0, 1.0):
        for y in (0.0, 1.0):
            high = 0.25 + 0.01 * x - 0.002 * y
            low = SideResult(None, bound=high) if x == 0.0 else SideResult(0.2 + 0.001 * y)
            table.points[(x, y)] = PointResult(high, governing=HIGH, sides={LOW: low, HIGH: SideResult(high)})
    return json.loads(json.dumps(table_record(table, [0.0, 1.0], [0.0, 1.0])))


def test_bound_is_read_back_as_a_bound():
    found = constraints.recorded_sides("SCE_setup_fall", recorded_table())

    values, bounds = found["D=1 SCD=0"]
    assert np.isnan(values[0]).all() and bounds[0].tolist() == [0.25, 0.248]
    assert values[1].tolist() == [0.2, 0.201] and np.isnan(bounds[1]).all()
    assert np.isnan(found["D=0 SCD=1"][1]).all()


@pytest.mark.parametrize(("change", "message"), [
    pytest.param(lambda side: side["bounds"][0].__setitem__(1, None),
                 "side state D=1 SCD=0 has neither a searched value nor a bound at constrained slew 0 ns, "
                 "related slew 1 ns", id="neither"),
    pytest.param(lambda side: side["values"][0].__setitem__(0, 0.1),
                 "has both a value and a bound at constrained slew 0 ns, related slew 0 ns", id="both"),
    pytest.param(lambda side: side["bounds"][0].__setitem__(0, "0.25 ns"), "the bounds of side state D=1 SCD=0 "
                 "cannot be read", id="garbled bound"),
    pytest.param(lambda side: side["bounds"].pop(), "the bounds of side state D=1 SCD=0 cannot be read: they are "
                 "1 by 2, not 2 by 2", id="short bounds"),
    pytest.param(lambda side: side.pop("values"), "side state D=1 SCD=0 has no values", id="no values"),
])
def test_record_without_a_value_or_a_bound_is_refused(change, message):
    found = recorded_table()
    change(found["sides"]["D=1 SCD=0"])

    with pytest.raises(ConstraintError, match=message):
        constraints.recorded_sides("SCE_setup_fall", found)


def test_check_seeds_a_bounded_state_with_the_bound_as_its_passing_end():
    found = recorded_table()
    written = check.WrittenTable("SCE", "CLK", "setup_rising", "fall_constraint", [0.0, 1.0], [0.0, 1.0],
                                 [[0.25, 0.248], [0.26, 0.258]])

    seeds = check.check_seeds(written, found, 0.5, 0.5)

    # the trailing state holds bounds at two corners, so its bracket ends at their interpolation
    low = seeds.for_side(LOW).main
    passing = (0.25 + 0.248 + 0.2 + 0.201) / 4
    assert low[0] + low[1] / 2 == pytest.approx(passing)
    assert low[1] == pytest.approx(0.1)
    assert seeds.for_side(HIGH).main[0] == pytest.approx(written.interpolate(0.5, 0.5))


def test_check_refuses_a_record_with_deleted_values_before_any_run(tmp_path):
    cell = "sg13g2_sdfrbpq_1"
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(REPOSITORY / "samples" / "cells" / TYPICAL / f"{cell}.lib", folder)
    record = json.loads((REPOSITORY / "samples" / "records" / TYPICAL / f"{cell}.json").read_text())
    found = record["constraint_tables"]["SCE_setup_fall"]
    side = found["sides"]["D=0 SCD=1"]
    first = next((x, y) for i, x in enumerate(found["grid"][0]) for j, y in enumerate(found["grid"][1])
                 if side["values"][i][j] is not None)
    side["values"] = [[None] * len(row) for row in side["values"]]
    (folder / f"{cell}.json").write_text(json.dumps(record))

    with pytest.raises(check.CheckError, match=f"SCE_setup_fall: side state D=0 SCD=1 has neither a searched value "
                                               f"nor a bound at constrained slew {first[0]:.6g} ns, related slew "
                                               f"{first[1]:.6g} ns"):
        check.check_cell(kit.kit_paths(), parse_corner(TYPICAL), cell, folder, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


# DR-35, the kit test read from a record made with proof steps

def test_kit_point_of_the_scan_enable_setup_holds_both_states_searched():
    cell = "sg13g2_sdfrbpq_1"
    record = json.loads((REPOSITORY / "samples" / "records" / TYPICAL / f"{cell}.json").read_text())
    found = record["constraint_tables"]["SCE_setup_fall"]
    sides = constraints.recorded_sides("SCE_setup_fall", found)
    index_1, index_2 = found["grid"]
    x, y = constraints.kit_point(*found["start_grid"])
    i, j = index_1.index(x), index_2.index(y)

    kit_index_1, kit_index_2, kit_values = kit.kit_table(kit.kit_paths(), TYPICAL, cell, "SCE", "CLK",
                                                         "setup_rising", "fall_constraint")
    kit_value = float(kit_values[kit_index_1.index(x), kit_index_2.index(y)])

    # the kit's 216.5 ps follows D low and SCD high, and D high and SCD low governs (DR-30)
    follows, governs = sides["D=0 SCD=1"][0][i, j], sides["D=1 SCD=0"][0][i, j]
    assert not math.isnan(follows) and not math.isnan(governs)
    assert follows == pytest.approx(kit_value, rel=0.05)
    assert governs > kit_value + 0.040


# a proved point against a second simulation

def test_proved_state_of_the_scan_enable_setup_lies_at_or_below_its_bound(tmp_path):
    cell, corner = "sg13g2_sdfrbpq_1", "slow_0p90V_m40C"
    record = json.loads((REPOSITORY / "samples" / "records" / corner / f"{cell}.json").read_text())
    found = record["constraint_tables"]["SCE_setup_fall"]
    index_1, index_2 = found["grid"]
    proved = [(label, index_1[i], index_2[j], float(bounds[i, j]))
              for label, (_, bounds) in constraints.recorded_sides("SCE_setup_fall", found).items()
              for i in range(len(index_1)) for j in range(len(index_2)) if not math.isnan(bounds[i, j])]
    assert proved, "the record holds no proved point of SCE_setup_fall"
    label, x, y, bound = proved[0]

    setting = setting_from_record(kit.kit_paths(), record)
    result = constraints.point_job(setting, TABLE, x, y, Seeds(), tmp_path, sides=[check.side_key(label)])
    constraints.close_sessions()

    assert result.value <= bound + constraints.RESOLUTION_NS
