import shutil

import pytest

from hibit import design as design_file
from hibit.optimise import search, store as store_module


@pytest.fixture(scope="session")
def fixed_entries(tmp_path_factory):
    """The store's entries of the fixed designs' vectors, solved once for every sizing on the stub simulator."""
    folder = tmp_path_factory.mktemp("fixed")
    designs = (("start point", design_file.load(search.START)), ("landed design", design_file.load()))
    search.fixed_designs(designs, store_module.Store(folder))
    return sorted((folder / "runs").glob("*/fixed_*.json"))


@pytest.fixture
def seeded(fixed_entries):
    """Copies the fixed designs' entries into a store folder, so that a stub sizing starts from them."""

    def seed(folder):
        for entry in fixed_entries:
            copied = folder / "runs" / entry.parent.name / entry.name
            copied.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(entry, copied)
        return folder

    return seed
