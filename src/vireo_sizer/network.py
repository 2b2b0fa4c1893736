# ------------------------------------------------------------------------------
# network.py : scaled CT loop mapped to R and C on sky130A
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np

from . import kit, printed_path, read_toml, root, spec, switches
from .design import DesignError, load as load_description
from .modulator import ctloop
from .modulator.ntf import Ntf, NtfError

BOLTZMANN   = 1.380649e-23
BETA1_MIN   = 0.6
BETA1_AIM   = 0.62           # above the limit by the plates' rounding and the opamp's GBW offset
DESIGN_TEMP = 27.0
TEMPERATURES = (-40.0, 27.0, 125.0)
RES_CORNERS = ("low", "nom", "high")
CAP_CORNERS = ("low", "nom", "high")
BITS        = 4
CODES       = 2 ** BITS
SWITCH_RC   = 1 / 20         # Ron times the MSB capacitance, as a share of Ts
GAMMA       = 2.0 / 3.0      # channel noise factor of the DAC's unit devices
CAP_SIDE_MAX = 30.0          # um, largest MIM plate drawn as one piece
CAP_SIDE_MIN = 2.0
WIDTH_R1    = 1.41
HEAD_SHARE  = 0.01
TRACKING_LIMIT = 0.15        # LSB; see check_table
DIFFUSION   = switches.DIFFUSION
OPAMP_FIGURES = "cells/opamp/figures.toml"
OPAMP_DESCRIPTION = "cells/opamp/opamp.toml"
HOLD_ROLE   = "input hold"


class NetworkError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def opamp_figures(path=None):
    path = root() / (path or OPAMP_FIGURES)
    data = read_toml(path, NetworkError, "the opamp's figures")
    try:
        figures = {"input_noise_v": float(data["input_noise_nv"]) * 1e-9,
                   "input_cap_f": float(data["input_cap_ff"]) * 1e-15,
                   "gbw_hz": float(data["gbw_mhz"]) * 1e6}
    except (KeyError, TypeError, ValueError) as error:
        raise NetworkError(f"{path}: missing or garbled figure: {error}") from error
    if min(figures.values()) <= 0:
        raise NetworkError(f"{path}: figures must be positive")
    return figures


def loop_inputs(record, ntf_record, where):
    """Scaled loop, volts per unit, the MSA input peak and the NTF from the earlier stages."""
    try:
        scaled = ctloop.CiffLoop.from_dict(record["scaled"])
        input_peak = float(record["first_integrator_estimate"]["input_peak_v"])
        ntf = Ntf.from_dict(ntf_record["ntf"])
    except (KeyError, TypeError, ValueError, AttributeError, ctloop.CtLoopError, NtfError) as error:
        raise NetworkError(f"{where}: loop record is incomplete or garbled: {error}") from error
    if scaled.order != 4:
        raise NetworkError(f"{where}: the network maps a 4th-order loop, the record holds order {scaled.order}")
    if not input_peak > 0 or not scaled.volts_per_unit > 0:
        raise NetworkError(f"{where}: input peak and volts per unit must be positive")
    if np.any(scaled.c <= 0) or np.any(scaled.g <= 0) or np.any(scaled.a <= 0) or scaled.b1 <= 0:
        raise NetworkError(f"{where}: every coefficient of a working loop is positive")
    return scaled, input_peak, ntf


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

@dataclass
class Budget:
    total: float                 # V^2 in band, input-referred, differential
    shares: dict
    temperature_k: float
    signal: float

    def allowed(self, name):
        return self.shares[name] * self.total


def budget(noise, input_peak):
    signal = input_peak ** 2 / 2.0
    total = signal / 10.0 ** ((noise["sndr_db"] + noise["margin_db"]) / 10.0)
    shares = {name: noise[f"{name}_share"] for name in ("r1", "dac", "opamp", "second")}
    return Budget(total=total, shares=shares, temperature_k=noise["temperature_c"] + 273.15,
                  signal=signal)


def r1_noise(r1, kt, band):
    return 8.0 * kt * r1 * band


def dac_noise(r1, kt, band, units, gm_id, volts_per_unit):
    """Complementary DAC: each side carries `units` unit devices of kappa / (2 R1)."""
    return 4.0 * kt * GAMMA * units * gm_id * volts_per_unit * r1 * band


def reference_noise(r1, kt, volts_per_unit, corner_hz, signal):
    """The DAC reference strip (R1 across kappa/2), filtered at corner_hz well below the band.

    Its relative noise scales every unit alike, so it rides on the DAC's output; below
    corner_hz it mixes the signal into the band only, with the filter's noise bandwidth.
    """
    relative = 4.0 * kt * r1 / (volts_per_unit / 2.0) ** 2
    return relative * math.pi / 2.0 * corner_hz * signal


def opamp_noise(density, band, r1, c1, cvg, g_over_b):
    gain = (1.0 + g_over_b) ** 2 + (2 * math.pi * band * r1 * (c1 + cvg)) ** 2 / 3.0
    return density ** 2 * band * gain


def second_noise(density, kt, band, r2, b1_scaled, fs):
    """R2 and the second opamp referred through the first integrator, |G1| = b1 fs / w."""
    lift = (2 * math.pi / (b1_scaled * fs)) ** 2 * band ** 3 / 3.0
    return (8.0 * kt * r2 + density ** 2) * lift


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def strip(resistor, ohms, width):
    return {"model": f"sky130_fd_pr__res_xhigh_po_{str(width).replace('.', 'p')}", "w": width,
            "l": resistor.length(ohms, width, DESIGN_TEMP), "ohm": ohms}


def strip_width(resistor, ohms):
    """Narrowest strip whose heads stay under HEAD_SHARE of it, since the heads drift apart from the body."""
    for width in kit.RES_WIDTHS:
        if 2.0 * resistor.head(width) <= HEAD_SHARE * ohms:
            return width
    return kit.RES_WIDTHS[-1]


@dataclass
class Bank:
    """A capacitor of a fixed part and a binary bank, built of one square plate.

    Bit i switches 2^i LSBs, each LSB `lsb` plates. The fixed part is `full` plates
    and, for the rest, one smaller plate `fraction` (or none).
    """
    design: float                    # farads at nom, units LSBs
    units: float
    plate: dict
    lsb: int
    full: int
    fraction: dict | None = None
    offset: float = 0.0              # farads the opamp's finite GBW adds in the loop's eyes


def square(mim, farads):
    side = mim.side(farads)
    if side < CAP_SIDE_MIN:
        raise NetworkError(f"{farads * 1e15:.3g} fF needs a MIM plate of {side} um, below {CAP_SIDE_MIN} um")
    if side > CAP_SIDE_MAX:
        raise NetworkError(f"{farads * 1e15:.3g} fF needs a MIM plate of {side} um, above {CAP_SIDE_MAX} um")
    return {"model": "sky130_fd_pr__cap_mim_m3_1", "w": side, "l": side}


def plates(mim, farads):
    """Equal square plates in parallel, each at most CAP_SIDE_MAX on a side."""
    count = max(1, math.ceil(farads / mim.capacitance(CAP_SIDE_MAX, CAP_SIDE_MAX)))
    return square(mim, farads / count) | {"m": count}


def plate_farads(mim, plate, corner="nom"):
    return mim.capacitance(plate["w"], plate["l"], corner) if plate else 0.0


