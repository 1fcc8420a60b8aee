"""Shared fixtures."""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from idras import decks, kit, readpath, runs

LUMP = re.compile(r"^(X\w+)(\s.*sky130_fd_bd_sram__openram_dp_cell)\s+m=(\d+)\s*$")
CELL_STATE = re.compile(r"v\(((?:\w+\.)?)(x\w+)\.(q|q_bar)\)=(\S+)")


@pytest.fixture(scope="session")
def sky130():
    return kit.open_kit()


@pytest.fixture(scope="session")
def prepared(sky130, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    kit.prepare_all(sky130, folder)
    kit.prepare_all(sky130)
    return folder


def pending_keys():
    keys = set()
    for line in (kit.ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def listed_miss(key: str, met: bool, detail: str) -> None:
    """A measured miss stays in as a pending row; a met case must leave the list."""
    print(f"{key}: {'met' if met else 'missed'}: {detail}")
    if met:
        assert key not in pending_keys(), f"{key} is met ({detail}); remove its row from signoff/pending"
    else:
        assert key in pending_keys(), f"{key} is missed ({detail}) and not listed in signoff/pending"


def expand_lumps(text: str) -> tuple[str, dict]:
    """The same deck with every m = N bit cell written out as N instances, each with its stored state."""
    lumps, lines = {}, []
    for line in text.splitlines():
        match = LUMP.match(line)
        if match:
            name, body, count = match.group(1), match.group(2), int(match.group(3))
            lumps[name.lower()] = count
            lines += [f"{name}_{index}{body}" for index in range(count)]
        else:
            lines.append(line)
    expanded = []
    for line in lines:
        if not line.startswith(".ic"):
            expanded.append(line)
            continue
        states = [word for word in line.split()[1:] if not CELL_STATE.fullmatch(word)]
        for path, instance, node, value in CELL_STATE.findall(line):
            copies = [f"{instance}_{index}" for index in range(lumps[instance])] if instance in lumps else [instance]
            states += [f"v({path}{copy}.{node})={value}" for copy in copies]
        expanded += [".ic " + " ".join(states[index:index + 8]) for index in range(0, len(states), 8)]
    return "\n".join(expanded) + "\n", lumps


@pytest.fixture(scope="session")
def lumped_and_written(sky130, prepared, tmp_path_factory):
    """The nominal read path and one Monte Carlo sample of its timed deck, each with lumped and with
    written-out cells; the four runs share the run pool, because the written-out ones take a minute each."""
    folder = tmp_path_factory.mktemp("lumps")
    nominal = decks.render(decks.template("readpath.sp"), sky130, "tt", 1, 27, {"vdd": 1.8})
    sample = decks.render(decks.template(readpath.DECK), sky130, "tt_mm", 7, 27, {"vdd": 1.8})
    cases = {}
    for label, text, figures in (("nominal", nominal, ["slope0_v_per_ns", "slope1_v_per_ns"]),
                                 ("sample", sample, readpath.FIGURES)):
        full, lumps = expand_lumps(text)
        cases[f"{label}_lumped"] = (text, figures, lumps)
        cases[f"{label}_written"] = (full, figures, lumps)
    print("running the read paths with lumped and with written-out cells")

    def run(name):
        text, figures, _ = cases[name]
        return runs.run_study(name, "tt", 1, lambda sample_index, seed: text, figures, base=folder)[0]

    with ThreadPoolExecutor(max_workers=runs.workers()) as pool:
        results = dict(zip(cases, pool.map(run, cases)))
    return {name: (results[name], cases[name][2]) for name in cases}
