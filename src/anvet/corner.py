import math
import re
from dataclasses import dataclass
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal

PROCESS_PREFIX = {"tt": "typ", "ss": "slow", "ff": "fast"}
MODEL_RANGE_C = (-40.0, 125.0)
ABSOLUTE_ZERO_C = -273.15
LOWEST_SUPPLY_V = 0.01
LOWEST_TEMPERATURE_C = math.ceil(ABSOLUTE_ZERO_C)
NAME_PATTERN = re.compile(r"^(typ|slow|fast)_(\d+)p(\d+)V_(m?)(\d+)C$")


class CornerError(Exception):
    pass


def _shown(value):
    return repr(float(value)).removesuffix(".0")


def check_supply(vdd):
    if not math.isfinite(vdd):
        raise CornerError(f"supply {_shown(vdd)} is not a finite number of volts")
    if vdd <= 0:
        raise CornerError(f"supply {_shown(vdd)} V is not positive. "
                          f"The lowest supply that a corner name can carry is {LOWEST_SUPPLY_V:.2f} V")

    # a corner name carries volts to two decimals
    if float(f"{vdd:.2f}") != vdd:
        hundredth = Decimal("0.01")
        below = Decimal(vdd).quantize(hundredth, ROUND_FLOOR)
        above = Decimal(vdd).quantize(hundredth, ROUND_CEILING)
        nearest = (f"The nearest that it can carry are {below} V and {above} V" if below > 0 else
                   f"The nearest that it can carry is {above} V, as {below} V is not positive")
        raise CornerError(f"supply {_shown(vdd)} V has more than two decimals, which a corner name "
                          f"cannot carry. {nearest}")
    return vdd


def check_temperature(temp):
    if not math.isfinite(temp):
        raise CornerError(f"temperature {_shown(temp)} is not a finite number of degrees Celsius")
    if temp < ABSOLUTE_ZERO_C:
        raise CornerError(f"temperature {_shown(temp)} C lies below absolute zero, {ABSOLUTE_ZERO_C:g} C. "
                          f"The lowest temperature that a corner name can carry is {LOWEST_TEMPERATURE_C} C")

    # absolute zero itself is no whole degree, so the lowest temperature carried is one degree up
    if not float(temp).is_integer():
        below, above = math.floor(temp), math.ceil(temp)
        nearest = (f"The nearest that it can carry are {below} C and {above} C" if below >= ABSOLUTE_ZERO_C else
                   f"The nearest that it can carry is {above} C, as {below} C lies below absolute zero")
        raise CornerError(f"temperature {_shown(temp)} C is not a whole degree, which a corner name "
                          f"needs. {nearest}")
    return temp


def extrapolated(temp):
    return not (MODEL_RANGE_C[0] <= temp <= MODEL_RANGE_C[1])


def temperature_warning(temp):
    """The model-extrapolation warning for a temperature outside the models' range, or None."""
    if not extrapolated(temp):
        return None
    return (f"warning: {temp:g} C lies outside {MODEL_RANGE_C[0]:g} C to {MODEL_RANGE_C[1]:g} C, "
            "where the device models are extrapolated")


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        if self.process not in PROCESS_PREFIX:
            raise CornerError(f"unknown process {self.process!r}")
        check_supply(self.vdd)
        check_temperature(self.temp)
        whole, fraction = f"{self.vdd:.2f}".split(".")
        temp = f"m{-self.temp:.0f}" if self.temp < 0 else f"{self.temp:.0f}"
        return f"{PROCESS_PREFIX[self.process]}_{whole}p{fraction}V_{temp}C"

    @property
    def library_name(self):
        return f"anvet_sg13g2_{self.name}"

    @property
    def extrapolated(self):
        return extrapolated(self.temp)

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
