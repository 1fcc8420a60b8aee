"""A corner's input tables, read once for the window, the plan and the validation."""

import hashlib
from dataclasses import dataclass

import pandas as pd

from idras import corners, keff, tables, threshold, timer

READERS = {"slope": keff.read, "threshold": threshold.read, "bitcell": tables.read, "timer": timer.read}


@dataclass(frozen=True, eq=False)
class Inputs:
    """The slope, threshold, bit cell and timer tables of one corner, each table's first line, and the sha256 of
    their bytes."""
    corner: corners.Corner
    slope: pd.DataFrame
    threshold: pd.DataFrame
    bitcell: pd.DataFrame
    timer: pd.DataFrame
    provenance: dict[str, str]
    digest: str

    @property
    def thresholds(self) -> threshold.Thresholds:
        return threshold.pair(self.threshold)

    @property
    def stages(self) -> timer.Stages:
        return timer.stages(self.timer)


def load(corner: corners.Corner | str = corners.DEFAULT) -> Inputs:
    """Each table parsed by its study's reader from the bytes that the digest covers."""
    corner = corner if isinstance(corner, corners.Corner) else corners.parse(corner)
    digest = hashlib.sha256()
    frames, provenance = {}, {}
    for name, reader in READERS.items():
        source = tables.path(corner.name, name)
        if not source.is_file():
            raise tables.TableError(f"missing table {source}")
        data = source.read_bytes()
        digest.update(data)
        text = data.decode().replace("\r\n", "\n").replace("\r", "\n")
        frames[name] = reader(source, text)
        provenance[name] = text.partition("\n")[0]
    return Inputs(corner=corner, provenance=provenance, digest=digest.hexdigest()[:16], **frames)
