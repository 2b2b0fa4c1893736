# ------------------------------------------------------------------------------
# test_cli.py : project folders, staged outputs and command errors
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from vireo_sizer import PACKAGE_ROOT, build_folder, cli, root
from vireo_sizer.outputs import Outputs

RECEIVER = (PACKAGE_ROOT / "specs" / "receiver.toml").resolve()
BROKEN = Path("tests/cases/broken_templates").resolve()


# ------------------------------------------------------------------------------
# Project folders
# ------------------------------------------------------------------------------

def test_root_and_build_follow_the_package_not_the_current_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("VIREO_BUILD")
    monkeypatch.chdir(tmp_path)
    assert root() == PACKAGE_ROOT
    assert build_folder() == PACKAGE_ROOT / "build"
    assert (root() / "cells" / "opamp" / "opamp.spice.j2").is_file()
    assert (root() / "cells" / "opamp" / "opamp.toml").is_file()


def test_commands_run_from_another_folder(tmp_path, network_build):
    build = network_build
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    env = {key: value for key, value in os.environ.items() if key != "VIREO_ROOT"}
    env["PYTHONPATH"] = str(PACKAGE_ROOT / "src")
    for command in (["render"], ["benches", str(RECEIVER)]):
        result = subprocess.run([sys.executable, "-m", "vireo_sizer", *command], cwd=elsewhere,
                                env=env, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stderr
    assert (build / "netlist" / "opamp.spice").is_file()
    assert (build / "netlist" / "integrator.spice").is_file()
    decks = sorted(path.name for path in (build / "bench").iterdir())
    assert decks == sorted(f"{path.name.split('_tb-')[1].removesuffix('.j2')}"
                           for path in (PACKAGE_ROOT / "cells").glob("*/*_tb-*.sp.j2"))
    assert "for specs/receiver.toml." in (build / "bench" / "loop.sp").read_text()
    assert list(elsewhere.iterdir()) == []


# ------------------------------------------------------------------------------
# Staged outputs
# ------------------------------------------------------------------------------

def test_outputs_are_renamed_into_place_on_commit(tmp_path):
    (tmp_path / "ntf.json").write_text("old\n")
    with Outputs(tmp_path) as outputs:
        outputs.write("ntf", "new\n")
        outputs.write("bench", "deck\n", bench="loop")
        assert (tmp_path / "ntf.json").read_text() == "old\n"
        assert outputs.read("ntf") == "new\n"
    assert (tmp_path / "ntf.json").read_text() == "new\n"
    assert outputs.written == [tmp_path / "ntf.json", tmp_path / "bench" / "loop.sp"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bench", "ntf.json"]


def test_outputs_are_discarded_on_an_error(tmp_path):
    (tmp_path / "ntf.json").write_text("old\n")
    with pytest.raises(RuntimeError), Outputs(tmp_path) as outputs:
        outputs.write("ntf", "new\n")
        raise RuntimeError("stage failed")
    assert (tmp_path / "ntf.json").read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["ntf.json"]


def test_a_build_folder_made_for_a_failed_command_is_removed(tmp_path):
    folder = tmp_path / "build"
    with pytest.raises(RuntimeError), Outputs(folder) as outputs:
        outputs.write("ntf", "new\n")
        raise RuntimeError("stage failed")
    assert not folder.exists()


def test_outputs_read_the_last_build_until_a_stage_writes(tmp_path):
    (tmp_path / "loop.json").write_text("last\n")
    outputs = Outputs(tmp_path)
    assert outputs.read("loop") == "last\n" and outputs.read("snr") is None
    outputs.discard()


# ------------------------------------------------------------------------------
# Command errors
# ------------------------------------------------------------------------------

def test_broken_template_is_named(monkeypatch, capsys, network_build):
    monkeypatch.setenv("VIREO_ROOT", str(BROKEN))
    assert cli.main(["--design", str(PACKAGE_ROOT / "cells" / "opamp" / "opamp.toml"), "render"]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"vireo-sizer: {BROKEN / 'cells' / 'opamp' / 'opamp.spice.j2'}:")
    assert err.count("\n") == 1


def test_no_bench_templates_fails(monkeypatch, capsys, network_build):
    monkeypatch.setenv("VIREO_ROOT", str(BROKEN))
    assert cli.main(["--design", str(PACKAGE_ROOT / "cells" / "opamp" / "opamp.toml"), "benches", str(RECEIVER)]) == 2
    assert "no bench templates" in capsys.readouterr().err
    assert not (network_build / "bench").exists()


def test_root_without_cells_fails(monkeypatch, tmp_path, capsys, network_build):
    monkeypatch.setenv("VIREO_ROOT", str(tmp_path))
    assert cli.main(["--design", str(PACKAGE_ROOT / "cells" / "opamp" / "opamp.toml"), "benches", str(RECEIVER)]) == 2
    assert f"{tmp_path / 'cells' / 'integrator' / 'integrator.toml'}: cannot read" in capsys.readouterr().err


def test_build_folder_that_cannot_be_made_fails(monkeypatch, tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("")
    monkeypatch.setenv("VIREO_BUILD", str(blocker / "build"))
    assert cli.main(["ntf", str(RECEIVER)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("vireo-sizer: ") and str(blocker) in err and err.count("\n") == 1


# ------------------------------------------------------------------------------
# size
# ------------------------------------------------------------------------------

def test_size_without_evaluate_says_the_search_is_not_built(capsys):
    assert cli.main(["size"]) == 2
    assert "the search is not built yet" in capsys.readouterr().err


def test_size_evaluate_fails_on_a_missing_values_file_before_any_sweep(network_build, capsys):
    assert cli.main(["size", "--evaluate", "cells/opamp/opamp.toml", "--values", "tests/cases/sizing/none.csv"]) == 2
    assert "no values of a sign-off run" in capsys.readouterr().err
    assert not (network_build / "lut").exists()


def test_size_evaluate_needs_the_network_record_of_its_spec(network_build, capsys):
    assert cli.main(["size", "--evaluate", "cells/opamp/opamp.toml", "--spec", "specs/paper.toml"]) == 2
    assert "made from this spec; run vireo-sizer network specs/paper.toml first" in capsys.readouterr().err
    (network_build / "network.json").unlink()
    assert cli.main(["size", "--evaluate", "cells/opamp/opamp.toml"]) == 2
    assert "run vireo-sizer network specs/receiver.toml first" in capsys.readouterr().err


def test_size_calibration_needs_a_schematic_run(capsys):
    assert cli.main(["size", "--evaluate", "cells/opamp/opamp.toml", "--calibration", "x.toml"]) == 2
    assert "--calibration needs --schematic-values" in capsys.readouterr().err
