"""Fitted tables in models/, with their provenance line."""

import io
import math
from pathlib import Path

import pandas as pd

from idras.kit import ROOT

MODELS = ROOT / "models"
COLUMNS = ["quantity", "unit", "distribution", "samples", "mean", "sigma", "sigma_over_mu",
           "se_sigma_over_mu", "ln_mu", "ln_sigma", "normality_p", "nominal"]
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


def read_frame(source: Path, columns: list[str], required: list[str], text: str | None = None) -> pd.DataFrame:
    """A table indexed by quantity, from source or from its text already read; a missing file, provenance line,
    column, number or required value fails."""
    if text is None:
        if not source.is_file():
            raise TableError(f"missing table {source}")
        text = source.read_text()
    first, _, body = text.partition("\n")
    if not first.startswith("# ") or "samples" not in first:
        raise TableError(f"{source}: first line must name the command, seeds and sample count")
    try:
        frame = pd.read_csv(io.StringIO(body), dtype={name: str for name in TEXT if name in columns})
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise TableError(f"{source}: {error}") from None
    if list(frame.columns) != columns:
        raise TableError(f"{source}: columns {list(frame.columns)} are not {columns}")
    for column in columns:
        if column in TEXT:
            continue
        converted = pd.to_numeric(frame[column], errors="coerce")
        bad = converted.isna() & frame[column].notna()
        if bad.any():
            raise TableError(f"{source}: garbled {column} of {frame.loc[bad, 'quantity'].tolist()}")
        frame[column] = converted
    for column in required:
        if not all(math.isfinite(v) for v in frame[column]):
            raise TableError(f"{source}: {column} is missing for a quantity")
    if frame["quantity"].isna().any() or frame["quantity"].duplicated().any():
        raise TableError(f"{source}: a quantity is missing or appears twice")
    return frame.set_index("quantity")


def read(source: Path, text: str | None = None) -> pd.DataFrame:
    """The bit cell table: every row has samples and a mean, every fitted row a sigma and sigma/mu."""
    frame = read_frame(source, COLUMNS, ["samples", "mean"], text)
    fitted = frame[frame["distribution"].isin(["normal", "lognormal"])]
    for column in ("sigma", "sigma_over_mu"):
        if not all(math.isfinite(v) for v in fitted[column]):
            raise TableError(f"{source}: {column} is missing for a quantity")
    return frame
