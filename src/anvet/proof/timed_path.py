import argparse
import json
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, liberty
from ..benches.base import BenchError, full_ramp
from ..benches.flipflop import roles
from ..corner import Corner, CornerError, parse_corner
from ..setting import settle_time
from ..spice import OPTIONS, RunError, Session, model_lines, render_deck

NS = 1e-9
FF = 1e-15
ROOT = Path(__file__).resolve().parents[3]
STA_SCRIPT = ROOT / "sta" / "path.tcl"
CASE_FOLDER = ROOT / "tests" / "cases" / "path"
BUILD = Path("build")

CELL = "sg13g2_dfrbp_2"
EDGES = ("rise", "fall")
LIMIT_SHARE = 0.10
U1_NODES = {"Q": "u1_q", "Q_N": "u1_q_n", "CLK": "clk", "D": "d", "RESET_B": "reset_b", "VDD": "vdd", "VSS": "vss"}
U2_NODES = {"Q": "u2_q", "Q_N": "u2_q_n", "CLK": "clk", "D": "u2_d", "RESET_B": "reset_b", "VDD": "vdd", "VSS": "vss"}

SCAN_CELL = "sg13g2_sdfrbpq_1"
U2_SCAN_NODES = {"Q": "u2_q", "CLK": "clk", "D": "u2_d", "RESET_B": "reset_b", "SCD": "vss", "SCE": "vss",
                 "VDD": "vdd", "VSS": "vss"}
TIE_NODES = {"1'b0": "vss", "1'b1": "vdd"}

TYPICAL = Corner("tt", 1.2, 25.0)
TYPICAL_SLEW = 0.1 * NS
SETTLED_SHARE = 0.1
STEP_LIMIT = 5e-12

# the SDF keeps six decimals of a nanosecond, and OpenSTA keeps capacitance in single precision
READ_BACK_TOLERANCE = 1e-14
WIRE_TOLERANCE = 1e-6
STA_CAPACITANCE_TOLERANCE = 1e-4
STA_TIMEOUT = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STA_LINES = (
    (re.compile(rf"^(clock|arrival) (rise|fall) (\S+) ({NUMBER})$"), float),
    (re.compile(rf"^(wire_capacitance) (\S+) ({NUMBER})$"), float),
    (re.compile(r"^(capture_cell) (rise|fall) (\S+) ([A-Za-z_]\w*)$"), str),
)
SPEF_UNITS = {
    "*T_UNIT": {"NS": 1e-9, "PS": 1e-12, "US": 1e-6},
    "*C_UNIT": {"FF": 1e-15, "PF": 1e-12},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}


def spice_node(pin):
    return re.sub(r"[/:]", "_", pin).lower()


class PathError(Exception):
    pass


class UsageError(Exception):
    pass


@dataclass(frozen=True)
class PathCase:
    verilog: Path
    spef: Path
    wire: Path
    design: str = "path"
    net: str = "q1"
    launch_pin: str = "u1/CLK"
    driver_pin: str = "u1/Q"
    capture_pin: str = "u2/D"
    capture_cell: str = CELL
    capture_nodes: dict = field(default_factory=U2_NODES.copy)


# the SPICE wire names nodes and no cells, so both cases share it
PATH_CASE = PathCase(CASE_FOLDER / "path.v", CASE_FOLDER / "wire.spef", CASE_FOLDER / "wire.sp")
SCAN_PATH_CASE = PathCase(CASE_FOLDER / "scan_path.v", CASE_FOLDER / "scan_wire.spef", CASE_FOLDER / "wire.sp",
                          design="scan_path", capture_cell=SCAN_CELL, capture_nodes=dict(U2_SCAN_NODES))
PATH_CASES = {"plain": PATH_CASE, "scan": SCAN_PATH_CASE}


@dataclass(frozen=True)
class Stimulus:
    period: float
    clock_slew: float
    data_slew: float

    # D moves half a period before each capturing edge, so its input delay is half a period
    @property
    def data_delay(self):
        return self.period / 2

    def launch(self, edge):
        return self.period * (1 if edge == "rise" else 2)

    def window_end(self, edge):
        return self.launch(edge) + self.period / 2

    @property
    def stop(self):
        return self.window_end("fall")


