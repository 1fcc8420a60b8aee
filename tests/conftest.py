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
