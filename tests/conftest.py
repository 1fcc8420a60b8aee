"""Shared fixtures."""

import pytest

from idras import kit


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