def stimulus_for(corner):
    # every time stretches with the corner by the rule that sizes the characterisation's settling windows
    scale = settle_time(corner) / settle_time(TYPICAL)
    return Stimulus(settle_time(corner), TYPICAL_SLEW * scale, TYPICAL_SLEW * scale)


def edge_error(sta_delay, spice_delay):
    if not spice_delay > 0:
        raise PathError(f"the ngspice path delay {spice_delay!r} s is not positive")
    return (sta_delay - spice_delay) / spice_delay


def within_limit(sta_delay, spice_delay, limit=LIMIT_SHARE):
    return abs(sta_delay - spice_delay) <= limit * spice_delay


def judge(delays):
    missing = [edge for edge in EDGES if edge not in delays]
    if missing:
        raise PathError(f"no path delay for the {' and '.join(missing)} edge")
    edges = {}
    for edge in EDGES:
        sta_delay, spice_delay = delays[edge]
        edges[edge] = {"error_share": edge_error(sta_delay, spice_delay),
                       "passes": within_limit(sta_delay, spice_delay)}
    worst = max(EDGES, key=lambda edge: abs(edges[edge]["error_share"]))
    return edges, worst, all(result["passes"] for result in edges.values())


def check_liberty(path, corner, case=PATH_CASE):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"Liberty file {path} not found")
    try:
        library = liberty.read_library(path)
        for cell in (CELL, case.capture_cell):
            kit.find_cell_group(library, cell, path)
    except (liberty.LibertyError, kit.KitError) as error:
        raise PathError(str(error)) from error
    conditions = library["default_operating_conditions"]
    if str(conditions) != corner.name:
        raise PathError(f"{path} is characterised at {conditions}, not at {corner.name}")


def verilog_instance(path, instance):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"Verilog netlist {path} not found")
    match = re.search(rf"^\s*(\w+)\s+{re.escape(instance)}\s*\((.*?)\);", path.read_text(), re.MULTILINE | re.DOTALL)
    if match is None:
        raise PathError(f"{path} has no instance {instance}")
    connections = dict(re.findall(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)", match.group(2)))
    return match.group(1), connections


def check_capture(paths, case):
    instance, pin = case.capture_pin.split("/")
    cell, connections = verilog_instance(case.verilog, instance)
    if cell != case.capture_cell:
        raise PathError(f"{case.verilog} makes {instance} a {cell}, not a {case.capture_cell}")
    try:
        found = roles(kit.read_cell(paths, cell))
    except (kit.KitError, BenchError) as error:
        raise PathError(str(error)) from error
    if pin != found.data:
        raise PathError(f"the path enters {cell} at {pin}, which is not its data pin {found.data}")
    if found.scan_enable is None:
        return

    # the scan enable passes the data pin only while it is low, and the scan data must not float
    for port, allowed in ((found.scan_enable, ("1'b0",)), (found.scan_data, tuple(TIE_NODES))):
        connection = connections.get(port) or "nothing"
        if connection not in allowed:
            raise PathError(f"{case.verilog} connects {instance}/{port} to {connection}, "
                            f"where {cell} needs {' or '.join(allowed)}")
        node = case.capture_nodes.get(port, "nothing")
        if node != TIE_NODES[connection]:
            raise PathError(f"the path deck connects {instance}/{port} to {node}, "
                            f"where {case.verilog} ties it to {connection}")


def spef_scales(lines, path):
    scales = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] in SPEF_UNITS:
            if len(fields) != 3 or fields[2].upper() not in SPEF_UNITS[fields[0]]:
                raise PathError(f"{path}: unit line {line.strip()!r} is not understood")
            try:
                scales[fields[0]] = float(fields[1]) * SPEF_UNITS[fields[0]][fields[2].upper()]
            except ValueError as error:
                raise PathError(f"{path}: unit line {line.strip()!r} is not understood") from error
    missing = [name for name in SPEF_UNITS if name not in scales]
    if missing:
        raise PathError(f"{path} has no {', '.join(missing)} line")
    return scales