def bank(mim, plate, lsb, units, fixed, offset=0.0):
    """Bank of `lsb` plates per LSB and `fixed` LSBs of fixed part, less `offset` farads.

    A rest under the least plate is dropped.
    """
    unit = plate_farads(mim, plate)
    whole = fixed * lsb - offset / unit
    full = int(math.floor(whole))
    rest = (whole - full) * unit
    fraction = square(mim, rest) if rest >= mim.capacitance(CAP_SIDE_MIN, CAP_SIDE_MIN) else None

    # The design value is the bank at the exact nominal code, as drawn, so that a
    # dropped rest moves the resistor that pairs with it and not the code
    design = full * unit + plate_farads(mim, fraction) + offset + (units - fixed) * lsb * unit
    return Bank(design=design, units=units, plate=plate, lsb=lsb, full=full, fraction=fraction, offset=offset)


def bank_capacitance(mim, part, code, corner, drawn=False):
    """Capacitance at a code; drawn leaves out the opamp's GBW offset, which only the loop sees."""
    value = (part.full + code * part.lsb) * plate_farads(mim, part.plate, corner) \
        + plate_farads(mim, part.fraction, corner)
    return value if drawn else value + part.offset


# ------------------------------------------------------------------------------
# Trim range
# ------------------------------------------------------------------------------

def spread(resistor, mim, width, length, cap_side):
    """Largest and least R C over the corners and temperatures, against res and cap nom at 27 C."""
    design = resistor.resistance(width, length, "nom", DESIGN_TEMP) * mim.capacitance(cap_side, cap_side)
    products = [resistor.resistance(width, length, res, temp) * mim.capacitance(cap_side, cap_side, cap)
                for res in RES_CORNERS for cap in CAP_CORNERS for temp in TEMPERATURES]
    return min(products) / design, max(products) / design


def trim_units(low, high):
    """Bank in units of the design value: the extremes land on codes 0 and 15."""
    units = (CODES - 1) / (1.0 / low - 1.0 / high)
    return units, units / high


# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------

def scaled_by(loop, k):
    """The loop with its first state scaled down by k: b1, c1, g1 over k, c2 and a1 times k."""
    a = loop.a.copy()
    c = loop.c.copy()
    g = loop.g.copy()
    a[1] *= k
    c[0] /= k
    c[1] *= k
    g[0] /= k
    return replace(loop, a=a, b1=loop.b1 / k, c=c, g=g)


@dataclass
class Choice:
    k: float
    r1: float
    c1: float
    cvg: float
    beta1: float
    beta_sum: float
    limits: dict
    lowered: bool
    k_max: float


@dataclass
class Banks:
    """What one code means for every bank: the trim range, the plates' cap corners, the switches.

    A bank of design value C is fixed + code LSBs, C / units each. Bit i's switch is
    2^i LSB switches wide, each sized so that Ron times its capacitance at cap high
    stays under SWITCH_RC Ts at the slower of ss_hot and ss_cold. An on switch puts
    its channel and both junctions on the virtual ground, an off one its one junction.
    """
    units: float
    fixed: float
    high: float
    low: float
    switch: dict
    fs: float

    @property
    def nominal_code(self):
        return int(round(self.units - self.fixed))

    def lsb_width(self, capacitor):
        ohm_um = max(self.switch["ron_ohm_um"].values())
        return ohm_um * capacitor / self.units * self.high * self.fs / SWITCH_RC

    def switch_capacitance(self, capacitor, code):
        width = self.lsb_width(capacitor)
        return width * (code * self.switch["con_f_per_um"] + (CODES - 1 - code) * self.switch["coff_f_per_um"])

    def capacitance(self, capacitor, code, corner="nom"):
        factor = {"nom": 1.0, "high": self.high, "low": self.low}[corner]
        return capacitor * (self.fixed + code) / self.units * factor


def choose(loop, values, figures, banks, network, budget_, r1_bound):
    fs = values["fs_hz"]
    cin = figures["input_cap_f"]
    dac_cap = network["dac_output_ff"] * 1e-15
    code = banks.nominal_code

    def cvg(c1, at=code):
        return cin + dac_cap + banks.switch_capacitance(c1, at)

    # beta1 at the nominal code at its aim; C1 there is ratio C1, Cvg linear in C1
    ratio = (banks.fixed + code) / banks.units
    slope = banks.switch_capacitance(1.0, code)
    # Switches whose capacitance grows as fast as C1 can hold beta1 under its aim at
    # any C1; C1 is then taken at four times the rest of Cvg, and the check of the
    # drawn beta1 reports the miss.
    room = ratio * (1.0 - BETA1_AIM) - BETA1_AIM * slope
    c1_min = BETA1_AIM * (cin + dac_cap) / room if room > 0 else 4.0 * (cin + dac_cap)

    # Summing opamp: beta_sum GBW at least the loop's need at the least beta_sum. Code 0
    # at cap high holds C4 smallest against the opamp's input, code 15 at cap low puts
    # every switch's channel on the node
    c4 = network["c4_f"]
    beta_sum_min = network["summing_unity_hz"] / network["summing_gbw_hz"]
    input_sum = network["summing_input_ff"] * 1e-15
    bounds = []
    for at, corner in ((0, "high"), (code, "nom"), (CODES - 1, "low")):
        c4_code = banks.capacitance(c4, at, corner)
        spread = banks.capacitance(1.0, at, corner) + banks.switch_capacitance(1.0, at)
        paths = (c4_code / beta_sum_min - input_sum) / (spread * c4)
        bounds.append((paths - 1.0 - loop.a[0] - loop.a[2] - loop.a[3]) / loop.a[1])
    k_sum = min(bounds)

    # Second integrator's referred noise inside its share
    kt = BOLTZMANN * budget_.temperature_k
    band = values["band_hz"]

    def second(k):
        return second_noise(figures["input_noise_v"], kt, band, network["r2_ohm"], loop.b1 / k, fs)

    k_noise = _largest(lambda k: second(k) <= budget_.allowed("second"))
    # With no k of at least 1 left, k = 1 is mapped all the same, and the summing
    # opamp's check of the drawn parts reports the miss.
    k_max = max(min(k_sum, k_noise), 1.0)
    limits = {"k_summing": k_sum, "k_second_noise": k_noise}

    k_needed = c1_min * loop.b1 * r1_bound * fs
    lowered = k_needed > k_max
    if lowered:
        k = k_max
        r1 = k / (c1_min * loop.b1 * fs)
    else:
        k = max(1.0, k_needed)
        r1 = r1_bound
    c1 = k / (loop.b1 * r1 * fs)
    limits["k_beta1"] = k_needed
    cvg1 = cvg(c1)
    weights = (loop.a[0], k * loop.a[1], loop.a[2], loop.a[3])
    beta_sum = min(summing_beta(c4, weights, input_sum, banks, at, corner)
                   for at, corner in ((0, "high"), (code, "nom"), (CODES - 1, "low")))
    return Choice(k=k, r1=r1, c1=c1, cvg=cvg1, beta1=ratio * c1 / (ratio * c1 + cvg1), beta_sum=beta_sum,
                  limits=limits, lowered=lowered, k_max=k_max)


def summing_beta(c4, weights, input_sum, banks, code=0, corner="high"):
    """The summing opamp's feedback factor, C4 against C4, the a capacitors, its input and the switches."""
    total = c4 * (1.0 + sum(weights))
    c4_code = banks.capacitance(c4, code, corner)
    return c4_code / (banks.capacitance(total, code, corner) + input_sum + banks.switch_capacitance(total, code))


def _largest(holds, low=1e-3, high=1e4, steps=200):
    """Largest k in [low, high] for which holds(k), for a condition that fails above some k."""
    if not holds(low):
        return 0.0
    if holds(high):
        return high
    for _ in range(steps):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if holds(middle) else (low, middle)
    return low


# ------------------------------------------------------------------------------
# Components
# ------------------------------------------------------------------------------

def common_plate(mim, c1_lsb, least_lsb):
    """The one plate of the integrators' capacitors: C1's LSB in whole plates, none above the least LSB."""
    return square(mim, c1_lsb / math.ceil(c1_lsb / least_lsb - 1e-9))


