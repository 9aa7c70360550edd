import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

SUPPLIES = {"vdd": 1, "vss": 0}


class FloatingError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    channel: str
    drain: str
    gate: str
    source: str


def channel_of(model):
    model = model.lower()
    if "nmos" in model:
        return "n"
    if "pmos" in model:
        return "p"
    return None


def transistors(netlist, cell):
    """The transistors of a cell's subcircuit, each with its drain, gate and source in lower case."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise FloatingError(f"the netlist of {cell} cannot be read: {error}") from None
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise FloatingError(f"subcircuit {cell} not found in {netlist}")
    found = []
    for line in lines[start + 1:]:
        if re.match(r"^\.ends\b", line, re.IGNORECASE):
            if not found:
                raise FloatingError(f"subcircuit {cell} in {netlist} has no transistors")
            return found
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        names = [field for field in fields if "=" not in field]
        if len(names) != 6 or channel_of(names[5]) is None:
            raise FloatingError(f"subcircuit {cell} in {netlist}: {line.strip()!r} is not a four-terminal "
                                f"transistor line")
        name, drain, gate, source, _, model = names
        found.append(Transistor(name, channel_of(model), drain.lower(), gate.lower(), source.lower()))
    raise FloatingError(f"subcircuit {cell} in {netlist} has no .ends")


def reached(devices, levels, channel, level):
    """The nets that a chain of conducting transistors of one channel joins to a source of the level,
    the supply or an input pin resting there."""
    on_gate = 1 if channel == "n" else 0
    start = {net for net, found in SUPPLIES.items() if found == level}
    start |= {net for net, found in levels.items() if found == level and net in levels.inputs}
    seen, queue = set(start), deque(start)
    conducting = [device for device in devices if device.channel == channel and gate_level(device, levels) == on_gate]
    while queue:
        net = queue.popleft()
        for device in conducting:
            for near, far in ((device.drain, device.source), (device.source, device.drain)):
                if near == net and far not in seen:
                    seen.add(far)
                    queue.append(far)
    return seen


class Levels(dict):
    """The logic level of every net before the tested edges, with the nets that input pins drive."""

    def __init__(self, levels, inputs):
        super().__init__({net.lower(): level for net, level in levels.items()})
        self.inputs = {pin.lower() for pin in inputs}


def gate_level(device, levels):
    if device.gate in SUPPLIES:
        return SUPPLIES[device.gate]
    if device.gate not in levels:
        raise FloatingError(f"{device.name}: its gate net {device.gate} has no level")
    return levels[device.gate]


def history_nets(devices, levels):
    """The nets that no conducting path gives a full level: a low with no NMOS path to a low source, a
    high with no PMOS path to a high source. Each holds charge that its history left."""
    full = {0: reached(devices, levels, "n", 0), 1: reached(devices, levels, "p", 1)}
    nets = []
    for device in devices:
        for net in (device.drain, device.source):
            if net not in SUPPLIES and net not in levels.inputs and net not in nets:
                nets.append(net)
    found = []
    for net in nets:
        if net not in levels:
            raise FloatingError(f"net {net} has no level")
        if net not in full[levels[net]]:
            found.append(net)
    return found