def read_spef_wire(path, net):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"SPEF file {path} not found")
    lines = path.read_text().splitlines()
    scales = spef_scales(lines, path)
    declared, section, caps, resistors = None, None, [], []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*D_NET":
            section = "net" if fields[1:2] == [net] else None
            if section and len(fields) != 3:
                raise PathError(f"{path}: {line.strip()!r} does not give the net's total capacitance")
            if section:
                declared = fields[2]
        elif section and fields[0] in ("*CONN", "*CAP", "*RES"):
            section = fields[0]
        elif section and fields[0] == "*END":
            section = None
        elif section == "*CAP":
            if len(fields) != 3:
                raise PathError(f"{path}: capacitance line {line.strip()!r} is not one grounded capacitor")
            caps.append(fields[2])
        elif section == "*RES":
            if len(fields) != 4:
                raise PathError(f"{path}: resistance line {line.strip()!r} is not one resistor")
            resistors.append(fields[3])
    if declared is None:
        raise PathError(f"{path} has no *D_NET {net}")
    if not caps or not resistors:
        raise PathError(f"{path}: net {net} has no capacitor or no resistor")
    try:
        declared = float(declared) * scales["*C_UNIT"]
        capacitance = sum(float(value) for value in caps) * scales["*C_UNIT"]
        resistance = sum(float(value) for value in resistors) * scales["*R_UNIT"]
    except ValueError as error:
        raise PathError(f"{path}: net {net} holds a value that is not a number: {error}") from error
    if abs(declared - capacitance) > WIRE_TOLERANCE * capacitance:
        raise PathError(f"{path}: net {net} declares {declared / FF:.6g} fF but its capacitors add up to "
                        f"{capacitance / FF:.6g} fF")
    return {"resistance": resistance, "capacitance": capacitance}


def read_spice_wire(path, ends):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"SPICE wire {path} not found")
    totals = {"r": 0.0, "c": 0.0}
    nodes = set()
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        kind = fields[0][0].lower()
        if kind not in totals or len(fields) != 4:
            raise PathError(f"{path}: {text!r} is not one resistor or capacitor")
        try:
            totals[kind] += float(fields[3])
        except ValueError as error:
            raise PathError(f"{path}: {text!r} has a value other than a plain number") from error
        nodes.update(node.lower() for node in fields[1:3])
    missing = [node for node in ends if node not in nodes]
    if missing:
        raise PathError(f"{path} does not reach node {', '.join(missing)}")
    return {"resistance": totals["r"], "capacitance": totals["c"]}


def check_wire(case):
    spef = read_spef_wire(case.spef, case.net)
    spice = read_spice_wire(case.wire, [spice_node(case.driver_pin), spice_node(case.capture_pin)])
    for name, unit, scale in (("resistance", "ohm", 1.0), ("capacitance", "fF", FF)):
        if abs(spef[name] - spice[name]) > WIRE_TOLERANCE * abs(spice[name]):
            raise PathError(f"{case.spef} gives the wire {spef[name] / scale:.6g} {unit} of {name} but "
                            f"{case.wire} gives {spice[name] / scale:.6g} {unit}")
    return spice


def parse_sta(text, lines=STA_LINES):
    found = {}
    for line in text.splitlines():
        if "warning" in line.lower() or "error" in line.lower():
            raise PathError(f"sta printed {line.strip()!r}")
        parsed = next(((pattern.match(line), kind) for pattern, kind in lines if pattern.match(line)), None)
        if parsed is None:
            raise PathError(f"sta printed a line that the gate does not parse: {line!r}")
        match, kind = parsed
        *key, value = match.groups()
        key = tuple(key)
        if key in found:
            raise PathError(f"sta printed {' '.join(key)} twice")
        found[key] = kind(value)
    return found


def sta_arrivals(found, case=PATH_CASE):
    arrivals = {}
    for edge in EDGES:
        keys = {"clock": ("clock", edge, case.launch_pin), "driver": ("arrival", edge, case.driver_pin),
                "capture": ("arrival", edge, case.capture_pin)}
        missing = [" ".join(key) for key in keys.values() if key not in found]
        if missing:
            raise PathError(f"sta printed no {', '.join(missing)}")
        through = sorted(key[2] for key in found if key[:2] == ("arrival", edge))
        if through != sorted((case.driver_pin, case.capture_pin)):
            raise PathError(f"the {edge} path that sta timed runs through {', '.join(through)}")
        arrivals[edge] = {name: found[key] for name, key in keys.items()}
    return arrivals


