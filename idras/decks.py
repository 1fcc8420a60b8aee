"""Deck templates rendered for one run."""

import re
from pathlib import Path

from idras import kit as kitmod

DECKS = kitmod.ROOT / "decks"

LIB = re.compile(r"^\.lib\s+\S+\s+(\S+)\s*$", re.I)
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
TEMP = re.compile(r"^\.temp\s+\S+\s*$", re.I)
OPTION = re.compile(r"^\.option\s+(.*)$", re.I)
CONTROL = re.compile(r"^\.control\s*$", re.I)
ENDC = re.compile(r"^\.endc\s*$", re.I)
POINT = "point"


class DeckError(Exception):
    pass


def template(name: str) -> Path:
    path = DECKS / name
    if not path.is_file():
        raise DeckError(f"missing deck template {path}")
    return path


def option(path: Path, key: str) -> float:
    """A numeric .option value written in a template."""
    for line in path.read_text().splitlines():
        match = OPTION.match(line.strip())
        if match:
            for item in match.group(1).split():
                name, _, value = item.partition("=")
                if name.lower() == key.lower():
                    return float(value)
    raise DeckError(f"{path.name} sets no .option {key}")


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix, such as 1n or 673p."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)[a-z]*", text.strip().lower())
    if match is None:
        raise DeckError(f"'{text}' is not a SPICE number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2)]


def param(path: Path, name: str) -> float:
    """The value a template's .param line gives."""
    for line in path.read_text().splitlines():
        match = PARAM.match(line.strip())
        if match and match.group(1) == name:
            return spice_number(match.group(2))
    raise DeckError(f"{path.name} sets no .param {name}")


def runner(path: Path, kit: kitmod.Kit, section: str, temp: float, vdd: float, params: dict | None = None,
           text: str | None = None):
    """A deck function for run_study: one sample's text from its seed."""
    def deck(sample: int, seed: int) -> str:
        return render(path, kit, section, seed, temp, {"vdd": vdd, **(params or {})}, text)
    return deck


def runner_over_points(path: Path, kit: kitmod.Kit, section: str, points: list[tuple[float, float]]):
    """A deck function for run_study whose run covers every (VDD, temperature) point, from the first one's."""
    volts, degrees = points[0]

    def deck(sample: int, seed: int) -> str:
        return over_points(render(path, kit, section, seed, degrees, {"vdd": volts}), points)
    return deck


def render(path: Path, kit: kitmod.Kit, section: str, seed: int, temp: float, params: dict,
           text: str | None = None) -> str:
    """Text of one run deck: the kit section inlined, cells by absolute path, seed, temperature and params.

    text, when given, stands in for the template's own lines; includes still resolve beside path. A
    template without a .temp line gets one after the seed.
    """
    lines = (path.read_text() if text is None else text).splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckError(f"{path.name} has no title line")
    unset = dict(params)
    out = [lines[0], f".option seed={seed}"]
    if not any(TEMP.match(line.strip()) for line in lines):
        out.append(f".temp {temp:g}")
    for line in lines[1:]:
        stripped = line.strip()
        lib = LIB.match(stripped)
        include = INCLUDE.match(stripped)
        param = PARAM.match(stripped)
        if lib:
            out.extend(kitmod.section_lines(kit, section))
        elif include and not Path(include.group(1)).is_absolute():
            target = (path.parent / include.group(1)).resolve()
            if not target.is_file():
                raise DeckError(f"{path.name} includes {include.group(1)}, which is not built (run idras cells)")
            out.append(f".include {target}")
        elif param and param.group(1) in unset:
            out.append(f".param {param.group(1)}={unset.pop(param.group(1))}")
        elif TEMP.match(stripped):
            out.append(f".temp {temp:g}")
        elif OPTION.match(stripped) and "seed" in stripped.lower():
            continue
        else:
            out.append(line)
    if unset:
        raise DeckError(f"{path.name} has no .param {', '.join(sorted(unset))}")
    return "\n".join(out) + "\n"


def over_points(text: str, points: list[tuple[float, float]]) -> str:
    """A rendered deck whose control block runs once for each (VDD, temperature) point.

    Each pass prints 'point = k' first. A new VDD takes alterparam and reset, which keep the
    sample's mismatch draws; a new temperature takes option temp.
    """
    if not points:
        raise DeckError("a deck over points needs at least one point")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if CONTROL.match(line.strip())]
    ends = [index for index, line in enumerate(lines) if ENDC.match(line.strip())]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DeckError("a deck over points needs exactly one .control block")
    start, end = starts[0], ends[0]
    body = lines[start + 1:end]
    loop, vdd = [], None
    for index, (volts, degrees) in enumerate(points):
        if volts != vdd:
            loop += [f"alterparam vdd = {volts:g}", "reset"]
            vdd = volts
        loop += [f"option temp = {degrees:g}", f"echo {POINT} = {index}"] + body
    return "\n".join(lines[:start + 1] + loop + lines[end:]) + "\n"
