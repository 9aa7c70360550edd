import re
from dataclasses import dataclass

PROCESS_PREFIX = {"tt": "typ", "ss": "slow", "ff": "fast"}
MODEL_RANGE_C = (-40.0, 125.0)
NAME_PATTERN = re.compile(r"^(typ|slow|fast)_(\d+)p(\d+)V_(m?)(\d+)C$")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        if self.process not in PROCESS_PREFIX:
            raise CornerError(f"unknown process {self.process!r}")
        whole, fraction = f"{self.vdd:.2f}".split(".")
        temp = f"m{abs(self.temp):g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{PROCESS_PREFIX[self.process]}_{whole}p{fraction}V_{temp}C"

    @property
    def library_name(self):
        return f"anvet_sg13g2_{self.name}"

    @property
    def extrapolated(self):
        return not (MODEL_RANGE_C[0] <= self.temp <= MODEL_RANGE_C[1])

    def warning(self):
        if self.extrapolated:
            return (f"warning: corner {self.name} lies outside {MODEL_RANGE_C[0]:g} C to "
                    f"{MODEL_RANGE_C[1]:g} C, where the device models are extrapolated")
        return None


def parse_corner(name):
    match = NAME_PATTERN.match(name)
    if not match:
        raise CornerError(f"corner name {name!r} is not of the form slow_0p90V_m40C")
    prefix, whole, fraction, minus, degrees = match.groups()
    process = {v: k for k, v in PROCESS_PREFIX.items()}[prefix]
    temp = -float(degrees) if minus else float(degrees)
    corner = Corner(process, float(f"{whole}.{fraction}"), temp)
    if corner.name != name:
        raise CornerError(f"corner name {name!r} does not round-trip (read as {corner.name})")
    return corner
