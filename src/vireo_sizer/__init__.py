# ------------------------------------------------------------------------------
# __init__.py : vireo-sizer package and project folders
# ------------------------------------------------------------------------------

import os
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