def plates_per_lsb(lsb, plate_farad, upward=False):
    count = lsb / plate_farad
    return max(1, math.ceil(count - 1e-9) if upward else round(count))


def components(loop, choice, values, network, figures, resistor, mim, units, fixed, plate):
    """Every R and C of the four integrators, the DAC and the summation, as kit devices.

    The integrators' capacitors are arrays of one plate, so their R C products track
    over the cap corners and one code serves them all. The resistors follow from the
    capacitors as drawn, so every coefficient is kept exactly.
    """
    fs = values["fs_hz"]
    kappa = loop.volts_per_unit
    b1, c = loop.b1, loop.c
    g1, g2 = loop.g
    a0, a1, a2, a3, a4 = loop.a
    unit = plate_farads(mim, plate)

    # C1 and C4 round up, so beta1 and the summing opamp's feedback factor stay at
    # least at their aims; the others to the nearest plate
    wanted = {"integrator1": choice.c1, "integrator2": 1.0 / (c[1] * network["r2_ohm"] * fs),
              "integrator3": network["c3_f"], "integrator4": network["c4_f"]}
    upward = ("integrator1", "integrator4")
    banks = {name: bank(mim, plate, plates_per_lsb(value / units, unit, name in upward), units, fixed)
             for name, value in wanted.items()}

    # The first opamp's finite GBW acts as 1/(R1 wGBW) more capacitance at every code,
    # so the fixed part of C1 is drawn that much smaller.
    first = banks["integrator1"]
    offset = first.design * b1 * fs / (2 * math.pi * figures["gbw_hz"])
    banks["integrator1"] = bank(mim, plate, first.lsb, units, fixed, offset)
    c1, c2, c3, c4 = (banks[f"integrator{i}"].design for i in range(1, 5))
    r1 = 1.0 / (b1 * c1 * fs)
    r1_width = max(WIDTH_R1, strip_width(resistor, r1))

    def coefficient_resistor(coefficient, capacitor, width=None):
        ohms = 1.0 / (coefficient * capacitor * fs)
        return strip(resistor, ohms, width or strip_width(resistor, ohms))

    # A summation bank has a plate of its own, one per LSB, so its ratio to C4 drifts by
    # the plates' edges over the cap corners (printed by the stage)
    def summing(weight):
        lsb = weight * c4 / units
        return bank(mim, square(mim, lsb), 1, units, fixed)

    # Resonator g2 from the summed output y = a4 x4 + a1 x1 + a2 x2 + a3 x3 - a0 d: it
    # carries g2/a4 of y, and the summed terms it brings into integrator 3 are taken off
    # there, so integrator 3 sees -g2 x4 alone.
    g2_y = g2 / a4
    return {
        "integrator1": {
            "r_in": strip(resistor, r1, r1_width),
            "c": banks["integrator1"],
            "r_g1": coefficient_resistor(g1, c1),
        },
        "integrator2": {
            "r_in": coefficient_resistor(c[1], c2),
            "c": banks["integrator2"],
        },
        "integrator3": {
            "r_in": coefficient_resistor(c[2] + g2_y * a2, c3),
            "c": banks["integrator3"],
            "r_g2": coefficient_resistor(g2_y, c3),
            "r_x1": coefficient_resistor(g2_y * a1, c3),
            "r_x3": coefficient_resistor(g2_y * a3, c3),
            "dac_unit_a": g2_y * a0 * kappa * c3 * fs / 2.0,
            "dac_reference_ratio": g2_y * a0 * c3 * r1 * fs,
        },
        "integrator4": {
            "r_in": coefficient_resistor(a4 * c[3], c4),
            "c": banks["integrator4"],
        },
        "summation": {f"a{index}": summing(weight) for index, weight in ((0, a0), (1, a1), (2, a2), (3, a3))},
        "dac": {
            "unit_a": kappa / (2.0 * r1),
            "full_scale_a": (values["levels"] - 1) * kappa / (2.0 * r1),
            "reference": strip(resistor, r1, r1_width),
            "reference_v": kappa / 2.0,
        },
    }


def realized_rates(parts, resistor, mim, code, fs, res="nom", cap="nom", temp=DESIGN_TEMP):
    """Each path's coefficient from the drawn strips and plates, at one corner and code."""
    def ohms(item):
        return resistor.resistance(item["w"], item["l"], res, temp)

    def farads(part):
        return bank_capacitance(mim, part, code, cap)

    def rate(item, part):
        return 1.0 / (ohms(item) * farads(part) * fs)

    one, two, three, four = (parts[f"integrator{i}"] for i in range(1, 5))
    c4 = farads(four["c"])
    return {
        "b1": rate(one["r_in"], one["c"]),
        "c1": 1.0 / (ohms(parts["dac"]["reference"]) * farads(one["c"]) * fs),
        "g1": rate(one["r_g1"], one["c"]),
        "c2": rate(two["r_in"], two["c"]),
        "c3 + a2 g2/a4": rate(three["r_in"], three["c"]),
        "g2/a4": rate(three["r_g2"], three["c"]),
        "a1 g2/a4": rate(three["r_x1"], three["c"]),
        "a3 g2/a4": rate(three["r_x3"], three["c"]),
        "a4 c4": rate(four["r_in"], four["c"]),
        "a0 g2/a4": three["dac_reference_ratio"] / (ohms(parts["dac"]["reference"]) * farads(three["c"]) * fs),
        **{name: farads(part) / c4 for name, part in parts["summation"].items()},
    }


def intended_rates(loop):
    a0, a1, a2, a3, a4 = loop.a
    g1, g2 = loop.g
    g2_y = g2 / a4
    return {"b1": loop.b1, "c1": loop.c[0], "g1": g1, "c2": loop.c[1], "c3 + a2 g2/a4": loop.c[2] + g2_y * a2,
            "g2/a4": g2_y, "a1 g2/a4": g2_y * a1, "a3 g2/a4": g2_y * a3, "a4 c4": a4 * loop.c[3],
            "a0 g2/a4": g2_y * a0,
            "a0": a0, "a1": a1, "a2": a2, "a3": a3}


DRAWN_SNDR_LIMIT_DB = 1.0


def drawn_loop(final, realized):
    """The CIFF loop whose coefficients are the drawn paths, the g2 side paths taken as cancelling."""
    a4 = final.a[4]
    g2 = realized["g2/a4"] * a4
    c3 = realized["c3 + a2 g2/a4"] - realized["a2"] * realized["g2/a4"]
    return replace(final, a=np.array([realized["a0"], realized["a1"], realized["a2"], realized["a3"], a4]),
                   b1=realized["b1"],
                   c=np.array([realized["c1"], realized["c2"], c3, realized["a4 c4"] / a4]),
                   g=np.array([realized["g1"], g2]))


