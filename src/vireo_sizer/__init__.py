# ------------------------------------------------------------------------------
# __init__.py : vireo-sizer package and project folders
# ------------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

__version__ = "0.1.0"

# The root follows the package, not the current folder, so the command runs
# from anywhere and a copy of the project run with PYTHONPATH=src builds into
# its own build/.
PACKAGE_ROOT = Path(__file__).resolve().parents[2]


def root():
    return Path(os.environ.get("VIREO_ROOT") or PACKAGE_ROOT).resolve()


def build_folder():
    return Path(os.environ.get("VIREO_BUILD") or root() / "build").resolve()


def project_path(path):
    """A path as written into built files: relative to the project root when inside it."""
    path = Path(path).resolve()
    return path.relative_to(root()) if path.is_relative_to(root()) else path


def printed_path(path):
    """A path as printed: relative to the current folder when inside it."""
    path = Path(path).resolve()
    return path.relative_to(Path.cwd()) if path.is_relative_to(Path.cwd()) else path


def read_toml(path, error, what):
    """A TOML file's tables; an unreadable or garbled file raises `error` naming it."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as reason:
        raise error(f"{path}: cannot read {what}: {reason.strerror or reason}") from reason
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as reason:
        raise error(f"{path}: garbled: {reason}") from reason
