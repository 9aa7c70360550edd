import ctypes
import os
import re
import resource
import select
import shutil
import signal
import subprocess
from pathlib import Path
from string import Template

DECKS = Path(__file__).parent / "decks"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
DIODE_SECTION = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}
TEMPERATURE_TOLERANCE = 0.01
MARKER = "anvet_step_done"

# how often a waiting session looks at its ngspice process; a polling interval, not a limit
LOOK_SECONDS = 1.0

# an ngspice that closes its output is given this many looks to end before it is killed
END_LOOKS = 50
STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)
PR_SET_PDEATHSIG = 1

# numerical options as in signoff's own decks
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"

MEASURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+0-9.eE]+)(?:\s|$)")
ERROR_WORDS = ("error", "timestep too small", "aborted", "singular matrix", "no convergence")
MISSING_MEASURE = re.compile(r"measure\s+(\w+)\s+.*out of interval|meas\s+\w+\s+(\w+)\s+.*failed!", re.IGNORECASE)


class RunError(Exception):
    pass


class ProcessEnded(RunError):
    pass


# descriptors that every ngspice of this process holds open, such as the corner's lock
shared_descriptors = []

# the sessions of this process whose ngspice may still run
live_sessions = set()


def die_with_parent(parent):
    """Have the kernel kill this process when its parent ends, and end now if it already has."""
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        os._exit(125)
    if os.getppid() != parent:
        os._exit(125)


def quiet_child(parent):
    """Set up a child before it runs ngspice: deaf to SIGINT and SIGTERM, and killed with its parent."""
    def setup():
        # ngspice installs a SIGINT handler of its own over an ignored one, so the signals are blocked too
        for number in STOP_SIGNALS:
            signal.signal(number, signal.SIG_IGN)
        signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
        die_with_parent(parent)
    return setup


def start_ngspice(arguments, folder, **options):
    return subprocess.Popen(["ngspice", *arguments], cwd=folder, preexec_fn=quiet_child(os.getpid()),
                            pass_fds=tuple(shared_descriptors), **options)


def how_ended(status):
    """A process's end in words, from a return code as subprocess gives it."""
    if status is None:
        return "is still running"
    if status < 0:
        try:
            name = signal.Signals(-status).name
        except ValueError:
            name = f"signal {-status}"
        return f"was killed by {name}"
    return f"exited with status {status}"


def process_state(pid):
    """The one-letter state of a process from /proc, or None when it is gone."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (OSError, IndexError):
        return None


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


def output_errors(lines):
    """The lines of ngspice output that carry an error word, less those of measures that found no value,
    which the caller judges."""
    return [line.strip() for line in lines
            if any(word in line.lower() for word in ERROR_WORDS) and not MISSING_MEASURE.search(line)]


def probe_check(values, temp, name="anvet_temp"):
    """Fail a run whose temperature probe is missing or reads other than the requested Celsius."""
    probe = values.get(name)
    if probe is None:
        raise RunError("temperature probe missing from the run")
    if abs(probe - temp) > TEMPERATURE_TOLERANCE:
        raise RunError(f"temperature probe reads {probe:.4f} C, requested {temp:.4f} C")


def classify_step(lines, needed, may_fail, stop_time, temp):
    values = parse_measures(lines)
    errors = output_errors(lines)

    end = values.get("anvet_end")
    reached = end is not None and end >= stop_time * (1 - 1e-6)
    if errors:
        raise RunError("ngspice error: " + "; ".join(errors[:3]))
    if not reached:
        raise RunError(f"run stopped at {end} s before its stop time {stop_time} s")

    probe_check(values, temp)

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
        self.pending = b""
        self.process = start_ngspice(["-p", deck_path.name], self.folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=0)
        live_sessions.add(self)
        startup = self._exchange([])
        errors = output_errors(startup)
        if errors:
            self.close()
            raise RunError("ngspice cannot load the deck: " + "; ".join(errors[:3]))

    def _ended(self, what):
        """Fail the step on an ngspice that has ended, stopped or closed its output, killing what is left."""
        self.log.flush()
        pid = self.process.pid
        if process_state(pid) in ("T", "t"):
            self.kill()
            raise ProcessEnded(f"ngspice process {pid} was stopped {what}")
        for _ in range(END_LOOKS):
            if self.process.poll() is not None:
                break
            select.select([], [], [], LOOK_SECONDS / END_LOOKS)
        if self.process.poll() is None:
            self.kill()
            raise ProcessEnded(f"ngspice process {pid} closed its pipe {what} and was killed")
        live_sessions.discard(self)
        raise ProcessEnded(f"ngspice process {pid} {how_ended(self.process.returncode)} {what}")

    def _read_line(self):
        while b"\n" not in self.pending:
            ready, _, _ = select.select([self.process.stdout], [], [], LOOK_SECONDS)
            if not ready:
                if self.process.poll() is not None or process_state(self.process.pid) in ("T", "t", "Z", None):
                    self._ended("while a step waited for its answer")
                continue
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                return None
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return line.decode(errors="replace") + "\n"

    def _exchange(self, commands):
        try:
            self.process.stdin.write("".join(command + "\n" for command in commands + [f"echo {MARKER}"]).encode())
        except BrokenPipeError:
            self._ended("before a step could be sent")
        lines = []
        while True:
            line = self._read_line()
            if line is None:
                self.log.write("".join(lines))
                self._ended("while a step waited for its answer")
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

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        live_sessions.discard(self)

    def close(self):
        if self.process.poll() is None and process_state(self.process.pid) not in ("T", "t"):
            if self.final_seconds is None:
                self.final_seconds = self.cpu_seconds()
            try:
                self.process.stdin.write(b"quit\n")
                self.process.wait()
            except BrokenPipeError:
                pass
        self.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def run_batch(paths, folder, name, deck):
    """One ngspice process in batch mode; returns its output lines and its CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text(paths))
    (folder / f"{name}.sp").write_text(deck)
    before = child_cpu_seconds()
    with open(folder / f"{name}.log", "w") as log:
        try:
            process = start_ngspice(["-b", f"{name}.sp"], folder, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise RunError("ngspice not found on PATH") from error
        try:
            status = process.wait()
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    seconds = child_cpu_seconds() - before
    lines = (folder / f"{name}.log").read_text().splitlines()
    errors = output_errors(lines)
    if status != 0 or errors:
        raise RunError(f"ngspice failed in {folder / name}.sp, it {how_ended(status)}: " + "; ".join(errors[:3]))
    return lines, seconds


def end_sessions():
    """Kill every ngspice that a session of this process started, as an interrupted command ends."""
    for session in list(live_sessions):
        session.kill()


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
