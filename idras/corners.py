"""Corner names."""

import re
from dataclasses import dataclass

PATTERN = re.compile(r"^(tt|ss|ff|sf|fs)_(\d)v(\d\d)_(n?)(\d+)C$")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self) -> str:
        volts = f"{self.vdd:.2f}".replace(".", "v")
        degrees = f"n{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{volts}_{degrees}C"

    @property
    def mismatch_section(self) -> str:
        return f"{self.process}_mm"


def parse(name: str) -> Corner:
    match = PATTERN.match(name)
    if not match:
        raise CornerError(f"unknown corner '{name}': write it as tt_1v80_27C (process, VDD, temperature)")
    process, volts, hundredths, minus, degrees = match.groups()
    temp = -float(degrees) if minus else float(degrees)
    return Corner(process, float(f"{volts}.{hundredths}"), temp)


def reference(process: str) -> Corner:
    """A process's corner at 1.8 V and 27 C, whose seeds every point of that process shares."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise CornerError(f"unknown process '{process}'")
    return Corner(process, 1.8, 27.0)


DEFAULT = parse("tt_1v80_27C")
