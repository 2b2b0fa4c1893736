# ------------------------------------------------------------------------------
# kit.py : res_xhigh_po and cap_mim_m3_1 from the kit's models
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from .spec import pdk_root

MODELS = Path("sky130A/libs.tech/combined/continuous")
CORNERS = ("low", "nom", "high")
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class KitError(ValueError):
    pass


def read(name):
    path = pdk_root() / MODELS / name
    try:
        return path, path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read the kit's model file: {error.strerror or error}") from error


def number(path, text, pattern, what):
    found = re.search(pattern, text, re.M)
    if not found:
        raise KitError(f"{path}: no {what} found")
    try:
        return [float(value) for value in found.groups()]
    except ValueError as error:
        raise KitError(f"{path}: {what} is not a number: {error}") from error


def corner_factor():
    """The library's corner_factor, which scales every parameter file's corner step."""
    path, text = read("sky130.lib.spice")
    values = {float(value) for value in re.findall(rf"^\.param\s+corner_factor\s*=\s*{NUMBER}", text, re.M)}
    if len(values) != 1:
        raise KitError(f"{path}: corner_factor is not one value in every corner: {sorted(values)}")
    return values.pop()


def corner_parameter(name, parameter):
    """A parameter's value in a corner's parameter file (nominal plus corner_factor times its step)."""
    path, text = read(name)
    value = NUMBER
    nominal, step = number(path, text, rf"^\.param\s+{parameter}\s*=\s*\{{{value}\s*\+\s*corner_factor\s*\*\s*{value}\}}",
                           parameter)
    return nominal + corner_factor() * step


# ------------------------------------------------------------------------------
# res_xhigh_po
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Resistor:
    sheet: dict            # ohm/sq at each res corner
    head_factor: dict      # head resistance factor at each res corner
    tc1_offset: float      # tc1 = tc1_offset + tc1_slope * sheet
    tc1_slope: float
    tc2: float
    tnom: float
    head_tc1: float
    head_tc2: float
    head_ohm_um: float     # rhead0 = head_ohm_um / (weff + head_width)
    head_width: float
    length_loss: float     # leff = l - length_loss
    width_loss: float      # weff = w - width_loss
    crowding: float        # width reduction 0.0672 (0.69 - w) below 0.69 um

    def tc1(self, corner):
        return self.tc1_offset + self.tc1_slope * self.sheet[corner]

    def body_temperature_factor(self, corner, temp_c):
        delta = temp_c - self.tnom
        return 1.0 + self.tc1(corner) * delta + self.tc2 * delta ** 2

    def head_temperature_factor(self, temp_c):
        delta = temp_c - self.tnom
        return 1.0 + self.head_tc1 * delta + self.head_tc2 * delta ** 2

    def effective_width(self, w):
        return w - self.width_loss - self.crowding * max(0.69 - w, 0.0)

    def head(self, w, corner="nom"):
        weff = w - self.width_loss
        return self.head_ohm_um / (weff - self.crowding * max(0.69 - w, 0.0) + self.head_width) \
            * self.head_factor[corner]

    def resistance(self, w, l, corner="nom", temp_c=None, flat=False):
        """Two heads and the body; temp_c None is the model's own nominal temperature.

        flat leaves the body's temperature coefficients out, as ngspice 45 does.
        """
        if w not in RES_WIDTHS:
            raise KitError(f"res_xhigh_po width {w} is not one of {RES_WIDTHS}")
        body = self.sheet[corner] * (l - self.length_loss) / self.effective_width(w)
        head = 2.0 * self.head(w, corner)
        if temp_c is not None:
            head *= self.head_temperature_factor(temp_c)
            if not flat:
                body *= self.body_temperature_factor(corner, temp_c)
        return body + head

    def length(self, ohms, w, temp_c):
        """Drawn length of a strip of width w with ohms at nom and temp_c, on 10 nm."""
        body = ohms - 2.0 * self.head(w) * self.head_temperature_factor(temp_c)
        if body <= 0:
            raise KitError(f"{ohms:.4g} ohm is below the heads of a {w} um res_xhigh_po")
        body /= self.body_temperature_factor("nom", temp_c)
        return round(body * self.effective_width(w) / self.sheet["nom"] + self.length_loss, 2)