def check_capture_cell(found, case):
    for edge in EDGES:
        key = ("capture_cell", edge, case.capture_pin)
        if key not in found:
            raise PathError(f"sta printed no capture_cell {edge} {case.capture_pin}")
        if found[key] != case.capture_cell:
            raise PathError(f"sta captured the {edge} path in {found[key]}, not in {case.capture_cell}")


def tcl_settings(values, script):
    lines = []
    for name, value in values.items():
        text = f"{value:.9g}" if isinstance(value, float) else "{" + str(value) + "}"
        lines.append(f"set {name} {text}")
    lines.append("source {" + str(script) + "}")
    return "\n".join(lines) + "\n"


def run_sta(values, folder, name, script=None, lines=STA_LINES):
    sta = shutil.which("sta")
    if sta is None:
        raise PathError("OpenSTA (sta) not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.tcl").write_text(tcl_settings(values, script or STA_SCRIPT))
    try:
        result = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", f"{name}.tcl"],
                                cwd=folder, capture_output=True, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise PathError(f"sta {name} did not finish within {STA_TIMEOUT} s") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    found = parse_sta(output, lines)
    if result.returncode != 0:
        raise PathError(f"sta {name} exited with status {result.returncode}")
    return found


def check_read_back(written, read_back):
    for edge in EDGES:
        for name, first in written[edge].items():
            second = read_back[edge][name]
            if abs(first - second) > READ_BACK_TOLERANCE:
                raise PathError(f"with its SDF read back sta puts the {edge} {name} arrival at "
                                f"{second / NS:.6f} ns instead of {first / NS:.6f} ns")


def check_sta_capacitance(found, net, wire):
    key = ("wire_capacitance", net)
    if key not in found:
        raise PathError(f"sta printed no wire capacitance for {net}")
    if abs(found[key] - wire["capacitance"]) > STA_CAPACITANCE_TOLERANCE * wire["capacitance"]:
        raise PathError(f"sta read {found[key] / FF:.6g} fF of wire on {net} where the SPICE wire has "
                        f"{wire['capacitance'] / FF:.6g} fF")


def time_sta(liberty_path, stimulus, case, folder):
    folder = Path(folder)
    sdf = folder / "path.sdf"
    sdf.unlink(missing_ok=True)
    values = {
        "liberty_file": Path(liberty_path).resolve(), "verilog_file": Path(case.verilog).resolve(),
        "design": case.design, "spef_file": Path(case.spef).resolve(), "sdf_file": sdf.resolve(),
        "period": stimulus.period / NS, "clock_slew": stimulus.clock_slew / NS,
        "data_slew": stimulus.data_slew / NS, "data_delay": stimulus.data_delay / NS,
        "launch_pin": case.launch_pin, "capture_pin": case.capture_pin, "wire_net": case.net,
    }
    written = run_sta({**values, "mode": "write"}, folder, "time")
    if not sdf.is_file() or sdf.stat().st_size == 0:
        raise PathError(f"sta wrote no SDF to {sdf}")
    read_back = run_sta({**values, "mode": "read_back"}, folder, "read_back")
    check_capture_cell(written, case)
    arrivals = sta_arrivals(written, case)
    check_read_back(arrivals, sta_arrivals(read_back, case))
    return arrivals, written


def pwl(vdd, level, edges):
    points = [(0.0, level)]
    for middle, slew, new_level in edges:
        ramp = full_ramp(slew)
        start = middle - ramp / 2
        if start <= points[-1][0]:
            raise PathError(f"an edge at {middle / NS:.4f} ns starts before the previous one ends")
        points += [(start, points[-1][1]), (start + ramp, new_level)]
    return "pwl(" + " ".join(f"{time:.6e} {value * vdd:.6g}" for time, value in points) + ")"


