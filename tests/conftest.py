# ------------------------------------------------------------------------------
# conftest.py : every test builds into a folder of its own
# ------------------------------------------------------------------------------

import pytest


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setenv("VIREO_BUILD", str(folder))
    monkeypatch.delenv("VIREO_ROOT", raising=False)
    return folder