def resistor():
    path, text = read("models_resistors.spice")
    start = text.find(".subckt  sky130_fd_pr__res_xhigh_po ")
    if start < 0:
        start = text.find(".subckt sky130_fd_pr__res_xhigh_po ")
    end = text.find(".ends sky130_fd_pr__res_xhigh_po", start)
    if start < 0 or end < 0:
        raise KitError(f"{path}: no sky130_fd_pr__res_xhigh_po subcircuit")
    body = text[start:end]

    value = NUMBER
    length_loss, = number(path, body, rf"leff\s*=\s*\{{l\s*-\s*{value}\}}", "leff")
    width_loss, = number(path, body, rf"weff\s*=\s*\{{w\s*-\s*{value}", "weff")
    head_ohm_um, crowding, head_width = number(
        path, body, rf"rhead0\s*=\s*\{{{value}/\(weff-{value}\*max\(0\.69-w,0\)\+{value}\)\}}", "rhead0")
    tc1_offset, tc1_slope, tc2, tnom = number(
        path, body, rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{{value}\s*-\s*{value}\s*\*\s*"
        rf"sw_sky130_fd_pr__res_xhigh_po_rs\}}\s+tc2\s*=\s*{value}\s+tnom\s*=\s*{value}", "resbody tc1, tc2, tnom")
    head_tc1, head_tc2 = number(path, body, rf"^\.model\s+reshead\s+r\s+tc1\s*=\s*{value}\s+tc2\s*=\s*{value}",
                                "reshead tc1, tc2")

    sheet, heads = {}, {}
    for corner in CORNERS:
        name = f"parameters_res_{corner}.spice"
        sheet[corner] = corner_parameter(name, "sw_sky130_fd_pr__res_xhigh_po_rs")
        heads[corner] = corner_parameter(name, "sw_poly_head_res")

    # The kit writes tc1 as -1.47e-3 - 5e-7 rs, so the slope carries the sign.
    return Resistor(sheet=sheet, head_factor=heads, tc1_offset=tc1_offset, tc1_slope=-tc1_slope,
                    tc2=tc2, tnom=tnom, head_tc1=head_tc1, head_tc2=head_tc2,
                    head_ohm_um=head_ohm_um, head_width=head_width, length_loss=length_loss,
                    width_loss=width_loss, crowding=crowding)


# ------------------------------------------------------------------------------
# cap_mim_m3_1
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mim:
    area: dict             # F/um2 at each cap corner
    edge: dict             # um added to w and to l at each cap corner

    def capacitance(self, w, l, corner="nom"):
        return self.area[corner] * (w + self.edge[corner]) * (l + self.edge[corner])

    def side(self, farads):
        """Side of a square plate with farads at nom, on 10 nm."""
        if farads <= 0:
            raise KitError(f"capacitance {farads!r} is not positive")
        return round((farads / self.area["nom"]) ** 0.5 - self.edge["nom"], 2)


def mim():
    path, text = read("models_capacitors.spice")
    if not re.search(r"wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}", text) or \
            not re.search(r"carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc", text):
        raise KitError(f"{path}: cap_mim_m3_1 is not the area model w, l plus sw_cap_mim_dw")
    area, edge = {}, {}
    for corner in CORNERS:
        name = f"parameters_cap_{corner}.spice"
        area[corner] = corner_parameter(name, "sw_cap_mim_ca")
        edge[corner] = corner_parameter(name, "sw_cap_mim_dw") * 1e6
    return Mim(area=area, edge=edge)
