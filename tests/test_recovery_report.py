import importlib.util
from pathlib import Path

import pytest

from anvet import kit

ROOT = Path(__file__).resolve().parents[1]
START = [0.0186, 0.51636, 1.263, 2.5074]


def report_module():
    spec = importlib.util.spec_from_file_location("recovery_removal", ROOT / "reports" / "recovery_removal.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def release_record(recovery, removal, sides=None):
    """A run record whose tables hold one value everywhere, on the kit's starting grid."""
    def table(value):
        found = {"grid": [START, START], "start_grid": [START, START], "values": [[value] * 4 for _ in START],
                 "rounds": [{"searches": 16, "transients": 100, "core_seconds": 90.0}]}
        if sides:
            found["sides"] = {label: {"values": [[side_value] * 4 for _ in START], "governs": governs,
                                      "searches": 16, "transients": 50, "core_seconds": 45.0}
                              for label, (side_value, governs) in sides.items()}
        return found
    return {"cell": "sg13g2_dfrbp_2", "corner": "typ_1p20V_25C",
            "constraint_tables": {"RESET_B_recovery_rise": table(recovery), "RESET_B_removal_rise": table(removal)}}


def test_kit_difference_at_the_comparison_point():
    module = report_module()
    rows = module.kit_rows("sg13g2_dfrbp_2", release_record(0.2, -0.2), kit.kit_paths())

    # the kit's typical recovery and removal of sg13g2_dfrbp_2 at 0.51636 ns on both axes
    _, _, recovery = kit.kit_table(kit.kit_paths(), "typ_1p20V_25C", "sg13g2_dfrbp_2", "RESET_B", "CLK",
                                   "recovery_rising", "rise_constraint")
    _, _, removal = kit.kit_table(kit.kit_paths(), "typ_1p20V_25C", "sg13g2_dfrbp_2", "RESET_B", "CLK",
                                  "removal_rising", "rise_constraint")
    assert float(recovery[1, 1]) == pytest.approx(0.190985)
    assert float(removal[1, 1]) == pytest.approx(-0.180799)
    assert rows[0].endswith("| 200.00 | 190.98 | 9.02 |")
    assert rows[-1].endswith("| -200.00 | -180.80 | -19.20 |")


def test_state_over_its_budget_is_named_in_either_order():
    module = report_module()
    for sides in ({"D=1": (0.2, 16), "D=1 history=RESET_B": (0.19, 0)},
                  {"D=1 history=RESET_B": (0.19, 0), "D=1": (0.2, 16)}):
        record = release_record(0.2, -0.2, {label: value for label, value in sides.items()})
        for label in sides:
            record["constraint_tables"]["RESET_B_recovery_rise"]["sides"][label]["core_seconds"] = (
                180.6 if label == "D=1" else 179.4)
        rows = module.state_rows("sg13g2_dfrbp_2", "typ_1p20V_25C", record)
        verdicts = {row.split(" | ")[4]: row.split(" | ")[-1] for row in rows[:2]}
        assert verdicts == {"D=1": "no |", "D=1 history=RESET_B": "yes |"}


def test_missing_table_or_check_fails():
    module = report_module()
    record = release_record(0.2, -0.2)
    del record["constraint_tables"]["RESET_B_removal_rise"]
    with pytest.raises(module.ReportError, match="has no RESET_B_removal_rise"):
        module.state_rows("sg13g2_dfrbp_2", "typ_1p20V_25C", record)
    with pytest.raises(module.ReportError, match="holds 0 tables"):
        module.check_rows("sg13g2_dfrbp_2", "typ_1p20V_25C", {"tables": []})
    with pytest.raises(module.ReportError, match="has no removal check"):
        module.sta_rows("typ_1p20V_25C", "sg13g2_dfrbp_2", {"checks": {"recovery": {
            "reported_ns": 0.154, "hand_ns": 0.154, "slack_ns": 2.48, "agrees": True}}})
