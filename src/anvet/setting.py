from dataclasses import dataclass

from . import kit
from .corner import Corner, CornerError, parse_corner

NS = 1e-9


class SettingRecordError(Exception):
    pass


@dataclass(frozen=True)
class RunSetting:
    """The facts that every job of one cell at one corner reads, fixed before the first job.

    rest is None where a stored state rests at its held levels by the DC operating point, and otherwise
    the length of the transient that rests it, the check's own route to the same state.
    """
    paths: kit.KitPaths
    corner: Corner
    structure: kit.CellStructure
    thresholds: tuple
    delay_grid: tuple
    constraint_grid: tuple
    settle: float
    histories: tuple = ()
    rest: float | None = None

    @property
    def cell(self):
        return self.structure.name

    @property
    def fast_slew(self):
        """The first kit slew in ns, which drives every preparing edge."""
        return self.delay_grid[0][0]

    @property
    def constraint_settle(self):
        return self.settle / 2

    @property
    def key(self):
        """What tells one setting from another where a session is kept for it."""
        return (self.corner, self.cell, self.fast_slew, self.settle, self.thresholds, self.histories, self.rest)

    def record(self):
        return {"kit": str(self.paths.root), "cell": self.cell, "corner": self.corner.name,
                "thresholds": list(self.thresholds), "delay_grid": [list(index) for index in self.delay_grid],
                "constraint_grid": [list(index) for index in self.constraint_grid], "settle": self.settle}


def settle_time(corner):
    # slower corners need longer windows after each measured edge
    scale = (1.2 / corner.vdd) ** 3 * (1.5 if corner.process == "ss" else 1.0)
    return 3.0 * NS * scale


def thresholds(kit_library):
    low = float(kit_library["slew_lower_threshold_pct_rise"]) / 100
    high = float(kit_library["slew_upper_threshold_pct_rise"]) / 100
    return low, high


def kit_grid(paths, cell, structure):
    """The index values of the kit's clock-to-output and setup tables at typ_1p20V_25C."""
    delay_arc = next(a for a in structure.arcs if a.timing_type in ("rising_edge", "falling_edge"))
    constraint_arc = next(a for a in structure.arcs if a.timing_type.startswith("setup"))
    table_name = "cell_rise" if "cell_rise" in delay_arc.tables else delay_arc.tables[0]
    delay_1, delay_2, _ = kit.kit_table(paths, "typ_1p20V_25C", cell, delay_arc.pin, delay_arc.related_pin,
                                        delay_arc.timing_type, table_name)
    constraint_1, constraint_2, _ = kit.kit_table(paths, "typ_1p20V_25C", cell, constraint_arc.pin,
                                                  constraint_arc.related_pin, constraint_arc.timing_type,
                                                  "rise_constraint")
    return (delay_1, delay_2), (constraint_1, constraint_2)


def run_setting(paths, corner, cell):
    structure = kit.read_cell(paths, cell)
    (delay_1, delay_2), (constraint_1, constraint_2) = kit_grid(paths, cell, structure)
    return RunSetting(paths, corner, structure, thresholds(kit.read_library(paths.typical_liberty)),
                      (tuple(delay_1), tuple(delay_2)), (tuple(constraint_1), tuple(constraint_2)),
                      settle_time(corner))


def setting_from_record(paths, record):
    """The setting of a run record's cell and corner, built again from the kit, and refused where
    the record says that its run read other values."""
    try:
        cell, corner = record["cell"], parse_corner(record["corner"])
    except (KeyError, TypeError, CornerError) as error:
        raise SettingRecordError(f"the run record names no cell and corner: {error}") from error
    setting = run_setting(paths, corner, cell)
    written = record.get("setting")
    if written is not None:
        rebuilt = setting.record()
        differs = sorted(name for name in set(written) | set(rebuilt)
                         if name != "kit" and written.get(name) != rebuilt.get(name))
        if differs:
            raise SettingRecordError(f"the run record of {cell} at {corner.name} was written with other "
                                     f"{', '.join(differs)} than the kit gives now")
    return setting