def instance_line(name, ports, nodes, cell=CELL):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise PathError(f"{cell} has port {', '.join(missing)} that the path deck does not connect")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def path_deck(paths, corner, stimulus, case):
    if [spice_node(case.driver_pin), spice_node(case.capture_pin)] != [U1_NODES["Q"], case.capture_nodes.get("D")]:
        raise PathError(f"the path deck joins u1/Q to u2/D, not {case.driver_pin} to {case.capture_pin}")
    try:
        ports = kit.subckt_ports(paths.netlist, CELL)
        capture_ports = kit.subckt_ports(paths.netlist, case.capture_cell)
        models = model_lines(paths, corner.process)
    except (kit.KitError, RunError) as error:
        raise PathError(str(error)) from error
    period, clock, data = stimulus.period, stimulus.clock_slew, stimulus.data_slew
    sources = [
        f"vclk clk 0 {pwl(corner.vdd, 0, [(period, clock, 1), (1.5 * period, clock, 0), (2 * period, clock, 1)])}",
        f"vd d 0 {pwl(corner.vdd, 0, [(0.5 * period, data, 1), (1.5 * period, data, 0)])}",
        f"vreset_b reset_b 0 {pwl(corner.vdd, 0, [(0.25 * period, data, 1)])}",
    ]
    return render_deck(
        "path.sp",
        title=f"{CELL} to {case.capture_cell} through the {case.net} wire, {corner.name}",
        models=models,
        netlist=paths.netlist,
        wire=Path(case.wire).resolve(),
        vdd=f"{corner.vdd:.6g}",
        temp=f"{corner.temp:.6g}",
        instances="\n".join([instance_line("xu1", ports, U1_NODES),
                              instance_line("xu2", capture_ports, case.capture_nodes, case.capture_cell)]),
        sources="\n".join(sources),
        options=OPTIONS,
    )


def spice_measures(stimulus, vdd):
    driver, capture = U1_NODES["Q"], U2_NODES["D"]
    lines = []
    for edge in EDGES:
        start = stimulus.launch(edge) - full_ramp(stimulus.clock_slew) / 2
        lines += [
            f"meas tran clock_{edge} when v(clk)={vdd / 2:.6g} rise=1 td={start:.6e}",
            f"meas tran driver_{edge} when v({driver})={vdd / 2:.6g} {edge}=1 td={start:.6e}",
            f"meas tran capture_{edge} when v({capture})={vdd / 2:.6g} {edge}=1 td={start:.6e}",
            f"meas tran level_{edge} find v({capture}) at={stimulus.window_end(edge) - 1e-12:.9e}",
        ]
    return lines


def spice_arrivals(values, stimulus, vdd):
    arrivals = {}
    for edge in EDGES:
        clock, driver, capture = (values[f"{name}_{edge}"] for name in ("clock", "driver", "capture"))
        end = stimulus.window_end(edge)
        if not clock < driver < capture < end:
            raise PathError(f"the {edge} edge crosses u1/CLK at {clock / NS:.4f} ns, u1/Q at {driver / NS:.4f} ns "
                            f"and u2/D at {capture / NS:.4f} ns, out of order or after its window ends at "
                            f"{end / NS:.4f} ns")
        level = values[f"level_{edge}"] / vdd
        settled = level >= 1 - SETTLED_SHARE if edge == "rise" else level <= SETTLED_SHARE
        if not settled:
            raise PathError(f"u2/D stands at {level:.1%} of VDD at the end of the {edge} edge's window")
        arrivals[edge] = {"clock": clock, "driver": driver, "capture": capture}
    return arrivals


def simulate(paths, corner, stimulus, case, folder):
    deck = path_deck(paths, corner, stimulus, case)
    step = min(full_ramp(min(stimulus.clock_slew, stimulus.data_slew)) / 20, STEP_LIMIT)
    try:
        with Session(paths, folder, deck, name="path") as session:
            values, _ = session.transient(step, stimulus.stop, spice_measures(stimulus, corner.vdd),
                                          temp=corner.temp, maximum_step=step)
    except RunError as error:
        raise PathError(f"ngspice: {error}") from error
    return spice_arrivals(values, stimulus, corner.vdd)


def tool_times(arrivals):
    clock, driver, capture = arrivals["clock"], arrivals["driver"], arrivals["capture"]
    return {"clock_ns": clock / NS, "driver_ns": driver / NS, "capture_ns": capture / NS,
            "cell_delay_ns": (driver - clock) / NS, "wire_delay_ns": (capture - driver) / NS,
            "path_delay_ns": (capture - clock) / NS}


