# ------------------------------------------------------------------------------
# outputs.py : stage outputs under build/, staged until the command succeeds
# ------------------------------------------------------------------------------

import os
import shutil
import tempfile
from pathlib import Path

from . import build_folder

PATHS = {
    "ntf":     "ntf.json",
    "loop":    "loop.json",
    "snr":     "snr.json",
    "network": "network.json",
    "netlist": "netlist/{cell}.spice",
    "script":  "layout/{cell}.tcl",
    "log":     "layout/magic.log",
    "mag":     "layout/{cell}.mag",
    "gds":     "gds/{cell}.gds",
    "bench":   "bench/{bench}.sp",
    "lut":     "lut/{corner}-{key}.npz",
}


class Outputs:
    """Files of one command, held in a staging folder and renamed into place on success.

    The staging folder lies inside the build folder, so every rename stays on
    one file system, and a failed command leaves the last good build as it was.
    """

    def __init__(self, folder=None):
        self.folder = Path(folder) if folder is not None else build_folder()
        self.staging = None
        self.staged = []
        self.written = []
        self.created = False

    def path(self, name, **fields):
        return self.folder / PATHS[name].format(**fields)

    def target(self, name, fields):
        if self.staging is None:
            self.created = not self.folder.exists()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=self.folder))
        relative = PATHS[name].format(**fields)
        if relative not in self.staged:
            self.staged.append(relative)
        staged = self.staging / relative
        staged.parent.mkdir(parents=True, exist_ok=True)
        return staged

    def write(self, name, text, **fields):
        self.target(name, fields).write_text(text)
        return self.path(name, **fields)

    def adopt(self, name, source, **fields):
        shutil.move(source, self.target(name, fields))
        return self.path(name, **fields)

    def read(self, name, **fields):
        """Text of an output, this command's own first; None when there is none."""
        relative = PATHS[name].format(**fields)
        path = self.staging / relative if relative in self.staged else self.folder / relative
        return path.read_text() if path.is_file() else None

    def commit(self):
        try:
            for relative in self.staged:
                final = self.folder / relative
                final.parent.mkdir(parents=True, exist_ok=True)
                os.replace(self.staging / relative, final)
                self.written.append(final)
        finally:
            self.discard()

    def discard(self):
        if self.staging is not None:
            shutil.rmtree(self.staging, ignore_errors=True)
            if self.created and not any(self.folder.iterdir()):
                self.folder.rmdir()
        self.staging, self.staged, self.created = None, [], False

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.commit()
        else:
            self.discard()
