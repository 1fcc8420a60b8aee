"""Fitted tables in models/, with their provenance line."""

import bisect
import io
import math
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from idras.kit import ROOT

MODELS = ROOT / "models"
COLUMNS = ["quantity", "unit", "distribution", "samples", "mean", "sigma", "sigma_over_mu",
           "se_sigma_over_mu", "ln_mu", "ln_sigma", "normality_p", "kurtosis", "nominal"]
TEXT = ("quantity", "unit", "distribution", "state", "source")


class TableError(Exception):
    pass


def path(corner: str, name: str) -> Path:
    return MODELS / corner / f"{name}.csv"


def shown(target: Path) -> Path:
    """A path as printed: from the project's root where it lies inside it."""
    return target.relative_to(ROOT) if target.is_relative_to(ROOT) else target


def write(target: Path, provenance: str, rows: list[dict], columns: list[str] = COLUMNS) -> None:
    """Write rows whole; a partial table never replaces a complete one."""
    frame = pd.DataFrame(rows, columns=columns)
    text = f"# {provenance}\n" + frame.to_csv(index=False, float_format="%.6g")
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(target)


def read_frame(source: Path, columns: list[str], required: list[str], text: str | None = None,
               keys: tuple[str, ...] = ("quantity",), words: tuple[str, ...] = TEXT) -> pd.DataFrame:
    """A table indexed by its key columns, from source or from its text already read; a missing file, provenance
    line, column, number, required value or key, or a key that appears twice, fails. The columns named in words
    hold text."""
    if text is None:
        if not source.is_file():
            raise TableError(f"missing table {source}")
        text = source.read_text()
    first, _, body = text.partition("\n")
    if not first.startswith("# ") or "samples" not in first:
        raise TableError(f"{source}: first line must name the command, seeds and sample count")
    try:
        frame = pd.read_csv(io.StringIO(body), dtype={name: str for name in words if name in columns})
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise TableError(f"{source}: {error}") from None
    if list(frame.columns) != columns:
        raise TableError(f"{source}: columns {list(frame.columns)} are not {columns}")
    for column in columns:
        if column in words:
            continue
        converted = pd.to_numeric(frame[column], errors="coerce")
        bad = converted.isna() & frame[column].notna()
        if bad.any():
            named = frame.loc[bad, keys[0]] if len(keys) == 1 else frame.loc[bad, list(keys)].values
            raise TableError(f"{source}: garbled {column} of {named.tolist()}")
        frame[column] = converted
    for column in required:
        if not all(math.isfinite(v) for v in frame[column]):
            raise TableError(f"{source}: {column} is missing for a quantity")
    key = list(keys)
    if frame[key].isna().any().any() or frame.duplicated(subset=key).any():
        raise TableError(f"{source}: a {' and '.join(key)} is missing or appears twice")
    return frame.set_index(key[0] if len(key) == 1 else key)


def read(source: Path, text: str | None = None) -> pd.DataFrame:
    """The bit cell table: every row has samples and a mean, every fitted row a sigma and sigma/mu, and a
    lognormal row the kurtosis of its logarithm."""
    frame = read_frame(source, COLUMNS, ["samples", "mean"], text)
    fitted = frame[frame["distribution"].isin(["normal", "lognormal"])]
    for column in ("sigma", "sigma_over_mu"):
        if not all(math.isfinite(v) for v in fitted[column]):
            raise TableError(f"{source}: {column} is missing for a quantity")
    logs = frame[frame["distribution"] == "lognormal"]
    if not all(math.isfinite(v) and v >= 1 for v in logs["kurtosis"]):
        raise TableError(f"{source}: the kurtosis of a lognormal quantity is missing or below 1")
    return frame


@dataclass(frozen=True)
class Reading:
    """One figure read from a grid: its value, the weight of each node, and whether it lies outside the grid."""
    value: float
    weights: tuple[tuple[tuple[float, float], float], ...]
    extrapolated: bool

    def __str__(self) -> str:
        return f"{self.value:.6g}{' (extrapolated beyond the grid)' if self.extrapolated else ''}"


