# ------------------------------------------------------------------------------
# conftest.py : every test builds into a folder of its own
# ------------------------------------------------------------------------------

import shutil

import pytest

from vireo_sizer import cli

RECORDS = ("ntf.json", "loop.json", "network.json")


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setenv("VIREO_BUILD", str(folder))
    monkeypatch.delenv("VIREO_ROOT", raising=False)
    return folder


@pytest.fixture(scope="session")
def receiver_records(tmp_path_factory):
    """ntf, loop and network records of the receiver case, made once."""
    folder = tmp_path_factory.mktemp("receiver")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("VIREO_BUILD", str(folder))
        patch.delenv("VIREO_ROOT", raising=False)
        assert cli.main(["loop", "specs/receiver.toml"]) == 0
        assert cli.main(["network", "specs/receiver.toml"]) == 0
    return folder


@pytest.fixture
def network_build(build, receiver_records):
    """This test's build folder holding the receiver's stage records."""
    build.mkdir(parents=True, exist_ok=True)
    for name in RECORDS:
        shutil.copy(receiver_records / name, build / name)
    return build
