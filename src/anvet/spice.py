import os
import re
import resource
import shutil
import subprocess
from pathlib import Path
from string import Template

DECKS = Path(__file__).parent / "decks"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
DIODE_SECTION = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}
TEMPERATURE_TOLERANCE = 0.01
MARKER = "anvet_step_done"

# numerical options as in signoff's own decks
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"

MEASURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+0-9.eE]+)(?:\s|$)")
ERROR_WORDS = ("error", "timestep too small", "aborted", "singular matrix", "no convergence")
MISSING_MEASURE = re.compile(r"measure\s+(\w+)\s+.*out of interval|meas\s+\w+\s+(\w+)\s+.*failed!", re.IGNORECASE)


class RunError(Exception):
    pass


def model_lines(paths, process):
    if process not in DIODE_SECTION:
        raise RunError(f"unknown process {process!r}")
    models = paths.models
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib {DIODE_SECTION[process]}",
        f".include {models}/sg13g2_bondpad.lib",
    ])


def spiceinit_text(paths):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {paths.osdi / name}" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def render_deck(template_name, **values):
    text = (DECKS / template_name).read_text()
    return Template(text).substitute(**values)


def cell_deck(paths, corner, cell, ports, sources, loads, params, title):
    port_nodes = " ".join(port.lower() for port in ports)
    param_text = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return render_deck(
        "cell.sp",
        title=title,
        models=model_lines(paths, corner.process),
        netlist=paths.netlist,
        params=f".param vdd={corner.vdd:.6g} {param_text}".rstrip(),
        temp=f"{corner.temp:.6g}",
        instance=f"xdut {port_nodes} {cell}",
        sources="\n".join(sources),
        loads="\n".join(loads),
        options=OPTIONS,
    )


def edge_alter(source, start, ramp, before, after):
    """Move the one edge of a three-point PWL source without resetting the circuit."""
    return f"alter @{source}[pwl] = [ 0 {before:.9g} {start:.12g} {before:.9g} {start + ramp:.12g} {after:.9g} ]"


def parse_measures(lines):
    values = {}
    for line in lines:
        match = MEASURE_LINE.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def classify_step(lines, needed, may_fail, stop_time, temp):
    values = parse_measures(lines)
    errors = []
    for line in lines:
        lowered = line.lower()
        if MISSING_MEASURE.search(line):
            continue
        if any(word in lowered for word in ERROR_WORDS):
            errors.append(line.strip())

    end = values.get("anvet_end")
    reached = end is not None and end >= stop_time * (1 - 1e-6)
    if errors:
        raise RunError("ngspice error: " + "; ".join(errors[:3]))
    if not reached:
        raise RunError(f"run stopped at {end} s before its stop time {stop_time} s")

    probe = values.get("anvet_temp")
    if probe is None:
        raise RunError("temperature probe missing from the run")
    if abs(probe - temp) > TEMPERATURE_TOLERANCE:
        raise RunError(f"temperature probe reads {probe:.4f} C, requested {temp:.4f} C")

    absent = [name for name in needed if name.lower() not in values]
    unexpected = [name for name in absent if name.lower() not in {m.lower() for m in may_fail}]
    if unexpected:
        raise RunError("measure missing: " + ", ".join(unexpected))
    return values, [name for name in absent]


class Session:
    def __init__(self, paths, folder, deck, name="deck"):
        if shutil.which("ngspice") is None:
            raise RunError("ngspice not found on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit_text(paths))
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.runs = 0
        self.final_seconds = None
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck_path.name], cwd=self.folder,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        startup = self._exchange([])
        errors = [line.strip() for line in startup if "error" in line.lower()]
        if errors:
            self.close()
            raise RunError("ngspice cannot load the deck: " + "; ".join(errors[:3]))

    def _exchange(self, commands):
        for command in commands + [f"echo {MARKER}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if line == "":
                self.log.write("".join(lines))
                raise RunError(f"ngspice ended unexpectedly in {self.folder}")
            if line.strip() == MARKER:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        return lines

    def transient(self, step, stop, measures, may_fail=(), params=None, temp=None, maximum_step=None, alters=(),
                  uic=False):
        # an altered source or element needs no reset, which costs about a third of a short step
        commands = list(alters)
        if params:
            for name, value in params.items():
                commands.append(f"alterparam {name}={value:.9g}")
            commands.append("reset")
        tran = f"tran {step:.6g} {stop:.9g} 0"
        if maximum_step:
            tran += f" {maximum_step:.6g}"
        if uic:
            tran += " uic"
        commands.append(tran)
        commands.extend(measures)
        commands.append("meas tran anvet_temp avg v(tprobe)")
        commands.append("let anvet_end = time[length(time)-1]")
        commands.append("print anvet_end")
        commands.append("destroy all")
        needed = [m.split()[2] for m in measures if m.startswith("meas")]
        lines = self._exchange(commands)
        self.runs += 1
        return classify_step(lines, needed, may_fail, stop, temp)

    def cpu_seconds(self):
        """The CPU time of this session's ngspice process so far, read from /proc while it runs."""
        if self.final_seconds is not None:
            return self.final_seconds
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError) as error:
            raise RunError(f"cannot read the CPU time of ngspice process {self.process.pid}: {error}") from error
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.final_seconds is None and self.process.poll() is None:
            self.final_seconds = self.cpu_seconds()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