def path_report(corner, liberty_path, stimulus, wire, sta, spice, case=PATH_CASE):
    delays = {edge: (sta[edge]["capture"] - sta[edge]["clock"], spice[edge]["capture"] - spice[edge]["clock"])
              for edge in EDGES}
    judged, worst, passes = judge(delays)
    edges = {}
    for edge in EDGES:
        edges[edge] = {"sta": tool_times(sta[edge]), "ngspice": tool_times(spice[edge]),
                       "error_pct": 100 * judged[edge]["error_share"], "passes": judged[edge]["passes"]}
    return {
        "corner": corner.name,
        "liberty": str(liberty_path),
        "capture_cell": case.capture_cell,
        "limit_pct": 100 * LIMIT_SHARE,
        "stimulus": {"period_ns": stimulus.period / NS, "clock_slew_ns": stimulus.clock_slew / NS,
                     "data_slew_ns": stimulus.data_slew / NS, "data_delay_ns": stimulus.data_delay / NS},
        "wire": {"resistance_ohm": wire["resistance"], "capacitance_ff": wire["capacitance"] / FF},
        "edges": edges,
        "worst_edge": worst,
        "passes": passes,
    }


def run_path(paths, corner, liberty, folder, case=PATH_CASE):
    folder = Path(folder)
    check_liberty(liberty, corner, case)
    check_capture(paths, case)
    wire = check_wire(case)
    stimulus = stimulus_for(corner)
    sta, found = time_sta(liberty, stimulus, case, folder / "sta")
    check_sta_capacitance(found, case.net, wire)
    spice = simulate(paths, corner, stimulus, case, folder / "ngspice")
    return path_report(corner, liberty, stimulus, wire, sta, spice, case)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def parser():
    command = Parser(prog="anvet path", allow_abbrev=False,
                     description="time sg13g2_dfrbp_2 through an RC wire into a second flip-flop with OpenSTA "
                                 "and ngspice")
    command.add_argument("--corner", required=True, help="corner name, for example slow_0p90V_m40C")
    command.add_argument("--liberty", required=True, help="the library written for that corner")
    command.add_argument("--case", choices=PATH_CASES, default="plain",
                         help="plain captures in sg13g2_dfrbp_2, scan in sg13g2_sdfrbpq_1 at D with SCE tied low "
                              "(default plain)")
    command.add_argument("--out", help="folder for the runs and report.json "
                                       "(default build/path/CORNER, and build/path/CORNER/scan for the scan case)")
    return command


def gate_command(command, argv, folder):
    """The arguments, corner and output folder of a gate's command line, the plain case in folder under
    build/path/CORNER and any other in a subfolder named by it, or None after a usage error."""
    try:
        arguments = command.parse_args(argv)
        corner = parse_corner(arguments.corner)
    except (UsageError, CornerError) as error:
        print(command.format_usage().rstrip(), file=sys.stderr)
        print(f"{command.prog}: {error}", file=sys.stderr)
        return None
    if corner.warning():
        print(corner.warning())
    out = BUILD / "path" / corner.name / folder
    if arguments.case != "plain":
        out = out / arguments.case
    if arguments.out:
        out = Path(arguments.out)
    (out / "report.json").unlink(missing_ok=True)
    return arguments, corner, out


def main(argv=None):
    found = gate_command(parser(), argv, "")
    if found is None:
        return 2
    arguments, corner, out = found
    case = PATH_CASES[arguments.case]
    report_path = out / "report.json"
    try:
        report = run_path(kit.kit_paths(), corner, Path(arguments.liberty), out, case=case)
    except (PathError, kit.KitError) as error:
        print(f"anvet path: the gate could not run at {corner.name}: {error}", file=sys.stderr)
        return 1

    for edge in EDGES:
        result = report["edges"][edge]
        print(f"{edge}: sta {result['sta']['path_delay_ns']:.5f} ns, ngspice {result['ngspice']['path_delay_ns']:.5f} ns, "
              f"error {result['error_pct']:+.2f}% of the path delay")
    out.mkdir(parents=True, exist_ok=True)
    report_path.write_text(json.dumps(report, indent=1) + "\n")
    verdict = "passes" if report["passes"] else f"fails on the {report['worst_edge']} edge"
    print(f"timed path into {case.capture_cell} at {corner.name} {verdict} against the {100 * LIMIT_SHARE:g}% limit, "
          f"report in {report_path}")
    return 0 if report["passes"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