def interval(axis: tuple[float, ...], value: float, name: str, unit: str, extrapolate: bool) -> tuple[int, float, bool]:
    """The interval of axis that holds value, and its fraction along it; outside the axis only when asked."""
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise TableError(f"the grid's {name} axis {axis} does not rise through two or more points")
    if not math.isfinite(value):
        raise TableError(f"{name} {value!r} is not a number")
    span = 1e-9 * (axis[-1] - axis[0])
    outside = value < axis[0] - span or value > axis[-1] + span
    if outside and not extrapolate:
        raise TableError(f"{name} {value:g} {unit} is outside the grid's {axis[0]:g} to {axis[-1]:g} {unit}; "
                         "ask for extrapolation to read beyond it")
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index]), outside


def bilinear(vdds: tuple[float, ...], temps: tuple[float, ...], node, vdd: float, temp: float,
             extrapolate: bool = False) -> Reading:
    """Bilinear interpolation in (VDD, T) of node(vdd, temp), exact on the nodes; beyond the grid the end
    intervals are extended, and only when asked."""
    i, along_vdd, outside_vdd = interval(vdds, vdd, "VDD", "V", extrapolate)
    j, along_temp, outside_temp = interval(temps, temp, "temperature", "C", extrapolate)
    weights = []
    for volts, share_vdd in ((vdds[i], 1 - along_vdd), (vdds[i + 1], along_vdd)):
        for degrees, share_temp in ((temps[j], 1 - along_temp), (temps[j + 1], along_temp)):
            if share_vdd * share_temp != 0:
                weights.append(((volts, degrees), share_vdd * share_temp))
    value = sum(weight * node(*where) for where, weight in weights)
    return Reading(float(value), tuple(weights), outside_vdd or outside_temp)


class Grid:
    """The bit cell tables of one process over a grid of VDD and temperature."""

    def __init__(self, process: str, vdds: tuple[float, ...], temps: tuple[float, ...],
                 frames: dict[tuple[float, float], pd.DataFrame]):
        missing = [(v, t) for v in vdds for t in temps if (v, t) not in frames]
        if missing:
            raise TableError(f"the {process} grid lacks the points {missing}")
        self.process, self.vdds, self.temps, self.frames = process, tuple(vdds), tuple(temps), frames
        self.rows = {node: frame.to_dict("index") for node, frame in frames.items()}

    @classmethod
    def read(cls, process: str, vdds: tuple[float, ...], temps: tuple[float, ...], name) -> "Grid":
        """Each node's table, from models/name(process, vdd, temp)/bitcell.csv; a missing or garbled one fails."""
        return cls(process, vdds, temps, {(v, t): read(path(name(process, v, t), "bitcell"))
                                          for v in vdds for t in temps})

    def value(self, vdd: float, temp: float, quantity: str, column: str) -> float:
        rows = self.rows[(vdd, temp)]
        if quantity not in rows:
            raise TableError(f"the table at {vdd:g} V and {temp:g} C has no {quantity}")
        if column not in rows[quantity]:
            raise TableError(f"the table at {vdd:g} V and {temp:g} C has no column {column}")
        found = float(rows[quantity][column])
        if not math.isfinite(found):
            raise TableError(f"the table at {vdd:g} V and {temp:g} C has no {column} of {quantity}")
        return found

    def at(self, quantity: str, column: str, vdd: float, temp: float, extrapolate: bool = False,
           log: bool = False) -> Reading:
        """A column of a quantity at (vdd, temp); with log, the column's logarithm is interpolated and the
        reading is its exponential."""
        def node(volts: float, degrees: float) -> float:
            found = self.value(volts, degrees, quantity, column)
            if log and found <= 0:
                raise TableError(f"{column} of {quantity} at {volts:g} V and {degrees:g} C is not positive")
            return math.log(found) if log else found
        reading = bilinear(self.vdds, self.temps, node, vdd, temp, extrapolate)
        if log:
            return Reading(math.exp(reading.value), reading.weights, reading.extrapolated)
        return reading
