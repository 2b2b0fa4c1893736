# ------------------------------------------------------------------------------
# tempco.py : bench runs with the opamp's strips at the kit's resistance
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from . import design, kit, network, post, root
from .measure import MeasureError

CELL          = "opamp"
STRIP_MODEL   = re.compile(r"^sky130_fd_pr__res_xhigh_po(_\d+p\d+)?$", re.I)
NGSPICE_TNOM  = 27.0
RES_CORNERS   = {"low": "low", "typ": "nom", "nom": "nom", "high": "high"}
# Lines after which the sign-off counts a deck's run as failed
FAILED_LINE   = re.compile(r"^\s*(error|.*\berror:|.*fatal error)|simulation\(s\) aborted|warning from checkvalid|"
                           r"no such command|undefined parameter|ic on non-existent node|timestep too small", re.I)
ANALYSIS_LINE = re.compile(r"Doing analysis at TEMP = (\S+) and TNOM = (\S+)")
HSPICE_LINE   = "Compatibility modes selected: hs a"


class TempcoError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist and deck
# ------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with their continuations joined, comments dropped and
    assignments written without spaces, so that l = 8.75 reads as l=8.75."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), line)
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+"):
            if not lines:
                raise TempcoError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_body(text, cell=CELL):
    """Lines of one subcircuit's body; a missing or nested subcircuit fails."""
    body, inside = None, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise TempcoError(f"subcircuit {words[1] if len(words) > 1 else '?'} is nested in {cell}")
            if len(words) > 1 and words[1].lower() == cell:
                if body is not None:
                    raise TempcoError(f"subcircuit {cell} is defined twice")
                body, inside = [], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if body is None:
        raise TempcoError(f"no subcircuit {cell}")
    if inside:
        raise TempcoError(f"subcircuit {cell} has no .ends")
    return body


def model_of(line):
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2:
        raise TempcoError(f"instance line without a model: {line!r}")
    return words[-1]


def strips(text, cell=CELL):
    """(instance, model) of every res_xhigh_po strip that the cell holds.

    A cell that holds a subcell of the same netlist fails, because the
    strips inside it would keep ngspice's flat model unseen.
    """
    defined = {line.split()[1].lower() for line in logical_lines(text)
               if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}
    found = []
    for line in subckt_body(text, cell):
        if line[0] not in "xX":
            continue
        model = model_of(line)
        if model.lower() in defined:
            raise TempcoError(f"subcircuit {cell} holds {line.split()[0]}, an instance of its own subcircuit "
                              f"{model}, whose strips the command does not reach")
        if STRIP_MODEL.match(model):
            found.append((line.split()[0].lower(), model.lower()))
    if not found:
        raise TempcoError(f"subcircuit {cell} holds no res_xhigh_po strip")
    return found


def body_source(top, instance, model):
    """The behavioural source that ngspice makes of the strip's body."""
    inner = "x0." if model != "sky130_fd_pr__res_xhigh_po" else ""
    return f"b.{top}.{instance}.{inner}brbody"


def cell_instances(deck, cell=CELL):
    """Top-level instances of the cell in a deck; one inside a deck's own subcircuit fails."""
    names, depth = [], 0
    for line in logical_lines(deck)[1:]:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".control":
            break
        elif keyword[0] == "x" and model_of(line).lower() == cell:
            if depth:
                raise TempcoError(f"{keyword} is an instance of {cell} inside a subcircuit of the deck, "
                                  f"whose strips the command does not reach")
            names.append(keyword)
    if not names:
        raise TempcoError(f"the deck holds no instance of {cell}")
    return names


def alters(resistor, res, tops, found):
    """Body coefficients of the kit at the corner's sheet, on every strip of every instance.

    ngspice measures a source's temperature from its own TNOM, so dtemp moves
    it to the kit's nominal temperature.
    """
    if res not in RES_CORNERS:
        raise TempcoError(f"resistor corner {res!r} is not one of {', '.join(RES_CORNERS)}")
    tc1 = resistor.tc1(RES_CORNERS[res])
    lines = []
    for top in tops:
        for instance, model in found:
            source = body_source(top, instance, model)
            lines += [f"alter @{source}[tc1] = {tc1:.6g}",
                      f"alter @{source}[tc2] = {resistor.tc2:.6g}",
                      f"alter @{source}[dtemp] = {NGSPICE_TNOM - resistor.tnom:.6g}"]
    return lines


