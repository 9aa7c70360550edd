import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..spice import RunError, run_batch
from . import sweep
from .edges import ScanError, scan

NS = 1e-9
PS = 1e-12
ROOT = Path(__file__).resolve().parents[3]
FIXTURE = ROOT / "tests" / "fixtures" / "propagation-delay-vs-supply-ngspice-arrays.txt"
BUILD = Path("build")
SECTION = "Full_Netlist_For_Copy_Paste"
NAME = "seed_deck"
SUPPLY = "vcc"
CLOCK = "vclk"
REFERENCE = "vin"
OUTPUT = "vr7"
VECTORS = "vectors.txt"

# six inverting stages make the chain positive unate, so each output edge follows the same input edge
ACTIVE = {"rise": "rise", "fall": "fall"}

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")
PULSE = re.compile(r"\bpulse\s*\(([^)]*)\)", re.IGNORECASE)
ANNOTATION = re.compile(r"(\d+(?:\.\d+)?)\s*ps at (\d+) stages at (\d+(?:\.\d+)?)\s*V\b")


class SeedDeckError(Exception):
    pass


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if match is None:
        raise SeedDeckError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def netlist_lines(text):
    """The lines of the copy-paste netlist, from its title line through its .end line."""
    lines = text.splitlines()
    headers = [k for k, line in enumerate(lines) if line.strip().strip("=") == SECTION]
    if not headers:
        raise SeedDeckError(f"the fixture has no {SECTION} section")
    start = headers[0] + 1
    while start < len(lines) and not lines[start].strip():
        start += 1
    for end in range(start, len(lines)):
        if lines[end].strip().lower() == ".end":
            return lines[start:end + 1]
    raise SeedDeckError(f"the {SECTION} section has no .end line")


def engine_control():
    return [".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {VECTORS} v({SUPPLY}) v({REFERENCE}) v({OUTPUT})", ".endc"]


def replace_control(lines):
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise SeedDeckError(f"the {SECTION} netlist holds no .control block")
    if len(starts) > 1:
        raise SeedDeckError(f"the {SECTION} netlist holds {len(starts)} .control blocks, not one")
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc" and k > starts[0]]
    if not ends:
        raise SeedDeckError(f"the .control block of the {SECTION} netlist has no .endc line")
    return lines[:starts[0]] + engine_control() + lines[ends[0] + 1:]


def clock_period(lines):
    """The period of the clock source, the seventh value of its PULSE."""
    sources = [line for line in lines if [word.lower() for word in line.split()[:1]] == [CLOCK]]
    if len(sources) != 1:
        raise SeedDeckError(f"the {SECTION} netlist holds {len(sources)} {CLOCK.upper()} lines, not one")
    pulse = PULSE.search(sources[0])
    if pulse is None:
        raise SeedDeckError(f"the {CLOCK.upper()} source is not a PULSE: {sources[0].strip()}")
    values = pulse.group(1).replace(",", " ").split()
    if len(values) < 7:
        raise SeedDeckError(f"the {CLOCK.upper()} PULSE holds {len(values)} values, not the seven that give its period")
    period = spice_number(values[6])
    if not period > 0:
        raise SeedDeckError(f"the {CLOCK.upper()} PULSE period {values[6]} is not positive")
    return period


def annotated_delays(lines):
    """The delays the document annotates in its netlist, as (stages, supply in V, delay in s)."""
    found = []
    for line in lines:
        if line.lstrip().startswith("*"):
            found += [(int(stages), float(supply), float(delay) * PS)
                      for delay, stages, supply in ANNOTATION.findall(line)]
    if not found:
        raise SeedDeckError(f"the {SECTION} netlist annotates no delay of the form '1200ps at 6 stages at 3V'")
    return found


@dataclass(frozen=True)
class SeedDeck:
    deck: str
    period: float
    annotated: list


def seed_deck(text):
    lines = netlist_lines(text)
    deck = replace_control(lines)
    return SeedDeck("\n".join(deck) + "\n", clock_period(lines), annotated_delays(lines))


@dataclass
class Result:
    fixture: Path
    seed: SeedDeck
    scan: object
    seconds: float

    def nearest(self, supply):
        if not self.scan.points:
            raise SeedDeckError("the seed deck produced no delay points")
        return min(self.scan.points, key=lambda point: abs(point.vdd - supply))


def run(fixture, folder, paths=None):
    fixture = Path(fixture)
    try:
        text = fixture.read_text()
    except OSError as error:
        raise SeedDeckError(f"cannot read the fixture {fixture}: {error.strerror}") from None
    seed = seed_deck(text)
    paths = paths or kit.kit_paths()
    _, seconds = run_batch(paths, folder, NAME, seed.deck)
    vectors = sweep.read_vectors(Path(folder) / VECTORS, REFERENCE, OUTPUT, supply=SUPPLY)
    return Result(fixture, seed, scan(vectors, ACTIVE, seed.period), seconds)


def annotation_text(result, stages, supply, delay):
    point = result.nearest(supply)
    return (f"{delay / PS:g} ps for {stages} stages at {supply:g} V, nearest point {point.delay / PS:.1f} ps "
            f"({point.edge}) at {point.vdd:.4f} V")


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


def csv_text(result):
    found = result.scan
    lines = [
        f"# fixture: {shown(result.fixture)}, section {SECTION}, its control replaced by the sweep engine's",
        f"# clock: period {result.seed.period / NS:g} ns, the seventh value of the {CLOCK.upper()} PULSE",
        f"# run: {result.seconds:.1f} CPU seconds of ngspice",
    ]
    lines += sweep.edge_lines(found)
    for stages, supply, delay in result.seed.annotated:
        lines.append(f"# annotated, for information: {annotation_text(result, stages, supply, delay)}")
    lines += sweep.point_rows(found)
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) > 1:
        print("usage: python -m anvet.ramp.seed_deck [FIXTURE]", file=sys.stderr)
        return 1
    fixture = Path(argv[0]) if argv else FIXTURE
    folder = BUILD / "runs" / NAME
    csv_path = BUILD / "sweep" / f"{NAME}.csv"
    shutil.rmtree(folder, ignore_errors=True)
    csv_path.unlink(missing_ok=True)
    try:
        result = run(fixture, folder)
        text = csv_text(result)
    except (SeedDeckError, ScanError, RunError, kit.KitError) as error:
        print(f"anvet seed deck: {error}", file=sys.stderr)
        return 1

    csv_path.parent.mkdir(parents=True, exist_ok=True)
    csv_path.write_text(text)
    found = result.scan
    print(f"wrote {csv_path}: {len(found.series('rise'))} rise and {len(found.series('fall'))} fall points, "
          f"ngspice run {result.seconds:.1f} CPU seconds")
    for dropped in found.dropped:
        print(f"dropped the {dropped.edge} reference edge at {dropped.vdd:.4f} V: {dropped.reason}")
    for failure in found.failures:
        print(f"failed the {failure.edge} reference edge at {failure.vdd:.4f} V: {failure.reason}")
    for output in found.unpaired:
        print(f"unpaired {output.edge} output edge at {output.time / NS:.4f} ns")
    for stages, supply, delay in result.seed.annotated:
        print(f"annotated {annotation_text(result, stages, supply, delay)}, for information only")
    return 0


if __name__ == "__main__":
    sys.exit(main())
