import numpy as np
import pytest

from anvet import kit
from anvet.arcs import TableKey
from anvet.fixed import constraints
from anvet.setting import run_setting
from anvet.corner import parse_corner
from anvet.jobs import run_jobs

CELL = "sg13g2_dfrbp_2"
CORNER = "typ_1p20V_25C"

# points where the kit's rise and fall tables lie far apart, so a swapped edge shows
POINTS = {
    ("setup_rising", "setup"): (2.5074, 0.0186),
    ("hold_rising", "hold"): (0.0186, 2.5074),
}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    paths = kit.kit_paths()
    corner = parse_corner(CORNER)
    setting = run_setting(paths, corner, CELL)
    folder = tmp_path_factory.mktemp("constraints")
    jobs = []
    for (timing_type, kind), (constrained, related) in POINTS.items():
        for edge in ("rise", "fall"):
            jobs.append((setting, TableKey(kind, edge, "D"), constrained, related, constraints.Seeds(),
                         folder / f"{kind}_{edge}"))
    results = run_jobs(constraints.point_job, jobs)
    return paths, {(job[1][0], job[1][1]): result.value for job, result in zip(jobs, results)}


@pytest.mark.parametrize("timing_type, kind", list(POINTS))
def test_pass_rule_against_kit_typical(measured, timing_type, kind):
    paths, results = measured
    constrained, related = POINTS[(timing_type, kind)]
    kit_values = {}
    for edge in ("rise", "fall"):
        index_1, index_2, values = kit.kit_table(paths, CORNER, CELL, "D", "CLK", timing_type, f"{edge}_constraint")
        kit_values[edge] = float(values[index_1.index(constrained), index_2.index(related)])
    spread = abs(kit_values["rise"] - kit_values["fall"])

    for edge in ("rise", "fall"):
        ours = results[(kind, edge)]
        limit = min(spread / 2, 0.25 * abs(kit_values[edge]))
        assert abs(ours - kit_values[edge]) < limit, (edge, ours, kit_values)
    assert np.sign(results[(kind, "fall")] - results[(kind, "rise")]) == \
        np.sign(kit_values["fall"] - kit_values["rise"])


# the scan enable's rule against the kit at the point of DR-30

def test_scan_enable_setup_against_kit_typical(tmp_path):
    paths = kit.kit_paths()
    setting = run_setting(paths, parse_corner(CORNER), "sg13g2_sdfrbpq_1")
    table = TableKey("setup", "fall", "SCE")

    result = constraints.point_job(setting, table, 0.51636, 0.51636, constraints.Seeds(), tmp_path)
    constraints.close_sessions()
    index_1, index_2, values = kit.kit_table(paths, CORNER, "sg13g2_sdfrbpq_1", "SCE", "CLK", "setup_rising",
                                             "fall_constraint")
    kit_value = float(values[index_1.index(0.51636), index_2.index(0.51636)])

    # the kit's 216.5 ps follows D low and SCD high, where the cell captures D's 0 in time, while with
    # D high and SCD low it still captures SCD's 0 at that separation instead of D's 1
    follows, governs = (("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0))
    assert result.sides[follows].value == pytest.approx(kit_value, rel=0.05)
    assert result.governing == governs
    assert result.value > kit_value + 0.040
