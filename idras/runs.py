"""Pool of ngspice runs, one folder and one thread each."""

import math
import os
import re
import shutil
import subprocess
import threading
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable

from idras.kit import BUILD

RUNS = BUILD / "runs"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"error|aborted|singular matrix|failed", re.I)
POINT = re.compile(r"^point = (\d+)\s*$")
# ngspice's lines about a measure that found no crossing, and about the lines that use it
MEASURE_FAILED = re.compile(r"^\s*(?:Error: measure\s+(\w+)\s|\.meas\w*\s+\w+\s+(\w+)\s.*failed!\s*$"
                            r"|(\w+)\s*=\s*failed\s*$)", re.I)
SAMPLE_LIMIT = 10_000


class StudyError(Exception):
    pass


def seed_for(study: str, corner: str, sample: int) -> int:
    """Fixed seed of one sample: a hash of study and corner, then the sample index."""
    if not 0 <= sample < SAMPLE_LIMIT:
        raise StudyError(f"sample index {sample} is outside 0 to {SAMPLE_LIMIT - 1}")
    base = zlib.crc32(f"{study}/{corner}".encode()) % 100_000
    return base * SAMPLE_LIMIT + sample + 1


def parse_log(text: str, figures: list[str], folder: Path, verdicts: dict[str, str] | None = None,
              may_fail: frozenset[str] = frozenset()) -> dict[str, float]:
    """Figures printed as 'name = value'; any error line, missing or garbled figure fails.

    A verdict is a 0/1 figure that the deck prints in place of a result it could not reach; a 0
    fails the run with the verdict's message. A measure named in may_fail may fail, and so may those
    that use it; they are then left out of the figures.
    """
    values: dict[str, float] = {}
    for line in text.splitlines():
        failed = MEASURE_FAILED.match(line)
        if failed and next(name for name in failed.groups() if name) in may_fail:
            continue
        if FAILURE.search(line):
            raise StudyError(f"ngspice reported '{line.strip()}' in {folder}")
        match = FIGURE.match(line)
        if match and (match.group(1) in figures or match.group(1) in may_fail):
            try:
                value = float(match.group(2))
            except ValueError:
                raise StudyError(f"garbled value '{line.strip()}' in {folder}") from None
            if not math.isfinite(value):
                raise StudyError(f"garbled value '{line.strip()}' in {folder}")
            values[match.group(1)] = value
    for name, message in (verdicts or {}).items():
        if values.get(name) == 0:
            raise StudyError(f"{message} ({name} = 0) in {folder}")
    missing = [name for name in figures if name not in values]
    if missing:
        raise StudyError(f"no figure {', '.join(missing)} in {folder}")
    return values


def parse_points(text: str, figures: list[str], count: int, folder: Path,
                 verdicts: dict[str, str] | None = None) -> list[dict[str, float]]:
    """Figures of a deck over points, after each 'point = k' line in order; a point missing, repeated or out of
    order fails, as does any line that parse_log refuses."""
    chunks: list[list[str]] = []
    for line in text.splitlines():
        match = POINT.match(line)
        if match:
            if int(match.group(1)) != len(chunks):
                raise StudyError(f"point {match.group(1)} follows point {len(chunks) - 1} in {folder}")
            chunks.append([])
        elif FAILURE.search(line):
            raise StudyError(f"ngspice reported '{line.strip()}' in {folder}")
        elif chunks:
            chunks[-1].append(line)
    if len(chunks) != count:
        raise StudyError(f"{len(chunks)} of {count} points printed in {folder}")
    return [parse_log("\n".join(chunk), figures, folder, verdicts) for chunk in chunks]


def run_deck(folder: Path, text: str, figures: list[str], verdicts: dict[str, str] | None = None,
             points: int | None = None,
             may_fail: frozenset[str] = frozenset()) -> dict[str, float] | list[dict[str, float]]:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    output = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise StudyError(f"ngspice exited with {result.returncode} in {folder}")
    if points is not None:
        return parse_points(output, figures, points, folder, verdicts)
    return parse_log(output, figures, folder, verdicts, may_fail)


def workers() -> int:
    """One worker per core that this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def run_folder(study: str, corner: str, sample: int, base: Path = RUNS) -> Path:
    return base / study / corner / f"sample_{sample:04d}"


def run_study(study: str, corner: str, samples: int, deck: Callable[[int, int], str],
              figures: list[str], base: Path = RUNS, verdicts: dict[str, str] | None = None,
              seeds_from: str | None = None, points: int | None = None) -> list:
    """Run every sample of a study; the first failed run stops it and names its folder.

    seeds_from keys the seeds on another corner's name, so that several corners share draws; with
    points, each run is a deck over that many points and gives a list of their figures.
    """
    if samples < 1:
        raise StudyError(f"{study}: a study needs at least one sample, not {samples}")
    done = [0]
    lock = threading.Lock()
    step = max(1, samples // 10)

    def one(sample: int) -> dict[str, float]:
        seed = seed_for(study, seeds_from or corner, sample)
        values = run_deck(run_folder(study, corner, sample, base), deck(sample, seed), figures, verdicts, points)
        with lock:
            done[0] += 1
            if done[0] % step == 0 or done[0] == samples:
                print(f"  {study} {corner}: {done[0]}/{samples} runs done", flush=True)
        return values

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(one, range(samples)))
