import math
from dataclasses import dataclass, field

SETTLED_SHARE_OF_PERIOD = 0.25
SETTLED_BAND = 0.10


class ScanError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    time: float
    edge: str


@dataclass(frozen=True)
class Point:
    edge: str
    vdd: float
    delay: float
    reference: float
    output: float


@dataclass(frozen=True)
class Dropped:
    reference: float
    edge: str
    vdd: float
    reason: str


@dataclass
class Scan:
    points: list = field(default_factory=list)
    dropped: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    unpaired: list = field(default_factory=list)
    minimum_working_vdd: float | None = None
    failed_in_span: bool = False

    def series(self, edge):
        return sorted((p for p in self.points if p.edge == edge), key=lambda p: p.vdd)


@dataclass(frozen=True)
class Vectors:
    time: list
    vdd: list
    reference: list
    output: list

    def __post_init__(self):
        names = ("time", "vdd", "reference", "output")
        lengths = {name: len(getattr(self, name)) for name in names}
        if len(set(lengths.values())) != 1:
            raise ScanError(f"vectors differ in length: {lengths}")
        if lengths["time"] < 2:
            raise ScanError("fewer than two samples to scan")
        for name in names:
            if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in getattr(self, name)):
                raise ScanError(f"vector {name} holds a value that is not a finite number")
        if any(later <= earlier for earlier, later in zip(self.time, self.time[1:])):
            raise ScanError("time does not increase at every sample")
        if any(v <= 0 for v in self.vdd):
            raise ScanError("supply is not positive at every sample")


def crossings(time, node, vdd):
    """Sign changes of node minus half the supply at each sample, interpolated linearly."""
    found = []
    previous = node[0] - vdd[0] / 2
    for k in range(1, len(time)):
        present = node[k] - vdd[k] / 2
        if (previous < 0) != (present < 0):
            share = -previous / (present - previous)
            found.append(Crossing(time[k - 1] + share * (time[k] - time[k - 1]), "rise" if present >= 0 else "fall"))
        previous = present
    return found


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise ScanError(f"instant {instant:.6g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    share = (instant - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def settled_before(vectors, instant, level, span):
    """Whether the output held the given level, within the band, over the span before the instant."""
    if instant - span < vectors.time[0]:
        return False
    for t, v, s in zip(vectors.time, vectors.output, vectors.vdd):
        if instant - span <= t <= instant:
            if level == "low" and v > SETTLED_BAND * s:
                return False
            if level == "high" and v < (1 - SETTLED_BAND) * s:
                return False
    return True


def scan(vectors, active, period):
    """Pair each output edge with the latest active reference edge of its matching direction.

    active maps an output direction to the reference direction that causes it, for example
    {"rise": "rise", "fall": "rise"} for a rising_edge arc.
    """
    if not isinstance(vectors, Vectors):
        raise ScanError("scan needs Vectors")
    if not active or not set(active) <= {"rise", "fall"} or not set(active.values()) <= {"rise", "fall"}:
        raise ScanError(f"active edges {active!r} are not a map of rise and fall")
    if not period > 0:
        raise ScanError(f"period {period!r} is not positive")

    time = vectors.time
    causes = set(active.values())
    references = [c for c in crossings(time, vectors.reference, vectors.vdd) if c.edge in causes]
    outputs = [c for c in crossings(time, vectors.output, vectors.vdd) if c.edge in active]
    result = Scan()

    # pair each output edge
    paired = {}
    for output in outputs:
        wanted = active[output.edge]
        candidates = [r for r in references if r.edge == wanted and r.time < output.time]
        cause = candidates[-1] if candidates else None
        if cause is None or output.time - cause.time > period or cause in paired:
            result.unpaired.append(output)
            continue
        paired[cause] = output

    # judge each reference edge
    end = time[-1]
    last_paired = max((k for k, r in enumerate(references) if r in paired), default=-1)
    for number, reference in enumerate(references):
        supply = value_at(time, vectors.vdd, reference.time)
        output = paired.get(reference)
        if number == 0:
            span = SETTLED_SHARE_OF_PERIOD * period
            if output is not None:
                settled = settled_before(vectors, reference.time, "low" if output.edge == "rise" else "high", span)
            else:
                settled = any(settled_before(vectors, reference.time, level, span) for level in ("low", "high"))
            if not settled:
                result.dropped.append(Dropped(reference.time, reference.edge, supply,
                                              "first reference edge: the output had not settled for a "
                                              "quarter period before it"))
                continue
        if output is None:
            if number > last_paired and reference.time + period > end:
                result.dropped.append(Dropped(reference.time, reference.edge, supply,
                                              "last reference edge: its output crossing would lie past the "
                                              "end of the run"))
            else:
                result.failures.append(Dropped(reference.time, reference.edge, supply,
                                               "no output edge within one period"))
            continue
        result.points.append(Point(output.edge, supply, output.time - reference.time, reference.time, output.time))

    # minimum working supply
    highest_failure = max((f.vdd for f in result.failures), default=None)
    working = [p.vdd for p in result.points if highest_failure is None or p.vdd > highest_failure]
    result.failed_in_span = highest_failure is not None
    result.minimum_working_vdd = min(working) if working else None
    return result
