"""Speed of the literal sampler on one core against numpy's draws of the same normals."""

import argparse
import os
import sys
import time

import numpy as np

from idras import yieldsim

MEMORY = "1Mb"
TARGET = 0.999
DIES = 20
SEED = 5


def cpu_seconds(work) -> float:
    start = time.process_time()
    work()
    return time.process_time() - start


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m idras.bench", description=__doc__)
    parser.add_argument("--dies", type=int, default=DIES)
    arguments = parser.parse_args(argv)
    if arguments.dies < 1:
        print("bench: at least one die", file=sys.stderr)
        return 1

    # pin to the last core that this process may use
    core = max(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    made = yieldsim.default_bank()
    memory = yieldsim.memory(MEMORY, made)
    count = sum(yieldsim.bank_normals(made) for made in memory)
    print(f"bench on core {core}: {MEMORY} ({len(memory)} banks), {count:,} normals a die, "
          f"{arguments.dies} dies each way", flush=True)

    # sample at the worst-case window, where every die passes and draws all its normals
    window, _ = yieldsim.worst_case_window(memory, TARGET)
    yieldsim.literal(memory, window, 1, SEED, workers=1)
    buffer = np.empty(count)

    # time a die of each in turn, so that both see the same load
    sampler = floor = 0.0
    passed = 0
    for die in range(arguments.dies):
        found = [0]

        def sample() -> None:
            found[0] = yieldsim.literal(memory, window, 1, SEED + die, workers=1)

        sampler += cpu_seconds(sample)
        passed += found[0]
        floor += cpu_seconds(lambda: np.random.default_rng([SEED + die, 0]).standard_normal(out=buffer))
        if (die + 1) % max(1, arguments.dies // 4) == 0:
            print(f"  {die + 1}/{arguments.dies} dies timed", flush=True)
    if passed != arguments.dies:
        print(f"bench: {arguments.dies - passed} dies failed at the worst-case window, so they drew fewer normals",
              file=sys.stderr)
        return 1
    sampler /= arguments.dies
    floor /= arguments.dies
    print(f"literal sampler: {sampler * 1e3:.1f} ms of CPU a die, every die passing at "
          f"{window * yieldsim.PS_PER_NS:.1f} ps", flush=True)
    print(f"numpy draws:     {floor * 1e3:.1f} ms of CPU a die, {count:,} normals in one call", flush=True)
    print(f"sampler over draws: {sampler / floor:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