def loop_sndr(loop, levels, osr, dbfs, points=4096):
    """SNDR of a CT loop at one amplitude over the DT sweep's phases; None when a run is unstable."""
    from .modulator import dtloop, sndr

    tone = sndr.tone_bin(points, osr)
    amplitude = float(dtloop.dbfs_to_amplitude(dbfs, levels))
    values = []
    for phase in dtloop.phases(dtloop.PHASES):
        run = ctloop.simulate(loop, amplitude, tone, points, levels, substeps=1, settle=points // 16, phase=phase)
        if not run.stable:
            return None
        values.append(sndr.measure(run.v, osr, tone, points))
    return sndr.combine(values)


def realized_error(realized, intended):
    """Largest relative error of a drawn path against its coefficient, and the path's name."""
    missing = set(intended) ^ set(realized)
    if missing:
        raise NetworkError(f"paths {sorted(missing)} are not on both sides of the comparison")
    errors = {name: realized[name] / intended[name] - 1.0 for name in intended}
    name = max(errors, key=lambda key: abs(errors[key]))
    return errors[name], name


# ------------------------------------------------------------------------------
# Trim table
# ------------------------------------------------------------------------------

def trim_entry(resistor, mim, part, r_in, res, cap, temp, flat=False):
    """Code that brings 1/(R C fs) nearest its design value, and its error in LSB."""
    target = r_in["ohm"] * part.design
    ohms = resistor.resistance(r_in["w"], r_in["l"], res, temp, flat=flat)
    ohms_design = resistor.resistance(r_in["w"], r_in["l"], "nom", DESIGN_TEMP, flat=flat)
    # The strip was sized for r_in["ohm"] at nom and tnom; its drift is a ratio.
    ohms = r_in["ohm"] * ohms / ohms_design
    unit = bank_capacitance(mim, part, 1, cap) - bank_capacitance(mim, part, 0, cap)
    exact = (target / ohms - bank_capacitance(mim, part, 0, cap)) / unit
    code = int(min(max(round(exact), 0), CODES - 1))
    return {"res": res, "cap": cap, "temp_c": temp, "code": code, "exact": exact,
            "error_lsb": exact - code}


def trim_table(resistor, mim, parts, flat=False):
    entries = []
    for res in RES_CORNERS:
        for cap in CAP_CORNERS:
            for temp in TEMPERATURES:
                entry = trim_entry(resistor, mim, parts["integrator1"]["c"], parts["integrator1"]["r_in"],
                                   res, cap, temp, flat)
                worst, tracking = entry["error_lsb"], 0.0
                for name in ("integrator2", "integrator3", "integrator4"):
                    part = parts[name]
                    other = trim_entry(resistor, mim, part["c"], part["r_in"], res, cap, temp, flat)
                    worst = worst_error(worst, other["exact"] - entry["code"])
                    tracking = worst_error(tracking, other["exact"] - entry["exact"])
                entry["worst_error_lsb"] = worst
                entry["tracking_lsb"] = tracking
                entries.append(entry)
    return entries


def check_beta1(c1, cvg, where=""):
    """beta1 = C1 / (C1 + Cvg), refused under BETA1_MIN."""
    if not (c1 > 0 and cvg >= 0):
        raise NetworkError(f"{where}: C1 {c1!r} and Cvg {cvg!r} must be positive")
    beta = c1 / (c1 + cvg)
    if beta < BETA1_MIN:
        raise NetworkError(f"{where}: beta1 = {beta:.4f} with C1 {c1 * 1e12:.4f} pF and Cvg "
                           f"{cvg * 1e12:.4f} pF is under {BETA1_MIN}")
    return beta


def forced_corners(resistor, strip_, table):
    """The table's extreme codes with their corners, and the length scale that gives ngspice's
    flat strip the kit's resistance at that temperature."""
    forced = {}
    for code in (0, CODES - 1):
        entries = [entry for entry in table if entry["code"] == code]
        if not entries:
            continue
        entry = min(entries, key=lambda item: abs(item["exact"] - code))
        kit_ohms = resistor.resistance(strip_["w"], strip_["l"], entry["res"], entry["temp_c"])
        flat_ohms = resistor.resistance(strip_["w"], strip_["l"], entry["res"], entry["temp_c"], flat=True)
        forced[str(code)] = {"res": entry["res"], "cap": entry["cap"], "temp_c": entry["temp_c"],
                             "res_scale": kit_ohms / flat_ohms}
    return forced


def worst_error(first, second):
    return first if abs(first) >= abs(second) else second


def check_table(entries, limit=0.5):
    """Every entry within `limit` LSB of its design value, and inside the code range.

    The later integrators take C1's code, so their R C products must track R1 C1's
    within TRACKING_LIMIT. Arrays of one plate track over the cap corners, strips of
    other widths drift apart by their heads, and C1's GBW offset does not scale with
    the cap corner (0.08 LSB at cap high in the receiver case).
    """
    problems = []
    for entry in entries:
        where = f"res {entry['res']}, cap {entry['cap']}, {entry['temp_c']:g} C"
        if not -0.5 <= entry["exact"] <= CODES - 0.5:
            problems.append(f"{where}: needs code {entry['exact']:.2f}, outside 0 to {CODES - 1}")
        elif abs(entry["error_lsb"]) > limit:
            problems.append(f"{where}: code {entry['code']} leaves {entry['error_lsb']:+.3f} LSB")
        elif abs(entry.get("tracking_lsb", 0.0)) > TRACKING_LIMIT:
            problems.append(f"{where}: a later integrator's R C is {entry['tracking_lsb']:+.3f} LSB "
                            f"from R1 C1's, more than {TRACKING_LIMIT}")
    return problems


# ------------------------------------------------------------------------------
# Load rule
# ------------------------------------------------------------------------------

RULE_NUMBERS = ("beta1_aim", "ratio", "switch_slope", "c1_floor_f", "r1_bound_ohm", "k_max", "b1_unscaled",
                "fs_hz", "rounding", "gbw_offset", "k", "a1_design_f", "summing_rest_design_f")
ENTRY_NUMBERS = ("c1", "switches", "a1_f", "summing_rest_f")
HOLD_NUMBERS  = ("w", "l", "nf", "m")


def input_holds(path=None):
    """The opamp's input holds, each on the virtual ground that its pins reach."""
    path = root() / (path or OPAMP_DESCRIPTION)
    try:
        description = load_description(path)
    except DesignError as error:
        raise NetworkError(str(error)) from error
    holds = []
    for device in description.devices:
        if device.role != HOLD_ROLE:
            continue
        node = next((net for net in device.pins.values() if net in ("inp", "inn")), None)
        if node is None:
            raise NetworkError(f"{path}: {HOLD_ROLE} {device.name} reaches neither inp nor inn")
        holds.append({"name": device.name, "node": node, "model": device.model, "w": device.w, "l": device.l,
                      "nf": device.nf, "m": device.m})
    if not holds:
        raise NetworkError(f"{path}: no device has the role '{HOLD_ROLE}'")
    return holds


def load_rule(loop, choice, chosen_c1, banks, parts, network, r1_bound, mim, holds):
    """The first opamp's load as a rule of its input capacitance, for network.json.

    Capacitors of the first integrator are per farad of the design C1; the
    summing node's are in farads at the design k.
    """
    first = parts["integrator1"]["c"]
    summing = parts["summation"]
    others = [parts["integrator4"]["c"]] + [summing[name] for name in ("a0", "a2", "a3")]
    input_sum = network["summing_input_ff"] * 1e-15
    code = banks.nominal_code

    entries = []
    for at in (0, code, CODES - 1):
        for cap in CAP_CORNERS:
            rest = sum(bank_capacitance(mim, part, at, cap, drawn=True) for part in others)
            entries.append({"code": at, "cap": cap,
                            "c1": bank_capacitance(mim, first, at, cap, drawn=True) / first.design,
                            "switches": banks.switch_capacitance(1.0, at),
                            "a1_f": bank_capacitance(mim, summing["a1"], at, cap, drawn=True),
                            "summing_rest_f": rest + input_sum})

    return {
        "beta1_aim": BETA1_AIM,
        "nominal_code": code,
        "ratio": (banks.fixed + code) / banks.units,
        "switch_slope": banks.switch_capacitance(1.0, code),
        "dac_output_f": network["dac_output_ff"] * 1e-15,
        "c1_floor_f": 1.0 / (loop.b1 * r1_bound * banks.fs),
        "r1_bound_ohm": r1_bound,
        "k_max": choice.k_max,
        "b1_unscaled": loop.b1,
        "fs_hz": banks.fs,
        "rounding": first.design / chosen_c1,
        "gbw_offset": first.offset / first.design,
        "k": choice.k,
        "a1_design_f": summing["a1"].design,
        "summing_rest_design_f": sum(part.design for part in others),
        "r2": parts["integrator2"]["r_in"],
        "r_x1": parts["integrator3"]["r_x1"],
        "holds": holds,
        "entries": entries,
    }


def rule_number(table, key, where="", zero=False):
    try:
        value = table[key]
    except (KeyError, TypeError, IndexError) as error:
        raise NetworkError(f"load rule: missing '{key}'{where}") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or (value == 0 and not zero):
        raise NetworkError(f"load rule: '{key}'{where} is {value!r}, not a {'' if zero else 'positive '}number")
    return float(value)


def rule_code(table, key, where=""):
    try:
        value = table[key]
    except (KeyError, TypeError, IndexError) as error:
        raise NetworkError(f"load rule: missing '{key}'{where}") from error
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
        raise NetworkError(f"load rule: '{key}'{where} is {value!r}, not a code from 0 to {CODES - 1}")
    return value


def rule_list(rule, key):
    value = rule.get(key) if isinstance(rule, dict) else None
    if not isinstance(value, list) or not value or not all(isinstance(item, dict) for item in value):
        raise NetworkError(f"load rule: '{key}' is missing or not a list of tables")
    return value


def load_for(rule, cin_f):
    """The first opamp's load at an input capacitance of cin_f per side, from a load rule.

    C1 is the least that holds beta1 at its aim at the nominal code, or the floor
    that R1's noise bound sets, with the plates' rounding of the design. k, and
    with it the a1 bank and r_x1, follows as in the mapping. The input holds are
    passed through, since their capacitance is the opamp's.
    """
    if isinstance(cin_f, bool) or not isinstance(cin_f, (int, float)) or not math.isfinite(cin_f) or cin_f <= 0:
        raise NetworkError(f"the opamp's input capacitance {cin_f!r} is not a positive number of farads")
    value = {key: rule_number(rule, key) for key in RULE_NUMBERS}
    dac = rule_number(rule, "dac_output_f", zero=True)
    nominal = rule_code(rule, "nominal_code")
    r2 = rule_number(rule.get("r2"), "ohm", " of r2")
    r_x1 = rule_number(rule.get("r_x1"), "ohm", " of r_x1")
    holds = rule_list(rule, "holds")
    for index, hold in enumerate(holds):
        where = f" of hold {index}"
        if not isinstance(hold.get("model"), str):
            raise NetworkError(f"load rule: missing 'model'{where}")
        for key in HOLD_NUMBERS:
            rule_number(hold, key, where)
    entries = rule_list(rule, "entries")
    for index, entry in enumerate(entries):
        where = f" of entry {index}"
        rule_code(entry, "code", where)
        if entry.get("cap") not in CAP_CORNERS:
            raise NetworkError(f"load rule: 'cap'{where} is {entry.get('cap')!r}, not one of {CAP_CORNERS}")
        for key in ENTRY_NUMBERS:
            rule_number(entry, key, where)

    # C1 from beta1 at the nominal code, as choose sets it
    aim, ratio, slope = value["beta1_aim"], value["ratio"], value["switch_slope"]
    fixed = cin_f + dac
    room = ratio * (1.0 - aim) - aim * slope
    least = aim * fixed / room if room > 0 else 4.0 * fixed
    b1_fs = value["b1_unscaled"] * value["fs_hz"]
    k_needed = least * b1_fs * value["r1_bound_ohm"]
    lowered = k_needed > value["k_max"]
    k = value["k_max"] if lowered else max(1.0, k_needed)
    # The design's rounding to whole plates is kept at every Cin
    c1 = max(least, value["c1_floor_f"]) * value["rounding"]
    r1 = k / (b1_fs * c1)

    # The summing node's a1 bank and r_x1 carry the first state's scale
    stretch = k / value["k"]
    summing_design = value["summing_rest_design_f"] + value["a1_design_f"] * stretch
    loads = []
    for entry in entries:
        a1 = entry["a1_f"] * stretch
        rest = entry["summing_rest_f"] + entry["switches"] * summing_design
        loads.append({"code": entry["code"], "cap": entry["cap"], "c1_f": entry["c1"] * c1,
                      "virtual_ground_f": dac + entry["switches"] * c1,
                      "a1_series_f": a1 * rest / (a1 + rest), "r2_ohm": r2, "r_x1_ohm": r_x1 / stretch})

    at_nominal = next((item for item in loads if item["code"] == nominal and item["cap"] == "nom"), None)
    if at_nominal is None:
        raise NetworkError(f"load rule: 'entries' hold no entry at the nominal code {nominal}, cap nom")
    beta1 = at_nominal["c1_f"] / (at_nominal["c1_f"] + cin_f + at_nominal["virtual_ground_f"])
    return {"c1_f": c1, "r1_ohm": r1, "k": k, "lowered": lowered, "cvg_f": fixed + slope * c1,
            "beta1_nominal_code": beta1, "holds": [dict(hold) for hold in holds], "entries": loads}


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def design(spec_data, record, ntf_record, where, figures=None, switch=None, holds=None):
    """The whole mapping, as a dict for network.json.

    Inputs that can't be mapped raise NetworkError. A mapping that misses one of its
    checks is returned with the misses listed under "unmet", so that it can be printed.
    """
    values = spec.modulator_values(spec_data)
    noise = spec_data["noise"]
    network = spec_data["loop_filter"]
    loop, input_peak, ntf = loop_inputs(record, ntf_record, where)
    figures = figures or opamp_figures()
    switch = switch or switches.load()
    holds = holds or input_holds()
    resistor, mim = kit.resistor(), kit.mim()
    fs, band = values["fs_hz"], values["band_hz"]
    kt = BOLTZMANN * (noise["temperature_c"] + 273.15)
    units_per_cell = values["levels"] - 1

    # R1 from the noise budget
    split = budget(noise, input_peak)
    r1_from_r1 = split.allowed("r1") / r1_noise(1.0, kt, band)
    r1_from_dac = split.allowed("dac") / (
        dac_noise(1.0, kt, band, units_per_cell, noise["dac_gm_id"], loop.volts_per_unit)
        + reference_noise(1.0, kt, loop.volts_per_unit, noise["dac_reference_hz"], split.signal))
    r1_bound = min(r1_from_r1, r1_from_dac)

    # k and R1 against beta1 and the summing opamp, and the trim range of the plate
    # that builds the integrators' capacitors; the plate's edge sets part of the spread
    side = 20.0
    for _ in range(6):
        low, high = spread(resistor, mim, WIDTH_R1, 30.0, side)
        units, fixed = trim_units(low, high)
        banks = Banks(units=units, fixed=fixed, switch=switch, fs=fs,
                      high=mim.capacitance(side, side, "high") / mim.capacitance(side, side),
                      low=mim.capacitance(side, side, "low") / mim.capacitance(side, side))
        choice = choose(loop, values, figures, banks, network, split, r1_bound)
        final = scaled_by(loop, choice.k)
        lsbs = [choice.c1 / units, 1.0 / (final.c[1] * network["r2_ohm"] * fs) / units,
                network["c3_f"] / units, network["c4_f"] / units]
        plate = common_plate(mim, lsbs[0], min(lsbs))
        if abs(plate["w"] - side) < 0.005:
            break
        side = plate["w"]

    # Components as drawn, then R1, C1 and Cvg from them
    parts = components(final, choice, values, network, figures, resistor, mim, units, fixed, plate)
    dac_cap = network["dac_output_ff"] * 1e-15
    input_sum = network["summing_input_ff"] * 1e-15
    chosen_c1 = choice.c1
    choice.r1 = parts["integrator1"]["r_in"]["ohm"]
    choice.c1 = parts["integrator1"]["c"].design
    choice.cvg = figures["input_cap_f"] + dac_cap + banks.switch_capacitance(choice.c1, banks.nominal_code)

    # The summing node: C4, the a capacitors and their switches, and its opamp's input
    summing = parts["summation"]
    c4_drawn = parts["integrator4"]["c"].design
    weights = [summing[f"a{index}"].design / c4_drawn for index in range(4)]
    beta_summing = {code: summing_beta(c4_drawn, weights, input_sum, banks, code, corner)
                    for code, corner in ((0, "high"), (banks.nominal_code, "nom"), (CODES - 1, "low"))}
    choice.beta_sum = min(beta_summing.values())

    # Load of the first opamp beyond its own C1: R2 into the second virtual ground,
    # the path r_x1 into the third, and the a1 capacitor into the summing node.
    # That node is the fourth opamp's virtual ground, with C4 as its feedback and
    # R4 from x3; the other summation capacitors go to quiet sources.
    feedback = parts["integrator4"]["c"]
    others = [summing[name] for name in ("a0", "a2", "a3")]
    rest_plate = feedback.plate
    rest_unit = plate_farads(mim, rest_plate)
    rest_fixed = sum(bank_capacitance(mim, part, 0, "nom", drawn=True) for part in others)
    rest_lsb = sum(bank_capacitance(mim, part, 1, "nom") - bank_capacitance(mim, part, 0, "nom") for part in others)

    def switches_of(capacitor):
        return {"model": switch["model"], "w": math.ceil(banks.lsb_width(capacitor) * 100) / 100, "l": switch["l"]}

    load = {"r2": parts["integrator2"]["r_in"], "r_x1": parts["integrator3"]["r_x1"],
            "a1": {"bank": summing["a1"], "switch": switches_of(summing["a1"].design)},
            "c4": {"bank": feedback, "switch": switches_of(feedback.design)},
            "r4": parts["integrator4"]["r_in"],
            "rest": {"plate": rest_plate, "full": int(round(rest_fixed / rest_unit)),
                     "lsb": int(round(rest_lsb / rest_unit)),
                     "switch": switches_of(sum(part.design for part in others)),
                     "design_f": sum(part.design for part in others)},
            "input": plates(mim, input_sum) if input_sum > 0 else None,
            "input_f": input_sum,
            "summing_gbw_hz": network["summing_gbw_hz"]}

    # Noise shares at the final choice
    r2 = parts["integrator2"]["r_in"]["ohm"]
    shares = {
        "r1": r1_noise(choice.r1, kt, band),
        "dac": dac_noise(choice.r1, kt, band, units_per_cell, noise["dac_gm_id"], loop.volts_per_unit)
        + reference_noise(choice.r1, kt, loop.volts_per_unit, noise["dac_reference_hz"], split.signal),
        "opamp": opamp_noise(figures["input_noise_v"], band, choice.r1, choice.c1, choice.cvg,
                             final.g[0] / final.b1),
        "second": second_noise(figures["input_noise_v"], kt, band, r2, final.b1, fs),
    }
    unmet = []
    total = sum(shares.values())
    if total > split.total * (1 + 1e-9):
        unmet.append(f"thermal noise {10 * math.log10(split.signal / total):.2f} dB below the signal misses "
                     f"the budget of {noise['sndr_db'] + noise['margin_db']:.1f} dB")

    # Pulse check on the final coefficients
    pulse = ctloop.pulse_error(final, ntf)
    if pulse >= ctloop.PULSE_LIMIT:
        unmet.append(f"pulse response of the mapped loop misses L1: pulse_error = {pulse:.3e}, "
                     f"limit {ctloop.PULSE_LIMIT:.0e}")

    # Trim switches: the LSB switch of C1's bank, sized at cap high
    ts = 1.0 / fs
    lsb_width = math.ceil(banks.lsb_width(choice.c1) * 100) / 100
    width = 2 ** (BITS - 1) * lsb_width
    msb = {cap: 2 ** (BITS - 1) * banks.capacitance(choice.c1, 1, cap) - 2 ** (BITS - 1) * banks.capacitance(choice.c1, 0, cap)
           for cap in ("nom", "high")}
    switch_rc = {f"{corner}_{cap}": value / width * msb[cap] / ts
                 for corner, value in switch["ron_ohm_um"].items() for cap in msb}
    table = trim_table(resistor, mim, parts)
    simulated = trim_table(resistor, mim, parts, flat=True)
    problems = check_table(table)
    if problems:
        shown = "; ".join(problems[:3])
        more = f"; and {len(problems) - 3} more of {len(table)} entries" if len(problems) > 3 else ""
        unmet.append(f"trim table: {shown}{more}")

    # beta1 with the plates as drawn: at the nominal corner's code against the
    # limit, and at the table's extreme codes for the record
    nominal = next(entry for entry in table
                   if entry["res"] == "nom" and entry["cap"] == "nom" and entry["temp_c"] == DESIGN_TEMP)
    first = parts["integrator1"]["c"]
    fixed_cvg = figures["input_cap_f"] + dac_cap

    def beta1_at(code, cap):
        c1 = bank_capacitance(mim, first, code, cap, drawn=True)
        return c1 / (c1 + fixed_cvg + banks.switch_capacitance(choice.c1, code))

    beta1_codes = {"0": beta1_at(0, "high"), str(nominal["code"]): beta1_at(nominal["code"], "nom"),
                   str(CODES - 1): beta1_at(CODES - 1, "low")}
    c1_drawn = bank_capacitance(mim, first, nominal["code"], "nom", drawn=True)
    cvg_nominal = fixed_cvg + banks.switch_capacitance(choice.c1, nominal["code"])
    try:
        beta1_drawn = check_beta1(c1_drawn, cvg_nominal)
    except NetworkError as error:
        beta1_drawn = c1_drawn / (c1_drawn + cvg_nominal)
        unmet.append(str(error).lstrip(": "))

    # The summing opamp's bound with the parts as drawn, at its least
    if choice.k > choice.limits["k_second_noise"] * (1 + 1e-9):
        unmet.append(f"k = {choice.k:.3f} leaves the second integrator's noise over its share")
    bound = network["summing_unity_hz"] / network["summing_gbw_hz"]
    if choice.beta_sum < bound * (1 - 1e-9):
        unmet.append(f"the summing opamp's feedback factor as drawn is {choice.beta_sum:.4f}, under "
                     f"{bound:.4f} that its GBW needs")

    # Every path as drawn, at the nominal corner's code, within half an LSB of its coefficient
    drawn_error, drawn_path = realized_error(realized_rates(parts, resistor, mim, nominal["code"], fs),
                                             intended_rates(final))
    if abs(drawn_error) > 0.5 / units:
        unmet.append(f"path {drawn_path} as drawn is {drawn_error:+.2%} off its coefficient, more than "
                     f"half an LSB ({0.5 / units:.2%})")

    # The same at the cap corners, at their codes, where plates of other sizes drift apart
    drifts = {}
    for cap in ("low", "high"):
        entry = next(item for item in table
                     if item["res"] == "nom" and item["cap"] == cap and item["temp_c"] == DESIGN_TEMP)
        drifts[cap] = realized_error(realized_rates(parts, resistor, mim, entry["code"], fs, cap=cap),
                                     intended_rates(final))

    # The loop with its drawn coefficients against the ideal one, at the MSA
    realized = realized_rates(parts, resistor, mim, nominal["code"], fs)
    try:
        msa = float(record["msa_dbfs"])
    except (KeyError, TypeError, ValueError) as error:
        raise NetworkError(f"{where}: loop record has no MSA: {error}") from error
    ideal_sndr = loop_sndr(final, values["levels"], values["osr"], msa)
    drawn_sndr = loop_sndr(drawn_loop(final, realized), values["levels"], values["osr"], msa)
    if ideal_sndr is None or drawn_sndr is None:
        unmet.append(f"the {'ideal' if ideal_sndr is None else 'drawn'} loop is unstable at the MSA ({msa:g} dBFS)")
    elif abs(drawn_sndr - ideal_sndr) > DRAWN_SNDR_LIMIT_DB:
        unmet.append(f"the drawn loop reads {drawn_sndr:.2f} dB at the MSA against {ideal_sndr:.2f} dB ideal, "
                     f"more than {DRAWN_SNDR_LIMIT_DB} dB apart")
    try:
        first_swing = float(record["scaling"]["target_v"]) / choice.k
    except (KeyError, TypeError, ValueError) as error:
        raise NetworkError(f"{where}: loop record has no scaling target: {error}") from error

    return {
        "k": choice.k,
        "lowered": bool(choice.lowered),
        "limits": choice.limits,
        "r1_bound_ohm": r1_bound,
        "r1_ohm": choice.r1,
        "c1_f": choice.c1,
        "cvg_f": choice.cvg,
        "beta1": choice.beta1,
        "beta1_nominal_code": beta1_drawn,
        "beta1_codes": beta1_codes,
        "nominal_code": nominal["code"],
        "beta_summing": choice.beta_sum,
        "beta_summing_codes": {str(code): value for code, value in beta_summing.items()},
        "first_swing_v": first_swing,
        "noise": {"budget_v2": split.total, "signal_v2": split.signal, "temperature_c": noise["temperature_c"],
                  "allowed_v2": {name: split.allowed(name) for name in shares}, "shares_v2": shares},
        "coefficients": final.coefficients(),
        "volts_per_unit": final.volts_per_unit,
        "pulse_error": pulse,
        "drawn_error": drawn_error,
        "drawn_path": drawn_path,
        "drawn_drift": {cap: {"error": error, "path": path} for cap, (error, path) in drifts.items()},
        "sndr_at_msa": {"dbfs": msa, "ideal_db": ideal_sndr, "drawn_db": drawn_sndr},
        "trim": {"bits": BITS, "units": units, "fixed_units": fixed, "spread": [low, high],
                 "plate_high": banks.high, "plate_low": banks.low,
                 "switch": {"model": switch["model"], "w": width, "l": switch["l"],
                            "lsb": {"w": lsb_width, "l": switch["l"]},
                            "msb_f": msb["nom"], "rc_over_ts": switch_rc},
                 "table": table, "simulated": simulated,
                 "identify": {
                     "r1_flat": {res: resistor.resistance(parts["integrator1"]["r_in"]["w"],
                                                         parts["integrator1"]["r_in"]["l"], res, DESIGN_TEMP,
                                                         flat=True) for res in RES_CORNERS},
                     "plate": {cap: plate_farads(mim, parts["integrator1"]["c"].plate, cap)
                               for cap in CAP_CORNERS}},
                 "forced": forced_corners(resistor, parts["integrator1"]["r_in"], table)},
        "parts": serialise(parts),
        "load": serialise(load),
        "load_rule": load_rule(loop, choice, chosen_c1, banks, parts, network, r1_bound, mim, holds),
        "dac_output": plates(mim, network["dac_output_ff"] * 1e-15) if network["dac_output_ff"] > 0 else None,
        "input_peak_v": input_peak,
        "unmet": unmet,
    }


def serialise(value):
    if isinstance(value, Bank):
        return {"design_f": value.design, "units": value.units, "plate": value.plate, "lsb": value.lsb,
                "full": value.full, "fraction": value.fraction, "offset_f": value.offset}
    if isinstance(value, dict):
        return {key: serialise(item) for key, item in value.items()}
    return value


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def bank_for_bench(bank_, switch, bits):
    weights = [2 ** bit for bit in range(bits)]
    return {"plate": bank_["plate"], "full": bank_["full"], "fraction": bank_.get("fraction"),
            "bits": [{"index": bit, "weight": weight, "plates": bank_["lsb"] * weight}
                     for bit, weight in enumerate(weights)],
            "switch": switch}


def bench_network(record):
    """What the bench templates draw of the first integrator and its load, from network.json."""
    try:
        first = record["parts"]["integrator1"]
        bank_ = first["c"]
        bits = record["trim"]["bits"]
        switch = record["trim"]["switch"]
        load = record["load"]
        return {
            "r1": first["r_in"],
            "c1": bank_for_bench(bank_, {"model": switch["model"], "w": switch["lsb"]["w"],
                                         "l": switch["lsb"]["l"]}, bits),
            "load": {"r2": load["r2"], "r_x1": load["r_x1"],
                     "a1": bank_for_bench(load["a1"]["bank"], load["a1"]["switch"], bits),
                     "c4": bank_for_bench(load["c4"]["bank"], load["c4"]["switch"], bits),
                     "r4": load["r4"],
                     "rest": bank_for_bench(load["rest"], load["rest"]["switch"], bits),
                     "input": load["input"],
                     "summing_gbw_hz": load["summing_gbw_hz"]},
            "dac_output": record["dac_output"],
            "diffusion": DIFFUSION,
            "trim": {"target": first["r_in"]["ohm"] * bank_["design_f"], "offset": bank_["offset_f"],
                     "full": bank_["full"], "lsb": bank_["lsb"], "codes": 2 ** bits,
                     "fraction": bank_["fraction"]},
        }
    except (KeyError, TypeError) as error:
        raise NetworkError(f"network record is incomplete or garbled: {error}") from error


def corner_codes(record, r1_simulated, plate_simulated, temp_c):
    """The delivered table's code for the corner that ngspice's R1, plate and temperature point to."""
    try:
        identify = record["trim"]["identify"]
        res = min(identify["r1_flat"], key=lambda name: abs(identify["r1_flat"][name] - r1_simulated))
        cap = min(identify["plate"], key=lambda name: abs(identify["plate"][name] - plate_simulated))
        temps = sorted({entry["temp_c"] for entry in record["trim"]["table"]})
        temp = min(temps, key=lambda value: abs(value - temp_c))
        for entry in record["trim"]["table"]:
            if (entry["res"], entry["cap"], entry["temp_c"]) == (res, cap, temp):
                return entry["code"], (res, cap, temp)
    except (KeyError, TypeError, ValueError) as error:
        raise NetworkError(f"network record's trim table is incomplete or garbled: {error}") from error
    raise NetworkError(f"network record's trim table has no entry for res {res}, cap {cap}, {temp:g} C")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def density_nv(power, band):
    return math.sqrt(power / band) * 1e9


def below_signal_db(power, signal):
    return 10.0 * math.log10(signal / power)


def print_report(result, values, reference=None):
    band = values["band_hz"]
    noise = result["noise"]
    limits = result["limits"]
    first = result["parts"]["integrator1"]
    print(f"network: fs {values['fs_hz'] / 1e6:g} MS/s, band {band / 1e6:g} MHz, "
          f"noise at {noise['temperature_c']:g} C")
    print(f"k = {result['k']:.4f}")
    print(f"  beta1 needs k >= {limits['k_beta1']:.3f} at the noise bound; the summing opamp allows "
          f"k <= {limits['k_summing']:.3f}; the second integrator's share allows k <= "
          f"{limits['k_second_noise']:.3f}")
    if result["lowered"]:
        print(f"  R1 is lowered from the noise bound {result['r1_bound_ohm'] / 1e3:.2f} kOhm to "
              f"{result['r1_ohm'] / 1e3:.2f} kOhm, which costs C1 area and "
              f"{result['parts']['dac']['full_scale_a'] * 1e6:.2f} uA of DAC full scale per side")
    print(f"r1_ohm = {result['r1_ohm']:.1f}")
    print(f"c1_f = {result['c1_f']:.4e}")
    print(f"cvg_f = {result['cvg_f']:.4e}")
    print(f"beta1 = {result['beta1']:.4f}")
    print(f"beta1_nominal_code = {result['beta1_nominal_code']:.4f}")
    print(f"beta_summing = {result['beta_summing']:.4f}")
    print(f"first_swing_v = {result['first_swing_v']:.4f}")
    load = result["load"]
    print(f"first_load: R2 {load['r2']['ohm'] / 1e3:.2f} kOhm, r_x1 {load['r_x1']['ohm'] / 1e3:.2f} kOhm, "
          f"a1 {load['a1']['bank']['design_f'] * 1e12:.4f} pF into the summing node's "
          f"{(load['c4']['bank']['design_f'] + load['rest']['design_f'] + load['input_f']) * 1e12:.4f} pF")
    print("beta1 at codes " + ", ".join(f"{code}: {value:.4f}" for code, value in result["beta1_codes"].items()))
    print("beta_summing at codes " + ", ".join(f"{code}: {value:.4f}"
                                              for code, value in result["beta_summing_codes"].items()))
    print("")

    print(f"  {'noise share':<14}{'allowed':>12}{'used':>12}{'below signal':>15}")
    for name, used in noise["shares_v2"].items():
        print(f"  {name:<14}{density_nv(noise['allowed_v2'][name], band):>9.2f} nV"
              f"{density_nv(used, band):>9.2f} nV{below_signal_db(used, noise['signal_v2']):>12.2f} dB")
    total = sum(noise["shares_v2"].values())
    print(f"  {'total':<14}{density_nv(noise['budget_v2'], band):>9.2f} nV{density_nv(total, band):>9.2f} nV"
          f"{below_signal_db(total, noise['signal_v2']):>12.2f} dB")
    print("")

    print(f"  {'coefficient':<12}{'final':>10}")
    for name, value in result["coefficients"].items():
        print(f"  {name:<12}{value:>10.4f}")
    print("")

    print(f"  {'part':<22}{'value':>12}  kit device")
    for name, part in device_rows(result["parts"]):
        print(f"  {name:<22}{part}")
    print("")

    trim = result["trim"]
    switch = trim["switch"]
    print(f"trim: {trim['bits']} bits, fixed part {trim['fixed_units']:.3f} LSB and LSB of "
          f"1/{trim['units']:.3f} of each capacitor, R C spread {trim['spread'][0]:.3f} to "
          f"{trim['spread'][1]:.3f}")
    print(f"  switch {switch['model']} w={switch['w']} l={switch['l']} (MSB), Ron C_MSB / Ts = "
          + ", ".join(f"{value:.4f} at {corner}" for corner, value in switch["rc_over_ts"].items()))
    for code, corner in trim["forced"].items():
        print(f"  code {code} at res {corner['res']}, cap {corner['cap']}, {corner['temp_c']:g} C: strip lengths "
              f"scaled by {corner['res_scale']:.4f} give the kit's resistance in ngspice's flat model")
    print(f"  {'res':<6}{'cap':<6}{'temp':>6}{'code':>6}{'error LSB':>11}{'worst LSB':>11}"
          f"{'tracking':>10}{'ngspice code':>14}")
    for entry, simulated in zip(trim["table"], trim["simulated"]):
        print(f"  {entry['res']:<6}{entry['cap']:<6}{entry['temp_c']:>6.0f}{entry['code']:>6}"
              f"{entry['error_lsb']:>+11.3f}{entry['worst_error_lsb']:>+11.3f}{entry['tracking_lsb']:>+10.3f}"
              f"{simulated['code']:>14}")
    print("")

    if reference:
        print(f"  {'first integrator':<18}{'vireo-sizer':>14}{'reference':>12}")
        print(f"  {'R1 kOhm':<18}{result['r1_ohm'] / 1e3:>14.2f}{reference['r1_ohm'] / 1e3:>12.2f}")
        print(f"  {'C1 pF':<18}{result['c1_f'] * 1e12:>14.3f}{reference['c1_f'] * 1e12:>12.2f}")
        print("")
    print(f"pulse_error = {result['pulse_error']:.3e}")
    print(f"drawn_error = {result['drawn_error']:+.4f} ({result['drawn_path']}, nominal code "
          f"{result['nominal_code']})")
    for cap, drift in result["drawn_drift"].items():
        print(f"  at cap {cap}: {drift['error']:+.4f} ({drift['path']})")
    sndr_ = result["sndr_at_msa"]
    if sndr_["ideal_db"] is not None and sndr_["drawn_db"] is not None:
        print(f"drawn_sndr_db = {sndr_['drawn_db']:.2f} (ideal {sndr_['ideal_db']:.2f}, at {sndr_['dbfs']:g} dBFS)")


def device_rows(parts):
    def resistor(item):
        return f"{item['ohm'] / 1e3:>9.2f} kO  {item['model']} w={item['w']} l={item['l']}"

    def capacitor(item):
        plate, fraction = item["plate"], item["fraction"]
        rest = f" + w={fraction['w']} l={fraction['l']}" if fraction else ""
        return (f"{item['design_f'] * 1e12:>9.4f} pF  plates w={plate['w']} l={plate['l']}: "
                f"{item['full']}{rest} fixed, {item['lsb']} per LSB")

    for name in ("integrator1", "integrator2", "integrator3", "integrator4"):
        for key, item in parts[name].items():
            label = f"{name[-1]}: {key}"
            if isinstance(item, dict) and "ohm" in item:
                yield label, resistor(item)
            elif isinstance(item, dict) and "design_f" in item:
                yield label, capacitor(item)
            elif key == "dac_reference_ratio":
                yield label, f"{item:>9.4f}     of the DAC unit, from the same reference strip"
            else:
                yield label, f"{item * 1e6:>9.3f} uA  DAC unit current per side"
    for key, item in parts["summation"].items():
        yield f"summation: {key}", capacitor(item)
    dac = parts["dac"]
    yield "dac: unit", f"{dac['unit_a'] * 1e6:>9.3f} uA  per side, reference {dac['reference_v']:.4f} V"
    yield "dac: full scale", f"{dac['full_scale_a'] * 1e6:>9.3f} uA  per side"
    yield "dac: reference", resistor(dac["reference"])


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def stage(spec_path, outputs):
    from .modulator import stages

    data = spec.load(spec_path, need=("noise", "loop_filter"))
    values = spec.modulator_values(data)
    records = {}
    for name in ("ntf", "loop"):
        records[name] = stages.read_record(outputs, name, values)
        if records[name] is None:
            raise NetworkError(f"{spec_path}: no {printed_path(outputs.path(name))} made from this spec's [modulator]; "
                               f"run vireo-sizer {name} {spec_path} first")
    ntf_record, loop_record = records["ntf"], records["loop"]
    try:
        result = design(data, loop_record, ntf_record, spec_path)
    except (kit.KitError, switches.SwitchError) as error:
        raise NetworkError(f"{spec_path}: {error}") from error

    reference = stages.reference_table()
    case = reference.get("case", {})
    same_case = case.get("fs_hz") == values["fs_hz"] and case.get("band_hz") == values["band_hz"]
    print_report(result, values, reference.get("first_integrator") if same_case else None)
    if result["unmet"]:
        raise NetworkError(f"{spec_path}: the mapping misses: " + "; ".join(result["unmet"]))
    stages.write_record(outputs, "network", spec_path, values, result)
