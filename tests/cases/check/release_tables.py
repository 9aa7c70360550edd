import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
LIBRARY = HERE / "sg13g2_dfrbp_2.lib"
RECORD = ROOT / "samples" / "records" / "typ_1p20V_25C" / "sg13g2_dfrbp_2.json"
NOTE = ("/* Recovery and removal of RESET_B added by tests/cases/check/release_tables.py from the run record of "
        "run AM at the starting grid points. */\n")
TABLES = (("recovery_rising", "RESET_B_recovery_rise"), ("removal_rising", "RESET_B_removal_rise"))


def numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def timing_group(timing_type, table):
    index_1, index_2 = table["grid"]
    start_1, start_2 = table["start_grid"]
    rows = [[table["values"][index_1.index(x)][index_2.index(y)] for y in start_2] for x in start_1]
    lines = ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {timing_type};",
             "        sdf_edges : both_edges;", "        rise_constraint (CONSTRAINT_4x4) {",
             "          index_1 ( \\", f'            "{numbers(start_1)}" \\', "          );",
             "          index_2 ( \\", f'            "{numbers(start_2)}" \\', "          );",
             "          values ( \\"]
    lines += [f'            "{numbers(row)}"' + (", \\" if n < len(rows) - 1 else " \\") for n, row in enumerate(rows)]
    lines += ["          );", "        }", "      }"]
    return "\n".join(lines)


def main():
    text = LIBRARY.read_text()
    if NOTE in text:
        raise SystemExit(f"{LIBRARY} already holds the release tables")
    tables = json.loads(RECORD.read_text())["constraint_tables"]
    groups = "\n".join(timing_group(timing_type, tables[name]) for timing_type, name in TABLES)
    anchor = "      max_transition : 2.5074;\n    }\n  }\n}"
    if not text.rstrip().endswith(anchor.rstrip()):
        raise SystemExit(f"{LIBRARY} does not end with the RESET_B pin group")
    head = text.rstrip()[:-len(anchor.rstrip())]
    first, rest = head.split("\n", 1)
    LIBRARY.write_text(first + "\n" + NOTE + rest + "      max_transition : 2.5074;\n" + groups + "\n    }\n  }\n}\n")


if __name__ == "__main__":
    main()