def compose(deck, header, netlist, lines):
    """The run deck: title, the sign-off's header and cells, the bench, and the alters first in control.

    The header's parameters are written again before .end, because ngspice
    keeps the last of two .param lines and the corner's must win over the
    deck's own defaults.
    """
    title, _, body = deck.partition("\n")
    rows = body.splitlines()
    marks = [index for index, line in enumerate(rows) if line.strip().lower() == ".control"]
    if len(marks) != 1:
        raise TempcoError(f"the deck has {len(marks)} .control lines, one expected")
    ends = [index for index, line in enumerate(rows) if line.strip().lower() == ".end"]
    if len(ends) != 1 or any(line.strip() for line in rows[ends[0] + 1:]):
        raise TempcoError("the deck does not end with one .end line")
    parameters = [line for line in header.splitlines() if line.strip().lower().startswith(".param")]
    rows[ends[0]:ends[0]] = ["* the corner's parameters over the deck's defaults", *parameters]
    rows[marks[0] + 1:marks[0] + 1] = ["* opamp strips at the kit's temperature coefficients", *lines]
    return "\n".join([title, header.rstrip("\n"), f".include {netlist}", *rows]) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RES", "SIGNOFF_TEMP"):
        value = os.environ.get(name)
        if not value:
            raise TempcoError(f"{name} is not set")
        values[name] = value
    if not Path(values["SIGNOFF_DIR"]).is_dir():
        raise TempcoError(f"{values['SIGNOFF_DIR']}: no such run folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise TempcoError(f"{values[name]}: no such file")
    try:
        values["SIGNOFF_TEMP"] = float(values["SIGNOFF_TEMP"])
    except ValueError as error:
        raise TempcoError(f"SIGNOFF_TEMP {values['SIGNOFF_TEMP']!r} is not a number") from error
    return values


def check_log(text, temp):
    """The run's log as the sign-off judges a deck's, at the corner's temperature and TNOM."""
    failed = [line.strip() for line in text.splitlines() if FAILED_LINE.search(line)]
    if failed:
        raise TempcoError("ngspice: " + "; ".join(failed[:3]))
    if HSPICE_LINE not in text:
        raise TempcoError("ngspice ran without the sign-off's HSPICE compatibility")
    analyses = [(float(run_temp), float(tnom)) for run_temp, tnom in ANALYSIS_LINE.findall(text)]
    if not analyses:
        raise TempcoError("ngspice ran no analysis")
    temps = {run_temp for run_temp, _ in analyses}
    if temps != {float(temp)}:
        raise TempcoError(f"ngspice ran at {sorted(temps)} C, the corner is at {temp} C")
    tnoms = {tnom for _, tnom in analyses}
    if tnoms != {NGSPICE_TNOM}:
        raise TempcoError(f"ngspice ran at TNOM {sorted(tnoms)}, the alters assume {NGSPICE_TNOM}")


def simulate(deck_path):
    """Run a deck on the sign-off's corner and cells with the strips' coefficients; returns its folder."""
    values = environment()
    folder = Path(values["SIGNOFF_DIR"])
    try:
        deck = Path(deck_path).read_text()
        header = Path(values["SIGNOFF_HEADER"]).read_text()
        netlist = Path(values["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise TempcoError(str(error)) from error
    lines = alters(kit.resistor(), values["SIGNOFF_RES"], cell_instances(deck), strips(netlist))
    (folder / "run.sp").write_text(compose(deck, header, values["SIGNOFF_NETLIST"], lines))

    try:
        with open(folder / "ngspice.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise TempcoError("ngspice is not on PATH") from error
    text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise TempcoError(f"ngspice exited with {result.returncode}")
    check_log(text, values["SIGNOFF_TEMP"])
    return folder


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in post.BENCHES:
        print(f"usage: python -m vireo_sizer.tempco {{{'|'.join(post.BENCHES)}}} DECK", file=sys.stderr)
        return 2
    try:
        figures = post.figures(argv[0], simulate(root() / argv[1]))
    except (TempcoError, MeasureError, kit.KitError, design.DesignError, network.NetworkError) as error:
        print(f"tempco {argv[0]}: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
